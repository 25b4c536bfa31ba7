# rhotrim_logic at 200 MHz
current_design rhotrim_logic

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# controller side, registered in the controller's own 200 MHz domain
set controller_inputs [get_ports {rst_n enable calibrate reg_write reg_address* reg_write_data*}]
set_input_delay -max [expr 0.3 * $period] -clock clk $controller_inputs
set_input_delay -min 0.2 -clock clk $controller_inputs
set controller_outputs [get_ports {reg_read_data* busy code* merged_code*}]
set_output_delay -max [expr 0.3 * $period] -clock clk $controller_outputs
set_output_delay -min 0.0 -clock clk $controller_outputs

# THERM of both macros settles about 1.3 ns after the rising edge at the slow corner and is captured on
# the falling edge
set_input_delay -max 1.4 -clock clk [get_ports {therm* partner_therm*}]
set_input_delay -min 0.3 -clock clk [get_ports {therm* partner_therm*}]

# EN, CAL, SHIFT and the codes go to the macro, which samples none of them before the next rising edge
set macro_outputs [get_ports {en cal shift_down shift_up coarse* fine*}]
set_output_delay -max 1.0 -clock clk $macro_outputs
set_output_delay -min 0.0 -clock clk $macro_outputs

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

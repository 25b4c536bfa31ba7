* calibration logic in Icarus through d_cosim, driving CAL and the code pins of the macro. The SHIFT
* pins (d_shift_down, d_shift_up) and their hold latches are in place for the decks that wire them.

.model rhotrim_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rhotrim_logic_cosim.vvp"] delay=100p

alogic_inputs [CLK logic_reset enable_request THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ hold_release] [d_clk d_rst_n d_enable d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+ d_therm0 d_released] logic_inputs
alogic [d_clk d_rst_n d_enable d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [d_coarse7_3 d_coarse7_2 d_coarse7_1 d_coarse7_0 d_coarse6_3 d_coarse6_2 d_coarse6_1 d_coarse6_0
+ d_coarse5_3 d_coarse5_2 d_coarse5_1 d_coarse5_0 d_coarse4_3 d_coarse4_2 d_coarse4_1 d_coarse4_0
+ d_coarse3_3 d_coarse3_2 d_coarse3_1 d_coarse3_0 d_coarse2_3 d_coarse2_2 d_coarse2_1 d_coarse2_0
+ d_coarse1_3 d_coarse1_2 d_coarse1_1 d_coarse1_0 d_fine7_3 d_fine7_2 d_fine7_1 d_fine7_0 d_fine6_3
+ d_fine6_2 d_fine6_1 d_fine6_0 d_fine5_3 d_fine5_2 d_fine5_1 d_fine5_0 d_fine4_3 d_fine4_2
+ d_fine4_1 d_fine4_0 d_fine3_3 d_fine3_2 d_fine3_1 d_fine3_0 d_fine2_3 d_fine2_2 d_fine2_1
+ d_fine2_0 d_fine1_3 d_fine1_2 d_fine1_1 d_fine1_0 d_cal d_en d_code2 d_code1 d_code0 d_shift_down
+ d_shift_up]
+ rhotrim_logic_model

.include logic_pins.sp

// Reset state of the register's code, CAL and SHIFT pins, written as the SPICE hold latches of logic_cosim.sp

`timescale 1ns / 1ps

module logic_cosim_reset;

    logic [9:0] inputs;
    logic [27:0] coarse_pins, fine_pins;
    logic [4:0] status;
    logic [1:0] shift_pins;
    string path;
    int file;

    rhotrim_logic_cosim cosim (.inputs, .coarse_pins, .fine_pins, .status, .shift_pins);

    task automatic hold(input string pin, input logic value);
        if ($isunknown(value)) $fatal(1, "%s is %b after reset", pin, value);
        if (value) $fdisplay(file, "ahold_%s d_%s d_released NULL NULL d_%s_held NULL hold_high", pin, pin, pin);
        else $fdisplay(file, "ahold_%s d_%s d_released NULL NULL d_%s_held NULL hold_low", pin, pin, pin);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE given");

        // clock low, reset pulse, enable low, THERM all 0
        inputs = 10'b0100000000;
        #1 inputs[8] = 1'b0;
        #1;

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(file, "* hold latches of the register's pins at their reset values, from rhotrim_logic in Icarus");
        hold("cal", status[4]);
        hold("shift_down", shift_pins[1]);
        hold("shift_up", shift_pins[0]);
        for (int k = 0; k < 7; k++) begin
            for (int bit_index = 0; bit_index < 4; bit_index++)
                hold($sformatf("coarse%0d_%0d", k + 1, bit_index), coarse_pins[4*k + bit_index]);
            for (int bit_index = 0; bit_index < 4; bit_index++)
                hold($sformatf("fine%0d_%0d", k + 1, bit_index), fine_pins[4*k + bit_index]);
        end
        $fclose(file);
        $finish;
    end

endmodule

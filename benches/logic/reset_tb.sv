// Reset test of rhotrim_logic: no output may be X or Z once reset is applied, and each output with a
// reset value must hold it while reset is low
`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0, calibrate = 1'b0, reg_write = 1'b0;
    logic [3:0] reg_address = 4'd7;
    logic [7:0] reg_write_data = '0;
    logic [6:0] therm = '1, partner_therm = '1;
    logic [7:0] reg_read_data;
    logic busy, en, cal, shift_down, shift_up;
    logic [2:0] code;
    logic [3:0] merged_code;
    logic [27:0] coarse, fine;

    rhotrim_logic dut (.*);

    always #2.5 clk = ~clk;

    localparam logic [3:0] ADDRESS_SHIFT = 4'd7;

    localparam int OUTPUTS = 10;
    string names [OUTPUTS] = '{"reg_read_data", "busy", "code", "en", "cal", "coarse", "fine", "merged_code",
                               "shift_down", "shift_up"};
    logic [OUTPUTS-1:0] seen = '0;
    int samples = 0;

    // outputs with a reset value, and the SHIFT field read through the register port
    localparam int RESET_VALUES = 8;
    string reset_names [RESET_VALUES] = '{"busy", "en", "cal", "code", "merged_code", "shift_down", "shift_up",
                                          "shift_field"};
    logic [RESET_VALUES-1:0] wrong_seen = '0;
    int reset_samples = 0;

    task automatic look(input string phase);
        logic [OUTPUTS-1:0] unknown;
        logic [RESET_VALUES-1:0] wrong;
        unknown = {$isunknown(shift_up), $isunknown(shift_down), $isunknown(merged_code), $isunknown(fine),
                   $isunknown(coarse), $isunknown(cal), $isunknown(en), $isunknown(code), $isunknown(busy),
                   $isunknown(reg_read_data)};
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i] && !seen[i]) $display("unknown %s during %s at %0.1f ns", names[i], phase, $realtime);
        end
        seen = seen | unknown;
        samples++;

        if (rst_n === 1'b0) begin
            wrong = {reg_address == ADDRESS_SHIFT && reg_read_data !== 8'd0, shift_up !== 1'b0, shift_down !== 1'b0,
                     merged_code !== 4'd0, code !== 3'd0, cal !== 1'b0, en !== 1'b0, busy !== 1'b0};
            for (int i = 0; i < RESET_VALUES; i++) begin
                if (wrong[i] && !wrong_seen[i]) $display("wrong %s during %s at %0.1f ns", reset_names[i], phase, $realtime);
            end
            wrong_seen = wrong_seen | wrong;
            reset_samples++;
        end
    endtask

    // both halves of every clock, each read just before the next edge
    task automatic watch(input int clocks, input string phase);
        repeat (clocks) begin
            @(posedge clk);
            #2.4 look(phase);
            @(negedge clk);
            #2.4 look(phase);
        end
    endtask

    initial begin
        // Reset is unknown at power-up and then falls, because a signal that starts at 0 gives the
        // flip-flops no edge to reset on in simulation.
        #0.1 rst_n = 1'b0;
        #0.1 look("reset from power-up");
        watch(4, "reset from power-up");
        @(negedge clk) rst_n = 1'b1;
        watch(4, "the clocks after reset");

        // idle, every register address read, both THERM words moving
        for (int address = 0; address < 16; address++) begin
            @(negedge clk);
            reg_address = 4'(address);
            therm = 7'(address * 37);
            partner_therm = 7'(address * 53);
            watch(2, "idle reads after reset");
        end

        // SHIFT up, so that the second reset has a field to clear
        @(negedge clk);
        reg_address = ADDRESS_SHIFT;
        reg_write_data = 8'd2;
        reg_write = 1'b1;
        @(negedge clk) reg_write = 1'b0;
        watch(2, "idle reads after reset");

        // reset again in the middle of a calibration, with both THERM words still moving
        @(negedge clk);
        enable = 1'b1;
        calibrate = 1'b1;
        @(negedge clk) calibrate = 1'b0;
        repeat (300) begin
            @(negedge clk);
            therm = ~therm ^ 7'(samples);
            partner_therm = partner_therm ^ 7'(3 * samples);
        end
        rst_n = 1'b0;
        #0.1 look("reset during a calibration");
        watch(3, "reset during a calibration");
        @(negedge clk) rst_n = 1'b1;
        enable = 1'b0;
        watch(20, "the clocks after the second reset");

        $display("reset test done: %0d samples of %0d outputs, %0d in reset of %0d reset values", samples, OUTPUTS,
                 reset_samples, RESET_VALUES);
        $finish;
    end

endmodule

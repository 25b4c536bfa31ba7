// Reset test of rhotrim_logic: no output may be X or Z once reset is applied
`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0, calibrate = 1'b0, reg_write = 1'b0;
    logic [3:0] reg_address = '0;
    logic [7:0] reg_write_data = '0;
    logic [6:0] therm = '1;
    logic [7:0] reg_read_data;
    logic busy, en, cal;
    logic [2:0] code;
    logic [27:0] coarse, fine;

    rhotrim_logic dut (.*);

    always #2.5 clk = ~clk;

    localparam int OUTPUTS = 7;
    string names [OUTPUTS] = '{"reg_read_data", "busy", "code", "en", "cal", "coarse", "fine"};
    logic [OUTPUTS-1:0] seen = '0;
    int samples = 0;

    task automatic look(input string phase);
        logic [OUTPUTS-1:0] unknown;
        unknown = {$isunknown(fine), $isunknown(coarse), $isunknown(cal), $isunknown(en), $isunknown(code),
                   $isunknown(busy), $isunknown(reg_read_data)};
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i] && !seen[i]) $display("unknown %s during %s at %0.1f ns", names[i], phase, $realtime);
        end
        seen = seen | unknown;
        samples++;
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

        // idle, every register address read, THERM moving
        for (int address = 0; address < 16; address++) begin
            @(negedge clk);
            reg_address = 4'(address);
            therm = 7'(address * 37);
            watch(2, "idle reads after reset");
        end

        // reset again in the middle of a calibration, with THERM still moving
        @(negedge clk);
        enable = 1'b1;
        calibrate = 1'b1;
        @(negedge clk) calibrate = 1'b0;
        repeat (300) begin
            @(negedge clk) therm = ~therm ^ 7'(samples);
        end
        rst_n = 1'b0;
        #0.1 look("reset during a calibration");
        watch(3, "reset during a calibration");
        @(negedge clk) rst_n = 1'b1;
        enable = 1'b0;
        watch(20, "the clocks after the second reset");

        $display("reset test done: %0d samples of %0d outputs", samples, OUTPUTS);
        $finish;
    end

endmodule

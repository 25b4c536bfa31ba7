// rhotrim_merge with its ports packed for ngspice's d_cosim

`timescale 1ns / 1ps

module rhotrim_merge_cosim (
    input  logic [15:0] inputs,
    output logic [3:0]  code
);

    logic clk, rst_n;
    logic [6:0] therm_down, therm_up;

    assign {clk, rst_n, therm_down, therm_up} = inputs;

    rhotrim_merge merge (.clk, .rst_n, .therm_down, .therm_up, .code);

endmodule

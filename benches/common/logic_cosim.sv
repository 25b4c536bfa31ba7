// rhotrim_logic with its ports packed for ngspice's d_cosim
//
// d_cosim gives the first node of its input or output list to the most significant bit of the
// first port. The Icarus shim of ngspice carries at most 32 bits a port, so the outputs take three
// ports, which d_cosim joins into its one output vector.

`timescale 1ns / 1ps

module rhotrim_logic_cosim (
    input  logic [9:0]  inputs,
    output logic [27:0] coarse_pins,
    output logic [27:0] fine_pins,
    output logic [4:0]  status,
    output logic [1:0]  shift_pins
);

    logic clk, rst_n, enable;
    logic [6:0] therm;
    logic en, cal;
    logic [2:0] code;

    assign {clk, rst_n, enable, therm} = inputs;
    assign status = {cal, en, code};

    // controller side idle, no calibration and no register writes, and no partner macro
    rhotrim_logic calibration (
        .clk,
        .rst_n,
        .enable,
        .calibrate(1'b0),
        .reg_write(1'b0),
        .reg_address(4'd0),
        .reg_write_data(8'd0),
        .reg_read_data(),
        .busy(),
        .code,
        .therm,
        .en,
        .cal,
        .shift_down(shift_pins[1]),
        .shift_up(shift_pins[0]),
        .coarse(coarse_pins),
        .fine(fine_pins),
        .merged_code(),
        .partner_therm(7'd0)
    );

endmodule

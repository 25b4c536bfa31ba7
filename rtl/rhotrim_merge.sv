// rhotrim_merge: 15-level code of a pair of rhotrim macros, one shifted a quarter LSB down, the other up.
//
// Both THERM words are captured on the same falling edge. Slice k of the down macro trips 4 mV below
// slice k of the up macro, so the interleaved words form one thermometer code of 14 trips 4 mV apart.
// A three-input majority, padded with 1 below and 0 above as in the 3-bit encoder, removes bubbles.
// The count of the ones takes a whole period, so the code of 0 to 14 comes one clock after the 3-bit
// code of the same capture.

`timescale 1ns / 1ps

module rhotrim_merge (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm_down,
    input  logic [6:0] therm_up,
    output logic [3:0] code
);

    localparam int SLICES = 7;
    localparam int TRIPS = 2 * SLICES;

    // capture, half a period after the decision edge
    logic [SLICES-1:0] down_captured, up_captured;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            down_captured <= '0;
            up_captured <= '0;
        end else begin
            down_captured <= therm_down;
            up_captured <= therm_up;
        end
    end

    // interleave and majority
    logic [TRIPS+1:0] padded;
    logic [TRIPS-1:0] cleaned, cleaned_held;
    always_comb begin
        padded[0] = 1'b1;
        padded[TRIPS+1] = 1'b0;
        for (int k = 0; k < SLICES; k++) begin
            padded[2*k+1] = down_captured[k];
            padded[2*k+2] = up_captured[k];
        end
        for (int k = 0; k < TRIPS; k++)
            cleaned[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);
    end

    // A count of 14 ones does not fit the half period at the slow corner, so the cleaned bits are
    // held on the rising edge and counted over the next whole period.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cleaned_held <= '0;
        else cleaned_held <= cleaned;
    end

    logic [3:0] ones;
    always_comb begin
        ones = '0;
        for (int k = 0; k < TRIPS; k++) ones = ones + 4'(cleaned_held[k]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else code <= ones;
    end

endmodule

// rhotrim_logic for the calibration bench, with a calibration request and the search's status
//
// The first four output ports are those of rhotrim_logic_cosim, so the hold latches of its reset
// state serve this wrapper too. The vote counts stay inside the logic and are read here by name.

`timescale 1ns / 1ps

module rhotrim_calibrate_cosim (
    input  logic [10:0] inputs,
    output logic [27:0] coarse_pins,
    output logic [27:0] fine_pins,
    output logic [4:0]  status,
    output logic [1:0]  shift_pins,
    output logic [14:0] search
);

    localparam int SLICES = 7;

    logic clk, rst_n, enable, calibrate;
    logic [6:0] therm;
    logic en, cal, busy;
    logic [2:0] code;
    logic [SLICES-1:0] first_pass, last_miss;
    logic [7:0] flags_read;

    assign {clk, rst_n, enable, calibrate, therm} = inputs;
    assign status = {cal, en, code};
    assign search = {busy, last_miss, first_pass};

    // flags read through the register's own port, as the controller reads them
    logic [3:0] address;
    assign address = 4'd8;
    assign first_pass = flags_read[SLICES-1:0];

    rhotrim_logic calibration (
        .clk,
        .rst_n,
        .enable,
        .calibrate,
        .reg_write(1'b0),
        .reg_address(address),
        .reg_write_data(8'd0),
        .reg_read_data(flags_read),
        .busy,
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

    // The register has one read port, held on the low-end flags above. The high-end flags are taken
    // by name, as the vote counts are.
    assign last_miss = calibration.last_miss;

    // Vote log: the edge that takes the request, then each step on the rising edge that ends its DECIDE
    // state, when every count is final (pass, step, slices still searching, each slice's count and the
    // count of its step before, the codes that were counted), then the codes and flags kept, on the
    // edge after busy falls.
    int file;
    logic busy_before;

    initial begin
        file = $fopen("calibrate_votes.txt", "w");
        if (file == 0) $fatal(1, "cannot write calibrate_votes.txt");
        $fdisplay(file, "# time_ns pass step active votes1..7 votes_below1..7 coarse1..7 fine1..7");
        $fflush(file);
        busy_before = 1'b0;
    end

    always @(posedge clk) begin
        if (rst_n && calibrate && !busy) begin
            $fwrite(file, "start %.3f\n", $realtime);
            $fflush(file);
        end
        if (rst_n && calibration.state.name() == "DECIDE") begin
            $fwrite(file, "step %.3f %s %0d %b", $realtime, calibration.fine_pass ? "fine" : "coarse",
                    calibration.step, calibration.active);
            for (int k = 0; k < SLICES; k++) $fwrite(file, " %0d", calibration.votes[k]);
            for (int k = 0; k < SLICES; k++) $fwrite(file, " %0d", calibration.votes_below[k]);
            for (int k = 0; k < SLICES; k++) $fwrite(file, " %0d", calibration.coarse_code[k]);
            for (int k = 0; k < SLICES; k++) $fwrite(file, " %0d", calibration.fine_code[k]);
            $fwrite(file, "\n");
            $fflush(file);
        end
        if (busy_before && !busy) begin
            $fwrite(file, "done %.3f %b %b", $realtime, first_pass, last_miss);
            for (int k = 0; k < SLICES; k++) $fwrite(file, " %0d", calibration.coarse_code[k]);
            for (int k = 0; k < SLICES; k++) $fwrite(file, " %0d", calibration.fine_code[k]);
            $fwrite(file, "\n");
            $fflush(file);
        end
        busy_before = busy;
    end

endmodule

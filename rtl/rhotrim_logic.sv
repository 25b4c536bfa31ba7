// rhotrim_logic: trim-code retention, offset calibration search and thermometer encoder of rhotrim.
//
// The retention register holds each comparator's coarse and fine code and the macro's SHIFT field,
// resets to the default codes and no shift, and drives the macro's pins. A calibration raises CAL and
// steps the codes of all seven comparators together: COARSE up from 0 with FINE held at 0 until a
// majority of 16 decisions says the reference has passed the input, one code back, then FINE up from
// 0, keeping the code of the two around the crossing whose vote count is nearer 8 of 16. The encoder
// captures THERM on the falling edge, removes bubbles with a three-input majority and counts the ones
// into a 3-bit code. In a pair, this macro is shifted down and its partner up, and rhotrim_merge gives
// the pair's 15-level code.

`timescale 1ns / 1ps

module rhotrim_logic #(
    // clocks of wait after each code step before the votes are counted, about twice the settling of
    // a full fine step on all seven slices at ss_cold (codestep bench)
    parameter int unsigned WAIT = 16,
    // clocks of wait after EN rises, before the first votes of a calibration
    parameter int unsigned WAKE = 32
) (
    input  logic        clk,
    input  logic        rst_n,

    // controller side
    input  logic        enable,
    input  logic        calibrate,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [7:0]  reg_write_data,
    output logic [7:0]  reg_read_data,
    output logic        busy,
    output logic [2:0]  code,
    output logic [3:0]  merged_code,

    // macro side
    input  logic [6:0]  therm,
    output logic        en,
    output logic        cal,
    output logic        shift_down,
    output logic        shift_up,
    output logic [27:0] coarse,
    output logic [27:0] fine,

    // THERM of the partner macro, shifted up
    input  logic [6:0]  partner_therm
);

    localparam int SLICES = 7;
    localparam int VOTES = 16;
    localparam logic [3:0] COARSE_TOP = 4'd12;
    localparam logic [3:0] FINE_TOP = 4'd15;
    localparam int TIMER_BITS = $clog2(WAKE + WAIT + 1);

    // default codes, {coarse, fine} from the lowest trip (bits 7:0) up
    localparam logic [8*SLICES-1:0] DEFAULT_CODES = {
        4'd8, 4'd4, 4'd8, 4'd3, 4'd8, 4'd0, 4'd7, 4'd4, 4'd7, 4'd2, 4'd7, 4'd0, 4'd6, 4'd3
    };

    localparam logic [3:0] ADDRESS_SHIFT = 4'd7;
    localparam logic [3:0] ADDRESS_FIRST_PASS = 4'd8;
    localparam logic [3:0] ADDRESS_LAST_MISS = 4'd9;
    localparam logic [3:0] ADDRESS_STATUS = 4'd10;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

    state_t state;
    logic fine_pass;
    logic [3:0] step;
    logic [TIMER_BITS-1:0] timer, awake_clocks, awake_clocks_next;
    logic [3:0] vote_clock;
    logic [SLICES-1:0] active;
    logic [SLICES-1:0] first_pass, last_miss;
    logic [3:0] coarse_code [SLICES];
    logic [3:0] fine_code [SLICES];
    logic [4:0] votes [SLICES];
    logic [4:0] votes_below [SLICES];
    logic [6:0] therm_captured;
    logic [1:0] shift;
    logic [SLICES-1:0] still_active;

    // enable, launched on the falling edge so EN moves only while CLK is low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) en <= 1'b0;
        else en <= enable || busy;
    end

    // rising edges since EN rose, up to WAKE
    assign awake_clocks_next = !en ? '0 : awake_clocks < TIMER_BITS'(WAKE) ? awake_clocks + 1'b1 : awake_clocks;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) awake_clocks <= '0;
        else awake_clocks <= awake_clocks_next;
    end

    // THERM capture, half a period after the decision edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) therm_captured <= '0;
        else therm_captured <= therm;
    end

    // encoder: three-input majority, then a count of ones
    logic [8:0] padded;
    logic [6:0] cleaned;
    logic [2:0] ones;
    assign padded = {1'b0, therm_captured, 1'b1};
    always_comb begin
        ones = '0;
        for (int k = 0; k < SLICES; k++) begin
            cleaned[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);
            ones = ones + 3'(cleaned[k]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else code <= ones;
    end

    // 15-level code of a pair, this macro below its partner
    rhotrim_merge merge (
        .clk,
        .rst_n,
        .therm_down(therm),
        .therm_up(partner_therm),
        .code(merged_code)
    );

    // code and SHIFT pins
    assign shift_down = shift[0];
    assign shift_up = shift[1];
    always_comb begin
        for (int k = 0; k < SLICES; k++) begin
            coarse[4*k +: 4] = coarse_code[k];
            fine[4*k +: 4] = fine_code[k];
        end
    end

    // register read
    always_comb begin
        if (reg_address < 4'(SLICES)) reg_read_data = {coarse_code[reg_address[2:0]], fine_code[reg_address[2:0]]};
        else if (reg_address == ADDRESS_SHIFT) reg_read_data = {6'd0, shift};
        else if (reg_address == ADDRESS_FIRST_PASS) reg_read_data = {1'b0, first_pass};
        else if (reg_address == ADDRESS_LAST_MISS) reg_read_data = {1'b0, last_miss};
        else if (reg_address == ADDRESS_STATUS) reg_read_data = {7'd0, busy};
        else reg_read_data = '0;
    end

    assign busy = state != IDLE;
    assign cal = busy;

    // decisions of one counted step
    logic [SLICES-1:0] passed, nearer_above;
    logic at_top;
    assign at_top = step == (fine_pass ? FINE_TOP : COARSE_TOP);
    always_comb begin
        for (int k = 0; k < SLICES; k++) begin
            passed[k] = votes[k] > 5'(VOTES / 2);
            // |above - 8| < |below - 8| with above past the majority and below short of it
            nearer_above[k] = 6'(votes[k]) + 6'(votes_below[k]) < 6'(VOTES);
            still_active[k] = active[k] && !passed[k] && !at_top;
        end
    end

    // search and retention register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            fine_pass <= 1'b0;
            step <= '0;
            timer <= '0;
            vote_clock <= '0;
            active <= '0;
            first_pass <= '0;
            last_miss <= '0;
            shift <= '0;
            for (int k = 0; k < SLICES; k++) begin
                coarse_code[k] <= DEFAULT_CODES[8*k+4 +: 4];
                fine_code[k] <= DEFAULT_CODES[8*k +: 4];
                votes[k] <= '0;
                votes_below[k] <= '0;
            end
        end else begin
            case (state)
                IDLE: begin
                    if (reg_write && reg_address < 4'(SLICES)) begin
                        coarse_code[reg_address[2:0]] <= reg_write_data[7:4];
                        fine_code[reg_address[2:0]] <= reg_write_data[3:0];
                    end
                    // Both bits set would decode as no shift at the macro, so such a write is refused
                    // and the field keeps its value.
                    if (reg_write && reg_address == ADDRESS_SHIFT && reg_write_data[1:0] != 2'b11)
                        shift <= reg_write_data[1:0];
                    if (calibrate) begin
                        fine_pass <= 1'b0;
                        step <= '0;
                        active <= '1;
                        first_pass <= '0;
                        last_miss <= '0;
                        for (int k = 0; k < SLICES; k++) begin
                            coarse_code[k] <= '0;
                            fine_code[k] <= '0;
                        end
                        // A macro that was powered down, or was enabled only a few clocks ago, must finish
                        // waking before it is asked, so the rest of WAKE is added to the first wait.
                        timer <= TIMER_BITS'(WAKE + WAIT) - awake_clocks_next;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer > 1) begin
                        timer <= timer - 1'b1;
                    end else begin
                        vote_clock <= '0;
                        for (int k = 0; k < SLICES; k++) votes[k] <= '0;
                        state <= COUNT;
                    end
                end

                // one decision a clock, from the capture of the falling edge before
                COUNT: begin
                    for (int k = 0; k < SLICES; k++) votes[k] <= votes[k] + 5'(!therm_captured[k]);
                    vote_clock <= vote_clock + 1'b1;
                    if (vote_clock == 4'(VOTES - 1)) state <= DECIDE;
                end

                DECIDE: begin
                    for (int k = 0; k < SLICES; k++) begin
                        if (active[k]) begin
                            // Only the ends of the whole range are flagged: an outer slice often misses
                            // at COARSE 12 and is then trimmed by FINE, and noisy votes can pass FINE 0
                            // on the coarse code that has just failed.
                            if (passed[k]) begin
                                if (fine_pass && step == 0 && coarse_code[k] == 4'd0) first_pass[k] <= 1'b1;
                                if (!fine_pass) coarse_code[k] <= step == 0 ? 4'd0 : step - 1'b1;
                                else if (step != 0 && !nearer_above[k]) fine_code[k] <= step - 1'b1;
                            end else if (at_top && fine_pass && coarse_code[k] == COARSE_TOP) begin
                                last_miss[k] <= 1'b1;
                            end
                            votes_below[k] <= votes[k];
                        end
                    end
                    active <= still_active;

                    if (still_active == '0) begin
                        if (fine_pass) begin
                            state <= IDLE;
                        end else begin
                            fine_pass <= 1'b1;
                            step <= '0;
                            active <= '1;
                            timer <= TIMER_BITS'(WAIT);
                            state <= SETTLE;
                        end
                    end else begin
                        for (int k = 0; k < SLICES; k++) begin
                            if (still_active[k]) begin
                                if (fine_pass) fine_code[k] <= step + 1'b1;
                                else coarse_code[k] <= step + 1'b1;
                            end
                        end
                        step <= step + 1'b1;
                        timer <= TIMER_BITS'(WAIT);
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

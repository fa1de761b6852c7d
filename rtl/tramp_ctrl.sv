// Tramp offset calibration, gain decode and offset servo speed-up
//
// After every reset we short the inputs, force gain code 14 and search both
// 6-bit trims side by side by successive approximation from bit 5 down, TRIM on
// the I channel's COMP and TRIM_Q on the Q channel's COMP_Q (a single channel
// ties COMP_Q to COMP), with the half-step cell on so that each held code is the
// nearest level. Each bit gets five clocks: the trial bit is set in both trims
// at edge E0, CMP_EN is high from E3 to E4, both comparators evaluate on the
// rising CLK edge E4 (their gate latches take CMP_EN during the low phase before
// E4), and at E5 each trim keeps or clears its trial bit by its channel's
// decision as the next trial bit is set. After bit 0 we release HALF and SHORT,
// assert CAL_DONE and decode GAIN (15 as 14) into one-hot tap selects and
// thermometer compensation lines for both stages. DCOC_FAST then raises the
// offset servos' corner for FAST_CLOCKS clocks, from the CAL_DONE edge and again
// from every edge that changes the applied code, so GAIN moving between 14 and
// 15 leaves it alone.

module tramp_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [3:0] GAIN,
    input  logic       COMP,
    input  logic       COMP_Q,
    output logic [7:0] SEL1,
    output logic [7:0] SEL2,
    output logic [6:0] CC1,
    output logic [6:0] CC2,
    output logic [5:0] TRIM,
    output logic [5:0] TRIM_Q,
    output logic       HALF,
    output logic       SHORT,
    output logic       CMP_EN,
    output logic       CAL_DONE,
    output logic       DCOC_FAST
);

    localparam logic [1:0] WAIT   = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] DONE   = 2'd2;

    localparam logic [2:0] WAIT_LAST   = 3'd7;
    localparam logic [2:0] ENABLE_STEP = 3'd2;
    localparam logic [2:0] EVAL_STEP   = 3'd3;
    localparam logic [2:0] READ_STEP   = 3'd4;

    localparam int FAST_CLOCKS = 8;
    localparam int FAST_BITS   = $clog2(FAST_CLOCKS);

    logic [1:0] state;
    logic [2:0] timer;
    logic [2:0] bit_index;

    // Calibration sequence
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= WAIT;
            timer     <= 3'd0;
            bit_index <= 3'd5;
            TRIM      <= 6'd32;
            TRIM_Q    <= 6'd32;
            HALF      <= 1'b1;
            SHORT     <= 1'b1;
            CMP_EN    <= 1'b0;
            CAL_DONE  <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    timer <= timer + 3'd1;
                    if (timer == WAIT_LAST) begin
                        state <= SEARCH;
                        timer <= 3'd0;
                    end
                end

                SEARCH: begin
                    timer <= timer + 3'd1;
                    if (timer == ENABLE_STEP) CMP_EN <= 1'b1;
                    if (timer == EVAL_STEP) CMP_EN <= 1'b0;
                    if (timer == READ_STEP) begin
                        timer <= 3'd0;
                        // COMP low means OUTP fell below OUTN, so the trial bit overshot
                        if (!COMP) TRIM[bit_index] <= 1'b0;
                        if (!COMP_Q) TRIM_Q[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state    <= DONE;
                            HALF     <= 1'b0;
                            SHORT    <= 1'b0;
                            CAL_DONE <= 1'b1;
                        end else begin
                            TRIM[bit_index - 3'd1]   <= 1'b1;
                            TRIM_Q[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                default: begin
                    state  <= DONE;
                    timer  <= 3'd0;
                    CMP_EN <= 1'b0;
                end
            endcase
        end
    end

    // Gain decode
    logic [3:0] code;
    logic [2:0] stage1_code;
    logic [2:0] stage2_code;
    logic [7:0] sel1_next;
    logic [7:0] sel2_next;

    assign code = (!CAL_DONE || GAIN == 4'd15) ? 4'd14 : GAIN;
    assign stage1_code = code[3] ? 3'd7 : code[2:0];
    assign stage2_code = code[3] ? code[2:0] + 3'd1 : 3'd0;
    assign sel1_next = 8'h01 << stage1_code;
    assign sel2_next = 8'h01 << stage2_code;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            SEL1 <= 8'h80;
            SEL2 <= 8'h80;
            CC1  <= 7'h00;
            CC2  <= 7'h00;
        end else begin
            SEL1 <= sel1_next;
            SEL2 <= sel2_next;
            CC1  <= 7'h7f >> stage1_code;
            CC2  <= 7'h7f >> stage2_code;
        end
    end

    // Fast settling window
    logic calibration_ends;
    logic code_changes;
    logic [FAST_BITS - 1:0] fast_left;

    assign calibration_ends = state == SEARCH && timer == READ_STEP && bit_index == 3'd0;
    assign code_changes = CAL_DONE && (sel1_next != SEL1 || sel2_next != SEL2);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            DCOC_FAST <= 1'b0;
            fast_left <= '0;
        end else if (calibration_ends || code_changes) begin
            DCOC_FAST <= 1'b1;
            fast_left <= FAST_BITS'(FAST_CLOCKS - 1);
        end else if (fast_left != '0) begin
            fast_left <= fast_left - 1'b1;
        end else begin
            DCOC_FAST <= 1'b0;
        end
    end

endmodule

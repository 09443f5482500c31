// Receiver bring-up sequencer on the word clock.
module rx_seq #(
    parameter int SETTLE       = 64,      // RESET length, words
    parameter int CDR_TIMEOUT  = 8192,    // words in CDR before ERROR "no lock"
    parameter int LOCK_WORDS   = 256,     // words locked, steady and error-free that end CDR
    parameter int TRANS_WINDOW = 64,      // words a window of the transition monitor
    parameter int TRANS_MIN    = 16,      // words with a transition that a window needs
    parameter int SPAN         = 15,      // offsets tried each side of the loop's own
    parameter int MOVE_WORDS   = 8,       // words for the data code to reach a new offset
    parameter int RELOCK_WORDS = 8,       // words from a checker clear to its lock
    parameter int DWELL_WORDS  = 32,      // words checked at each offset
    parameter int BACK_WORDS   = 16,      // words home between offsets
    parameter int FINAL_WORDS  = 64       // words the checker may take to lock at the centre
) (
    input  logic              clk,        // word clock
    input  logic              rst_n,
    input  logic [31:0]       word,       // received, bit 0 first
    // ctle search
    output logic              ctle_start,
    input  logic              ctle_done,
    input  logic              ctle_no_score,
    input  logic              ctle_flat,
    // cdr loop
    output logic              cdr_clear,
    output logic              cdr_run,
    output logic              cdr_coast,  // votes ignored, phase on the frequency alone
    input  logic              cdr_steady,
    output logic signed [5:0] offset,     // edge code = data code + 16 + offset
    // prbs checker
    output logic              chk_clear,
    output logic              chk_valid,
    input  logic              chk_locked,
    input  logic [15:0]       chk_errors,
    // status
    output logic [2:0]        state,      // 0 RESET, 1 CTLE, 2 CDR, 3 OFFSET, 4 MISSION, 5 ERROR
    output logic [3:0]        error_code, // 1 no score, 2 flat scores, 3 no transitions, 4 no lock,
                                          // 5 no eye
    output logic              dp_rst
);
    localparam logic [2:0] S_RESET = 3'd0, S_CTLE = 3'd1, S_CDR = 3'd2, S_OFFSET = 3'd3,
                           S_MISSION = 3'd4, S_ERROR = 3'd5;
    localparam logic [3:0] E_NONE = 4'd0, E_NO_SCORE = 4'd1, E_FLAT = 4'd2,
                           E_NO_TRANSITIONS = 4'd3, E_NO_LOCK = 4'd4, E_NO_EYE = 4'd5;

    typedef enum logic [2:0] {P_MOVE, P_CLEAR, P_RELOCK, P_DWELL, P_BACK, P_FINAL} step_t;

    logic [15:0]       count;             // words in this state or step
    logic [8:0]        lock_count;
    logic              started;
    logic [15:0]       errors_last;
    step_t             step;
    logic              right;             // scanning toward positive offsets
    logic signed [5:0] scan, edge_high;
    logic              pass_now, passed, last_point;
    logic signed [5:0] next_scan;
    logic signed [6:0] centre;

    // TRANSITION MONITOR
    logic        last_bit, active;
    logic [15:0] window_count, active_count;
    logic        window_end, starved;

    assign active     = |(word ^ {word[30:0], last_bit});
    assign window_end = window_count == 16'(TRANS_WINDOW - 1);
    assign starved    = window_end && (active_count + {15'd0, active}) < 16'(TRANS_MIN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bit <= 1'b0; window_count <= '0; active_count <= '0;
        end else begin
            last_bit <= word[31];
            if (state != S_CDR && state != S_OFFSET) begin
                window_count <= '0; active_count <= '0;
            end else if (window_end) begin
                window_count <= '0; active_count <= '0;
            end else begin
                window_count <= window_count + 16'd1;
                active_count <= active_count + {15'd0, active};
            end
        end
    end

    // OFFSET SCAN
    // The data samples step away from the edge samples an offset at a time, and each side ends at
    // its first offset with an error; the centre lies halfway between the two. While the data
    // samples are away, their errors would corrupt the votes, so the loop coasts on its frequency;
    // between offsets they come home and the loop follows the votes again.
    assign pass_now   = chk_locked && chk_errors == '0;
    assign last_point = right ? (scan == 6'(SPAN)) : (scan == -6'(SPAN));
    assign next_scan  = right ? scan + 6'sd1 : scan - 6'sd1;
    assign centre     = (7'(edge_high) + 7'(scan) + (passed ? -7'sd1 : 7'sd0)) >>> 1;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_RESET; error_code <= E_NONE; dp_rst <= 1'b1; count <= '0;
            ctle_start <= 1'b0; started <= 1'b0; cdr_clear <= 1'b1; cdr_run <= 1'b0;
            cdr_coast <= 1'b0; chk_clear <= 1'b1; chk_valid <= 1'b0; lock_count <= '0;
            errors_last <= '0; offset <= '0; step <= P_MOVE; right <= 1'b1; scan <= '0;
            edge_high <= '0; passed <= 1'b0;
        end else begin
            ctle_start  <= 1'b0;
            chk_clear   <= 1'b0;
            count       <= count + 16'd1;
            errors_last <= chk_errors;
            case (state)
                S_RESET: begin
                    if (count >= 16'(SETTLE)) begin
                        dp_rst <= 1'b0; cdr_clear <= 1'b0; count <= '0; started <= 1'b0;
                        state <= S_CTLE;
                    end
                end

                S_CTLE: begin
                    ctle_start <= !started;
                    started    <= 1'b1;
                    if (started && !ctle_start && ctle_done) begin
                        if (ctle_no_score) begin
                            error_code <= E_NO_SCORE; state <= S_ERROR;
                        end else if (ctle_flat) begin
                            error_code <= E_FLAT; state <= S_ERROR;
                        end else begin
                            cdr_run <= 1'b1; chk_valid <= 1'b1; chk_clear <= 1'b1;
                            count <= '0; lock_count <= '0; state <= S_CDR;
                        end
                    end
                end

                S_CDR: begin
                    if (chk_locked && cdr_steady && chk_errors == errors_last)
                        lock_count <= lock_count + 9'd1;
                    else
                        lock_count <= '0;
                    if (starved) begin
                        error_code <= E_NO_TRANSITIONS; state <= S_ERROR;
                    end else if (lock_count == 9'(LOCK_WORDS - 1)) begin
                        count <= '0; step <= P_MOVE; right <= 1'b1; scan <= '0; offset <= '0;
                        cdr_coast <= 1'b1; state <= S_OFFSET;
                    end else if (count >= 16'(CDR_TIMEOUT)) begin
                        error_code <= E_NO_LOCK; state <= S_ERROR;
                    end
                end

                S_OFFSET: begin
                    if (starved) begin
                        error_code <= E_NO_TRANSITIONS; state <= S_ERROR;
                    end else begin
                        case (step)
                            P_MOVE: if (count >= 16'(MOVE_WORDS)) begin
                                chk_clear <= 1'b1; count <= '0; step <= P_CLEAR;
                            end
                            P_CLEAR: begin             // the checker sees the clear
                                count <= '0; step <= P_RELOCK;
                            end
                            P_RELOCK: if (count >= 16'(RELOCK_WORDS)) begin
                                count <= '0;
                                if (chk_locked) begin
                                    step <= P_DWELL;
                                end else begin
                                    passed <= 1'b0; offset <= '0; cdr_coast <= 1'b0;
                                    step <= P_BACK;
                                end
                            end
                            P_DWELL: if (!pass_now || count >= 16'(DWELL_WORDS)) begin
                                count <= '0; passed <= pass_now;
                                offset <= '0; cdr_coast <= 1'b0; step <= P_BACK;
                            end
                            P_BACK: if (count >= 16'(BACK_WORDS)) begin
                                count <= '0;
                                if (scan == '0 && !passed) begin
                                    error_code <= E_NO_EYE; state <= S_ERROR;
                                end else if (passed && !last_point) begin
                                    scan <= next_scan; offset <= next_scan; cdr_coast <= 1'b1;
                                    step <= P_MOVE;
                                end else if (right) begin
                                    // first error on this side, or one past the last offset
                                    edge_high <= passed ? next_scan : scan;
                                    right <= 1'b0; scan <= -6'sd1; offset <= -6'sd1;
                                    cdr_coast <= 1'b1; step <= P_MOVE;
                                end else begin
                                    offset <= centre[5:0]; step <= P_FINAL;
                                end
                            end
                            P_FINAL: begin
                                if (count == 16'(MOVE_WORDS)) chk_clear <= 1'b1;
                                if (count > 16'(MOVE_WORDS + 1) && chk_locked) begin
                                    state <= S_MISSION;
                                end else if (count >= 16'(MOVE_WORDS + FINAL_WORDS)) begin
                                    error_code <= E_NO_LOCK; state <= S_ERROR;
                                end
                            end
                            default: step <= P_MOVE;
                        endcase
                    end
                end

                S_ERROR: begin
                    cdr_run <= 1'b0; cdr_coast <= 1'b0; chk_valid <= 1'b0; count <= count;
                end

                default: count <= count;    // MISSION holds
            endcase
        end
    end
endmodule

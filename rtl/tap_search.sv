// Tap preset search for the best far-end eye, with a time-out on each score.
module tap_search (
    input  logic        clk,          // word clock
    input  logic        rst_n,
    input  logic        start,        // one-cycle pulse
    input  logic        stop,         // abandon a search (sequencer ERROR or restart): nominal best
    input  logic [15:0] score_to,     // cycles a score may take
    input  logic        score_valid,
    input  logic [11:0] score,        // eye height, 0.1 mV, clamped at 0
    output logic        score_req,
    output logic [4:0]  idx,          // preset under test
    output logic [14:0] taps_test,    // {post[4:0], pre[3:0], main[5:0]} of the preset under test
    output logic        busy,
    output logic        done,         // level: the search has ended (best, no_score or flat)
    output logic        no_score,
    output logic        flat,
    output logic [4:0]  best_idx,
    output logic [14:0] best_taps
);
    // presets of nearly constant total tail current
`include "tap_presets.svh"

    typedef enum logic [1:0] {S_IDLE, S_REQ, S_GAP} st_t;
    st_t         st;
    logic [15:0] tcnt;
    logic [11:0] best_score, first_score;
    logic        differ;

    assign taps_test = preset_taps(idx);
    assign best_taps = preset_taps(best_idx);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; idx <= '0; score_req <= 1'b0; busy <= 1'b0; done <= 1'b0;
            no_score <= 1'b0; flat <= 1'b0; best_idx <= 5'(NOMINAL_INDEX); best_score <= '0;
            first_score <= '0; differ <= 1'b0; tcnt <= '0;
        end else if (start) begin
            st <= S_REQ; idx <= '0; score_req <= 1'b1; busy <= 1'b1; done <= 1'b0;
            no_score <= 1'b0; flat <= 1'b0; best_idx <= 5'(NOMINAL_INDEX); best_score <= '0;
            first_score <= '0; differ <= 1'b0; tcnt <= '0;
        end else if (stop) begin
            if (busy) begin
                st <= S_IDLE; score_req <= 1'b0; busy <= 1'b0; best_idx <= 5'(NOMINAL_INDEX);
            end
        end else begin
            case (st)
                S_REQ: begin
                    if (score_valid) begin
                        score_req <= 1'b0;
                        if (idx == 5'd0)               first_score <= score;
                        else if (score != first_score) differ <= 1'b1;
                        // ties go to the nominal entry, and a zero score never wins
                        if (score > best_score ||
                            (score == best_score && score != '0 && idx == 5'(NOMINAL_INDEX))) begin
                            best_score <= score;
                            best_idx   <= idx;
                        end
                        st <= S_GAP;
                    end else if (tcnt >= score_to) begin   // ERROR "no score" in the sequencer
                        score_req <= 1'b0; busy <= 1'b0; done <= 1'b1; no_score <= 1'b1;
                        best_idx <= 5'(NOMINAL_INDEX);
                        st <= S_IDLE;
                    end else begin
                        tcnt <= tcnt + 16'd1;
                    end
                end
                S_GAP: begin                       // one cycle with score_req low between requests
                    tcnt <= '0;
                    if (idx == 5'(N_PRESETS - 1)) begin
                        busy <= 1'b0; done <= 1'b1;
                        // Equal or zero scores say nothing about the eye, so the search ends
                        // flat on the nominal preset and the sequencer goes to ERROR.
                        if (best_score == '0 || !differ) begin
                            flat <= 1'b1;
                            best_idx <= 5'(NOMINAL_INDEX);
                        end
                        st <= S_IDLE;
                    end else begin
                        idx <= idx + 5'd1;
                        score_req <= 1'b1;
                        st <= S_REQ;
                    end
                end
                default: ;
            endcase
        end
    end
endmodule

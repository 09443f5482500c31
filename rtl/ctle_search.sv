// CTLE code search on scores from the bench, with a time-out on each score.
module ctle_search #(
    parameter logic [4:0] NOMINAL = 5'd20     // {r, c}: the tie-break and fallback code
) (
    input  logic        clk,                  // word clock
    input  logic        rst_n,
    input  logic        start,                // one-cycle pulse
    input  logic [15:0] score_to,             // cycles a score may take
    input  logic        score_valid,
    input  logic [11:0] score,                // eye height at the samplers, 0.1 mV, clamped at 0
    output logic        score_req,
    output logic [4:0]  idx,                  // code under test, {r, c}
    output logic        busy,
    output logic        done,                 // level: ended with a best, no_score or flat
    output logic        no_score,
    output logic        flat,                 // every score equal, or best 0
    output logic [4:0]  best_idx
);
    typedef enum logic [1:0] {S_IDLE, S_REQ, S_GAP} st_t;
    st_t         st;
    logic [15:0] wait_cnt;
    logic [11:0] best_score, first_score;
    logic        differ;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; idx <= '0; score_req <= 1'b0; busy <= 1'b0; done <= 1'b0;
            no_score <= 1'b0; flat <= 1'b0; best_idx <= NOMINAL; best_score <= '0;
            first_score <= '0; differ <= 1'b0; wait_cnt <= '0;
        end else if (start) begin
            st <= S_REQ; idx <= '0; score_req <= 1'b1; busy <= 1'b1; done <= 1'b0;
            no_score <= 1'b0; flat <= 1'b0; best_idx <= NOMINAL; best_score <= '0;
            first_score <= '0; differ <= 1'b0; wait_cnt <= '0;
        end else begin
            case (st)
                S_REQ: begin
                    if (score_valid) begin
                        score_req <= 1'b0;
                        if (idx == 5'd0)               first_score <= score;
                        else if (score != first_score) differ <= 1'b1;
                        // ties go to the nominal code, and a zero score never wins
                        if (score > best_score ||
                            (score == best_score && score != '0 && idx == NOMINAL)) begin
                            best_score <= score;
                            best_idx   <= idx;
                        end
                        st <= S_GAP;
                    end else if (wait_cnt >= score_to) begin
                        score_req <= 1'b0; busy <= 1'b0; done <= 1'b1; no_score <= 1'b1;
                        best_idx <= NOMINAL;
                        st <= S_IDLE;
                    end else begin
                        wait_cnt <= wait_cnt + 16'd1;
                    end
                end
                S_GAP: begin                  // score_req low for a cycle between requests
                    wait_cnt <= '0;
                    if (idx == 5'd31) begin
                        busy <= 1'b0; done <= 1'b1;
                        if (best_score == '0 || !differ) begin
                            flat     <= 1'b1;
                            best_idx <= NOMINAL;
                        end
                        st <= S_IDLE;
                    end else begin
                        idx       <= idx + 5'd1;
                        score_req <= 1'b1;
                        st        <= S_REQ;
                    end
                end
                default: ;
            endcase
        end
    end
endmodule

// Receiver logic: CDR loop, offset training, CTLE search and PRBS checker on the recovered clocks.
module rx_logic #(
    parameter logic [15:0] SCORE_TIMEOUT = 16'd1023,  // words a CTLE score may take
    parameter logic [4:0]  CTLE_NOMINAL  = 5'd20      // {r, c}: r 2, c 4, the middle of both
) (
    input  logic              ck1g56_rx,
    input  logic              ckword_rx,      // toggles on ck1g56_rx falling
    input  logic              por_rx,
    // deserializer, launched on ck1g56_rx rising
    input  logic [15:0]       q,              // data, q[i] the i-th in time
    input  logic [15:0]       e,              // edges, e[i] between q[i] and q[i + 1]
    output logic              dp_rst_rx,
    // phase interpolators
    output logic [15:0]       pid_t,
    output logic              pid_si,
    output logic              pid_sq,
    output logic [15:0]       pie_t,
    output logic              pie_si,
    output logic              pie_sq,
    // ctle
    output logic [2:0]        c,
    output logic [1:0]        r,
    // ctle scoring, answered by the bench
    output logic              score_req,
    input  logic              score_valid,
    input  logic [11:0]       score,          // eye height at the samplers, 0.1 mV, clamped at 0
    // prbs checker
    input  logic              prbs31,         // 0 PRBS7, 1 PRBS31
    output logic              chk_locked,
    output logic [15:0]       chk_errors,
    // status
    output logic [2:0]        state,          // 0 RESET, 1 CTLE, 2 CDR, 3 OFFSET, 4 MISSION,
                                              // 5 ERROR
    output logic [3:0]        error_code,     // 1 no score, 2 flat scores, 3 no transitions,
                                              // 4 no lock, 5 no eye
    output logic signed [5:0] offset          // edge code = data code + 16 + offset
);
    localparam logic [2:0] S_CTLE = 3'd1;

    // RESET
    logic rs1, rst_n;
    always_ff @(posedge ckword_rx or posedge por_rx) begin
        if (por_rx) begin rs1 <= 1'b0; rst_n <= 1'b0; end
        else        begin rs1 <= 1'b1; rst_n <= rs1;  end
    end

    // SAMPLES IN
    logic [15:0] q_in, e_in;
    always_ff @(posedge ck1g56_rx or negedge rst_n) begin
        if (!rst_n) begin q_in <= '0; e_in <= '0; end
        else        begin q_in <= q;  e_in <= e;  end
    end

    // CDR
    // rx_seq's outputs change on ckword_rx rising, a falling edge of ck1g56_rx, and the loop takes
    // them half a cycle later. Its steady flag reaches rx_seq half a cycle after it changes.
    logic signed [5:0] votes;
    logic [5:0]        data_code, edge_code;
    logic              cdr_clear, cdr_run, cdr_coast, cdr_steady;

    bbpd u_bbpd (.clk(ck1g56_rx), .rst_n, .q(q_in), .e(e_in), .votes);

    cdr_loop u_cdr (
        .clk(ck1g56_rx), .rst_n, .clear(cdr_clear), .run(cdr_run), .coast(cdr_coast), .votes,
        .offset, .data_code, .edge_code, .steady(cdr_steady));

    pi_code #(.RESET_CODE(6'd0)) u_pid (
        .clk(ck1g56_rx), .rst_n, .code(data_code), .t(pid_t), .si(pid_si), .sq(pid_sq));

    pi_code #(.RESET_CODE(6'd16)) u_pie (
        .clk(ck1g56_rx), .rst_n, .code(edge_code), .t(pie_t), .si(pie_si), .sq(pie_sq));

    // WORDS AND CHECKER
    logic [31:0] word;
    logic        chk_clear, chk_valid;

    rx_unfold u_unfold (.ck1g56(ck1g56_rx), .ckword(ckword_rx), .q(q_in), .word);

    prbs_chk u_chk (
        .clk(ckword_rx), .rst_n, .clear(chk_clear), .sel31(prbs31), .valid(chk_valid), .word,
        .locked(chk_locked), .errors(chk_errors));

    // CTLE SEARCH
    logic       ctle_start, ctle_req, ctle_busy, ctle_done, ctle_no_score, ctle_flat;
    logic [4:0] ctle_idx, ctle_best;

    ctle_search #(.NOMINAL(CTLE_NOMINAL)) u_ctle (
        .clk(ckword_rx), .rst_n, .start(ctle_start), .score_to(SCORE_TIMEOUT), .score_valid,
        .score, .score_req(ctle_req), .idx(ctle_idx), .busy(ctle_busy), .done(ctle_done),
        .no_score(ctle_no_score), .flat(ctle_flat), .best_idx(ctle_best));

    // the request is registered with the code, so the bench always scores the code on c and r
    always_ff @(posedge ckword_rx or negedge rst_n) begin
        if (!rst_n) begin
            {r, c}    <= CTLE_NOMINAL;
            score_req <= 1'b0;
        end else begin
            {r, c}    <= (state == S_CTLE && ctle_busy) ? ctle_idx : ctle_best;
            score_req <= ctle_req;
        end
    end

    // SEQUENCER
    rx_seq u_seq (
        .clk(ckword_rx), .rst_n, .word, .ctle_start, .ctle_done, .ctle_no_score, .ctle_flat,
        .cdr_clear, .cdr_run, .cdr_coast, .cdr_steady, .offset, .chk_clear, .chk_valid,
        .chk_locked, .chk_errors, .state, .error_code, .dp_rst(dp_rst_rx));
endmodule

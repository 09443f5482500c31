// Transmitter logic: registers, sequencer, duty loop, tap search, pattern generator and fold.
module tx_logic (
    input  logic        ckword,       // word clock, 781.25 MHz
    input  logic        ck1g56,       // fold output clock, 1.5625 GHz
    input  logic        por,
    // to the serializer
    output logic [15:0] d,            // launched on ck1g56 rising
    output logic        dp_rst,
    // static codes to the analog lane
    output logic [5:0]  main,
    output logic [3:0]  pre,
    output logic [4:0]  post,
    output logic [6:0]  dcc,          // signed, two's complement; higher = higher ck12p duty
    input  logic        dcc_up,       // 1: duty above 50 % (asynchronous)
    // tap search scoring (answered by the bench's model)
    output logic        score_req,
    output logic [4:0]  preset_idx,   // preset under test (its taps are on main/pre/post)
    input  logic        score_valid,
    input  logic [11:0] score,        // eye height in 0.1 mV, clamped at 0
    // PRBS checker input (a loopback), word clock
    input  logic [31:0] chk_word,
    input  logic        chk_valid,
    // register port, word clock; rdata is registered (valid the cycle after addr)
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    // status
    output logic [2:0]  state,        // 0 RESET, 1 DCC, 2 TRAIN, 3 MISSION, 4 ERROR
    output logic [3:0]  error_code    // 1 dcc time-out, 2 dcc range, 3 no score, 4 flat scores,
                                      // 5 train time-out
);
    localparam logic [2:0] S_TRAIN = 3'd2, S_MISSION = 3'd3, S_ERROR = 3'd4;

    // RESET
    // por resets asynchronously because the word clock may be stopped while por is high, and it is
    // released through two word-clock flops.
    logic rs1, rst_n;
    always_ff @(posedge ckword or posedge por) begin
        if (por) begin rs1 <= 1'b0; rst_n <= 1'b0; end
        else     begin rs1 <= 1'b1; rst_n <= rs1;  end
    end

    // REGISTERS AND CONTROL
    logic        restart, tap_ovr, dcc_ovr;
    logic [1:0]  pattern;
    logic [14:0] taps_set, taps_q;
    logic [6:0]  dcc_set;
    logic [15:0] dcc_wait, score_to, settle, dcc_to, train_to, fixed, chk_errors;
    logic [3:0]  dcc_lock_n;
    logic        dcc_locked, dcc_sat, dcc_busy, chk_locked;
    logic [6:0]  dcc_code;
    logic        tap_busy, tap_done, tap_no_score, tap_flat, dcc_start, tap_start, stop;
    logic [4:0]  best_idx;
    logic [14:0] taps_test, best_taps;

`include "tap_presets.svh"

    regs #(.TAPS_RST(16'(preset_taps(5'(NOMINAL_INDEX))))) u_regs (
        .clk(ckword), .rst_n, .addr, .wdata, .we, .rdata, .restart,
        .pattern, .tap_ovr, .dcc_ovr, .taps_set, .dcc_set, .dcc_wait, .dcc_lock_n, .score_to,
        .settle, .dcc_to, .train_to, .fixed,
        .state, .error_code, .dcc_locked, .dcc_sat, .chk_locked, .taps_now(taps_q),
        .dcc_now(dcc), .chk_errors, .best(best_idx));

    seq u_seq (
        .clk(ckword), .rst_n, .restart, .settle, .dcc_to, .train_to, .dcc_ovr, .tap_ovr,
        .dcc_start, .dcc_locked, .dcc_sat, .tap_start, .tap_done, .tap_no_score, .tap_flat,
        .state, .error_code, .dp_rst);

    // a loop still running when the sequencer gives up or restarts is stopped
    assign stop = restart || (state == S_ERROR);

    dcc_loop u_dcc (
        .clk(ckword), .rst_n, .start(dcc_start), .stop, .start_code(dcc_set), .dcc_up,
        .wait_cycles(dcc_wait), .lock_n(dcc_lock_n), .code(dcc_code), .busy(dcc_busy),
        .locked(dcc_locked), .sat(dcc_sat));

    tap_search u_tap (
        .clk(ckword), .rst_n, .start(tap_start), .stop, .score_to, .score_valid, .score, .score_req,
        .idx(preset_idx), .taps_test, .busy(tap_busy), .done(tap_done), .no_score(tap_no_score),
        .flat(tap_flat), .best_idx, .best_taps);

    // STATIC CODES
    always_ff @(posedge ckword or negedge rst_n) begin
        if (!rst_n) begin
            taps_q <= preset_taps(5'(NOMINAL_INDEX));
            dcc    <= '0;
        end else begin
            // In ERROR the taps are the best so far, which is the nominal preset after no score,
            // flat scores or an abandoned search.
            if (state == S_TRAIN || state == S_ERROR) begin
                if (tap_ovr)       taps_q <= taps_set;
                else if (tap_busy) taps_q <= taps_test;
                else               taps_q <= best_taps;
            end
            dcc <= dcc_ovr ? dcc_set : dcc_code;
        end
    end
    assign main = taps_q[5:0];
    assign pre  = taps_q[9:6];
    assign post = taps_q[14:10];

    // DATA
    // The generator restarts from its seed on entry to MISSION, so the first word sent is the
    // sequence's first.
    logic        mission;
    logic [31:0] gen_word, word;
    logic        word_valid;
    assign mission = (state == S_MISSION);

    prbs_gen u_gen (
        .clk(ckword), .rst_n, .load(!mission), .en(mission), .sel31(pattern == 2'd1),
        .word(gen_word));

    always_ff @(posedge ckword or negedge rst_n) begin
        if (!rst_n) begin
            word <= '0; word_valid <= 1'b0;
        end else begin
            word_valid <= mission;
            if (!mission)                word <= '0;
            else if (pattern[1] == 1'b0) word <= gen_word;
            else if (pattern == 2'd2)    word <= {fixed, fixed};
            else                         word <= '0;
        end
    end

    logic d_valid;                    // fold bookkeeping for benches (not a port)
    tx_fold u_fold (.ck1g56, .ckword, .word, .word_valid, .d, .d_valid);

    prbs_chk u_chk (
        .clk(ckword), .rst_n, .clear(restart), .sel31(pattern == 2'd1), .valid(chk_valid),
        .word(chk_word), .locked(chk_locked), .errors(chk_errors));
endmodule

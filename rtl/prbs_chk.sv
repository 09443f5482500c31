// PRBS7 and PRBS31 checker on 32-bit words, bit 0 first in time.
module prbs_chk #(
    parameter int LOCK_BITS = 64,    // two words of correct prediction before lock
    parameter int LOSS_BITS = 16     // half a word wrong: the pattern is gone
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,       // restart: HUNT, count zero
    input  logic        sel31,       // 0: PRBS7, 1: PRBS31
    input  logic        valid,       // word is a received word
    input  logic [31:0] word,
    output logic        locked,
    output logic [15:0] errors
);
    localparam int P7_TAP  = 6;      // x^7 + x^6 + 1: b[n] = b[n-6] ^ b[n-7]
    localparam int P31_TAP = 28;     // x^31 + x^28 + 1: b[n] = b[n-28] ^ b[n-31]

    // h[k] is the bit received (HUNT) or expected (LOCKED) k+1 places before the current one
    logic [30:0] h, h_next;
    logic [31:0] bad_q, zero_q;      // last word: wrong predictions, all-zero states
    logic        seen_q, free_q;     // last word was valid; it was predicted free (LOCKED)
    logic [5:0]  wrong, wrong_q;     // wrong bits in the last word, and in the one before
    logic        count_q;            // the word before was predicted free and is to be counted
    logic [5:0]  run_ok;             // HUNT: trailing correct predictions in the last word
    logic        zero_seen;          // HUNT: the state was all zero at some bit of the last word
    logic [7:0]  run, run_next;
    logic [15:0] err_next;

    // one word through the predictor from history s0: {history after it, wrong predictions}
    function automatic logic [62:0] check32(input logic [30:0] s0, input logic [31:0] wd,
                                             input logic sel, input logic free);
        logic [30:0] s;
        logic [31:0] bad;
        logic        p;
        s = s0;
        for (int i = 0; i < 32; i++) begin
            p      = sel ? (s[P31_TAP - 1] ^ s[30]) : (s[P7_TAP - 1] ^ s[6]);
            bad[i] = wd[i] != p;
            s = {s[29:0], free ? p : wd[i]};
        end
        check32 = {s, bad};
    endfunction

    // HUNT: the state before bit i is all zero. Before bit i it holds h[30-i:0] and wd[i-1:0], so
    // for PRBS31 this is an OR of a prefix of each (shared) instead of 32 windows of 31 bits.
    function automatic logic [31:0] zero32(input logic [30:0] s0, input logic [31:0] wd,
                                            input logic sel);
        logic [31:0] any_h, any_w, z7;
        logic [37:0] seq;                       // oldest first: h[6] .. h[0], wd[0] .. wd[30]
        any_h[31] = 1'b0;
        for (int i = 30; i >= 0; i--) any_h[i] = any_h[i + 1] | s0[30 - i];
        any_w[0] = 1'b0;
        for (int i = 1; i < 32; i++)  any_w[i] = any_w[i - 1] | wd[i - 1];
        for (int j = 0; j < 7; j++)   seq[6 - j] = s0[j];
        seq[37:7] = wd[30:0];
        for (int i = 0; i < 32; i++)  z7[i] = seq[i +: 7] == '0;
        zero32 = sel ? ~(any_h | any_w) : z7;
    endfunction

    // ones in a word, as a tree of adds
    function automatic logic [5:0] ones32(input logic [31:0] v);
        logic [1:0] c2 [16];
        logic [2:0] c4 [8];
        logic [3:0] c8 [4];
        logic [4:0] c16 [2];
        for (int i = 0; i < 16; i++) c2[i]  = {1'b0, v[2 * i]} + {1'b0, v[2 * i + 1]};
        for (int i = 0; i < 8; i++)  c4[i]  = {1'b0, c2[2 * i]} + {1'b0, c2[2 * i + 1]};
        for (int i = 0; i < 4; i++)  c8[i]  = {1'b0, c4[2 * i]} + {1'b0, c4[2 * i + 1]};
        for (int i = 0; i < 2; i++)  c16[i] = {1'b0, c8[2 * i]} + {1'b0, c8[2 * i + 1]};
        ones32 = {1'b0, c16[0]} + {1'b0, c16[1]};
    endfunction

    // bits after the last set bit of a word (32 when none is set)
    function automatic logic [5:0] after_last32(input logic [31:0] v);
        after_last32 = 6'd32;
        for (int i = 0; i < 32; i++)
            if (v[i]) after_last32 = 6'(31 - i);
    endfunction

    // PREDICTOR
    // While hunting, the received bits seed the predictor. Once locked it runs free from its own
    // state, so one flipped bit counts as exactly one error.
    logic [62:0] ck;
    logic [31:0] bad, zero;
    assign ck        = check32(h, word, sel31, locked);
    assign h_next    = ck[62:32];
    assign bad       = ck[31:0];
    assign zero      = zero32(h, word, sel31);
    assign wrong     = ones32(bad_q);
    assign run_ok    = after_last32(bad_q | zero_q);
    assign zero_seen = |zero_q;

    // An all-zero state breaks a run like a wrong prediction, so all-zero input never locks. All
    // ones and inverted PRBS foretell wrong bits and never lock either.
    always_comb begin
        // HUNT run length: a clean word adds 32, otherwise the trailing clean bits start a new run
        if (bad_q == '0 && !zero_seen) run_next = (run > 8'd200) ? run : run + 8'd32;
        else                           run_next = {2'b00, run_ok};
        err_next = (errors > 16'hffff - {10'd0, wrong_q}) ? 16'hffff : errors + {10'd0, wrong_q};
    end

    // PREDICTOR REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            h <= '0; bad_q <= '0; zero_q <= '0; seen_q <= 1'b0; free_q <= 1'b0;
        end else begin
            seen_q <= valid && !clear;
            if (clear) begin
                h <= '0;
            end else if (valid) begin
                h      <= h_next;
                bad_q  <= bad;
                zero_q <= zero;
                free_q <= locked;
            end
        end
    end

    // RUN AND LOCK
    // The run count follows the predictor by one word and the error count by two, so lock comes a
    // word and loss two words after the word that caused them. Words predicted free after a loss
    // are not counted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= '0; locked <= 1'b0; errors <= '0; wrong_q <= '0; count_q <= 1'b0;
        end else if (clear) begin
            run <= '0; locked <= 1'b0; errors <= '0; wrong_q <= '0; count_q <= 1'b0;
        end else begin
            wrong_q <= wrong;
            count_q <= seen_q && locked && free_q;
            if (seen_q && !locked && !free_q) begin
                run <= run_next;
                if (run_next >= 8'(LOCK_BITS)) locked <= 1'b1;
            end

            // errors and loss, the count kept
            if (count_q && locked) begin
                errors <= err_next;
                if (wrong_q >= 6'(LOSS_BITS)) begin
                    locked <= 1'b0;
                    run <= '0;
                end
            end
        end
    end
endmodule

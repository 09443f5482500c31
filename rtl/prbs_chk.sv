// prbs_chk: PRBS7 / PRBS31 checker, 32 bits a word, bit 0 first in time.
// HUNT: the received bits seed a predictor (each bit foretold from the bits received before it);
//   LOCK_BITS correct predictions in a row from a non-zero state lock it. An all-zero state resets
//   the run, so all-zero input never locks (design review R6); all ones and inverted PRBS foretell
//   wrong bits and never lock.
// LOCKED: the predictor runs free from its own state, so one flipped bit counts one error; errors
//   saturate at 16'hffff; a word with LOSS_BITS or more errors drops back to HUNT (count kept).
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
    logic [5:0]  wrong;              // wrong bits in this word
    logic [5:0]  run_ok;             // HUNT: trailing correct predictions in this word
    logic        zero_seen;          // HUNT: the state was all zero at some bit of this word
    logic [7:0]  run, run_next;
    logic [15:0] err_next;

    // one word through the predictor from history s0: {history, wrong, trailing correct, zero seen}
    function automatic logic [43:0] check32(input logic [30:0] s0, input logic [31:0] wd,
                                             input logic sel, input logic free);
        logic [30:0] s;
        logic [5:0]  nw, ok;
        logic        z, p;
        s = s0; nw = '0; ok = '0; z = 1'b0;
        for (int i = 0; i < 32; i++) begin
            p = sel ? (s[P31_TAP - 1] ^ s[30]) : (s[P7_TAP - 1] ^ s[6]);
            if (wd[i] != p) begin nw = nw + 6'd1; ok = '0; end
            else            ok = ok + 6'd1;
            if (sel ? (s == '0) : (s[6:0] == '0)) begin z = 1'b1; ok = '0; end
            s = {s[29:0], free ? p : wd[i]};
        end
        check32 = {s, nw, ok, z};
    endfunction

    logic [43:0] ck;
    assign ck        = check32(h, word, sel31, locked);
    assign h_next    = ck[43:13];
    assign wrong     = ck[12:7];
    assign run_ok    = ck[6:1];
    assign zero_seen = ck[0];

    always_comb begin
        // HUNT run length: a clean word adds 32, otherwise the trailing clean bits start a new run
        if (wrong == '0 && !zero_seen) run_next = (run > 8'd200) ? run : run + 8'd32;
        else                           run_next = {2'b00, run_ok};
        err_next = (errors > 16'hffff - {10'd0, wrong}) ? 16'hffff : errors + {10'd0, wrong};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            h <= '0; run <= '0; locked <= 1'b0; errors <= '0;
        end else if (clear) begin
            h <= '0; run <= '0; locked <= 1'b0; errors <= '0;
        end else if (valid) begin
            h <= h_next;
            if (!locked) begin
                run <= run_next;
                if (run_next >= 8'(LOCK_BITS)) locked <= 1'b1;
            end else begin
                errors <= err_next;
                if (wrong >= 6'(LOSS_BITS)) begin
                    locked <= 1'b0;
                    run <= '0;
                end
            end
        end
    end
endmodule

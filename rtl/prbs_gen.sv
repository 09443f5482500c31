// PRBS7 and PRBS31 generator, 32 bits a word, bit 0 first in time.
module prbs_gen (
    input  logic        clk,     // word clock
    input  logic        rst_n,   // asynchronous reset, active low
    input  logic        load,    // reload the seed (the next word starts the sequence)
    input  logic        en,      // advance one word
    input  logic        sel31,   // 0: PRBS7, 1: PRBS31
    output logic [31:0] word     // the next 32 bits, bit 0 first in time
);
    localparam int P7_TAP  = 6;    // x^7 + x^6 + 1
    localparam int P31_TAP = 28;   // x^31 + x^28 + 1

    logic [30:0] st;               // st[k] goes out k bits after st[0]

    // 32 steps of the generator from state s: {next state, word}
    // The state holds bits still to be sent, so the recurrence runs forward: b[n+7] = b[n+1] ^ b[n]
    // for PRBS7 and b[n+31] = b[n+3] ^ b[n] for PRBS31.
    function automatic logic [62:0] step32(input logic [30:0] s0, input logic sel);
        logic [30:0] s;
        logic [31:0] w;
        s = s0;
        for (int i = 0; i < 32; i++) begin
            w[i] = s[0];
            if (sel) s = {s[31 - P31_TAP] ^ s[0], s[30:1]};
            else     s = {24'd0, s[7 - P7_TAP] ^ s[0], s[6:1]};
        end
        step32 = {s, w};
    endfunction

    logic [62:0] nx;
    assign nx   = step32(st, sel31);
    assign word = nx[31:0];

    // The seed (all ones) is sent first, which gives the lane's reference PRBS7.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)      st <= '1;
        else if (load)   st <= sel31 ? 31'h7fff_ffff : 31'h0000_007f;
        else if (en)     st <= nx[62:32];
    end
endmodule

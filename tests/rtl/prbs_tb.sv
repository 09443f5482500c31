// The generator and the checker side by side, each with its own ports (test code only).
`timescale 1ps/1ps
module prbs_tb (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        g_load,
    input  logic        g_en,
    input  logic        g_sel31,
    output logic [31:0] g_word,
    input  logic        c_clear,
    input  logic        c_sel31,
    input  logic        c_valid,
    input  logic [31:0] c_word,
    output logic        c_locked,
    output logic [15:0] c_errors
);
    prbs_gen u_gen (.clk, .rst_n, .load(g_load), .en(g_en), .sel31(g_sel31), .word(g_word));
    prbs_chk u_chk (.clk, .rst_n, .clear(c_clear), .sel31(c_sel31), .valid(c_valid), .word(c_word),
                    .locked(c_locked), .errors(c_errors));
endmodule

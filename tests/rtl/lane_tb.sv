// tx_logic beside a model of the lane's clock dividers (test code only).
`timescale 1ps/1ps
module lane_tb (
    input  logic        ck3,          // 3.125 GHz from the bench
    input  logic        por,
    output logic        ck1g56,
    output logic        ckword,
    output logic [15:0] d,
    output logic        dp_rst,
    output logic [5:0]  main,
    output logic [3:0]  pre,
    output logic [4:0]  post,
    output logic [6:0]  dcc,
    input  logic        dcc_up,
    output logic        score_req,
    output logic [4:0]  preset_idx,
    input  logic        score_valid,
    input  logic [11:0] score,
    input  logic [31:0] chk_word,
    input  logic        chk_valid,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [2:0]  state,
    output logic [3:0]  error_code
);
    // ck1g56 = div(ck3 inverted) and ckword = div(ck1g56 inverted) as in the lane, and por alone
    // holds both. Nothing from the logic reaches them, so if the logic ever needed its clocks
    // stopped or reset to leave RESET, every case on this harness would hang on its cycle limit.
    always @(negedge ck3 or posedge por)
        if (por) ck1g56 <= 1'b0; else ck1g56 <= ~ck1g56;
    always @(negedge ck1g56 or posedge por)
        if (por) ckword <= 1'b0; else ckword <= ~ckword;

    tx_logic u_logic (.*);
endmodule

// rx_logic beside a model of the receiver's clock dividers (test code only).
`timescale 1ps/1ps
module rx_tb (
    input  logic              ck3,
    input  logic              por_rx,
    output logic              ck1g56_rx,
    output logic              ckword_rx,
    input  logic [15:0]       q,
    input  logic [15:0]       e,
    output logic              dp_rst_rx,
    output logic [15:0]       pid_t,
    output logic              pid_si,
    output logic              pid_sq,
    output logic [15:0]       pie_t,
    output logic              pie_si,
    output logic              pie_sq,
    output logic [2:0]        c,
    output logic [1:0]        r,
    output logic              score_req,
    input  logic              score_valid,
    input  logic [11:0]       score,
    input  logic              prbs31,
    output logic              chk_locked,
    output logic [15:0]       chk_errors,
    output logic [2:0]        state,
    output logic [3:0]        error_code,
    output logic signed [5:0] offset
);
    // ck1g56 = div(ck3 inverted), ckword = div(ck1g56 inverted); por alone holds both
    always @(negedge ck3 or posedge por_rx)
        if (por_rx) ck1g56_rx <= 1'b0; else ck1g56_rx <= ~ck1g56_rx;
    always @(negedge ck1g56_rx or posedge por_rx)
        if (por_rx) ckword_rx <= 1'b0; else ckword_rx <= ~ckword_rx;

    rx_logic u_logic (.*);

    // The bench reads the PI outputs and dp_rst_rx on the falling edge of ck1g56_rx, where the
    // signs and dp_rst_rx (with ckword_rx) change. Those five are held from the rising edge before,
    // so every simulator hands the bench the same values there.
    logic [4:0] held;
    always @(posedge ck1g56_rx) held <= {pid_si, pid_sq, pie_si, pie_sq, dp_rst_rx};
    wire [36:0] line_view = {pid_t, pie_t, held};
endmodule

// Register block on the word clock, with a registered read port.
module regs #(
    parameter logic [15:0] TAPS_RST     = 16'd0,
    parameter logic [15:0] DCC_WAIT_RST = 16'd64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        restart,      // sequencer to RESET, the cycle after any write
    // control
    output logic [1:0]  pattern,
    output logic        tap_ovr,
    output logic        dcc_ovr,
    output logic [14:0] taps_set,
    output logic [6:0]  dcc_set,
    output logic [15:0] dcc_wait,
    output logic [3:0]  dcc_lock_n,
    output logic [15:0] score_to,
    output logic [15:0] settle,
    output logic [15:0] dcc_to,
    output logic [15:0] train_to,
    output logic [15:0] fixed,
    // status
    input  logic [2:0]  state,
    input  logic [3:0]  error_code,
    input  logic        dcc_locked,
    input  logic        dcc_sat,
    input  logic        chk_locked,
    input  logic [14:0] taps_now,
    input  logic [6:0]  dcc_now,
    input  logic [15:0] chk_errors,
    input  logic [4:0]  best
);
    logic [15:0] ctrl;

    assign pattern = ctrl[1:0];
    assign tap_ovr = ctrl[2];
    assign dcc_ovr = ctrl[3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl       <= '0;
            taps_set   <= TAPS_RST[14:0];
            dcc_set    <= '0;
            dcc_wait   <= DCC_WAIT_RST;
            dcc_lock_n <= 4'd4;
            score_to   <= 16'd1023;
            settle     <= 16'd64;
            dcc_to     <= 16'd4095;
            train_to   <= 16'd4095;
            fixed      <= 16'haaaa;
            restart    <= 1'b0;
        end else begin
            restart <= we;
            if (we) begin
                case (addr)
                    4'h0: ctrl       <= {12'd0, wdata[3:0]};
                    4'h1: taps_set   <= wdata[14:0];
                    4'h2: dcc_set    <= wdata[6:0];
                    4'h3: dcc_wait   <= wdata;
                    4'h4: dcc_lock_n <= wdata[3:0];
                    4'h5: score_to   <= wdata;
                    4'h6: settle     <= wdata;
                    4'h7: dcc_to     <= wdata;
                    4'h8: train_to   <= wdata;
                    4'h9: fixed      <= wdata;
                    default: ;   // status registers are read only
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rdata <= '0;
        else begin
            case (addr)
                4'h0: rdata <= ctrl;
                4'h1: rdata <= {1'b0, taps_set};
                4'h2: rdata <= {9'd0, dcc_set};
                4'h3: rdata <= dcc_wait;
                4'h4: rdata <= {12'd0, dcc_lock_n};
                4'h5: rdata <= score_to;
                4'h6: rdata <= settle;
                4'h7: rdata <= dcc_to;
                4'h8: rdata <= train_to;
                4'h9: rdata <= fixed;
                4'ha: rdata <= {5'd0, chk_locked, dcc_sat, dcc_locked, error_code, 1'b0, state};
                4'hb: rdata <= {1'b0, taps_now};
                4'hc: rdata <= {9'd0, dcc_now};
                4'hd: rdata <= chk_errors;
                4'he: rdata <= {11'd0, best};
                default: rdata <= 16'h5e71;
            endcase
        end
    end
endmodule

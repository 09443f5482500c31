// regs: synchronous register block on the word clock (addr[3:0], wdata[15:0], we, rdata[15:0]).
// Any write restarts the sequencer from RESET (restart pulse, one cycle after the write).
//   0 CTRL      rw  [1:0] pattern: 0 PRBS7, 1 PRBS31, 2 fixed word (FIXED), 3 zeros
//                   [2] tap override (skip TRAIN, taps from TAPS), [3] dcc override (skip DCC, code
//                   from DCC_SET); reset 0
//   1 TAPS      rw  [5:0] main, [9:6] pre, [14:10] post: the override taps; reset the nominal preset
//   2 DCC_SET   rw  [6:0] signed duty code: the override code, and the loop's start code; reset 0
//   3 DCC_WAIT  rw  word-clock cycles the loop waits after each step (>= 3 tau of the comparator
//                   filter, design review R3); reset DCC_WAIT_RST
//   4 DCC_LOCK  rw  [3:0] reversals that lock the duty loop; reset 4
//   5 SCORE_TO  rw  word-clock cycles a score may take before ERROR "no score"; reset 1023
//   6 SETTLE    rw  word-clock cycles of RESET (dp_rst held, bias settling); reset 64
//   7 DCC_TO    rw  DCC state time-out in units of 16 word-clock cycles; reset 4095
//   8 TRAIN_TO  rw  TRAIN state time-out in units of 16 word-clock cycles; reset 4095
//   9 FIXED     rw  the fixed pattern's 16 bits (sent twice a word); reset 16'haaaa
//   A STATUS    ro  [2:0] state, [7:4] error code, [8] dcc locked, [9] dcc saturated,
//                   [10] checker locked
//   B TAPS_NOW  ro  [5:0] main, [9:6] pre, [14:10] post as driven
//   C DCC_NOW   ro  [6:0] duty code as driven
//   D CHK_ERR   ro  the checker's saturating error count
//   E BEST      ro  [4:0] preset index chosen by the tap search
//   F ID        ro  16'h5e71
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
    output logic        restart,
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

// Transmitter bring-up sequencer on the word clock.
module seq (
    input  logic        clk,          // word clock
    input  logic        rst_n,
    input  logic        restart,      // register write: back to RESET
    input  logic [15:0] settle,       // RESET length, word-clock cycles
    input  logic [15:0] dcc_to,       // DCC time-out, units of 16 cycles
    input  logic [15:0] train_to,     // TRAIN time-out, units of 16 cycles
    input  logic        dcc_ovr,
    input  logic        tap_ovr,
    // duty loop
    output logic        dcc_start,
    input  logic        dcc_locked,
    input  logic        dcc_sat,
    // tap search
    output logic        tap_start,
    input  logic        tap_done,
    input  logic        tap_no_score,
    input  logic        tap_flat,
    // out
    output logic [2:0]  state,
    output logic [3:0]  error_code,
    output logic        dp_rst
);
    localparam logic [2:0] S_RESET = 3'd0, S_DCC = 3'd1, S_TRAIN = 3'd2, S_MISSION = 3'd3,
                           S_ERROR = 3'd4;
    localparam logic [3:0] E_NONE = 4'd0, E_DCC_TIMEOUT = 4'd1, E_DCC_RANGE = 4'd2,
                           E_NO_SCORE = 4'd3, E_FLAT = 4'd4, E_TRAIN_TIMEOUT = 4'd5;

    logic [19:0] cnt;                 // cycles in this state
    logic [1:0]  entered;             // DCC or TRAIN: 0 give the start pulse, 1 let it land, 2 watch

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_RESET; error_code <= E_NONE; dp_rst <= 1'b1; cnt <= '0;
            dcc_start <= 1'b0; tap_start <= 1'b0; entered <= 2'd0;
        end else if (restart) begin
            state <= S_RESET; error_code <= E_NONE; dp_rst <= 1'b1; cnt <= '0;
            dcc_start <= 1'b0; tap_start <= 1'b0; entered <= 2'd0;
        end else begin
            dcc_start <= 1'b0;
            tap_start <= 1'b0;
            cnt <= cnt + 20'd1;
            case (state)
                // dp_rst is held while the bias settles, and it is the only reset driven here. A
                // clock is never stopped or reset, because the sequencer runs on the word clock
                // from the lane's dividers and RESET would then never end.
                S_RESET: begin
                    dp_rst <= 1'b1;
                    if (cnt >= {4'd0, settle}) begin
                        dp_rst <= 1'b0; cnt <= '0; entered <= 2'd0;
                        state <= S_DCC;
                    end
                end
                S_DCC: begin
                    if (dcc_ovr) begin
                        cnt <= '0; entered <= 2'd0; state <= S_TRAIN;
                    end else if (entered != 2'd2) begin
                        dcc_start <= (entered == 2'd0); entered <= entered + 2'd1;
                    end else if (dcc_sat) begin
                        error_code <= E_DCC_RANGE; state <= S_ERROR;
                    end else if (dcc_locked) begin
                        cnt <= '0; entered <= 2'd0; state <= S_TRAIN;
                    end else if (cnt >= {dcc_to, 4'd0}) begin
                        error_code <= E_DCC_TIMEOUT; state <= S_ERROR;
                    end
                end
                S_TRAIN: begin
                    if (tap_ovr) begin
                        state <= S_MISSION;
                    end else if (entered != 2'd2) begin
                        tap_start <= (entered == 2'd0); entered <= entered + 2'd1;
                    end else if (tap_done && tap_no_score) begin
                        error_code <= E_NO_SCORE; state <= S_ERROR;
                    end else if (tap_done && tap_flat) begin
                        error_code <= E_FLAT; state <= S_ERROR;
                    end else if (tap_done) begin
                        state <= S_MISSION;
                    end else if (cnt >= {train_to, 4'd0}) begin
                        error_code <= E_TRAIN_TIMEOUT; state <= S_ERROR;
                    end
                end
                default: cnt <= cnt;      // MISSION and ERROR hold until a register write
            endcase
        end
    end
endmodule

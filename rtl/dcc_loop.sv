// Duty-cycle loop from the comparator's decisions to the signed DAC code.
module dcc_loop (
    input  logic        clk,          // word clock
    input  logic        rst_n,
    input  logic        start,        // one-cycle pulse: begin at start_code
    input  logic        stop,         // end a walk (sequencer ERROR or restart): the code holds
    input  logic [6:0]  start_code,   // signed
    input  logic        dcc_up,       // 1: duty above 50 %, asynchronous
    input  logic [15:0] wait_cycles,  // settling wait after each step
    input  logic [3:0]  lock_n,       // reversals that lock the loop
    output logic [6:0]  code,         // signed, two's complement, the DAC's own bits
    output logic        busy,
    output logic        locked,
    output logic        sat           // duty error beyond the DAC's range
);
    localparam logic [6:0] CODE_MAX = 7'sd63;
    localparam logic [6:0] CODE_MIN = -7'sd64;

    logic       up_s1, up_s2;
    logic [16:0] wcnt;                // wait_cycles plus the synchroniser's two
    logic [3:0] rev;                  // reversals seen
    logic       last_dn, have_last;   // direction of the last step

    // SYNCHRONISER
    // dcc_up comes from the comparator with no relation to the word clock, so it passes two flops
    // before any decision reads it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_s1 <= 1'b0;
            up_s2 <= 1'b0;
        end else begin
            up_s1 <= dcc_up;
            up_s2 <= up_s1;
        end
    end

    // WALK
    // A higher code gives a higher duty, so the code steps against dcc_up. A step wanted past
    // either end of the range sets sat and stops the loop with its code held, and the sequencer
    // then goes to ERROR.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0; busy <= 1'b0; locked <= 1'b0; sat <= 1'b0;
            wcnt <= '0; rev <= '0; last_dn <= 1'b0; have_last <= 1'b0;
        end else if (start) begin
            code <= start_code; busy <= 1'b1; locked <= 1'b0; sat <= 1'b0;
            wcnt <= {1'b0, wait_cycles} + 17'd2; rev <= '0; have_last <= 1'b0;
        end else if (stop) begin
            busy <= 1'b0;
        end else if (busy) begin
            if (wcnt != '0) begin
                wcnt <= wcnt - 17'd1;
            end else if (up_s2) begin                     // duty above 50 %: step down
                if (code == CODE_MIN) begin
                    sat <= 1'b1; busy <= 1'b0;
                end else begin
                    code <= code - 7'd1;
                    wcnt <= {1'b0, wait_cycles} + 17'd2;
                    have_last <= 1'b1; last_dn <= 1'b1;
                    if (have_last && !last_dn) begin
                        rev <= rev + 4'd1;
                        if (rev + 4'd1 >= lock_n) begin locked <= 1'b1; busy <= 1'b0; end
                    end
                end
            end else begin                                // duty below 50 %: step up
                if (code == CODE_MAX) begin
                    sat <= 1'b1; busy <= 1'b0;
                end else begin
                    code <= code + 7'd1;
                    wcnt <= {1'b0, wait_cycles} + 17'd2;
                    have_last <= 1'b1; last_dn <= 1'b0;
                    if (have_last && last_dn) begin
                        rev <= rev + 4'd1;
                        if (rev + 4'd1 >= lock_n) begin locked <= 1'b1; busy <= 1'b0; end
                    end
                end
            end
        end
    end
endmodule

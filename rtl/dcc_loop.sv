// dcc_loop: the duty-cycle loop (design review R3, R8, second review S3).
// dcc_up = 1 means the sensed duty of ck12p is above 50 %: the code steps DOWN (a higher code gives
// a higher duty, cells/README.md). dcc_up is asynchronous to the word clock: two flops. After each
// step the loop waits `wait_cycles` word-clock cycles (set to >= 3 tau of the comparator filter)
// plus the synchroniser's two, then decides the next step. The code is signed 7-bit, two's
// complement, the same bits the dcc_dac reads. `lock_n` reversals of the step direction lock the
// loop, which then holds its code. Saturation: at -64 still told to go down, or at +63 still told to
// go up, the duty error is beyond the DAC's range: sat is set and the loop stops (the sequencer goes
// to ERROR with its code).
module dcc_loop (
    input  logic        clk,          // word clock
    input  logic        rst_n,
    input  logic        start,        // one-cycle pulse: begin at start_code
    input  logic        stop,         // end a walk (sequencer ERROR or restart): the code holds
    input  logic [6:0]  start_code,   // signed
    input  logic        dcc_up,       // asynchronous comparator output
    input  logic [15:0] wait_cycles,
    input  logic [3:0]  lock_n,
    output logic [6:0]  code,         // signed, two's complement
    output logic        busy,
    output logic        locked,
    output logic        sat
);
    localparam logic [6:0] CODE_MAX = 7'sd63;
    localparam logic [6:0] CODE_MIN = -7'sd64;

    logic       up_s1, up_s2;         // synchroniser
    logic [16:0] wcnt;                // wait counter (wait_cycles + 2)
    logic [3:0] rev;                  // reversals seen
    logic       last_dn, have_last;   // direction of the last step

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_s1 <= 1'b0;
            up_s2 <= 1'b0;
        end else begin
            up_s1 <= dcc_up;
            up_s2 <= up_s1;
        end
    end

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

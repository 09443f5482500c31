// Second-order bang-bang CDR loop from phase votes to the data and edge PI codes.
module cdr_loop #(
    parameter int LATENCY       = 8,      // sampler to PI code, ck1g56 cycles
    parameter int FRAC          = 12,     // fractional bits of phase and frequency, in codes
    parameter int KP_SHIFT      = 4,      // proportional step 2^-4 code a cycle
    parameter int KI_SHIFT      = 11,     // frequency step 2^-11 code a cycle, each cycle
    parameter int FREQ_LIMIT    = 1 << (FRAC - 2),  // 0.25 code a cycle, 488 ppm
    parameter int STEADY_CYCLES = 256,
    parameter int STEADY_LIMIT  = 32
) (
    input  logic              clk,        // ck1g56
    input  logic              rst_n,
    input  logic              clear,      // phase back to the reset codes, frequency zero
    input  logic              run,        // follow the votes; phase and frequency hold otherwise
    input  logic              coast,      // ignore the votes, the phase moves on the frequency
    input  logic signed [5:0] votes,      // early minus late
    input  logic signed [5:0] offset,     // edge code = data code + 16 + offset
    output logic [5:0]        data_code,
    output logic [5:0]        edge_code,
    output logic              steady      // votes balanced over the last window
);
    localparam int PHASE_BITS = 6 + FRAC;
    localparam logic [PHASE_BITS-1:0] EDGE_RESET        = PHASE_BITS'(16) << FRAC;
    localparam logic [PHASE_BITS-1:0] PROPORTIONAL_STEP = PHASE_BITS'(1) << (FRAC - KP_SHIFT);
    localparam logic [FRAC-1:0]       INTEGRAL_STEP     = FRAC'(1) << (FRAC - KI_SHIFT);
    localparam logic signed [FRAC:0]  FREQ_MAX          = (FRAC + 1)'(FREQ_LIMIT);

    // a larger proportional step dithers over more than 2 codes at this latency
    if ((1 << KP_SHIFT) < LATENCY + 1) begin : gain_check
        $error("cdr_loop: proportional step above 1/(LATENCY + 1) code a cycle");
    end

    logic [PHASE_BITS-1:0]  phase;        // edge phase in codes, modulo 64
    logic signed [FRAC-1:0] freq;         // codes a cycle
    logic signed [FRAC:0]   freq_sum;
    logic                   up, down;
    logic [5:0]             edge_target, data_target;

    assign up   = votes > 0 && !coast;
    assign down = votes < 0 && !coast;

    // LOOP FILTER
    always_comb begin
        freq_sum = (FRAC + 1)'(freq);
        if (up)   freq_sum = freq_sum + $signed({1'b0, INTEGRAL_STEP});
        if (down) freq_sum = freq_sum - $signed({1'b0, INTEGRAL_STEP});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= EDGE_RESET;
            freq  <= '0;
        end else if (clear) begin
            phase <= EDGE_RESET;
            freq  <= '0;
        end else if (run) begin
            phase <= phase + PHASE_BITS'(freq) + (up ? PROPORTIONAL_STEP : '0)
                     - (down ? PROPORTIONAL_STEP : '0);
            if (freq_sum > FREQ_MAX)       freq <= FREQ_MAX[FRAC-1:0];
            else if (freq_sum < -FREQ_MAX) freq <= -FREQ_MAX[FRAC-1:0];
            else                           freq <= freq_sum[FRAC-1:0];
        end
    end

    // CODES
    // Each code takes one step a cycle toward its target, the short way round.
    assign edge_target = phase[PHASE_BITS-1:FRAC];
    assign data_target = edge_target - 6'd16 - offset;

    function automatic logic [5:0] toward(input logic [5:0] code, input logic [5:0] target);
        logic [5:0] diff;
        diff = target - code;
        if (diff == '0)   toward = code;
        else if (diff[5]) toward = code - 6'd1;
        else              toward = code + 6'd1;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_code <= 6'd0;
            edge_code <= 6'd16;
        end else begin
            data_code <= toward(data_code, data_target);
            edge_code <= toward(edge_code, edge_target);
        end
    end

    // LOCK MONITOR
    localparam int BALANCE_BITS = $clog2(STEADY_CYCLES) + 2;
    localparam logic signed [BALANCE_BITS-1:0] BALANCE_MAX = BALANCE_BITS'(STEADY_LIMIT);
    localparam logic signed [BALANCE_BITS-1:0] BALANCE_ONE = BALANCE_BITS'(1);

    logic [$clog2(STEADY_CYCLES)-1:0] window;
    logic signed [BALANCE_BITS-1:0]   balance, balance_next;

    always_comb begin
        balance_next = balance;
        if (up)   balance_next = balance_next + BALANCE_ONE;
        if (down) balance_next = balance_next - BALANCE_ONE;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= '0; balance <= '0; steady <= 1'b0;
        end else if (!run || clear) begin
            window <= '0; balance <= '0; steady <= 1'b0;
        end else begin
            window <= window + 1'b1;
            if (window == '1) begin
                steady  <= balance_next <= BALANCE_MAX && balance_next >= -BALANCE_MAX;
                balance <= '0;
            end else begin
                balance <= balance_next;
            end
        end
    end
endmodule

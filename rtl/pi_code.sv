// Phase interpolator code to thermometer units and quadrant signs.
module pi_code #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic        clk,              // ck1g56
    input  logic        rst_n,
    input  logic [5:0]  code,             // 1.25 ps later a code, one step a cycle at most
    output logic [15:0] t,                // units on the Q side, t[0] first
    output logic        si,               // I side inverted
    output logic        sq                // Q side inverted
);
    // QUADRANTS
    // Code 16 k + n puts n units (k even) or 16 - n units (k odd) on the Q side. The phase turns
    // from +I through +Q, -I and -Q, so I is inverted in quadrants 1 and 2 and Q in 2 and 3.
    function automatic logic [4:0] q_units(input logic [5:0] value);
        q_units = value[4] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
    endfunction

    function automatic logic [15:0] thermometer(input logic [4:0] n);
        thermometer = 16'((17'd1 << n) - 17'd1);
    endfunction

    function automatic logic i_sign(input logic [5:0] value);
        i_sign = value[5] ^ value[4];
    endfunction

    function automatic logic q_sign(input logic [5:0] value);
        q_sign = value[5];
    endfunction

    localparam logic [4:0] RESET_UNITS = q_units(RESET_CODE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) t <= thermometer(RESET_UNITS);
        else        t <= thermometer(q_units(code));
    end

    // SIGNS
    // A sign follows the new code half a cycle ahead of the units, and only when that code puts
    // units on its side. Since the code moves one step a cycle at most, the units still driven then
    // leave that side empty, so a quadrant change never drives a unit with the wrong sign.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            si <= (RESET_UNITS == 5'd16) ? 1'b0 : i_sign(RESET_CODE);
            sq <= (RESET_UNITS == 5'd0)  ? 1'b0 : q_sign(RESET_CODE);
        end else begin
            if (q_units(code) != 5'd16) si <= i_sign(code);
            if (q_units(code) != 5'd0)  sq <= q_sign(code);
        end
    end
endmodule

// Received half words at ck1g56 paired into 32-bit words at ckword, bit 0 first in time.
module rx_unfold (
    input  logic        ck1g56,
    input  logic        ckword,       // toggles on ck1g56 falling
    input  logic [15:0] q,            // registered half word, bit i the i-th in time
    output logic [31:0] word          // changes on ckword rising
);
    logic [15:0] first;
    logic [31:0] pair;

    // ckword is low at the ck1g56 edge before the one that completes a word. The pair then waits
    // 960 ps for ckword rising and holds 320 ps after it.
    always_ff @(posedge ck1g56) begin
        if (!ckword) first <= q;
        else         pair  <= {q, first};
    end

    always_ff @(posedge ckword)
        word <= pair;
endmodule

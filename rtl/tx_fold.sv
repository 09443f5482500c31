// tx_fold: 32-bit words at ckword to 16-bit words at ck1g56, lower half first.
// In the lane ckword = div(ck1g56b): it changes on ck1g56's falling edges, so on a ck1g56 rising edge
// it is half a ck1g56 period from its own edges. ckword high on that edge means a new word arrived on
// the ckword rising edge just before: send its lower half; ckword low: send the upper half. The phase
// is taken from ckword as seen on ck1g56 (design review R1), so the fold needs no reset. d is
// launched on ck1g56 rising (cells/README.md, Clocks and timing); d_i is bit i of the 16-bit word.
module tx_fold (
    input  logic        ck1g56,
    input  logic        ckword,
    input  logic [31:0] word,       // registered on ckword rising (bit 0 first in time)
    input  logic        word_valid, // registered with word (the logic's data is meaningful)
    output logic [15:0] d,
    output logic        d_valid     // d carries a valid half word (bench bookkeeping)
);
    always_ff @(posedge ck1g56) begin
        d       <= ckword ? word[15:0] : word[31:16];
        d_valid <= word_valid;
    end
endmodule

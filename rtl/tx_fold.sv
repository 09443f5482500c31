// tx_fold: 32-bit words at ckword to 16-bit words at ck1g56, lower half first.
// ckword = div(ck1g56b) in the lane, so its edges sit on ck1g56's falling edges. Sampled on ck1g56
// rising it is stable either way, and high means a new word arrived on the ckword edge just before.
// The word is taken on the falling ck1g56 edge after that, 640 ps after ckword rose, which leaves the
// longer ckword tree out of the budget; the lower half goes out on the next rising edge and the upper
// half one cycle later. No reset: the phase comes from ckword itself (design review R1).
module tx_fold (
    input  logic        ck1g56,
    input  logic        ckword,
    input  logic [31:0] word,       // registered on ckword rising (bit 0 first in time)
    input  logic        word_valid, // registered with word (the logic's data is meaningful)
    output logic [15:0] d,
    output logic        d_valid     // d carries a valid half word (bench bookkeeping)
);
    logic        fresh;             // ckword high on the last rising edge
    logic [31:0] held;
    logic        held_valid;

    always_ff @(posedge ck1g56)
        fresh <= ckword;

    always_ff @(negedge ck1g56)
        if (fresh) begin
            held       <= word;
            held_valid <= word_valid;
        end

    // fresh still high here: the held word has just arrived
    always_ff @(posedge ck1g56) begin
        d       <= fresh ? held[15:0] : held[31:16];
        d_valid <= held_valid;
    end
endmodule

// 32-bit words at ckword folded to 16-bit words at ck1g56, lower half first.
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

    // PHASE
    // ckword toggles on ck1g56's falling edges and is stable at a rising edge, where high means a
    // word arrived just before. The fold needs no reset because its phase comes from ckword itself.
    always_ff @(posedge ck1g56)
        fresh <= ckword;

    // The word is taken 640 ps after ckword rose, which leaves the longer ckword tree out of the
    // timing budget.
    always_ff @(negedge ck1g56)
        if (fresh) begin
            held       <= word;
            held_valid <= word_valid;
        end

    // HALVES
    // fresh still high here: the held word has just arrived
    always_ff @(posedge ck1g56) begin
        d       <= fresh ? held[15:0] : held[31:16];
        d_valid <= held_valid;
    end
endmodule

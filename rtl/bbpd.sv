// Alexander bang-bang phase detector on one ck1g56 word of data and edge samples.
module bbpd (
    input  logic              clk,            // ck1g56
    input  logic              rst_n,
    input  logic [15:0]       q,              // data, q[i] the i-th bit in time
    input  logic [15:0]       e,              // e[i] sampled between q[i] and q[i + 1]
    output logic signed [5:0] votes           // early minus late, -16 .. 16
);
    logic        last_q, last_e;              // q[15] and e[15] of the word before
    logic [15:0] old_bit, new_bit, edge_sample, early, late;

    // BIT ORDER
    // Transition k goes from old_bit[k] to new_bit[k] = q[k], and edge_sample[k] lies between them.
    // The first one of a word takes the last data bit and edge sample of the word before.
    assign old_bit     = {q[14:0], last_q};
    assign new_bit     = q;
    assign edge_sample = {e[14:0], last_e};

    // VOTES
    // Early: the edge sample still shows the old bit, so the sampling clock must move later.
    assign early = (old_bit ^ new_bit) & ~(edge_sample ^ old_bit);
    assign late  = (old_bit ^ new_bit) & ~(edge_sample ^ new_bit);

    function automatic logic [4:0] ones16(input logic [15:0] v);
        ones16 = '0;
        for (int i = 0; i < 16; i++) ones16 = ones16 + {4'd0, v[i]};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_q <= 1'b0; last_e <= 1'b0; votes <= '0;
        end else begin
            last_q <= q[15];
            last_e <= e[15];
            votes  <= $signed({1'b0, ones16(early)}) - $signed({1'b0, ones16(late)});
        end
    end
endmodule

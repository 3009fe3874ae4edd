// A small enabled counter (the ripple counter RTL of tests/flow/test_synth.py, 8 bits):
// every bit is D = Q ^ T, so the mixed synthesis maps each onto gt_tffr_1. Used to prove
// that our LEF, Liberty and GDS go through place, route and the final GDS merge.
module ripple (input clk, input rst_n, input en, output reg [7:0] q);
    always @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 0; else if (en) q <= q + 1;
endmodule

// A W-bit counter of gt_cntsh_1 models (count mode, T -> CO chain) with gt_satb_1 at the
// bottom: EN = the hit, ENO -> T of bit 0, CO of the top bit -> TC, the same CLK and
// RESET_B. NHITS hits are presented (EN high at one rising edge each, EN changing 1 ns
// after the rising edge as a synchronous hit would; every 8th cycle has no hit).
// Printed: the count, the flag, whether the count ever went down (a wrap) and whether
// the flag rose before a hit had been refused.
`timescale 1ns/10ps
module satb_chain_tb;
    parameter NHITS = 5000;
    parameter W = 12;
    reg CLK = 0, RESET_B = 0, EN = 0, MODE = 0;
    wire [W-1:0] q;
    wire [W:0] t;            // t[i] = T of bit i, t[W] = top carry
    wire ovf;
    gt_satb_1 sat (.ENO(t[0]), .OVF(ovf), .EN(EN), .TC(t[W]), .CLK(CLK), .RESET_B(RESET_B));
    genvar i;
    generate
        for (i = 0; i < W; i = i + 1) begin : bit
            gt_cntsh_1 b (.Q(q[i]), .CO(t[i+1]), .CLK(CLK), .RESET_B(RESET_B), .MODE(MODE),
                          .T(t[i]), .SI(1'b0));
        end
    endgenerate
    integer n, k, prev, wrapped, early;
    initial begin
        n = 0; k = 1; prev = 0; wrapped = 0; early = 0;
        EN = 1;
        #4 RESET_B = 1;
        while (n < NHITS) begin
            #6 CLK = 1;                      // rising edge: the counter takes EN
            if (EN) n = n + 1;
            #1 EN = (n < NHITS && k % 8 != 7) ? 1 : 0;
            k = k + 1;
            if (q < prev) wrapped = 1;
            if (ovf === 1'b1 && n < (1 << W)) early = 1;
            prev = q;
            #3 CLK = 0;                      // falling edge: the flag looks at TC
        end
        #10 CLK = 1;
        #5 CLK = 0;
        #5 $display("RESULT COUNT=%0d OVF=%b WRAPPED=%0d EARLY=%0d HITS=%0d", q, ovf, wrapped, early, n);
        $finish;
    end
endmodule

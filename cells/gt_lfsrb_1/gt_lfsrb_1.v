// gt_lfsrb_1: LFSR bit, XOR feedback input, shift mode, async active-low reset
// (gamma-tally, IHP SG13G2). RESET_B = 0 -> Q = 0 (asynchronous); else on CLK rising:
//   MODE = 0: Q <= A ^ B;   MODE = 1 (shift): Q <= A.
// Delays are placeholders (0.0) to be annotated; a timing-check violation makes Q X.
`timescale 1ns/10ps
`celldefine
module gt_lfsrb_1 (Q, CLK, RESET_B, MODE, A, B);
	output Q;
	input CLK, RESET_B, MODE, A, B;
	reg notifier;
	reg IQ;

	// Function
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B) IQ <= 1'b0;
		else if (CLK === 1'b1 && RESET_B === 1'b1) IQ <= MODE ? A : (A ^ B);
		else IQ <= 1'bx;
	always @(notifier) IQ <= 1'bx;
	buf (Q, IQ);

	// Timing
	specify
		(negedge RESET_B => (Q +: 1'b0)) = (0.0, 0.0);
		(posedge CLK => (Q +: A)) = (0.0, 0.0);
		$setuphold (posedge CLK &&& RESET_B, posedge A, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, negedge A, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, posedge B, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, negedge B, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, posedge MODE, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, negedge MODE, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine

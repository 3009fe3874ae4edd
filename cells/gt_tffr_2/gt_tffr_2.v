// gt_tffr_2: toggle flip-flop, 2x output drive, asynchronous active-low reset (gamma-tally, IHP SG13G2).
// Function: RESET_B = 0 -> Q = 0 (asynchronous); else on CLK rising: Q <= Q ^ T.
// Functional model with specify paths; delays are placeholders (0.0) to be annotated
// from the Liberty/SDF; a timing-check violation drives Q to X through the notifier.
`timescale 1ns/10ps
`celldefine
module gt_tffr_2 (Q, CLK, RESET_B, T);
	output Q;
	input CLK, RESET_B, T;
	reg notifier;
	reg IQ;

	// Function
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B) IQ <= 1'b0;
		else if (CLK === 1'b1 && RESET_B === 1'b1) IQ <= IQ ^ T;
		else IQ <= 1'bx;
	always @(notifier) IQ <= 1'bx;
	buf (Q, IQ);

	// Timing
	specify
		(negedge RESET_B => (Q +: 1'b0)) = (0.0, 0.0);
		(posedge CLK => (Q +: T)) = (0.0, 0.0);
		$setuphold (posedge CLK &&& RESET_B, posedge T, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, negedge T, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine

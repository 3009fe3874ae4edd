// gt_cntsh_2: counter/shift bit, 2x Q output drive, asynchronous active-low reset (gamma-tally, IHP SG13G2).
// Function: RESET_B = 0 -> Q = 0 (asynchronous); else on CLK rising:
//   MODE = 0 (count): Q <= Q ^ T;   MODE = 1 (shift): Q <= SI.
// CO = T & Q (combinational carry; chain CO -> T of the next bit, Q -> SI of the next bit).
// Delays are placeholders (0.0) to be annotated; a timing-check violation makes Q X.
`timescale 1ns/10ps
`celldefine
module gt_cntsh_2 (Q, CO, CLK, RESET_B, MODE, T, SI);
	output Q, CO;
	input CLK, RESET_B, MODE, T, SI;
	reg notifier;
	reg IQ;

	// Function
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B) IQ <= 1'b0;
		else if (CLK === 1'b1 && RESET_B === 1'b1) IQ <= MODE ? SI : (IQ ^ T);
		else IQ <= 1'bx;
	always @(notifier) IQ <= 1'bx;
	buf (Q, IQ);
	and (CO, T, IQ);

	// Timing
	specify
		(negedge RESET_B => (Q +: 1'b0)) = (0.0, 0.0);
		(posedge CLK => (Q +: SI)) = (0.0, 0.0);
		(negedge RESET_B => (CO +: 1'b0)) = (0.0, 0.0);
		(posedge CLK => (CO +: SI)) = (0.0, 0.0);
		(T => CO) = (0.0, 0.0);
		$setuphold (posedge CLK &&& RESET_B, posedge T, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, negedge T, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, posedge SI, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, negedge SI, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, posedge MODE, 0.0, 0.0, notifier);
		$setuphold (posedge CLK &&& RESET_B, negedge MODE, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine

// gt_grayb_1: Gray-code counter bit with shift mode, asynchronous active-low reset
// (gamma-tally, IHP SG13G2).
// Function: RESET_B = 0 -> Q = 0 (asynchronous); else on CLK rising:
//   MODE = 0 (count): Q <= Q ^ T;   MODE = 1 (shift): Q <= SI.
// Chain outputs (combinational): TO = AI & Q, AO = AI & !Q.
// Chain (cells/gt_grayb_1/NOTES.md): a parity bit P (T = AI = EN) then the Gray bits
// G0..G(n-1): G0.T = P.AO, G0.AI = P.TO; G(k).T = G(k-1).TO, G(k).AI = G(k-1).AO
// (1 <= k <= n-2); the top bit G(n-1).T = G(n-2).AI, G(n-1).AI unused (tie 0).
// Delays are placeholders (0.0) to be annotated; a timing-check violation makes Q X.
`timescale 1ns/10ps
`celldefine
module gt_grayb_1 (Q, TO, AO, CLK, RESET_B, MODE, T, SI, AI);
	output Q, TO, AO;
	input CLK, RESET_B, MODE, T, SI, AI;
	reg notifier;
	reg IQ;

	// Function
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B) IQ <= 1'b0;
		else if (CLK === 1'b1 && RESET_B === 1'b1) IQ <= MODE ? SI : (IQ ^ T);
		else IQ <= 1'bx;
	always @(notifier) IQ <= 1'bx;
	buf (Q, IQ);
	and (TO, AI, IQ);
	and (AO, AI, !IQ);

	// Timing
	specify
		(negedge RESET_B => (Q +: 1'b0)) = (0.0, 0.0);
		(posedge CLK => (Q +: SI)) = (0.0, 0.0);
		(negedge RESET_B => (TO +: 1'b0)) = (0.0, 0.0);
		(posedge CLK => (TO +: SI)) = (0.0, 0.0);
		(negedge RESET_B => (AO -: 1'b0)) = (0.0, 0.0);
		(posedge CLK => (AO -: SI)) = (0.0, 0.0);
		(AI => TO) = (0.0, 0.0);
		(AI => AO) = (0.0, 0.0);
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

// gt_cfglatd_1: hardened pixel trim latch (DICE storage, guard rings), level-sensitive D latch (gamma-tally, IHP SG13G2).
// Function: GATE = 1 -> Q follows D (transparent); GATE = 0 -> Q holds the value D had
// when GATE fell. Functional model with specify paths; delays are placeholders (0.0) to
// be annotated from the Liberty/SDF; a timing-check violation drives Q to X through the
// notifier.
`timescale 1ns/10ps
`celldefine
module gt_cfglatd_1 (Q, D, GATE);
	output Q;
	input D, GATE;
	reg notifier;
	reg IQ;

	// Function
	always @(D or GATE)
		if (GATE === 1'b1) IQ <= D;
		else if (GATE !== 1'b0 && IQ !== D) IQ <= 1'bx;
	always @(notifier) IQ <= 1'bx;
	buf (Q, IQ);

	// Timing
	specify
		(posedge D => (Q +: D)) = (0.0, 0.0);
		(negedge D => (Q +: D)) = (0.0, 0.0);
		(posedge GATE => (Q +: D)) = (0.0, 0.0);
		$setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier);
		$setuphold (negedge GATE, negedge D, 0.0, 0.0, notifier);
		$width (posedge GATE, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine

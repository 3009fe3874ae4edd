// gt_satb_1: overflow/saturate gate for a T -> CO counter chain (gamma-tally, IHP SG13G2).
// Pins: EN (count enable, the hit), TC (the chain's top carry CO), CLK (the counter's
//   clock), RESET_B (active low, with the counter's) -> ENO (to T of the chain's bit 0),
//   OVF (overflow flag).
// State OVF: RESET_B = 0 -> OVF = 0 (asynchronous); else on CLK FALLING: OVF <= OVF | TC
//   (sticky: once set it stays until RESET_B = 0).
// Output: ENO = EN & !OVF (combinational).
// In the chain TC = ENO & Q0 & ... & Q(n-1): at the falling edge (chain settled) it is 1
// only at full scale with a hit pending; the flag then blocks ENO before the rising edge
// that would wrap, so the counter stays at full scale and OVF = 1 means a hit was refused.
// Delays are placeholders (0.0) to be annotated; a timing-check violation makes OVF X.
`timescale 1ns/10ps
`celldefine
module gt_satb_1 (ENO, OVF, EN, TC, CLK, RESET_B);
	output ENO, OVF;
	input EN, TC, CLK, RESET_B;
	reg notifier;
	reg IQ;

	// Function
	always @(negedge CLK or negedge RESET_B)
		if (!RESET_B) IQ <= 1'b0;
		else if (CLK === 1'b0 && RESET_B === 1'b1) IQ <= IQ | TC;
		else IQ <= 1'bx;
	always @(notifier) IQ <= 1'bx;
	buf (OVF, IQ);
	wire IQN;
	not (IQN, IQ);
	and (ENO, EN, IQN);

	// Timing
	specify
		(EN => ENO) = (0.0, 0.0);
		(negedge CLK => (OVF +: TC)) = (0.0, 0.0);
		(negedge CLK => (ENO -: TC)) = (0.0, 0.0);
		(negedge RESET_B => (OVF +: 1'b0)) = (0.0, 0.0);
		(negedge RESET_B => (ENO -: 1'b0)) = (0.0, 0.0);
		$setuphold (negedge CLK &&& RESET_B, posedge TC, 0.0, 0.0, notifier);
		$setuphold (negedge CLK &&& RESET_B, negedge TC, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, negedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine

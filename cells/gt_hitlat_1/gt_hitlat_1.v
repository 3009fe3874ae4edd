// gt_hitlat_1: hit latch with clear, clear dominant (gamma-tally, IHP SG13G2).
// Function: CLR_B = 0 -> Q = 0 (whatever HIT does: clear wins); CLR_B = 1 and HIT = 1 ->
// Q = 1; CLR_B = 1 and HIT = 0 -> Q holds. Written as the kit writes sg13g2_dllrq_1: the
// kit's latch-with-reset UDP (reset dominant) with enable HIT, data 1, reset !CLR_B.
// Delays are placeholders (0.0) to be annotated from the Liberty/SDF; a timing-check
// violation drives Q to X through the notifier.
`timescale 1ns/10ps
`celldefine
module gt_hitlat_1 (Q, HIT, CLR_B);
	output Q;
	input HIT, CLR_B;
	reg notifier;
	wire delayed_HIT, delayed_CLR_B;

	// Function
	wire int_fwire_IQ, int_fwire_r;
	not (int_fwire_r, delayed_CLR_B);
	ihp_latch_r (int_fwire_IQ, notifier, delayed_HIT, 1'b1, int_fwire_r);
	buf (Q, int_fwire_IQ);

	// Timing
	specify
		(posedge HIT => (Q +: 1'b1)) = (0.0, 0.0);
		(negedge CLR_B => (Q +: 1'b0)) = (0.0, 0.0);
		(posedge CLR_B => (Q +: 1'b1)) = (0.0, 0.0);
		$recrem (posedge CLR_B, negedge HIT, 0.0, 0.0, notifier,,, delayed_CLR_B, delayed_HIT);
		$width (posedge HIT, 0.0, 0, notifier);
		$width (negedge CLR_B, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine

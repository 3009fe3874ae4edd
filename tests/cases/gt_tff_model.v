// Test case for the funcheck stimulus generator (not a library cell): a counter/shift
// flop of the kind the next cells will be, CLK rising, RESET_B asynchronous active low,
// MODE=0: Q <= Q ^ T (count), MODE=1: Q <= SI (shift).
`timescale 1ns/10ps
`celldefine
module gt_tff_case (Q, CLK, T, MODE, SI, RESET_B);
	output Q;
	input CLK, T, MODE, SI, RESET_B;
	reg q;
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B) q <= 1'b0;
		else q <= MODE ? SI : (q ^ T);
	buf (Q, q);
endmodule
`endcelldefine

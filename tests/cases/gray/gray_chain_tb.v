// Chain of gt_grayb_1 models: a parity bit P, then N Gray bits G[0..N-1] (NOTES.md).
// Count mode: from reset, 2^N + 1 steps; after step i the bits must equal i ^ (i >> 1)
// (mod 2^N) and differ from the previous value in exactly one bit; P = parity of G.
// Shift mode: a Gray value and its parity are shifted in (SI -> P -> G0 -> ... -> G(N-1)),
// then counting goes on from it. Prints "PASS" or "FAIL ..." lines.
`timescale 1ns/10ps
module gray_chain_tb;
	parameter N = 8;
	reg CLK = 0, RESET_B = 1, MODE = 0, EN = 0, SI = 0;
	wire [N-1:0] G, TO, AO, T, AI;
	wire P, PTO, PAO;
	gt_grayb_1 p (.Q(P), .TO(PTO), .AO(PAO), .CLK(CLK), .RESET_B(RESET_B), .MODE(MODE),
		.T(EN), .SI(SI), .AI(EN));
	assign T[0] = PAO;
	assign AI[0] = PTO;
	genvar k;
	generate for (k = 1; k < N - 1; k = k + 1) begin : mid
		assign T[k] = TO[k-1];
		assign AI[k] = AO[k-1];
	end endgenerate
	assign T[N-1] = AI[N-2];
	assign AI[N-1] = 1'b0;
	generate for (k = 0; k < N; k = k + 1) begin : bits
		gt_grayb_1 g (.Q(G[k]), .TO(TO[k]), .AO(AO[k]), .CLK(CLK), .RESET_B(RESET_B),
			.MODE(MODE), .T(T[k]), .SI(k == 0 ? P : G[k-1]), .AI(AI[k]));
	end endgenerate

	integer i, j, errors = 0;
	reg [N-1:0] prev, want, start;
	function integer ones(input [N-1:0] v);
		integer b;
		begin ones = 0; for (b = 0; b < N; b = b + 1) ones = ones + v[b]; end
	endfunction
	task tick; begin #5 CLK = 1; #5 CLK = 0; end endtask
	task check(input [N-1:0] w); begin
		if (G !== w || P !== ^w) begin
			errors = errors + 1;
			$display("FAIL step %0d: G=%b P=%b want %b P=%b", i, G, P, w, ^w);
		end
		if (i > 0 && ones(G ^ prev) != 1) begin
			errors = errors + 1;
			$display("FAIL step %0d: %b -> %b changes %0d bits", i, prev, G, ones(G ^ prev));
		end
		prev = G;
	end endtask

	initial begin
		#1 RESET_B = 0; #4 RESET_B = 1; #5;
		i = 0; prev = G; check(0);
		EN = 1;
		for (i = 1; i <= (1 << N) + 1; i = i + 1) begin
			tick; want = i; check(want ^ (want >> 1));
		end
		EN = 0; tick; tick; i = i - 1; prev = G ^ 1; want = i; check(want ^ (want >> 1));  // hold
		// shift in the Gray code of 'start' (MSB first), its parity last
		start = (1 << N) / 3; want = start ^ (start >> 1);
		MODE = 1;
		for (j = N - 1; j >= 0; j = j - 1) begin SI = want[j]; tick; end
		SI = ^want; tick;
		MODE = 0; SI = 0; EN = 1;
		i = 0; prev = G; check(want);
		for (i = 1; i <= 20; i = i + 1) begin
			tick; want = start + i; check(want ^ (want >> 1));
		end
		if (errors == 0) $display("PASS");
		$finish;
	end
endmodule

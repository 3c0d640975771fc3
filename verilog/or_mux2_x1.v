// or_mux2_x1: 2:1 multiplexer, X = S ? A1 : A0
`timescale 1ns/10ps
`celldefine
module or_mux2_x1 (A0, A1, S, X);
	input A0, A1, S;
	output X;

	// equal data gives X even while S is unknown
	assign X = S ? A1 : A0;
endmodule
`endcelldefine

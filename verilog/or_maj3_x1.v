// or_maj3_x1: majority voter with true and complement outputs
`timescale 1ns/10ps
`celldefine
module or_maj3_x1 (A, B, C, X, XN);
	input A, B, C;
	output X, XN;

	assign X = (A & B) | (A & C) | (B & C);
	assign XN = ~X;
endmodule
`endcelldefine

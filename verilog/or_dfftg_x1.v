// or_dfftg_x1: D flip-flop, Q takes D at the rising edge of CK
`timescale 1ns/10ps
`celldefine
module or_dfftg_x1 (CK, D, Q);
	input CK, D;
	output reg Q;

	always @(posedge CK)
		Q <= D;
endmodule
`endcelldefine

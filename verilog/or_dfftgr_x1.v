// or_dfftgr_x1: D flip-flop, Q takes D at the rising edge of CK, Q = 0 while RN = 0
`timescale 1ns/10ps
`celldefine
module or_dfftgr_x1 (CK, D, RN, Q);
	input CK, D, RN;
	output reg Q;

	always @(posedge CK or negedge RN)
		if (!RN)
			Q <= 1'b0;
		else
			Q <= D;
endmodule
`endcelldefine

// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
// or_maj3_x1: majority voter with true and complement outputs
`timescale 1ns/10ps
`celldefine
module or_maj3_x1 (A, B, C, X, XN);
	input A, B, C;
	output X, XN;

	assign X = (A & B) | (A & C) | (B & C);
	assign XN = ~X;

	specify
		(A => X) = (0.5124, 0.6073);
		(B => X) = (0.5873, 0.7326);
		(C => X) = (0.4390, 0.6710);
		(A => XN) = (0.5020, 0.5624);
		(B => XN) = (0.6177, 0.6359);
		(C => XN) = (0.5527, 0.4951);
	endspecify
endmodule
`endcelldefine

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
		(A => X) = (0.5121, 0.6068);
		(B => X) = (0.5870, 0.7319);
		(C => X) = (0.4386, 0.6703);
		(A => XN) = (0.5017, 0.5619);
		(B => XN) = (0.6173, 0.6353);
		(C => XN) = (0.5523, 0.4946);
	endspecify
endmodule
`endcelldefine

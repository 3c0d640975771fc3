// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
// or_xor2_x1: exclusive OR, X = A ^ B
`timescale 1ns/10ps
`celldefine
module or_xor2_x1 (A, B, X);
	input A, B;
	output X;

	assign X = A ^ B;

	specify
		(A => X) = (0.3475, 0.3749);
		(B => X) = (0.3913, 0.4081);
	endspecify
endmodule
`endcelldefine

// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
// or_maj3_x2: majority voter with true and complement outputs, twice the output drive of or_maj3_x1
`timescale 1ns/10ps
`celldefine
module or_maj3_x2 (A, B, C, X, XN);
	input A, B, C;
	output X, XN;

	assign X = (A & B) | (A & C) | (B & C);
	assign XN = ~X;

	specify
		(A => X) = (0.4590, 0.4834);
		(B => X) = (0.5002, 0.5321);
		(C => X) = (0.4163, 0.5374);
		(A => XN) = (0.4143, 0.5094);
		(B => XN) = (0.4640, 0.5531);
		(C => XN) = (0.4654, 0.4687);
	endspecify
endmodule
`endcelldefine

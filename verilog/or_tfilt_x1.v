// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
// or_tfilt_x1: glitch filter, X follows A; pulses on A up to 150 ps never reach X
`timescale 1ns/10ps
`celldefine
module or_tfilt_x1 (A, X);
	input A;
	output X;

	// the filter is analog; in logic it is a buffer
	assign X = A;

	specify
		(A => X) = (0.5358, 0.5329);
	endspecify
endmodule
`endcelldefine

// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
// or_mux2n_x1: 2:1 multiplexer with NMOS-only pass gates and a level restorer, X = S ? A1 : A0
`timescale 1ns/10ps
`celldefine
module or_mux2n_x1 (A0, A1, S, X);
	input A0, A1, S;
	output X;

	// equal data gives X even while S is unknown
	assign X = S ? A1 : A0;

	specify
		(A0 => X) = (0.6124, 0.6803);
		(A1 => X) = (0.6101, 0.6998);
		(S => X) = (0.6220, 0.7039);
	endspecify
endmodule
`endcelldefine

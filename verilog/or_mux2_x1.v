// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
// or_mux2_x1: 2:1 multiplexer, X = S ? A1 : A0
`timescale 1ns/10ps
`celldefine
module or_mux2_x1 (A0, A1, S, X);
	input A0, A1, S;
	output X;

	// equal data gives X even while S is unknown
	assign X = S ? A1 : A0;

	specify
		(A0 => X) = (0.2512, 0.2591);
		(A1 => X) = (0.2485, 0.2595);
		(S => X) = (0.2532, 0.2566);
	endspecify
endmodule
`endcelldefine

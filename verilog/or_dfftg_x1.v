// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
// or_dfftg_x1: D flip-flop, Q takes D at the rising edge of CK
`timescale 1ns/10ps
`celldefine
module or_dfftg_x1 (CK, D, Q);
	input CK, D;
	output reg Q;

	always @(posedge CK)
		Q <= D;

	specify
		(posedge CK => (Q +: D)) = (0.4086, 0.4505);
		$setuphold(posedge CK, D, 0.0842, 0.0314);
`ifndef YOSYS
		$width(posedge CK, 0.1297);
		$width(negedge CK, 0.1672);
`endif
	endspecify
endmodule
`endcelldefine

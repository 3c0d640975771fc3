// Generated specify block: orvote.views.specify from lib/orvote_tt.lib; the rest of this file is written by hand.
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

	specify
		(posedge CK => (Q +: D)) = (0.4744, 0.5222);
		(negedge RN => (Q +: 1'b0)) = (0.4060, 0.4060);
		$setuphold(posedge CK, D, 0.1174, 0.0227);
		$recrem(posedge RN, posedge CK, 0.0686, 0.0285);
`ifndef YOSYS
		$width(posedge CK, 0.1700);
		$width(negedge CK, 0.2047);
		$width(negedge RN, 0.1878);
`endif
	endspecify
endmodule
`endcelldefine

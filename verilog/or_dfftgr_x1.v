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
		(posedge CK => (Q +: D)) = (0.4989, 0.5323);
		(negedge RN => (Q +: 1'b0)) = (0.3923, 0.3923);
		$setuphold(posedge CK, D, 0.1105, 0.0275);
		$recrem(posedge RN, posedge CK, 0.0607, 0.0314);
`ifndef YOSYS
		$width(posedge CK, 0.1841);
		$width(negedge CK, 0.2009);
		$width(negedge RN, 0.1859);
`endif
	endspecify
endmodule
`endcelldefine

// Generated from ogee_typ_1p20V_25C.lib by ogee/verilog.py.
`timescale 1ns/10ps

`celldefine
module og_mux2_2 (A0, A1, S, X);
	input A0, A1, S;
	output X;

	// Function
	assign X = (~S & A0) | (S & A1);

	// Timing
	// Every delay and limit is the Liberty table entry at the middle of each axis (index 2 of 5).
	specify
		(A0 +=> X) = (0.3491, 0.3425);
		(A1 +=> X) = (0.3523, 0.3481);
		if (~A0 & A1) (S +=> X) = (0.3387, 0.3257);
		if (A0 & ~A1) (S -=> X) = (0.3826, 0.3829);
		ifnone (S => X) = (0.3826, 0.3829);
	endspecify
endmodule
`endcelldefine

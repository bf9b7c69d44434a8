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
		(A0 +=> X) = (0.4155, 0.4000);
		(A1 +=> X) = (0.4154, 0.4002);
		if (~A0 & A1) (S +=> X) = (0.4043, 0.3811);
		if (A0 & ~A1) (S -=> X) = (0.4236, 0.4223);
		ifnone (S => X) = (0.4236, 0.4223);
	endspecify
endmodule
`endcelldefine

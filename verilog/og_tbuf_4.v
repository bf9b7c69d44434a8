// Generated from ogee_typ_1p20V_25C.lib by ogee/verilog.py.
`timescale 1ns/10ps

`celldefine
module og_tbuf_4 (A, TE_B, Z);
	input A, TE_B;
	output Z;

	// Function
	wire data_Z, off_Z;
	assign data_Z = A;
	assign off_Z = TE_B;
	bufif0 (Z, data_Z, off_Z);

	// Timing
	// Every delay and limit is the Liberty table entry at the middle of each axis (index 2 of 5).
	specify
		(A +=> Z) = (0.5514, 0.4529);
		(TE_B => Z) = (0.4995, 0.4671, 0.1505, 0.4995, 0.0322, 0.4671);
	endspecify
endmodule
`endcelldefine

// Generated from ogee_typ_1p20V_25C.lib by ogee/verilog.py.
`timescale 1ns/10ps

primitive og_tspc_dff_2_state (q, notifier, clock, data, clear, preset);
	output q;
	reg q;
	input notifier, clock, data, clear, preset;

	table
	//	notifier clock data clear preset : q : q+
		*	?	?	?	? : ? : x;
		?	?	?	1	0 : ? : 0;
		?	?	?	0	1 : ? : 1;
		?	(01)	0	0	0 : ? : 0;
		?	(01)	1	0	0 : ? : 1;
		?	(0x)	0	0	0 : 0 : 0;
		?	(0x)	1	0	0 : 1 : 1;
		?	(x1)	0	0	0 : 0 : 0;
		?	(x1)	1	0	0 : 1 : 1;
		?	(10)	?	0	0 : ? : -;
		?	(1x)	?	0	0 : ? : -;
		?	(x0)	?	0	0 : ? : -;
		?	b	*	0	0 : ? : -;
		?	?	?	(10)	0 : ? : -;
		?	?	?	(x0)	0 : ? : -;
		?	?	?	(0x)	0 : 0 : 0;
		?	?	?	0	(10) : ? : -;
		?	?	?	0	(x0) : ? : -;
		?	?	?	0	(0x) : 1 : 1;
	endtable
endprimitive

`celldefine
module og_tspc_dff_2 (D, CLK, Q);
	input D, CLK;
	output Q;
	reg notifier;
	wire delayed_D, delayed_CLK;

	// Function
	wire IQ, IQN, clock, data, clear, preset;

	assign clock = delayed_CLK;
	assign data = delayed_D;
	assign clear = 1'b0;
	assign preset = 1'b0;
	og_tspc_dff_2_state state (IQ, notifier, clock, data, clear, preset);
	assign IQN = ~IQ;
	assign Q = IQ;

	// Timing
	// Every delay and limit is the Liberty table entry at the middle of each axis (index 2 of 5, index 1 of 3).
	specify
		(posedge CLK => (Q : D)) = (0.3557, 0.2776);
		$setuphold (posedge CLK, posedge D, 0.1341, 0.0712, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.1714, -0.1109, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.1760, 0, notifier);
		$width (negedge CLK, 0.1216, 0, notifier);
	endspecify
endmodule
`endcelldefine

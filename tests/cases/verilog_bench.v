// Testbenches for the generated models, one top module per cell.
`timescale 1ns/10ps

module bench_mux;
	reg A0, A1, S;
	wire X;
	realtime start;

	og_mux2_2 dut (.A0(A0), .A1(A1), .S(S), .X(X));

	initial begin
		A0 = 0; A1 = 1; S = 0;
		#1 $display("select A0 X=%b", X);
		S = 1;
		#1 $display("select A1 X=%b", X);

		// Select delays through the two conditional paths
		S = 0;
		#1 start = $realtime;
		S = 1;
		@(X) $display("S rise to X rise %.2f", $realtime - start);
		A0 = 1; A1 = 0;
		#1 start = $realtime;
		S = 0;
		@(X) $display("S fall to X rise %.2f", $realtime - start);
		$finish;
	end
endmodule

module bench_tbuf;
	reg A, TE_B;
	wire Z;

	og_tbuf_4 dut (.A(A), .TE_B(TE_B), .Z(Z));

	initial begin
		A = 1; TE_B = 1;
		#1 $display("disabled Z=%b", Z);
		TE_B = 0;
		#1 $display("enabled A=1 Z=%b", Z);
		A = 0;
		#1 $display("enabled A=0 Z=%b", Z);
		TE_B = 1;
		#1 $display("disabled Z=%b", Z);
		$finish;
	end
endmodule

module bench_dff;
	reg D, CLK;
	wire Q;

	og_tspc_dff_2 dut (.D(D), .CLK(CLK), .Q(Q));

	initial begin
		D = 1; CLK = 0;
		#1 CLK = 1;
		#1 $display("rise with D=1 Q=%b", Q);
		D = 0;
		#1 $display("D=0 while CLK high Q=%b", Q);
		CLK = 0;
		#1 $display("fall Q=%b", Q);
		CLK = 1;
		#1 $display("rise with D=0 Q=%b", Q);
		$finish;
	end
endmodule

module bench_dffr;
	reg D, CLK, RESET_B;
	wire Q;

	sg13g2_dfrbpq_2 dut (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));

	initial begin
		D = 1; CLK = 0; RESET_B = 0;
		#5 CLK = 1;
		#5 $display("rise in reset Q=%b", Q);
		CLK = 0; RESET_B = 1;
		#5 CLK = 1;
		#5 $display("rise after release Q=%b", Q);
		RESET_B = 0;
		#5 $display("reset Q=%b", Q);
		$finish;
	end
endmodule

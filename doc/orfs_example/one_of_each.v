module one_of_each (input clk, input d, input s, input te_b, output q, output y, output z);
  wire q1, q2, x, sel;
  reg r;

  // one of each drawn cell
  og_tspc_dff_2 u1 (.D(d), .CLK(clk), .Q(q1));
  og_msdff_2 u2 (.D(q1), .CLK(clk), .Q(q2));
  og_mux2_2 u3 (.A0(q1), .A1(q2), .S(s), .X(x));
  og_tbuf_4 u4 (.A(x), .TE_B(te_b), .Z(z));

  // mapped by synthesis
  assign sel = s ? q2 : d;
  always @(posedge clk) r <= sel;

  assign q = q2;
  assign y = r;
endmodule

// A user's block with logic for ABC to map, a plain flop for dfflibmap and one og_tbuf_4
module select_flop (input clk, input a, input b, input s, input d, input te_b,
                    output reg q, output y, output z);
  assign y = s ? a : b;

  always @(posedge clk) q <= d;

  og_tbuf_4 driver (.A(y), .TE_B(te_b), .Z(z));
endmodule

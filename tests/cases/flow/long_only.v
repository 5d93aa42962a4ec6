module two_paths (clk, d, q_long, q_short);
  input clk, d;
  output q_long, q_short;
  wire start, a, b, c, e;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(start));
  BUFx2_ASAP7_75t_R chain1 (.A(start), .Y(a));
  BUFx2_ASAP7_75t_R chain2 (.A(a), .Y(b));
  BUFx2_ASAP7_75t_R chain3 (.A(b), .Y(c));
  BUFx2_ASAP7_75t_R chain4 (.A(c), .Y(e));
  DFFHQNx1_ASAP7_75t_R long_end (.CLK(clk), .D(e), .QN(q_long));
  assign q_short = 1'b0;
endmodule

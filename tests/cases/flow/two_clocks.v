module two_clocks (clk_a, clk_b, d_a, d_b, q_a, q_b);
  input clk_a, clk_b, d_a, d_b;
  output q_a, q_b;
  wire start_a, start_b, a, b, c;

  DFFHQNx1_ASAP7_75t_R launch_a (.CLK(clk_a), .D(d_a), .QN(start_a));
  BUFx2_ASAP7_75t_R chain1 (.A(start_a), .Y(a));
  BUFx2_ASAP7_75t_R chain2 (.A(a), .Y(b));
  BUFx2_ASAP7_75t_R chain3 (.A(b), .Y(c));
  DFFHQNx1_ASAP7_75t_R end_a (.CLK(clk_a), .D(c), .QN(q_a));
  DFFHQNx1_ASAP7_75t_R launch_b (.CLK(clk_b), .D(d_b), .QN(start_b));
  DFFHQNx1_ASAP7_75t_R end_b (.CLK(clk_b), .D(start_b), .QN(q_b));
endmodule

create_clock -name a -period 3000 [get_ports clk_a]
create_clock -name b -period 1000 [get_ports clk_b]

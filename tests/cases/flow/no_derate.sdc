create_clock -name ref -period 1000 [get_ports clk]

create_clock -name ref -period 1000 [get_ports clk]
set_timing_derate -early 0.92
set_timing_derate -late 1.03

create_clock -name ref -period [get_ports clk]
set_timing_derate -early

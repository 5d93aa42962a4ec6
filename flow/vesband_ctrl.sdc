current_design vesband_ctrl

# ps and fF
create_clock -name ref -period 4000 [get_ports clk]
set_clock_uncertainty 20 [get_clocks ref]

# the reset and the analog flags are asynchronous, each into its own synchroniser
set asynchronous [get_ports {rst_n faster wide duty_high}]
set_false_path -from $asynchronous

# the bus and the controls, a fifth of the period on each side
set bus [delete_from_list [all_inputs] [concat [get_ports clk] $asynchronous]]
set_input_delay 800 -clock ref $bus
set_output_delay 800 -clock ref [all_outputs]
set_load 2 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

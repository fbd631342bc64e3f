current_design kisbal_seq

create_clock -name clk -period 31.25 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en is asynchronous, because it resets every register and passes through
# the two-stage synchroniser before the gated clock opens
set_false_path -from [get_ports en]

# the outputs switch analog bias and have no timing relation to clk
set_false_path -to [all_outputs]
set_load 0.015 [all_outputs]

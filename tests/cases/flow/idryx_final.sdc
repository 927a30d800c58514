# Written by the project: the final constraints of the same test design's flow run (write_sdc), the
# clock and derate lines, for benches/flow.py's tests.
create_clock -name clk_cap -period 500.0000 [get_ports {clk_cap}]
set_propagated_clock [get_clocks {clk_cap}]
create_generated_clock -name clk_word -source [get_ports {clk_cap}] -divide_by 4 [get_pins {_144_/Y}]
set_propagated_clock [get_clocks {clk_word}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

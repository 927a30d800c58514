# Written by the project: lines of the constraints that OpenSTA wrote back (write_sdc) in the same run, for
# tests/test_constraints_bench.py: its clocks, one exception (its list of cells cut to two) and the derates.
create_clock -name clk_cap -period 500.0000 [get_ports {clk_cap}]
set_clock_uncertainty 10.0000 clk_cap
create_generated_clock -name clk_word -source [get_ports {clk_cap}] -divide_by 4 [get_pins {_1280_/Y}]
set_clock_uncertainty 10.0000 clk_word
set_multicycle_path -hold\
    -from [list [get_cells {u_cap.full_q$_DFFE_PN0N_}]\
           [get_cells {u_cap.word_q[0]$_DFFE_PN0N_}]]\
    -to [get_clocks {clk_word}] 3
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

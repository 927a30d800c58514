# Flow bench cases

Written by the project for `benches/flow.py`'s tests (`tests/test_flow_bench.py`): the reports of one run of
the stock OpenROAD flow (asap7) with this project's flow scripts (flow/final_report.tcl and the word-clock
hooks of flow/cts_pre.tcl and flow/cts_post.tcl) on a 14-register test design, not the logic: a 2 GHz clock,
a divide-by-4 word clock generated on the divider's inverter, and a small accumulator, with a 5 % derate.
Its slacks are negative on purpose (the test design was not repaired to close), which gives known answers
of both signs.

- `idryx_timing.rpt`: flow/final_report.tcl's report (two header lines added): worst slack per path group at
  each corner, units, clocks. Known answers: setup slow -273.3026 ps, hold slow -38.2310 ps, setup fast
  +180.1790 ps, hold fast -115.8470 ps; clk_cap 500 ps, clk_word 2000 ps.
- `idryx_final.sdc`: the clock and derate lines of the same session's write_sdc (two header lines added):
  early 0.95, late 1.05.
- `5_2_route.json`: the detailed router's violation counts from the route step's metrics (0 at the end).
- `6_report.json`: the final report's instance counts and areas by class: 155 cells without fill and tap
  cells (197 standard cells with the 42 tap cells; fill cells counted apart), 17.16 um2, die 62.74 um2.

# Flow bench cases

Written by the project for `benches/flow.py`'s tests (`tests/test_flow_bench.py`): the reports of one run of
the stock OpenROAD flow (asap7) with this project's flow scripts (flow/final_report.tcl and the word-clock
hooks of flow/cts_pre.tcl and flow/cts_post.tcl) on a 14-register test design, not the logic: a 2 GHz clock,
a divide-by-4 word clock generated on the divider's inverter, and a small accumulator, with a 5 % derate.
Its slacks are negative on purpose (the test design was not repaired to close), which gives known answers
of both signs.

- `idryx_timing.rpt`: flow/final_report.tcl's report (two header lines added): worst slack per path group at
  each corner, units, clocks. Known answers: setup slow -273.3026 ps, hold slow -38.2310 ps, setup fast
  +180.1790 ps, hold fast -115.8470 ps; clk_cap 500 ps, clk_word 2000 ps. Its two sections "ksel hold slow"
  and "ksel hold fast" (the hold slack of the calibration's select into the capture stage alone) are written
  by the project in the report's form, not from that run (the test design has no such path): +61.0437 ps
  and +33.9120 ps, the capture clock's group, each unequal to every other slack of the case.
- `idryx_final.sdc`: the clock and derate lines of the same session's write_sdc (two header lines added):
  early 0.95, late 1.05.
- `5_2_route.json`: the detailed router's violation counts from the route step's metrics (0 at the end).
- `5_2_route_excerpt.log`: written by the project (two header lines say so), not cut from a run: the detailed
  router's lines of a route step log with the counts of `5_2_route.json` (39 violations after the first
  iteration, 0 after the second), in the shape of OpenROAD's detailed router (TritonRoute) at `-verbose 1`,
  as the stock flow's scripts/detail_route.tcl runs it: its messages DRT-0194 (a run begins), DRT-0195 (an
  iteration begins, counted from 0th) and DRT-0199 (the violations after it), with its progress lines
  ("Completing 50% with 17 violations."), its table of violations by type and layer and its wire-length lines
  between them. Its lines were compared with the route step's log of a trial of the stock flow on the logic
  (a tree with uncommitted changes to the flow's settings and the RTL, not a sign-off run; it was read, not
  kept): `[INFO DRT-0199]   Number of violations = 9691.` after the first iteration there, while the progress line
  before it said "Completing 100% with 7584 violations." (the progress lines are no count). The tests put it
  in the route step's log `5_2_route.log` before that step's Elapsed line.
- `6_report.json`: the final report's instance counts and areas by class: 155 cells without fill and tap
  cells (197 standard cells with the 42 tap cells; fill cells counted apart), 17.16 um2, die 62.74 um2.

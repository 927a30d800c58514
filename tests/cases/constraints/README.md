# Constraints bench cases

Written by the project for `benches/constraints.py`'s tests (`tests/test_constraints_bench.py`).

- `constraints.rpt`: the whole report of benches/constraints.tcl (OpenSTA) from one run of the bench on the
  stock flow's synthesis of the logic (hierarchical, flow/config.mk), with flow/constraint.sdc (two header
  lines added). Known answers: time unit 1 ps; clk_cap 500 ps, clk_word 2000 ps (generated), so 0.5 ns and
  2.0 ns.
- `constraints_in_force.sdc`: lines of the constraints that OpenSTA wrote back in the same run (write_sdc):
  the clocks, one hold exception (its list of cells cut to two, continued after backslashes as write_sdc
  writes it) and the derates, early 0.95 and late 1.05 (two header lines added). Known answer: 5 %.
- `idryx_rx_small.v`: a small structural netlist in the kit's asap7 cells (not the logic) with the top's
  ports and the names that flow/constraint.sdc matches: a 2-bit divider on clk_cap whose inverter drives
  the net clk_word, the capture registers `u_cap.word_q_reg[0]`, `u_cap.full_q_reg`, `u_cap.raw[0]` and
  `u_cap.kbit_q[0]` and the calibration's select register `u_cal.ksel[0]` flattened into the top, and a
  module instance `u_cal` with one register. With flow/constraint.sdc the bench's OpenSTA session
  gives 5 %, 2.0 ns and 0.5 ns; with a pattern that matches nothing it stops.

# Lane bench: the whole lane ran unpowered

**Status.** Fixed: the lane deck's supply net is `vsup` (`benches/lane.py`), `tests/test_lane_bench.py` holds
that no net of the deck bears a corner parameter's name, and `check_bias` fails a lane that runs unpowered.

- Tried: the lane deck fed rx_lane from a top-level net named `vdd` (`Vdd vdd 0 {vdd}`), as every block
  bench does, with `long` and the span bits tied to the same net.
- Figure: `signoff sim signoff/idryx.toml lane --corner tt` (schematic) aborted in piece 0 at 14.08 ns
  ("Timestep too small ... vdd#branch"); piece 1 ran to the end. Its waveforms showed the CTLE outputs'
  common mode at 1 mV and their swing at 3 mV, every held node at 0 V, and the supply current at 0.3 nA.
  `listing e` showed every supply pin inside rx_lane on a node literally named `{vdd}`, while `long` and
  the span bits (the same top-level net) arrived as `vdd`.
- Cause: ngspice 45's parameter pass rewrites a net that bears a `.param`'s name (the header sets
  `.param vdd`) into `{vdd}` when the net reaches a subcircuit of many ports. Reproduced on a four-resistor
  deck: a subcircuit of 95 ports plus two passed `vdd` through; one of 100 ports gave `{vdd}` (rx_lane has
  209). The earlier aborts of trapezoidal integration at 6.07 and 14.07 ns were the same unpowered deck.
- Fix: the lane deck's supply net is `vsup`; a test of the lane bench holds that no net of the deck bears
  a corner parameter's name, and the bench now fails unless the CTLE outputs' common mode lies between
  40 % and 95 % of vdd and every slice holds a common mode above 15 % of vdd.

# Logic: setup slack at the slow corner in the stock OpenROAD flow

**Status.** Fixed: attempt 4 is the design (`flow/config.mk`, `flow/cts_pre.tcl`, `flow/cts_post.tcl`), with 0
route violations and worst slack of +0.036 and +0.238 ns (setup) and +0.038 and +0.012 ns (hold) at the slow
and the fast corner, the same in the clean-clone CI run at bcee8d2 (the README's flow rows, met).

The flow rows ask for no negative slack at the slow and fast libraries with a 5 % derate, the word clock at
2.0 ns and the capture clock at 0.5 ns. The first cut of the logic was written for function (bit-exact with
the model, one word a cycle) and had never been timed on the kit's cells. Three attempts are recorded; the
figures of attempts 1 to 3 are estimates after the stock flow's synthesis (SS libraries, `repair_design
-pre_placement`, ideal clocks, no wires, the design's SDC with its derate and uncertainty), each run's own
netlist; the flow's result below is OpenSTA's on the flow's own database after global routing.

**Attempt 1: the registered pipeline.** The tap loop closed in one 500 MHz cycle: taps from the LMS
accumulators through the FFE's 80 multipliers, a 16-stage serial look-ahead DFE chain and serial gradient
sums back into the accumulators, worst slack -5 025 ps in the word domain. Now the FFE is registered (its
products select one of each tap's odd multiples, kept with the taps), the look-ahead DFE is slices, a
log-depth prefix of the 16 symbols' maps and one 4:1 selection between words, the LMS is delayed by six
words (the model's `train()` with the same delay, bit-exact), the detector and the checker's counts are
trees, and the trims leave through a register. Word domain -48 ps (the trim read), capture domain -395 ps
(the calibration's evaluation).

**Attempt 2: the capture domain.** The calibration's `run` from the sequencer fanned out unregistered to
every counter of the 28 comparators; the evaluation compared 11-bit magnitudes and updated the codes in one
capture cycle. Now `run` is registered first, the evaluation's flags are registered in its first cycle, and
the counters and compares are written as prefixes. Capture domain -357 ps, at the calibration's 10-bit
down-counter: the platform's adder map turns every +1 or -1 back into a chain of its half-adder cells, whose
only drive the resizer can't raise.

**Attempt 3: adders left to ABC** (`ADDER_MAP_FILE` empty in `flow/config.mk`): -97 ps after synthesis
(the calibration's balance counters) and -36 ps in the word domain (the register read), for 22 % more cells.

**The flow's result** (`flow/run.sh` at commit eb96609, six threads; timed by OpenSTA on the flow's
database after global routing with its global-route parasitics, each corner alone, a check of our own
beside the flow's final report): worst setup slack -0.82 ns at the slow corner and -0.47 ns at the fast
corner, worst hold slack -0.69 ns (slow) and -0.67 ns (fast). That run was stopped in its detailed route (at 90 %
of the first pass, after about 50 minutes), so the flow's own final report has no figures yet. What misses now is no longer the logic's depth but the crossings between the
two clocks, which the word clock's latency (its divider behind the capture clock's tree, then its own tree
of some thousands of sinks, built apart) moves by hundreds of ps:

- word to capture, setup: the calibration's window register (`w_last`, loaded from the register block's
  `window` through a decrement) has one capture cycle less the word clock's latency;
- capture to word, hold: the trims read back into `reg_rdata` and the capture stage's reset (`rst_cap_n`)
  released at the word clock's flops of `idryx_capture` (a removal check, "asynchronous" group);
- inside the capture domain: the calibration's counters (-0.1 ns after synthesis).

**What is left, for the next attempt.** Quasi-static crossings written as such (the window is set before the
calibration step and the trims are read back once it ends: two-flop copies in the receiving domain, or
constraints with their reason), the capture stage's word-domain flops reset by the word domain's own
synchroniser, the balance counters at the word rate (a comparator's four bits a word summed in the capture
stage, the count kept at 500 MHz), and one more register in the read path.

**Attempt 4: the crossings and resets, flat synthesis, the flow's settings** (met). The offset calibration at
the word rate on the capture stage's raw word (the capture stage the only 2 GHz logic); the capture stage's
word-domain flag on the word domain's reset and its data flops without reset; one trim register; the FFE's
+1s in carry-ins; flat synthesis; 40 % utilisation, density 0.62, no IR-drop analysis, eight threads; the
word clock's root driver taken from the smallest inverter to drive 4 (`flow/cts_pre.tcl`); `cts_post.tcl`
checking that `clk_word` comes back with its sinks. Figures, each the flow's own final report (routed,
extracted parasitics, each corner apart):

- With all of that but the capture stage's old reset and code sum (`flow/run.sh` on the tree of 2ce9494
  with the new `flow/config.mk`): route violations 0; setup slack -0.102 ns at the slow corner (the capture
  stage's code sum: the design-failure note "Logic: the capture stage's code sum at 2 GHz after ABC's area
  mapping") and +0.219 ns fast; hold -0.399 ns slow and -0.444 ns fast, both in the "asynchronous" group
  (the capture stage's reset released at the word clock's flops, a removal check; the word clock's own paths
  held +29 and +9 ps).
- At 0776b8d (the reset and the code sum repaired), with cell padding of two sites in global and one in
  detailed placement and the global placement not routability-driven (now in `flow/config.mk`): route
  violations 0; setup +0.036 ns slow, +0.238 ns fast; hold +0.038 ns slow, +0.012 ns fast. 40 044 cells,
  5 176 um2 of cells on a 13 588 um2 die. That run shared the machine with a second flow for its first 40
  minutes: 2 986 s of wall time, 11 747 CPU s, of which the detailed route 9 379 (0.234 CPU s a cell).

- In the clean-clone CI run at bcee8d2 (the same logic and settings, the flow bench beside the lane
  benches): the same figures to the last digit, 4 041 s of wall time, 11 976 CPU s.

The flow's rows are met; its time is not what the flow's settings can cut much: the detailed route is about
four fifths of the CPU seconds, at 0.23 CPU s a cell, as the kit's published ibex run (22 k cells, 0.21 CPU s a
cell).

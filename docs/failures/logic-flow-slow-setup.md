# Logic: setup slack at the slow corner in the stock OpenROAD flow

The flow rows ask for no negative slack at the slow and fast libraries with a 5 % derate, the word clock at
2.0 ns and the capture clock at 0.5 ns. The first cut of the logic was written for function (bit-exact with
the model, one word a cycle) and had never been timed on the kit's cells. Three attempts are recorded; the
figures of attempts 1 to 3 are estimates after the stock flow's synthesis (SS libraries, `repair_design
-pre_placement`, ideal clocks, no wires, the design's SDC with its derate and uncertainty), each run's own
netlist; the flow's result is the flow bench's (placed, clock trees built, routed, with the flow's
parasitics).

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

**The flow's result**: see the flow bench's figures in the datasheet and the pending list.

**What is left.** The paths that miss are the calibration's per-comparator counters at 2 GHz and the
register read's multiplexer; what would close them: the balance counters at the word rate (the capture stage
already assembles four capture cycles a word, so a comparator's four bits a word can be summed there and the
count kept at 500 MHz), and one more register in the read path (a read answered a cycle later).

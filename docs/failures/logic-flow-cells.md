# Logic: the cells of the flow's synthesis

**Status.** Fixed: the flow's synthesis gives 25 802 cells at 9632b9b (and at 2821197, which changes only
the constraints), against the aim of at most 27 000; 28 776 at 08b73e7, 39 716 at 8c8f04d. The steps below
took it there. The flow's figures with it: the section "The flow at this size" below.

Why the size matters: the flow is the critical path of the sign-off run, and its detailed route follows the
routed cell count (at 8c8f04d: 40 044 cells, 29 minutes and 11 920 CPU s of the detailed route on eight
threads). The aim was at most 27 000 cells after the flow's synthesis.

Every figure below is the stock flow's own synthesis step alone (`make -C $FLOW_HOME
DESIGN_CONFIG=$ROOT/flow/config.mk IDRYX_ROOT=$ROOT NUM_CORES=1 synth`: flat, SS libraries, ABC at
2000 ps; the cell count of its `synth_stat.txt`), each on its own netlist, then OpenSTA (OpenROAD on the
step's `1_synth.odb`: the SS libraries, the design's SDC with its derate and uncertainty, `repair_design
-pre_placement -buffer_gain 4`, ideal clocks, no wires) for the worst setup slack of each clock. These were
trials in scratch copies of the tree; the kept steps are in the commits named. ABC's results move by about
100 cells from one netlist to the next for changes that do not touch a block (seen twice), so a difference
of that size decides nothing.

| step | cells | clk_word | clk_cap | kept |
|---|---|---|---|---|
| 8c8f04d as it was (adders left to ABC) | 39 716 | +154 ps | +61 ps | |
| the platform's adder map (its full- and half-adder cells), same RTL | 33 333 | −198 ps (the calibration's evaluation) | +80 ps | no: below |
| the same with ABC's area script | 34 069 | | | no |
| the adder map, and ABC's area script without it | 38 558 | | | no |
| the adder map, the DFE's 64 candidate sums as a ripple of full adders | 32 543 | −247 ps (calibration) | +80 ps | replaced below |
| and the FFE's final adder as a ripple of full adders | 32 148 | −365 ps (calibration), −193 ps (the sequencer's timer) | +80 ps | yes (b96d523) |
| and Yosys's Brent-Kung carries instead of the flow's Kogge-Stone map | 31 791 | −293 ps (sequencer) | | yes (b96d523) |
| and the calibration's word counter's zero flag and the sequencer's next-count register | 32 034 | −123 ps (the old detector), −71 ps (calibration) | | yes (b96d523) |
| and the design's adder map (half adders left to ABC as plain gates) | 31 785 | +49 ps (the old detector) | +80 ps | yes (b96d523) |
| the same with ABC's area script | 31 708 | +25 ps | +67 ps | no: 77 cells, less slack |
| the same with the flow's Kogge-Stone map again | 32 251 | −8 ps | | no |
| the detector on the DFE's error signs, the DFE without its copies of y, data flops without reset (merged) | 28 714 | −650 ps (the new detector's sum and loop in one cycle) | +80 ps | the detector's sum registered twice (844c7d7) |
| and that sum registered twice | 28 988 | +200 ps | +80 ps | yes |
| the DFE's slices and error signs written from the bits of z, not as compares | 29 085 | | | no: the same logic, no fewer cells |
| the design's adder map also giving plain gates for a constant-1 input | 29 085 | | | no: no such adder in the netlist |
| the DFE's 64 sums as plain '+' (Yosys's carries) instead of a ripple of full adders | 28 375 | +114 ps | +80 ps | yes (da11386) |
| the checker's bit count as a plain '+' instead of its written-out prefix adder | 28 773 | +182 ps | | yes (da11386) |
| the FFE's final adder as a plain '+' | 29 330 | +58 ps | | no |
| ABC's area script on the kept RTL | 29 176 | +111 ps | +67 ps | no |
| the kept RTL (da11386), the flow's own run | 28 197 | | | the flow: below |
| da11386's flow after its clock tree and global route (placement parasitics; slow corner): the capture's word buffer behind two full-adder cells −13 ps, the checker's count +8 ps, the FFE's sums +46 ps | | | | |
| the capture's last level of the code sum in the word domain, the FFE's codes decoded before its register, the checker's count as one multi-operand sum (08b73e7) | 28 776 | | | yes: +92 ps of setup slack after the clock tree against −67 ps at da11386, for 579 cells |
| 111e59a as it was (the same RTL as 08b73e7), again | 28 776 | +86 ps (calibration) | +80 ps | |
| the FFE's products from the code's bits, v = 4σ₂ + 2σ₁ + σ₀ (σ = ±1): fifteen inversions of the tap a symbol, as one plain sum of the fifteen operands and the negations' +1s | 29 257 | −539 ps (the FFE) | | no |
| the FFE's products as two operands, ±4t and ±t or ±3t (a 2:1 selection), ten operands and the +1s as two popcounts in a written-out carry-save tree of five levels and a ripple-carry adder | 27 893 | +67 ps (the FFE) | +80 ps | replaced below; its flow to the clock tree: the FFE's sums +58 ps with placement parasitics |
| the same with the codes' bits decoded before the FFE's register, the inverted w operand's +1 in the free bit 0 of the 4t operand, the +2s in one popcount, one offset constant (39c6c85) | 27 660 | +78 ps (calibration; the FFE +349 ps) | +80 ps | yes |
| and the calibration's code written from one selection a slice, in one place (39c6c85) | 26 644 | +74 ps (the checker's count; the calibration +196 ps) | +80 ps | yes |
| the capture stage selecting comparator k's latch bits with ksel at 2 GHz: a 16-bit raw word for 112, no therm_q (3b2a6fe, on 111e59a's RTL) | 27 889 | | | yes (merged in 9632b9b) |

Why the platform's adder map failed first: it puts every half adder, as in each increment, decrement and
compare of the control logic, on the kit's half-adder cell, which has one weak drive and inverted outputs:
the sequencer's 21-bit step timer became a chain of 21 of them (about 1 ns) ahead of the time-outs'
compares, and the calibration's word counter a chain ahead of its balance sums. The design's map
(`flow/adders.v`) keeps the full-adder cell for full adders (the carry-save trees of the FFE) and leaves half
adders to ABC; the timer's next count is a register of its own and the word counter's zero a flag, so that
no increment stands ahead of a compare.

What a cell of the error signs costs (a scratch trial, not a design): with the DFE's 64 error signs
replaced by two bits of z, the same netlist took 27 484 cells, about 1 500 fewer: the error signs read bits
0 to 7 of each candidate sum, which the slices alone do not need.

Not built: the error signs taken after the DFE's selection, from the selected decision (one sign a symbol
instead of four candidates'), which the design review proposed while the DFE still carried its copies of y.
With those copies gone for the detector, the selected z needs y at the selection again, two registers of
224 bits (448 flops), against the 64 candidates' error logic (about 1 500 cells by the scratch trial above)
and the 256 flops of their maps; by that count it would save no more than a few hundred cells, and it adds a
word of delay to the LMS. Not simulated.

What was left at 08b73e7 (by block, the hierarchical synthesis): FFE 9 714, DFE 5 710, calibration 4 338,
sequencer 3 572, LMS 2 946, registers 2 245, capture 1 145, checker 887, detector 627. Where the last three
steps took the FFE, the calibration and the capture stage: the FFE's 4:1 selections of a tap's odd
multiples took about 5 cells a product bit (its AND-OR cells, 4 795 for 80 products of 11 bits), so each
product became two operands from the code's bits, v = 4 sigma_2 + w with w in {-3, -1, 1, 3}: +-4t and +-t
or +-3t, each an inversion (and one 2:1 selection), in a ten-operand carry-save sum; the calibration wrote
comparator k's code in three places of its search, each with a selection of its own a comparator, and now
writes it once from one selection a slice; the capture stage copied all 28 latch bits of four capture
cycles for the calibration, which reads comparator k's, and now selects them with ksel at 2 GHz. At
9632b9b, by block (`docs/logic.md`, section "Lint and synthesis"): FFE 7 821, DFE 5 700, sequencer 3 640,
calibration 3 138, LMS 2 397, registers 2 265, checker 984, capture 861, detector 627.

## The flow at this size

At 2821197 (the RTL of 9632b9b, and the constraints' two capture cycles for the calibration's select:
the design-failure note "Logic: the calibration's comparator select crossing into the capture clock"):
`flow/run.sh` on a clean clone, eight threads, nothing else running on this 8-core machine: 0 route
violations after 5 iterations of the detailed router (5 991, 747, 390, 15, 0); worst setup slack +125.8 ps
at the slow corner and +231.3 ps at the fast corner, worst hold slack +67.4 ps slow and +27.6 ps fast, with
the 5 % derate; 26 544 cells placed, 3 543 µm², on a 9 323 µm² die; 1 233 s of wall time from start to end
(1 098 s and 4 756 CPU s by its step logs; `benches/flow.py --read-only` on the run), the detailed route
519 s of wall and 3 571 CPU s (0.135 CPU s a cell). `docs/layout.png` from that run. The same at 9632b9b,
before the constraint (a one-thread synthesis and short tests beside it): 0 violations after 7 iterations
(5 838 to 0), 26 574 cells, 1 245 s, and -249.4 ps of setup slack at the slow corner on that crossing.

The same at 08b73e7's size:

With the kit's own asap7 designs' placement settings (no cell padding, routability-driven global placement,
which this design used from b96d523 to 8b8f03f): `make flow` on a clean clone of 6672e4b (the RTL and flow
settings of 08b73e7), eight threads, nothing else
running on this 8-core machine but a one-thread synthesis of the same tree for its first minutes
(`benches/flow.py` and its figures): 0 route violations after 7 iterations of the detailed router (8 496,
1 318, 1 035, 9, 1, 1, 0 violations); worst setup slack +81.7 ps at the slow corner and +235.5 ps at the
fast corner, worst hold slack +72.2 ps at the slow corner and +28.3 ps at the fast corner, with the 5 %
derate; 28 940 cells placed, 3 801 µm², on a 10 099 µm² die; 1 504 s of wall time (25.1 minutes) and
7 259 CPU s by its step logs, the detailed route 761 s of wall and 5 335 CPU s (0.184 CPU s a cell); the
CI run at 8b8f03f gave the same routed figures. The same at da11386, before the three changes for timing (a clean
clone, `flow/run.sh`, one-thread synthesis trials beside it): 0 violations after 7 iterations (8 168 to 0),
setup +29.3 ps slow (the capture's word buffer) and +236.8 ps fast, hold +68.3 ps slow and +27.5 ps fast,
28 447 cells, 1 609 s. In the CI run at 8491fbb, beside the lane benches: 40 044 cells, 4 938 s of
flow; in the design review's run at 8c8f04d the detailed route took 29 minutes and 11 920 CPU s.

Placement's settings, compared on the same netlist (a clean clone of 8b8f03f with the settings of 8c8f04d
added to `flow/config.mk`: two and one sites of cell padding, global placement timing-driven and not
routability-driven; `flow/run.sh`, eight threads, the machine idle): 0 route violations after 7 iterations
(7 267, 982, 521, 20, 4, 4, 0), setup +75.8 ps slow and +244.1 ps fast, hold +70.4 ps slow and +28.7 ps
fast, 29 272 cells placed on the same 10 099 µm² die; 1 333 s of wall (22.2 minutes), the detailed route
661 s and 4 619 CPU s, against 761 s and 5 335 CPU s with the kit's own settings above. So the padding
and the placement's mode went back (d223266): they shorten the route at this size, as they did not in the
design review's trial at 40 k cells of the placement's timing-driven mode alone. The two were changed
together; each one's own share is not measured.

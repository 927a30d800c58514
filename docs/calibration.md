# Calibration of each comparator at its own reference

A design note and an exploration. The blocks it designed are now product cells: `circuits/cal_ref.sp` (a
leaf, a sign-off cell), `circuits/th_slice.sp` with the pair's ports `calp caln`, `circuits/adc_slice.sp`
passing them, and `circuits/rx_lane.sp` with one cal_ref (`xlane.xcal`) on the ladder's span bits and seven
ports `ksel0 .. ksel6` after `vdd vss`; the exploration's script (`explore/calref.py`) runs on those
cells, and only the trim variant that `calref.py --balance-fins N` writes stays in the exploration. The
exploration's figures below were made on the candidate cells from which the product cells were copied, device
for device (the same names, sizes and nets, so the same mismatch draws); it has not been run again on the
product cells. The logic's sequence at the pair (the logic page, "Offset calibration") and the lane bench's
measurement of each comparator at its reference, with the lane run at the codes that the logic finds there,
are built since (below, "The RTL sequence" and "The offset figures at the references"; their figures are the
sign-off run's, in the README and the datasheet). Every figure here is schematic (pre-layout, the kit's predictive models),
at tt (0.7 V, 25 °C), with every device at the threshold offset drawn by its hierarchical name in the lane
(seed 7001, the specification's 15 mV a device) unless it says nominal devices, and names the command that
made it.

**Before the junction areas.** Every figure of this note was made at commit 28b75eb, before the devices
carried their junction areas and perimeters (the architecture page, "Junction areas"): the comparators'
trim step there was 5.4 mV at zero reference, 4.3 mV with the junctions (the comparator bench at tt). The
candidate blocks and the balance variant carry the junctions since (the same form as every product
device), but the exploration has not been run again with them, so its residues and steps are the earlier
circuit's. Its "today's codes" are those of `docs/offsets.md` as the sign-off run of a3bfad6 made it
(kept as `tests/cases/calref/offsets_a3bfad6.md`); `docs/offsets.md` now holds a later run's.

## Why

Today the logic trims the 28 comparators with the ladder collapsed (`zero` = 1, every tap on t4) and the
slice input shorted (`th_slice` `cal` = 1): every comparator then sees refp = refn, where none of them
decides in use. A four-input StrongARM's offset and its trim's shift both depend on its reference pair
once its devices mismatch (the design-failure note "The lane with mismatch: a data slicer's threshold
away from the one its trim was found for"), and the comparators' kickback on the floating hold node scales
the held signal by about 0.93 against the references (the design review of the lane with mismatch,
analog finding 2). So the codes found at zero leave errors at the references: in this exploration's deck,
slice 2 at span code 3 with today's codes puts its seven thresholds -33.5, +14.0, -1.2, +1.8, +20.9,
**+45.3** and -2.7 mV from their targets (table below; the review measured -34, +14, -1, +2, +21, +45,
-3 mV), and the +45 mV slicer is the one whose errors the lane counts (`prbs_long_tt`, pending).

The cure: trim each comparator with a known input at its own threshold, through everything that the
signal passes in use after the CTLE.

## The design

```
                    vdd                                    CTLE outp ──┬─────────── th_slice[0..3].inp
                     │                                     CTLE outn ──┼─┬───────── th_slice[0..3].inn
                   RTOP 3.678k                                         │ │
                     │ p15 ── span TGs ─┐                              │ │   th_slice (candidate), p leg:
                   units (420 Ω)       ├─ c7 ┐                         │ │     inp  ─[TG cal=0]─┐
                     │ p12, p10, ...   ├─ c6 ├─ 7:1 TGs (ksel) ─ calp ─┼─┼──── calp ─[TG cal=1]─┴─ gp ─ follower ─ switch ─ hp
  cal_ref            │                 ├─ c5 ┘       1 pF ┴            │ │   n leg the same with inn / caln
                   c4 = 0.7157·vdd ────┴─ c4                           │ │
                     │                 ┌─ c3 ┐                         │ │   ref_ladder (product) t1..t7 at the
                   units               ├─ c2 ├─ 7:1 TGs (ksel) ─ caln ─┼─┴──── span in use (zero = 0)
                     │ m15 ── span TGs ─┴─ c1 ┘      1 pF ┴            │
                   RBOT 18.82k                                         │
                     │                                                 │
                    vss        span0/span1 (the ladder's bits), ksel0..6 one-hot (the sequencer's k)
```

**The target.** Comparator k (k = -3..3) of every slice decides its held pair against
t(4+k) - t(4-k) = 2kn·U_L of the ladder (unit U_L = 8 mV = vdd·80/7000; n = 2, 3, 4, 5 for span codes
0..3). Referred to the slice input through the track-and-hold's design gain G0 = 0.955 (the followers'
small-signal gain, the 83.8 mV a threshold step at span code 3 of the design-failure note above), the
design's ideal threshold of comparator k at the slice input is

    V(k, s) = 2·k·n(s)·U_L / G0        (span code 3: 0, ±83.77, ±167.54, ±251.31 mV at tt)

and the calibration pair gives exactly that as a ratio of resistors: cal_ref's unit is U_C = U_L / G0
(8.377 mV a side at tt, a ratio of vdd as U_L is), and for comparator k the pair is
calp = c4 + k·n·U_C, caln = c4 - k·n·U_C. A comparator trimmed there decides at V(k, s) at the slice input
whatever its slice's gain, level shift and kickback: the flash's thresholds are uniform at the slice
input, as the equaliser assumes, and the same in the four slices (one string for all). The ladder stays
the product's; only where each comparator ends up is now set by the pair.

**cal_ref** (one for the lane, beside the ladder; `circuits/cal_ref.sp`): a string from vdd to vss
with the ladder's node set (p2..p15, m2..m15 at N·U_C from the centre), a span multiplexer that makes the
seven pair taps c(4±k) = p/m(k·n) as ref_ladder makes t1..t7, and a 7-way multiplexer on each of calp
(from c(i+1)) and caln (from c(7-i)), chosen by one-hot ksel(i), i = k + 3. Sizes and reasons:
- Centre c4 at 0.7157·vdd = 0.501 V at tt, the CTLE's output common mode in the ctle bench (out_cm_v),
  because the comparator weighs its signal pair against its reference pair at their common modes
  (below: a 7 mV error moves the outer thresholds by up to 7.5 mV).
- Unit 420 Ω (×rscale), RTOP 3.678 kΩ, RBOT 18.82 kΩ: 35.10 kΩ in all, 19.95 µA at tt (14 µW, a fifth of
  the ladder's string). The taps lie from 0.375 to 0.627 V. The largest Thevenin resistance at a tap is
  about 8.7 kΩ (m15); leakage moves it by microvolts (DC accuracy below).
- Switches: TGs of nmos_lvt nfin=2 and pmos_lvt nfin=2 (24 in the span multiplexer, 14 in the pair's),
  because the taps span 0.375 to 0.627 V, where an NMOS alone has under 0.1 V of gate drive at the top.
  No DC current flows through any of them, so their resistance sets only the pair's recovery.
- 1 pF (×cscale) on each of calp and caln: the eight follower gates of the four slices kick the pair at
  every sampling edge; behind at most about 15 kΩ (a tap and two TGs) the net recovers in about 15 ns,
  against calibration windows of tens of words.
- Decoders: the span's (inverters and four NOR2, as ref_ladder's without zero), four inverters for the
  sel lines' inverses and seven for ksel's: 1-fin static CMOS.
- Idle: while no ksel is high (the lane in use) two more TGs of the same size hold calp and caln at c4
  (idle = AND of the seven kselb: NAND4, NAND3, NOR2 and an inverter, 1 fin a device), so that the pair is
  never left floating (the design-failure note "The calibration pair left floating in use").
- Area: 160 fins of TGs, 62 of inverters and gates, two 1 pF capacitors (the ladder has seven), and
  35.1 kΩ of resistor: 30 units of 420 Ω (in 20 resistors) plus RTOP and RBOT. The kit as this project uses it has no
  drawn resistor, so no resistor area is given; the string is five times the ladder's 7 kΩ.

**th_slice** (`circuits/th_slice.sp`): the first cut's followers, tails, sampling switches, dummies and hold
capacitors, names and sizes unchanged (so every one keeps its mismatch draw); only the gate network differs. Each follower gate has two TGs of the product's size (nmos_lvt nfin=4 with pmos_lvt
nfin=4): gp from inp and gn from inn while cal = 0, gp from calp and gn from caln while cal = 1. The two
legs are alike in both modes. Ports: the product's ten, then `calp caln` (the extra ports, for the pair).
The first cut's short (gn fed from inp) goes. `adc_slice` passes `calp caln` (after its own ports) to its
th_slice; `rx_lane` holds one cal_ref as `xlane.xcal` on the ladder's span bits and seven ksel lines from the
logic, the pair's nets with one {cwire} each.

**DC accuracy** (operating points of cal_ref loading four th_slices with cal = 1, nominal devices, every span
code and k; the run `tt_s2_span3` below, on the candidate cells before the junctions and before cal_ref's idle
switches; the product cells' figures are in "The pair's DC bench" below): the pair at cal_ref's outputs lies within
2.7 µV of its resistor ratios over all 28 (span, k), and at a slice's follower gates within 2.75 µV
(switch and gate leakage); its common mode within 2.6 µV of 0.7157·vdd; the string draws 19.95 µA. In
the slice deck with mismatch, the pair at slice 2's follower gates read within 11 µV of the target at
every k. Resistor ratios: the pair is a ratio of the string's resistors (rscale cancels, as in the
ladder); independent units with a random mismatch of ε sigma move the tap m units from the centre by
about √m·ε·U_C (0.32 mV at m = 15 for ε = 1 %, about 0.5 mV on the outermost pair's difference), a
matter of layout and unit size, not modelled here. The pair's common mode is a ratio of vdd and does not follow the CTLE's (below).

## The pair's DC bench

`records/calref.sp` (a plain deck, not in the sign-off configuration): cal_ref as rx_lane holds it, its pair on
four th_slices with cal = vdd (tracking, their follower bias from bias_gen), their CTLE inputs at +0.1 V
differential (0.55 / 0.45 V through 133 Ω a leg) that the pair must keep out, nominal devices; operating
points at every span code and k, each against the string's resistor ratio. Run at tt on commit 9637096's
cells, with the header and cells of a sign-off th run ahead of the deck:

    signoff sim signoff/idryx.toml th --corner tt --out build/th
    # build/calref_dc/run.sp: a title line, the th run's deck (build/th/spec/th/tt/run.sp) up to its
    #   `.include cells.spice`, that include, then records/calref.sp from its second line;
    # build/calref_dc/cells.spice: the th run's cells.spice, then circuits/cal_ref.sp and circuits/bias_gen.sp
    #   without their `.include junctions.inc` line; the th run's spice/.spiceinit beside them
    cd build/calref_dc && ngspice -b run.sp

Figures (tt, schematic, nominal devices, with the junctions): over the 28 (span, k) the pair lies within
2.91 µV of its resistor ratios at cal_ref's outputs (`calref_pair_error_uv`) and within 2.98 µV at the four
slices' follower gates (`calref_gate_error_uv`), its common mode within 2.75 µV of 0.7157·vdd
(`calref_cm_error_uv`); the outermost pair is 251.29 mV (30 units of 8.377 mV), the string draws 19.95 µA.
With every ksel at 0 and cal = 0 (the lane in use) cal_ref holds both halves of the pair at its centre:
0.50100 V. (At commit 97b9c3b, before its idle switches, the pair floated there at 0.378 V (calp) and 0.362 V
(caln) on the off switches' leakage, and the lane's short-setting operating point failed: the design-failure
note "The calibration pair left floating in use"; the errors above were then 2.70, 2.78 and 2.63 µV.)

In the th bench (`signoff sim signoff/idryx.toml th --corner tt`, commit 97b9c3b), with the pair from bench
sources through 15 kΩ and 1 pF a leg, `th_cal_residual_mv` (the held differential with cal = vdd, the pair at
+0.1 V and the input at −0.1 V, less th_gain × 0.1 V) is −0.00015 mV; the same deck with calp and caln
swapped at the th_slice (an edited copy of that run's deck, not kept) gave −188.26 mV, the −2 × 94 mV that
the figure's definition expects.

## The exploration

Command (each run folder holds its decks, logs and `calref.json`):

    .venv/bin/python explore/calref.py --out build/calref/tt_s2_span3

The deck: slice 2 under the lane's hierarchical names (xlane.xs2, its clk_bufs, the candidate th_slice,
seven product strongarms and sr_latches), the product ref_ladder as xlane.xlad at span code 3 (zero = 0),
bias_gen as xlane.xafe.xbias, cal_ref as xlane.xcal; every device's threshold offset drawn by its name
(`benchlib/mismatch.py`, seed 7001, 15 mV; the script checks that all 422 devices of the offset bench's
slice deck are in this one, with the same names, among its 540), the slice input from bench sources at
the CTLE's output common mode with the lane's mismatch (the ctle bench run by the script: 0.50390 V)
through 133 Ω a leg, as in the offset bench. It reuses `benches/slices.py`'s wrappers, timing and sources
(`benches/offset.py`'s when the figures below were made; that bench is gone) and `benchlib/mismatch.py`'s
draws by importing them.

- **SAR** with the pair at each comparator's target (cal = 1, ksel(k+3) = 1): one transient a trial code,
  two warm-up cycles and three counted decisions, the majority keeping or clearing the bit, from the sign
  bit down (offset binary) in six steps, as the logic would. Every counted decision agreed with its two
  neighbours (no noise source in the deck).
- **Bisection** of the seven thresholds in use (cal = 0, the bench sources) at the found codes, at the
  found codes + 1 (the trim step there) and at today's codes (the offset bench's round-2 codes for slice 2
  at tt, from the table "Comparator offsets with fixed-seed mismatch", tt), ten steps over ±96 mV about
  each target (0.19 mV).

Slice 2, span code 3, tt, the product strongarm (run `tt_s2_span3`):

| k | target (mV) | SAR code | threshold (mV) | residue (mV) | step at the code (mV/code) | nearer code's residue (mV) | today's code | today's error (mV) |
|---|---|---|---|---|---|---|---|---|
| -3 | -251.31 | +11 | -256.47 | -5.16 | 7.69 | +2.53 | +8 | -33.47 |
| -2 | -167.54 | +4 | -168.57 | -1.03 | 7.69 | -1.03 | +6 | +13.97 |
| -1 | -83.77 | -5 | -84.99 | -1.22 | 4.31 | -1.22 | -5 | -1.22 |
| 0 | 0.00 | +6 | -4.59 | -4.59 | 6.38 | +1.78 | +7 | +1.78 |
| +1 | +83.77 | -13 | +82.18 | -1.59 | 5.44 | -1.59 | -9 | +20.91 |
| +2 | +167.54 | +1 | +163.88 | -3.66 | 9.94 | -3.66 | +6 | **+45.28** |
| +3 | +251.31 | -13 | +248.97 | -2.34 | 7.13 | -2.34 | -13 | -2.72 |
| worst | | | | **5.16** | 4.31 to 9.94 | **3.66** | | **45.28** |

- The SAR at the pair lands every comparator on the code just below its target in use: each threshold is
  below its target by less than one step, and the next code's is above it (residue + step > 0 in all
  seven). So the pair, the followers, the hold node's kickback and the comparator are inside the loop: the
  worst error falls from 45.3 mV to 5.2 mV, the +2 slicer's from +45.3 to -3.7 mV.
- The residue of a SAR is one-sided: from minus one step to zero. The trim step at the references is
  4.3 to 9.9 mV a code near the found codes, so a one-sided residue can reach
  10 mV; here the worst is 5.16 mV, over the 4 mV aim. Keeping the nearer of the two codes around the
  target halves that bound: 3.66 mV worst here (the column "nearer code's residue", from the bisections at
  both codes). The logic's present calibration already has that rule (it keeps the code whose balance of
  ones and zeros is nearer 50 %: "Idryx logic: control, registers, top and the self-checking bench",
  "Offset calibration"): with the comparators' noise (1.8 mV rms in the model) as dither, the code whose
  threshold lies nearer the pair gives the smaller balance. The deck has no noise source, so that rule is
  not simulated here; the column is what it would keep.
- The common mode: the pair's is 0.501 V (a ratio of vdd), the CTLE's with this draw 0.5039 V, so these
  figures already carry a 2.9 mV difference. With the slice input's common mode 7 mV higher in use than at
  calibration (`--codes 11,4,-5,6,-13,1,-13 --vcm-offset-mv 7 --skip-step --skip-today --skip-dc`, run
  `tt_s2_span3_vcm+7`, one bisection), the seven residues became -12.66, -4.97, -2.16, -6.28, +1.97, +1.41
  and +4.03 mV: the outer thresholds move by -7.5 and +6.4 mV, about 2.8 % of the threshold per 7 mV plus
  -1.7 mV for all. A plain ratio of vdd misses the CTLE's output common mode by about 7 mV at ss and ff
  (the ctle header's first try: 0.473 / 0.524 V against 0.480 / 0.517 V), and the CTLE's own mismatch adds
  3.2 mV sigma. The pair's centre has to follow the CTLE's output common mode to within about 2 mV; see
  "Still to be built".

### Other span codes and slices

- Span code 2, slice 2, today's codes (the run `tt_s2_span2`, `--span 2 --skip-dc --majority 1`, stopped
  for time after its bisection at today's codes; that bisection's ten steps read back from its logs through
  the script's own bisection): errors -25.78, +11.16, -1.59, +1.78, +16.78, **+33.47**, -2.34 mV against
  targets of 0, ±67.02, ±134.03, ±201.05 mV. The errors at the references shrink with the span (the +2
  slicer's 33.5 mV at span code 2 against 45.3 mV at 3) but stay far over the limit.
- Span code 2, slice 2, SAR at the pair (run `tt_s2_span2_sar`, `--span 2 --skip-dc --skip-today
  --skip-step --majority 1 --workers 1`): codes +11, +4, -5, +6, -12, +2, -13 (span code 3: +11, +4, -5,
  +6, -13, +1, -13), residues -1.41, -3.09, -1.59, -4.59, +0.28, -1.97, -2.16 mV, worst 4.59 mV (k = 0,
  which no span moves); the step was not measured at span code 2.
- Slice 0, span code 3, the product strongarm (run `tt_s0_span3`, `--slice 0 --skip-dc --majority 1
  --workers 2`): SAR codes -11, +5, +1, -3, +2, -2, -10; residues -1.78, -1.22, -1.41, -2.34, -3.47, -5.16,
  -4.22 mV (worst 5.16 mV; 3.47 mV at the nearer code), steps 4.31 to 8.25 mV a code; today's codes
  (-14, +5, 0, -3, +4, +2, -5) leave -29.53, -1.78, -10.41, -2.53, +13.41, +23.34, **+33.09** mV.
  The same picture as slice 2: errors of 10 to 33 mV at the outer references with today's codes, a
  one-sided SAR residue up to 5.2 mV with the product's trim step, under 4 mV at the nearer code.

## What it needs from the trim

A residue over 4 mV needs a finer step at the references (or the nearer-code rule above). A finer step
in the same six bits: fixed varactor fins on both integration nodes of the StrongARM (NVBA on xa, NVBB on
xb, pmos_slvt, line at vdd, as a trim bit at 1), so that each trim fin counts for less; the trim bits stay
the product's 1, 2, 4, 8, 16 fins on xb and 32 on xa. `calref.py --balance-fins N` writes that strongarm
(generated, into the run folder) and uses it for all seven comparators; the devices added draw their own
offsets by name. Slice 2, span code 3, tt:

| k | product: code, residue, step (mV) | N = 16: code, residue, step (mV) | N = 32: code, residue, step (mV) |
|---|---|---|---|
| -3 | +11, -5.16, 7.69 | +20, -2.34, 4.50 | +29, -1.22, 3.19 |
| -2 | +4, -1.03, 7.69 | +8, -1.03, 4.13 | +12, -3.09, 2.81 |
| -1 | -5, -1.22, 4.31 | -8, -2.72, 3.00 | -10, -1.41, 2.44 |
| 0 | +6, -4.59, 6.38 | +12, -1.78, 3.56 | +17, -0.66, 2.44 |
| +1 | -13, -1.59, 5.44 | -17, -1.78, 4.31 | -21, -2.16, 3.00 |
| +2 | +1, -3.66, 9.94 | +2, -1.97, 5.81 | +3, -1.59, 3.19 |
| +3 | -13, -2.34, 7.13 | -18, +0.09, 5.25 | -23, +0.47, 3.56 |
| worst residue (SAR's code) | 5.16 | 2.72 | 3.09 |
| worst residue (nearer code) | 3.66 | 2.16 | 1.59 |
| step at the references | 4.31 to 9.94 | 3.00 to 5.81 | 2.44 to 3.56 |
| least margin from a target to the trim's ends | 111.6 (k = -3, up) | 39.9 (k = -3, up) | not measured; k = -3 sits at +29 of +31, about 6 mV by its step |

Runs (tt, schematic, slice 2 with its mismatch, span code 3): product `tt_s2_span3` (above) and, for its
reach, `--codes 11,4,-5,6,-13,1,-13 --skip-step --skip-today --skip-dc --range` (run `tt_s2_span3_range`:
bisections at codes -32 and +31 for all seven, ±400 mV about each target in 12 steps; a side that reached
the window's edge counts as 400 mV); N = 32 `--balance-fins 32 --skip-today --skip-dc` (run
`tt_s2_span3_bal32`); N = 16 `--balance-fins 16 --skip-today --skip-dc --range --majority 1` (run
`tt_s2_span3_bal16`: one counted decision a SAR step, since every decision of the first run agreed with its
neighbours). Each command as under "The exploration", with `--out build/calref/RUN`.

- 16 fins a node bring every residue under 4 mV here (worst 2.72 mV at the SAR's code, 2.16 mV at the
  nearer code) with steps of 3.0 to 5.8 mV, and leave at least 39.9 mV between a target and the trim's
  ends (the product's trim leaves 111.6 mV). 32 fins give steps of 2.4 to 3.6 mV, so even the SAR's
  one-sided residue stays under 4 mV by construction, but comparator k = -3 needs code +29 of +31.
- The bound that matters is the step: the SAR's residue is at most one step, the nearer code's half a
  step. Under 4 mV for any draw needs a step under 4 mV with the SAR's code (N = 32, at the cost of the
  range) or under 8 mV with the nearer code: N = 16 (steps to 5.8 mV, bound 2.9 mV) does it; the
  product's trim (9.9 mV here, bound 5 mV) does not, though its worst is 3.66 mV here (3.47 mV on slice 0).
- The range: with mismatch the untrimmed thresholds at zero reference reach 64 to 76 mV over the 28 and
  three corners, 39.9 to 42.5 mV sigma (the offset bench in the sign-off run of c4db92e, before the
  junctions; that run's table "Comparator offsets with fixed-seed mismatch", kept with the calibration's
  test cases; the StrongARM header, "Range"), and the errors at the references 50 to 90 mV with the first
  cut's devices. 40 mV of margin on slice 2 at tt is therefore not enough for the lane: the 28
  comparators at ss and ff have to be run before a fin count is chosen. The choice proposed: N = 16 with
  the nearer-code rule, or fewer balance fins on the node whose codes run out (the trim's two signs are
  not symmetric: negative codes already load both nodes), to be measured on all four slices at three
  corners. The StrongARM's decision time and kickback grow with the
  node capacitance (16 fins add about 1.1 fF a node at the strongarm header's 0.066 fF a fin): to be
  measured in the comparator bench with the chosen count; neither was measured here.

## Still to be built

**Not run yet.** Span code 1, slices 1 and 3, the corners ss and ff, other mismatch seeds, the comparators'
noise, the CTLE in the deck (here bench sources through its load resistance stand for it), and the lane
with these codes. The pair's common mode (below) and the trim's fin count (above) need ss and ff first.

**The pair's common mode.** Two ways, neither built: (a) tie cal_ref's centre c4, while cal = 1, to the
CTLE's outputs through two equal resistors (about 0.5 kΩ each plus a TG, against the string's 7.1 kΩ at
the centre): the centre then sits within about 8 % of the difference from the CTLE's output common mode
(0.5 mV for 7 mV), the CTLE's common-mode loop absorbs the microamp that the tie carries, and the CTLE's
differential output does not reach the centre; the string's two halves then carry slightly different
currents (the unit in the upper half shrinks by δ/0.199 V for a centre moved by δ), which moves the pair's
differential by about 1 % for δ = 7 mV, so the tie wants the string's ends moved as well, or (b) hang the
string's lower end on nb_ctle, as the CTLE's own reference divider is (ref = nbias + 0.45·(vdd − nbias),
the ctle header), so that its centre is a copy of that reference,
which follows the CTLE's output common mode at every corner to within its error amplifier's offset
(2.7 mV sigma); but the string's 20 µA would then flow into bias_gen's nb_ctle (a change of that block,
and of the CTLE's bias while calibrating unless the string stays on), and the unit would follow
vdd − nbias rather than vdd. Either must be measured at ss and ff with mismatch.

**The RTL sequence** (`idryx_offset_cal` replaced; the register map gains ksel's source and the cal mode).
Built since in `rtl/` and `model/calibration.py` as the logic page describes ("Idryx logic: control,
registers, top and the self-checking bench", "Offset calibration"), at the word rate on the capture stage's
raw word, with these differences from the sketch below: the windows are counted in words (10 settle words
after a ksel change, 3 after a trim change, W decisions in ceil(W / 4) words); the nearer code needs no
extra windows, as both codes around the target were trials of the search, except code -32 (one more window
when a search ends there); a second calibration follows only the second span pass, when it keeps a span
other than the one calibrated at; no new register (ksel comes from the calibration block, the cal mode is
th_cal with the ladder at the span in use). The sketch as written first:
1. th_cal = 1, ladder_zero = 0, the span in use. The codes belong to a span, and the span step reads the
   comparators: calibrate at the reset span (code 3), choose the span as today, and calibrate again at the
   chosen span when it differs (a second pass, below 1,100 words); the host's forced span is calibrated
   once.
2. For k = -3..3: ksel = one-hot(k + 3); wait for the pair (16 words, 32 ns: the 1 pF behind at most about
   15 kΩ settles in about 15 ns; the ladder's taps are already there); then the SAR of comparator k + 3 of all four
   slices at once (four independent SAR registers, one per slice): for each bit from the sign down, the
   trial code, 4 cycles unused (the code reaches the varactors and the latches), W counted cycles of that
   comparator's bit in each slice (bal = ones − zeros), keep the bit when bal > 0; then one window at the
   found code and one at code + 1, and keep the one whose |bal| is smaller (the nearer code, with the
   comparator's noise as dither). The other six comparators of each slice keep their codes and are not
   counted while k is not theirs.
3. A comparator whose SAR ends at -32 or +31 with its last window's majority still on the same side is
   unreachable: its mask bit and the `failed` end, as today (`logic_cal_unreachable`).
4. Time: 7 × (8 SAR and rounding windows of 4 + W + 2 cycles) = 7 × 8 × 70 = 3,920 capture cycles at
   W = 64, 980 words plus 7 × 16 words of settling: 1,092 words, past today's 1,024-word TO_CAL. The
   time-out becomes 1,536 words (or W = 48: 812 words); the training row's budget is 100 000 symbols
   (6,250 words) and the calibration takes 17,500 symbols of it at W = 64.
5. The flops: the 28 codes as today, one 3-bit k counter, four 6-bit SAR registers and four balance
   counters (not 28: one comparator a slice at a time): an estimate of about 250 flops against the 941
   of today's calibration at 2 GHz in the design review's mapping (its logic finding 1), not synthesised;
   the counting can run at the word clock from the capture register's bits.

**The model's thresholds as a function of reference and code.** The model gives each comparator one offset
and one trim curve for every reference (`model/offsets.py`). Calibrated at the pair, the model's
comparator c (slice s, index k) at span code N needs its threshold at the slice input as a function of the
code at that reference: threshold_c(N, code) = V(k, N) + e_c(N) + σ_c(N)·(shift(code) − shift(code_c(N))),
with code_c(N) the code that the SAR finds, e_c(N) its residue and σ_c(N) its own step there relative to
the comparator bench's curve shift() (4.3 to 9.9 mV a code here against the comparator bench's 3.7 to
7.6 mV at zero reference). All three come from the offset bench at the references (next); the
co-simulation then calibrates on the model with the same SAR at the model's pair and ends on the
transistors' codes and residues, and a change of span moves the model's comparators as the transistors'
move.

**The offset figures at the references.** Built in the lane bench (benches/lane.py, benches/references.py, benches/slices.py):
the offset bench is gone, and the lane bench measures the 28 comparators that it runs, each at its own
reference at the span code where the logic settles (the ladder at that span, zero = 0, the slice input
from bench sources at the CTLE's output common mode, the pair's nets held at cal_ref's centre while cal =
0): the thresholds at code 0 and at up to two probe codes fit the model's comparators there (offsets a span
code, a trim scale a comparator, each slice's gain for the pair; the model passes through the second probe's
thresholds), the RTL's calibration runs this note's SAR on that model, and the thresholds at the RTL's trims
are measured beside the lane's pieces in every slice where a trim differs from its second probe's code (a
slice whose trims are all their second-probe codes keeps the second probe's thresholds): the row offset_trimmed reads the worst |threshold − V(k, s)|
of the 28. The SAR itself runs in the model, not in
transistors: cal_ref's common mode and its resistor ratios are therefore not in that loop (the pair is ideal
in the model), and the check after trim, at the CTLE's own common mode, is where their effect would show.
Each search starts from what the bench knows (the target, the curve's prediction, the fit's prediction),
widens where a threshold lies outside it (searching only the comparators that widened), and resolves what
its use needs: 3 mV at code 0, 8 mV at the first probe, 0.75 mV at the second, 1 mV at the RTL's trims (the
bench's constants say why; the page on the lane's cost, "The threshold searches").

**The CTLE's own offset** (3.8 mV sigma, 10.5 mV worst over 40 seeds; the ctle header) lies before the
track-and-holds, so neither today's calibration nor the pair sees it, and it moves every threshold of the
28 by the same amount. A proposal, not built: a small current DAC on the CTLE's loads (two PMOS current
sources into outp and outn, about ±80 µA in 16 steps of 10 µA, so ±10.6 mV in 1.3 mV steps across the
133 Ω loads), set by a second loop after the comparators are trimmed: cal = 0, the CTLE's input at the
link's idle (no differential signal), or PAM4 data whose levels come equally often; the four slices' k = 0
comparators counted over a window, and the DAC's code found by the same SAR and nearer-code rule on the
balance of their ones and zeros. The CTLE gains the DAC's code as extra ports (with their reason), and its
common-mode loop must be checked with the DAC's current in it (the loop holds the common mode; the DAC moves
only the difference).

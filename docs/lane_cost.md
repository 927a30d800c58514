# The transistor lane's cost: where the CPU time goes, and the simulation control it runs with

The lane bench (`benches/lane.py`, `lane_deck`) simulates the bench TX, the long channel and `rx_lane` with
every block in transistors (1255 ASAP7 BSIM-CMG instances through OSDI; 8445 circuit equations) in ngspice 45,
one thread, KLU. This page records what one piece of that transient costs, what the cost is made of, which
parts of the deck's simulation control were changed to lower it, and how far the results moved. Everything
here is the schematic (pre-layout, nothing extracted), at tt (0.7 V, 25 °C), on piece 0 of the lane (116 PAM4
symbols, 232 bits) of the sign-off run `bash .ci/run` of 3406a51, long channel, long CTLE setting, span code
3, sampling 3533.2 ps after each launch (phase code −5), reset taps.

## How it was measured

- The deck: the tt run's `lane0/run.sp` of that sign-off run (`signoff sim signoff/idryx.toml lane --corner
  tt` writes the same deck under its own folder), with its header, cells and the project's circuits copied
  beside it. Only the simulation control was changed between variants: the `.options` line, the `.tran`
  line's step ceiling (TMAX) and output step (TSTEP), what is saved. The circuits, the TX and clock
  waveforms and the sampling instants are those of the sign-off deck.
- Short studies: the same deck cut to its first 40 symbols (the TX sources' PWL ends after symbol 39 and
  the transient stops three UI after that symbol's capture, 9.233 ns; 80 bits). Final comparison: the whole
  116-symbol piece (18.733 ns).
- Each run: `/usr/bin/time -v ngspice -b run.sp` with the bench's start-up file (one thread, the kit's
  BSIM-CMG OSDI), and ngspice's `rusage all` after the run for its point, iteration and load-time counts.
  CPU s is user plus system time of the whole ngspice process (operating point, transient, `linearize`,
  `wrdata`).
- Comparison: each run's `lane_q.txt` and `lane_analog.txt` read by `benches/lane.py`'s `capture()` as the
  bench reads them, against the unchanged deck's run: the seven latch bits of each symbol's slice at its
  capture time (and all 28 latches at each capture time), the PAM4 decisions from the codes with the run's
  frozen taps (FFE 0, 64, 0, 0, 0; DFE 0, through `model/equaliser.py`), the CTLE output at each sampling
  instant and the held value 0.8 UI after it (the largest difference of each, mV), and the smallest PAM4
  eye height at the track-and-hold input and at the flash over the piece's counted symbols (16 to 111; 16
  to 35 on the 40-symbol piece).
- Tolerance: 1 mV on every sampled CTLE output and held value (1.1 % of the 90 to 95 mV eye) and no PAM4
  decision changed. The unchanged deck itself is not settled closer than that: with its ceiling halved to
  0.5 ps the samples move by up to 0.70 mV (table, row 3).
- The machine was shared with other jobs during the runs (load average 10 to 17 on 8 cores for most
  rows), and the CPU time of one Newton iteration varied from 9.8 to 12.3 ms between runs (10.2 to 10.6 ms
  for rows 1, 2 and 13; 11.1 to 12.3 ms for rows 14 to 16). The iteration counts do not depend on the
  load; the last column is an estimate from them: every run at the 10.19 ms an iteration of row 2 (saved
  vectors), or the 10.38 ms of row 13 for the runs that keep every vector.

## Where the time goes (the unchanged deck, 116 symbols)

680 CPU s, 2.93 CPU s a bit, 2.8 GB resident. ngspice's own accounts of that run (its timers, which add
up to 711 s):

| Part | s | Share |
|---|---|---|
| operating point (gmin stepping fails, source stepping completes; 1077 iterations) | 8.8 | 1.2 % |
| transient: device evaluation and matrix load (63 988 Newton iterations, 9.1 ms each) | 584.1 | 82 % |
| transient: KLU factor and solve | 39.1 | 5.5 % |
| transient: truncation-error control | 24.7 | 3.5 % |
| transient: the rest of the loop (storing every vector at every point, breakpoints) | 46.1 | 6.5 % |
| `linearize` and `wrdata` of every kept vector | 8.1 | 1.1 % |

The transient took 23 238 points over 18.73 ns, 2.75 Newton iterations a point. The 1 ps ceiling sets
18 733 of them; the rest are steps cut by the truncation-error control at the comparators' regeneration and
the clock and TX edges (no point was rejected). Keeping every vector costs memory (2.8 GB a piece, so
about 17 GB for the two pieces at three corners side by side) and about 4 % of the CPU time; the solver
(KLU) is not where the time goes. The cost is the number of Newton iterations times the evaluation of the
1255 BSIM-CMG instances (counted in the netlists of `rx_lane` and its blocks), and the number of iterations
follows the number of time points.

## Variants

| # | Variant (all: KLU, default reltol 1e-3, abstol 1e-12, vntol 1e-6, chgtol 1e-14, trtol 7) | Symbols | CPU s | CPU s a bit | Points | Newton iterations | Peak memory | Largest difference, CTLE output / held, mV | Latch bits changed (own slice; all 28) | PAM4 decisions changed | Smallest eye, input / flash, mV | CPU s a bit, estimate at the unloaded rate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | reference: gear, TSTEP = TMAX = 1 ps, every vector kept | 40 | 340.8 | 4.26 | 11 344 | 32 217 | 1.4 GB | 0 / 0 | 0; 0 | 0 | 106.21 / 101.56 | 4.18 |
| 2 | gear, 1 ps, `.save` of the 39 vectors read | 40 | 328.7 | 4.11 | 11 344 | 32 217 | 45 MB | 0 / 0 (identical) | 0; 0 | 0 | 106.21 / 101.56 | 4.10 |
| 3 | gear, TSTEP = TMAX = 0.5 ps, saved | 40 | 573.4 | 7.17 | 20 524 | 55 490 | 55 MB | 0.70 / 0.63 | 0; 0 | 0 | 107.04 / 102.31 | 7.07 |
| 4 | gear, TMAX = 2 ps, saved | 40 | 218.4 | 2.73 | 6 805 | 21 465 | 44 MB | 2.10 / 1.88 | 1; 4 | 0 | 103.57 / 99.12 | 2.73 |
| 5 | as 4, abstol 1e-10, vntol 1e-5 | 40 | 216.3 | 2.70 | 6 805 | 20 426 | 44 MB | 2.10 / 1.88 | 1; 4 | 0 | 103.58 / 99.12 | 2.60 |
| 6 | gear, TMAX = 3 ps, saved | 40 | 181.9 | 2.27 | 5 385 | 17 189 | 43 MB | 4.53 / 4.24 | 2; 8 | 0 | 100.20 / 96.19 | 2.19 |
| 7 | gear, TMAX = 4 ps, saved | 40 | aborted | | | | | "Timestep too small" at 0.404 ns (node padp) | | | | |
| 8 | gear, TMAX = 5 ps, saved | 40 | aborted | | | | | "Timestep too small" at 1.163 ns (node ck1) | | | | |
| 9 | trapezoidal, TMAX = 2 ps, saved | 40 | 219.7 | 2.75 | 6 803 | 21 313 | 44 MB | 0.08 / 0.08 | 0; 0 | 0 | 106.18 / 101.49 | 2.71 |
| 10 | trapezoidal, TMAX = 2.5 ps, saved | 40 | 191.0 | 2.39 | 5 936 | 18 674 | 43 MB | 0.52 / 0.46 | 0; 0 | 0 | 105.59 / 100.94 | 2.38 |
| 11 | trapezoidal, TMAX = 3 ps, saved | 40 | 167.5 | 2.09 | 5 390 | 17 004 | 43 MB | 1.07 / 1.05 | 0; 0 | 0 | 105.00 / 100.49 | 2.17 |
| 12 | trapezoidal, TMAX = 4 ps, saved | 40 | 160.6 | 2.01 | 4 664 | 14 877 | 43 MB | 2.24 / 2.29 | 1; 4 | 0 | 103.54 / 99.36 | 1.90 |
| — | trapezoidal, TMAX = 10 ps, saved | 40 | aborted | | | | | "Timestep too small" at 0.375 ns (node padp) | | | | |
| 13 | **reference**, 116 symbols | 116 | 680.3 | 2.93 | 23 238 | 65 065 | 2.8 GB | 0 / 0 | 0; 0 | 0 | 94.81 / 90.96 | 2.91 |
| 14 | trapezoidal, TMAX = 2 ps, saved | 116 | 480.0 | 2.07 | 14 061 | 43 148 | 53 MB | 0.08 / 0.08 | 1; 4 | 0 | 94.77 / 90.88 | 1.90 |
| 15 | **trapezoidal, TMAX = 2.5 ps, saved (chosen)** | 116 | 459.8 | 1.98 | 12 320 | 37 679 | 52 MB | 0.52 / 0.46 | 2; 8 | 0 | 94.16 / 90.31 | 1.66 |
| 16 | as 15, abstol 1e-10, vntol 1e-5 | 116 | 441.4 | 1.90 | 12 320 | 35 964 | 52 MB | 0.52 / 0.46 | 2; 8 | 0 | 94.16 / 90.31 | 1.58 |

Latch bits changed: counted over every captured symbol; "own slice" is the seven bits that `capture()` reads
for the symbol, "all 28" every latch at each capture time (a latch holds its decision over four capture times,
so one change counts four times there). Every changed bit is an error slicer, on a symbol whose held value
lies close to that comparator's switching point, which lies between the two runs' held values. On the whole
piece it is the comparator at +2Δ (bit 4, the slicer on the +1 level, target threshold 80 mV at span code 3):
row 15, symbol 53 (slice 1) held 83.90 mV in the reference and 83.68 mV in the variant, symbol 76 (slice 0)
83.77 and 84.14 mV; row 14, symbol 53, 83.90 against 83.81 mV. On the 40-symbol piece (rows 4, 6, 12) it is
symbol 6's bit 4 (85.60 mV in the reference, 0.9 to 1.9 mV lower in those variants) and, in row 6, symbol 27's
bit 2 (the slicer at −2Δ, −81.51 against −83.79 mV). Such a bit changes the code by one step inside a PAM4
level (code 4 against 5, or 3 against 2) and no PAM4 decision; the reference itself does not fix it, since a
0.5 ps ceiling moves the held values by up to 0.63 mV. The error slicers sit on the data levels by design (the
architecture page, "Flash thresholds and the ladder span"), so the symbols of a level spread about them and
any change of the numerical method can turn over the one closest to the switching point.

Every run, the reference included, logs the same operating-point sequence: singular-matrix warnings at
the trim varactors' internal nodes (`n.xlane.xs0.xc0.nv0#di` and four more), dynamic and true gmin stepping
failed, source stepping completed, the same centre tap 0.45162 V and CTLE output common mode 0.50078 V as
the ctle block bench (the operating point does not depend on the integration method or the ceiling). No
completed run logged a too-small step or a non-convergence; rows 4, 6, 11 and 12 rejected 1 to 6 points
each, the others none.

## What the table shows

- **The integration method, not the ceiling alone, sets the error.** Under gear (the second-order
  backward-difference rule) the eyes shrink as the ceiling grows: 2.1 mV at 2 ps, 4.5 mV at 3 ps, as numerical
  damping of the CTLE's boosted high frequencies would do. The trapezoidal rule does not damp: at 2 ps it
  repeats the 1 ps gear run within 0.08 mV, at 2.5 ps within 0.52 mV. Both agree with the 0.5 ps gear run to
  about 0.7 mV, the size of the reference's own step error.
- **Large ceilings do not converge.** Gear at 4 and 5 ps and the trapezoidal rule at 10 ps stop with
  "Timestep too small" in the first nanosecond; the trapezoidal rule at 4 ps runs but gains little over
  3 ps (its truncation-error control already limits the steps) and moves the eyes by 2.3 mV.
- **What is kept and written** costs memory, not time: saving the 39 vectors that the `.control` reads
  (28 latches, 10 analog nodes, the termination's centre tap for the operating-point check) gives the same
  results to the last digit, 4 % less CPU and 45 to 53 MB instead of 1.4 to 2.8 GB a piece.
- **Tolerances**: abstol 1e-10 and vntol 1e-5 save 5 % of the iterations and change no sample by more than
  0.001 mV (rows 5, 16). Not taken into the chosen settings (small gain; reltol, which also sets the
  truncation-error control, was left at 1e-3). `.options interp` (not run) only thins what is stored, which the
  `.save` already does.
- **1 CPU s a bit is not reached** with this circuit in ngspice 45 at the reference's accuracy. One Newton
  iteration costs about 10 ms (the evaluation of the 1255 BSIM-CMG instances is 82 to 86 % of it), a
  time point about three iterations, so 1 s a bit (232 s for the piece) allows about 7400 points over the
  18.7 ns, a mean step of 2.5 ps where the chosen run's mean step is 1.5 ps; the trapezoidal rule at 4 ps
  (mean step 2.0 ps) would give about 1.3 s a bit and already moves the eyes by 2.3 mV. The
  operating point is 0.04 s a bit. What remains outside the deck's simulation control: each 116-symbol
  piece simulates 4.4 ns before its first sample (the channel's delay and the sampling phase) and 16
  settling symbols, which is why the 40-symbol piece costs 4.2 s a bit against 2.9; longer pieces spread
  that cost (a bench-structure choice, not made here).

## Chosen settings

`.options klu method=trap`, `.tran 1p TSTOP 0 2.5p` (output step 1 ps for `linearize`, step ceiling 2.5 ps),
and `save` of the 39 vectors that the deck's `.control` reads, in the `.control` before `run`. At tt on the
whole piece (row 15): 1.98 CPU s a bit on the loaded machine, 1.66 at the unloaded rate, against 2.93 for the
unchanged deck (42 % fewer Newton iterations), 52 MB instead of 2.8 GB; largest difference 0.52 mV at the CTLE
output and 0.46 mV held, the smallest eye 0.65 mV lower at both nodes (0.7 %), no PAM4 decision changed, two
error-slicer latch bits changed on symbols within 0.4 mV of their switching point. The deck that `lane_deck`
writes with these settings for the same piece, run through the bench's runner (`benchlib/spice.py`, whose log
rules it passes) and read by `capture()`, gave latch and analog files identical byte for byte to row 15's and
the same operating point (0.45162 V, 0.50078 V; 443.7 CPU s with the Python around it, 1.91 s a bit). Why
2.5 ps and not 2: within the 1 mV tolerance with a factor of two to spare, and 13 % cheaper; 2 ps repeats the
reference within 0.08 mV for 1.90 s a bit (unloaded rate) where a bench needs to match older runs closely. Why
not 3 ps: 1.07 mV on the short piece, over the tolerance.

## The chosen settings at ss and ff

Piece 0 of the same sign-off run at ss (0.665 V, span code 3, sampling 3546.9 ps after each launch) and ff
(0.735 V, span code 2, 3531.3 ps), each deck changed as above and compared with that run's own latch and
analog files of the unchanged deck (at tt the rerun of the unchanged deck repeated them exactly, row 13):

| Corner | CPU s | CPU s a bit | Points (reference's) | Largest difference, CTLE output / held, mV | Latch bits changed (own slice) | PAM4 decisions changed | Smallest eye, input / flash, mV (reference's) |
|---|---|---|---|---|---|---|---|
| ss | 352.2 | 1.52 | 9 102 (20 348) | 0.60 / 0.29 | 1 (symbol 107, bit 2, the slicer at −2Δ: −79.17 against −78.94 mV held) | 0 | 78.54 / 72.43 (79.39 / 72.91) |
| ff | 335.1 | 1.44 | 9 215 (20 566) | 0.51 / 0.49 | 0 | 0 | 95.05 / 90.71 (95.49 / 91.10) |
| ff, TMAX = 2 ps (for comparison) | 395.7 | 1.71 | 11 125 (20 566) | 0.06 / 0.26 | 0 | 0 | 95.47 / 91.13 (95.49 / 91.10) |

Both within the 1 mV tolerance; the ss eye at the track-and-hold input is 0.85 mV (1.1 %) smaller. Both
took fewer points than tt (9100 to 9200 against 12 320), so their CPU s a bit are lower. Not checked here:
the short channel, the short CTLE setting and the doubled wire load. A ceiling too large for a deck shows
as "Timestep too small" (rows 7, 8), which the bench's runner reports as a failure, not as a wrong eye.

## Since: the CTLE with unit devices

The lane bench runs with these settings (`benches/lane.py`: `method=trap`, TMAX 2.5 ps, the `save` of the
vectors read, and, for the mismatched lane's operating point, `itl1=1000 itl2=1000`). The CTLE that holds
its bias under mismatch (the design-failure note on the CTLE's bias) is drawn as 587 unit transistors where
the first cut had 7, and bias_gen as 32 where it had 2, so the lane has 1865 BSIM-CMG instances against 1255
and each Newton iteration costs about 1.5 times as much. In the sign-off run at 5a47c10 (every bench side by
side on eight cores, load average 25 to 38), the lane bench printed `cpu_s_per_bit` = 2.54, 1.93 and 2.04 at
tt, ss and ff (the transients' CPU seconds over the 464 bits simulated, schematic); about 1 s a bit is not
reached. What would reach it, not done here: fewer, larger units in the CTLE's tails (they are 320 of the
587; the offset they buy is in the CTLE's header), longer pieces (each piece simulates 4.4 ns before its
first sample and 16 settling symbols), and a looser ceiling with the 1 mV tolerance re-checked.

With the track-and-hold's followers and tails also drawn as unit devices (the design-failure note on the
data slicer's threshold), the sign-off run at a3bfad6 printed `cpu_s_per_bit` = 2.53, 2.62 and 2.99 at tt,
ss and ff (every bench side by side on eight cores, schematic). One piece of the lane with every wire load
doubled (`lane0/run.sp` of `signoff sim signoff/idryx.toml lane --corner tt --at cwire=3e-16` at 54799e8),
run again alone with at most two other ngspice runs on the machine: 752 CPU s for its 232 bits, 3.24 s a
bit. About 1 s a bit is not reached, and with the unit devices that the matching needs it is further off.

## Merged parallel units

Where matching matters the cells draw a device as N unit instances in parallel, each with its own threshold
draw: the CTLE's tails (160 a side), input pair (50), error amplifier pair (60) and mirror (20) and tail (4),
the track-and-hold's followers and tails (10 each, four slices) and bias_gen's two diodes (16 each). To first
order N such units act as one instance of N times the size at the mean of their draws, so a bench could
simulate each group as one instance (`records/merged.py`: the groups are found by model, nets and instance
parameters; the group's first unit is kept with `m = N` and gets the mean of its units' draws, each unit still
drawn by its own hierarchical name). In the lane that is 1260 instances instead of 2009. This section records
whether that holds. It does not, within the tolerance stated below, so the benches were not switched over
(the switch `MERGED` in `records/merged.py` is off, and the lane, offset and power benches simulate every
unit, as before; the design-failure note "Merged parallel units move the lane by more than the tolerance").

**Runs.** Schematic, tt (0.7 V, 25 °C), seed 7001, 15 mV a device, at most two ngspice runs side by side on a
machine shared with other jobs (load average about 6.4 on 8 cores when read). The corner's header came from
`signoff sim signoff/idryx.toml ctle --corner tt --out build/ctle_tt`; then

    .venv/bin/python records/merge_check.py build/ctle_tt/spec/ctle/tt build/merge_check mfactor ctle lane slices   (the slices part as the script stood then; it has since gone with the slice decks' merged cells)
    .venv/bin/python records/merge_check.py build/ctle_tt/spec/ctle/tt build/merge_check ctle_nominal lane_nominal

(the script of commit 5192300; the first command ran just before that commit, with the same code but for the
reading of peak memory and the two nominal parts; the cells are `circuits/` in the sign-off configuration's
order, the parents as the benches include them). The lane piece is piece 0 of the lane bench's two (116 PAM4 PRBS7
symbols, 232 bits, long channel, long setting) at the sign-off run's tt settings of a3bfad6 (span code 3,
sampling 3531.2 ps after each launch, round 2's trims of the comparator-offsets page at tt, FFE 0, 64, 0, 0, 0,
DFE 0), the deck that `lane_deck` writes, with `rusage all` added after the run.

**Tolerance**, set before the runs: each comparator's threshold at trim code 0 within 1 mV (two steps of the
bisection's 0.49 mV); the CTLE's differential output offset within 1 mV and its gains within 0.1 dB; in the
lane, every sampled CTLE output and held value within 1 mV (this page's tolerance for the deck's settings) and
no PAM4 decision changed.

**The multiplier.** ngspice 45's OSDI BSIM-CMG honours `m`: 10 units of nmos_lvt nfin=4 against one with
m=10, and 20 units of pmos_lvt nfin=2 against one with m=20, every instance with junction areas and perimeters
(`adej asej pdej psej`), no mismatch: drain current equal within 1.6e-9 and 5.5e-9 (relative), gate and drain
capacitance (ac, 1 GHz) equal to the printed ten digits. With every draw zero the ctle bench's deck, units
against merged, agrees within 0.3 µV of output common mode, 4 nV of differential offset, 0.0045 µA of supply
current and 1e-5 dB over its ac response. The lane piece below with every draw zero, units against merged:
every sampled CTLE output and held value within 0.0003 mV, no latch bit and no PAM4 decision changed, 780.4
against 521.4 CPU s (3.36 against 2.25 s a bit, 33 % less; 9 444 time points and 30 455 against 30 453
transient Newton iterations), peak resident memory of ngspice 62.3 against 53.6 MB. (With nominal devices at
the trims found for the drawn offsets that piece decides 6 of its 96 counted symbols wrongly, in both.)

**With mismatch**, units against merged:

| Bench | Figure | Units | Merged | Difference |
|---|---|---|---|---|
| ctle bench's deck, the lane's draws | differential output offset at the operating point, long / short setting | −1.369 / −1.379 mV | −1.821 / −1.830 mV | −0.45 mV |
| | output common mode | 0.50390 V | 0.50452 V | +0.62 mV |
| | CTLE supply current | 2970.5 µA | 2961.3 µA | −9.2 µA (−0.31 %) |
| | dc gain, long / short | −3.334 / −3.383 dB | −3.319 / −3.368 dB | +0.016 dB |
| | boost at 4 GHz, long / short | 8.045 / 2.363 dB | 8.099 / 2.380 dB | +0.054 / +0.017 dB |
| | ac response, largest difference over 10 MHz to 32 GHz | | | 0.10 dB |
| offset bench's slice decks, trim code 0 | the 28 thresholds | (the comparator-offsets page's tt column, repeated to the digit) | | 25 moved: slice 0 all +0.98 mV, slice 1 +0.49 mV (one +0.98), slice 2 −0.98 to **−1.46 mV** (two at −1.46), slice 3 0 to +0.49 mV |
| | track-and-hold gain a slice | | | within 0.0011 |
| lane piece 0 | largest difference of the CTLE output at a sampling instant | | | **2.69 mV** |
| | largest difference of the held value | | | **3.51 mV** |
| | latch bits changed (own slice; all 28) | | | 0; 0 |
| | PAM4 decisions changed (the 96 counted symbols; all 116) | | | 0; 0 |
| | smallest eye, track-and-hold input / flash | 95.37 / 83.81 mV | 94.99 / 82.28 mV | −0.38 / −1.53 mV |
| | the CTLE tails' least headroom (`ctle_tail_headroom_mv`) | −44.6 mV | −38.0 mV | +6.5 mV |
| | operating point: centre tap / CTLE output common mode | 0.451613 / 0.503903 V | 0.451613 / 0.504522 V | 0 / +0.62 mV |
| | CPU s (CPU s a bit) | 705.6 (3.04) | 472.9 (2.04) | −33 % |
| | time points; transient Newton iterations | 9 444; 30 702 | 9 444; 30 687 | |
| | CPU ms an iteration (every iteration of the run) | 22.2 | 14.7 | |

The lane piece's peak memory was not measured in these two runs (the reading then taken was the forked
Python's, since corrected in the script); while they ran, ngspice's resident memory was 49.8 MB (units) and
39.7 MB (merged). The slice decks took 1328 s (units) and 1079 s (merged) of ngspice time for the 44 steps of
each. The ctle bench's deck took 7.4 CPU s with units and 0.66 s merged.

**What the figures show.** The merge itself is exact (the multiplier, and every draw zero). With the drawn
mismatch the mean draw is exact only to first order: a unit's current is not linear in its threshold shift
over 15 mV (gm/Id 14 to 35 /V here), and the spread of the draws inside a group, which the mean discards, adds
a second-order term to each group's current. The two sides of a differential pair spread differently, so the
term does not cancel. In the lane the CTLE output's difference is −0.44 mV plus 0.66 % of the signal (a
least-squares fit of the differences against the units' samples over the 116 symbols, read from the two runs'
files with `lane.capture`, outside the script; residue within 0.96 mV), the CTLE's offset and gain in the ctle
bench's deck. The held
value's is a shift of each slice's own (−1.46, −0.75, +0.91, −0.71 mV in the mean, slices 0 to 3) plus 0.86 %
of the signal (the same reading and fit): the followers' groups are only 10 units, so their spread differs most from side to side. With
the CTLE's share (−0.42 mV at the held node) taken out, the slice decks' thresholds move by those per-slice
amounts with the opposite sign (−1.04, −0.33, +1.33, −0.29 mV held against +0.98, about +0.5, −0.98 to −1.46,
0 to +0.49 mV of threshold). Nothing crossed a decision on this piece, but the comparators' thresholds move
by up to 1.46 mV and the samples by up to 3.5 mV, against 1 mV. So merged units save about a third of the lane's CPU time, but the draws they give are not the
units'.

## The threshold searches

The lane bench measures its 28 comparators in slice decks (`benches/slices.py`): one slice of the lane with its
ladder and follower bias, every device at its drawn offset, four decks side by side, bisected one transient a
step. This section records what those searches cost, what changed in them, and the record that the changed
measurement agrees with the first. Schematic throughout (pre-layout, nothing extracted), seed 7001, long channel,
long CTLE setting.

**Before.** In the sign-off run of `bash .ci/run` on a clean clone at 1076b17 (every bench side by side on 8
cores) the searches took, in the lane bench's own CPU seconds (`cpu_s_untrimmed`, `cpu_s_probes`, `cpu_s_check`),
502.9 + 617.6 + 227.4 = 1 347.9 at tt, 509.4 + 621.1 + 231.7 = 1 362.2 at ss and 1 074.0 + 1 522.1 + 213.1 =
2 809.2 at ff, where the lane point took 2 955 / 3 024 / 4 436 CPU s in all. Each search step was one transient of a
warm-up cycle and seven 500 ps cycles (one a comparator); a search at code 0 took 8 steps (1.5 mV), the first
probe 7 (2 mV), the second 5 (1.5 mV), the check at the logic's trims 4 (1 mV): 24 transients a slice at a span
code, and ff measured two span codes (the reset span 3 and span 2, where its RTL settles). One 500 ps cycle of a
slice deck costs about 200 time points at the 2.5 ps step ceiling and about 2.85 Newton iterations a point: 1.3 to
1.8 CPU s, more on a loaded machine; the operating point is 3 to 5 % of a transient (the `rusage` of four step
decks at tt: 163 to 284 of 2 956 to 5 530 iterations).

**What changed** (`benches/lane.py`, `measure_span`, `check_at_trims`, since moved to `benches/references.py`; `benches/slices.py`, `bisect`):

| Change | Why it holds |
|---|---|
| Only the span code where the RTL settles is measured (the nominal model's first; a span the fitted RTL settles on is measured then). The reset span, where the logic calibrates before its span step, takes the nearest measured span's comparators in the model. | The page "The reset span's comparators in the RTL's training" (`make reset-span`: at tt, ss and ff, at seeds 7001 and 7008, the lane bench's span search and training on the measured comparators, and where the RTL settles off the reset span that span measured too and the RTL trained again): at seed 7001, the sign-off run's, no setting differs at any corner (the RTL settles at the reset span at tt and ss; at ff the span, phase, trims, taps, training length and finish are the same both ways). At seed 7008, the seeds page's worst, the phase code at ff moves (the page gives both values) |
| Code 0 at 7 steps of ±192 mV: 3 mV. | It gives the first probe's codes (a code is 3 to 5.5 mV of the comparator bench's curve) and, with the second probe, the trim scale over that probe's shift; the model passes through the second probe's thresholds (below), so an error at code 0 reaches the model only through the scale, times how far the logic's code lies from the second probe's |
| The first probe at 5 steps of ±128 mV (8 mV), and only for the comparators whose first code moves their threshold by more than the second probe's half-bracket (24 mV at the slice input over the comparator bench's curve; `curve_may_miss`): 17 of 28 at each corner. | It only aims the second probe. For the others even a trim scale off by 1 (the scales at the references run from 0.7 to 1.9) leaves the second probe's aim inside its bracket, so they are probed once |
| The second probe at 6 steps of ±24 mV: 0.75 mV. | The model's scale and threshold there, and the thresholds at the logic's trims in a slice whose trims are all that probe's codes |
| The check at the logic's trims (4 steps of ±8 mV, 1 mV) measured, until the record below, only the comparators whose trim differs from their second probe's code, the others keeping the second probe's threshold. Since then it measures every comparator of a slice in which any trim differs from its second probe's code (`slices_to_check`); only a slice whose seven trims are all their second-probe codes keeps the second probe's thresholds (the offset table's last column says which). | A slice kept whole is measured in the second probe's own deck (the same codes, every comparator a cycle). The record below: with the slice's other comparators at their second-probe codes a threshold moved by up to 0.328 / 0.062 mV at tt / ss but 0.766 mV at ff (slice 3), over the half millivolt allowed, so keeping a comparator's second-probe threshold while a neighbour's code differs did not hold at ff (the design-failure note "The lane bench's check kept second-probe thresholds beside a changed neighbour") |
| A transient holds a cycle only for each comparator that its step searches (a widening reads only the comparators that widened). | The table below: a comparator read alone, or with its neighbours, gives the threshold of the seven-cycle deck |
| The warm-up cycle's edge at 0.1 ns, not 0.3 ns (the circuit sits at its operating point until then). | The table below |
| The model's threshold at code 0 is the second probe's threshold less its predicted shift where the second probe did not measure the scale (its code's shift under 4 mV then, 15 mV since: `SCALE_MIN_SHIFT_V`, a shift whose error from the code-0 and second-probe searches' half steps, 1.875 mV, is at most 12.5 % of it), so that the model passes through every second probe's threshold (`anchored_thr0`); elsewhere it is the measured one, as before. | Where the scale was measured the two are the same number; elsewhere the model at the second probe's code is the threshold measured there |

**The record.** The page "The threshold searches' record: each arrangement against the first searches' deck",
generated by `make search-record` (`records/search_record.py`): every comparator of a lane point (its four slices,
28) at the span code in use and the logic's trims, each bisected to 0.0156 mV (±2 mV about the point's threshold
there, 8 steps), in the first searches' deck (the warm-up edge at 0.3 ns, every comparator a cycle) and in each
arrangement that the bench now uses, the slice inputs at the ctle block bench's output common mode in the point's
own channel's setting. Its run at 280bb3a, the tree with no uncommitted changes, on lane points that the bench's
measurement-only mode made from the same tree (`IDRYX_LANE_MEASURE=offsets signoff sim signoff/idryx.toml lane
--corner C --out build/search_record_points/C`, tt, ss and ff in turn; then `make search-record
SEARCH_POINTS=build/search_record_points/%/spec/lane/%`), long channel. The largest difference from the first deck,
over the comparators that both measured, mV:

| Arrangement | tt | ss | ff |
|---|---|---|---|
| the warm-up edge at 0.1 ns, every comparator a cycle | 0.031 | 0.047 | 0.047 |
| comparators 0, 2, 4 and 6 alone, a cycle each | 0.031 | 0.047 | 0.047 |
| comparators 1, 3 and 5 alone, a cycle each | 0.031 | 0.109 | 0.078 |
| the slice's comparators at their second-probe codes, for those whose trim is that code (12, 11 and 12 of 28) | 0.328 | 0.062 | **0.766** |
| **largest** | **0.328** | **0.109** | **0.766** |

The record fails at ff: there the second-probe arrangement lies over the half millivolt. In slice 3 at ff, where
comparators 3, 4 and 6 are one code from their second probe's code, the thresholds of comparators 0, 1, 2 and 5
with the slice's comparators at their second-probe codes lie +0.766, +0.563, +0.266 and −0.375 mV from those at the
logic's trims (at tt slice 3's one such comparator, 5, lies +0.328 mV off, its six neighbours one or two codes
away; every other slice at every corner within 0.094 mV). So the other comparators' codes move a threshold by more
than the record allows at ff, and the check's keeping of the second probe's threshold for those comparators did
not hold on that corner; why they move it was not measured. The tolerance stays half a millivolt. The fix is in the
bench, not the record: the check now measures every comparator of a slice in which any code differs from its
second probe's (the table above), so no threshold is taken from a deck at other codes, and the record has no
second-probe arrangement left to compare.

Its run at 45481d5 (`make search-record` on a clean clone of 45481d5, the lane points of that clone's sign-off run
of `bash .ci/run`, the record's tree and the points' the same clean commit, the machine otherwise idle), the
three arrangements left, over all 28 comparators, mV: 0.031 / 0.047 / 0.047 for the warm-up edge, 0.031 / 0.047 /
0.047 for comparators 0, 2, 4 and 6 alone, 0.031 / 0.109 / 0.078 for 1, 3 and 5 alone, at tt / ss / ff: the
largest 0.031 / 0.109 / 0.078, each within the half millivolt. CPU seconds 1 127.0 / 1 035.5 / 1 272.6.
The record's CPU seconds: 1 418.0 / 1 260.3 / 1 344.3 (every ngspice run of the record at the corner, four at a
time, on a machine shared with other runs).

**The earlier run of the record, slice 0 only.** `.venv/bin/python records/search_record.py
build/signoff/idryx/spec/lane/C build/search_record/C` (the script then: one slice, `--slice`, 0 by default; the
long setting's common mode `out_cm_v` for every point; no page) on the folders of the sign-off run at 1076b17 (its
lane points at tt, ss and ff, at that run's trims and second probe codes), run from the tree that became b1d7b22
(its benches/slices.py but for a comment): slice 0's thresholds at the logic's trims, each bisected to 0.0156 mV
(±2 mV about that run's threshold, 8 steps), in the first searches' deck and in each arrangement. The largest
difference from the first deck, over the comparators that both measured, mV:

| Arrangement | tt | ss | ff |
|---|---|---|---|
| the warm-up edge at 0.1 ns, every comparator a cycle | 0.031 | 0.016 | 0.016 |
| comparators 0, 2, 4 and 6 alone, a cycle each | 0.031 | 0.031 | 0.031 |
| comparators 1, 3 and 5 alone, a cycle each | 0.031 | 0.031 | 0.078 |
| the slice's comparators at their second-probe codes, for those whose trim is that code (6, 4 and 6 of 7) | 0.016 | 0.031 | 0.031 |
| **largest** | **0.031** | **0.031** | **0.078** |

Each was within half a millivolt. Its CPU seconds: 444.3, 410.0 and 502.2 (every ngspice run of the script, on a
machine shared with other runs). Slice 0 alone did not show what slice 3 shows in the run above.

**Simulation control of the slice decks, not changed.** The same script with `--only-ceilings --ceiling 3e-12
--ceiling 5e-12` (the script then, on slice 0; now `records/search_record.py measure POINT OUT --corner C
--only-ceilings --ceiling ...`, on the four slices) (the first deck, then every comparator a cycle at the warm-up edge of 0.1 ns with the trapezoidal
rule's step ceiling at 3 and 5 ps), the script as committed in b1d7b22, on the same folders: at 3 ps 0.484 / 0.141
/ 0.609 mV at tt / ss / ff, at 5 ps 2.722 / 0.844 mV at tt / ss and at ff "Timestep too small" (node `ckin`, at
3.78 ns). Both over half a millivolt at some corner; the ceiling stays 2.5 ps. (Before the script, a scratch run
of the same comparison with the gain cycles in the first step gave the same picture: 5 ps and 10 ps stopped with
"Timestep too small" at node `cp`, and gear at 4 ps moved the thresholds by up to 2.4 mV at tt for more CPU time.)

**After.** The measurement-only mode (`IDRYX_LANE_MEASURE=offsets signoff sim signoff/idryx.toml lane --corner C`)
of the tree that became b1d7b22 (its code but for a comment), the three corners side by side and nothing else on
the machine (12 slice decks at a time on 8 cores): searches 390.3 + 490.7 + 169.5 = 1 050.5 CPU s at tt, 386.7 +
498.6 + 162.8 = 1 048.1 at ss and 399.0 + 614.9 + 194.9 = 1 208.8 at ff; the RTL's training settled at the same
span, phase code and taps as in the run at 1076b17 at every corner, in the same number of symbols; the logic's
trims moved for 4, 7 and 6 of the 28 comparators, each by one code but one at ff by two; the worst trimmed error
7.527 / 3.109 / 4.506 mV (7.523 / 6.006 / 6.063 mV at 1076b17, as its lane bench printed them). The sign-off run at this commit: below.

**The sign-off run at b1d7b22.** `bash .ci/run` on a clean clone of b1d7b22 with an empty HOME, nothing else on
the machine (SIGNOFF PASS with the release bars; `.ci/run` 2 395 s, the page "CI's time"). The lane bench's own
CPU seconds, and its figures against the run at 1076b17 (whose lane figures are those of the run recorded at
8c8f04d to the digit printed, as the tables that `make docs` writes from each run showed when compared):

| | tt | ss | ff |
|---|---|---|---|
| searches: code 0 + probes + check, CPU s | 389.7 + 542.9 + 143.5 = 1 076.1 (1 347.9) | 382.9 + 544.2 + 141.5 = 1 068.6 (1 362.2) | 399.3 + 639.6 + 145.6 = 1 184.5 (2 809.2) |
| the lane point, CPU s (`cpu_s`) | 2 792.6 (2 954.9) | 2 793.2 (3 023.6) | 2 995.4 (4 435.5) |
| the pieces, CPU s (the same decks but for the trims that moved; the machine's load differs) | 1 555.6 (1 439.4) | 1 572.5 (1 508.6) | 1 651.4 (1 461.0) |
| thresholds at the logic's trims measured in the check (`trimmed_checked`; the rest the second probe's) | 15 | 16 | 16 |
| bit errors in the bits counted; the RTL checker's | 0 in 384; 0 in 320 (the same) | 0 in 384; 0 in 320 (the same) | 0 in 384; 0 in 320 (the same) |
| eye at the track-and-hold input, lane / model, mV; `eye_height_error_pct` | 88.846 / 93.358; 5.08 (the same) | 56.279 / 48.759; 13.36 (the same) | 90.035 / 94.492; 4.95 (the same) |
| eye at the flash, pooled; the least slice's, mV | 90.119; 100.254 (the same) | 82.716 (82.713); 96.325 (the same) | 79.815 (the same); 91.312 (91.316) |
| span code; phase code; FFE tap 1; DFE tap; training symbols | 3; −4; 64; 0; 59 872 (the same) | 3; −2; 64; 0; 58 848 (the same) | 2; −3; 64; 0; 72 688 (the same) |
| worst threshold error after the logic's trims (`offset_trimmed`), mV | 7.527 (7.523) | 3.109 (6.006) | 4.506 (6.063) |
| trimmed rms, mV | 2.766 (2.601) | 1.354 (1.955) | 2.190 (2.337) |
| worst untrimmed error, mV (now at 3 mV of resolution, then 1.5 mV) | 160.5 (159.75) | 157.5 (156.75) | 136.5 (135.75) |
| the model at the measured thresholds: margin, mV; SER | 44.757; 8.2e-21 (44.682; 9.4e-21) | 37.186; 2.9e-15 (35.845; 1.4e-14) | 36.279; 1.4e-15 (36.161; 1.6e-15) |

(In brackets: the run at 1076b17.) Every figure that does not depend on the trims is the same to the digit
printed: the span, phase, taps and training, the eye at the track-and-hold input and so `eye_agreement`, the
CTLE tails' headroom and the clock delays. The flash eyes moved by at most 0.004 mV. The offset figures moved
with the logic's trims (the same 4, 7 and 6 comparators as in the measurement-only run above), so the check's
1 mV resolution does not bound them; each corner's worst error after trim is within 0.004 mV of the earlier or
smaller (+0.004, −2.897 and −1.557 mV). The untrimmed figures moved within the coarser resolution.

# Calibration at each comparator's reference: built, but its sign-off run does not fit CI's time

**Status.** Fixed: the calibration at each comparator's reference landed on the main line as its last section,
"Landed", records (each measurement once, in the lane bench; a clean-clone `.ci/run` of 2 828 s at 27336d8),
and the clean-clone CI run at bcee8d2 ends in SIGNOFF PASS with it (the README's status).

**What was built** (git branch `calib-at-references`, commits 30435a2 to fc3fc9c; only 30435a2, the model's
side, is in the main line): the calibration pair `cal_ref` and th_slice's pair inputs in the circuits; the
RTL's SAR at the pair, four slices at once, again at a new span (`rtl/idryx_offset_cal.sv`, cal_ksel); the
model's lane holding the pair with offsets a span code and a trim scale a comparator (`model/frontend.py`,
in the main line); the offset and lane benches measuring each comparator at its own reference and fitting
the model's comparators there (`benches/offset.py`'s calibrate_at_references: the thresholds at code 0 and at
two probe codes with the slice inputs at the pair's common mode, the RTL's calibration and training on that
model, the check after trim at the CTLE's common mode); a bench of its own for the pair's DC figures.

**Figures, single benches at tt** (schematic, seed 7001, junction areas), on that branch:
- `signoff sim signoff/idryx.toml lane --corner tt` at 8623a33 (the model's fit through one probe code):
  0 bit errors in the 384 bits counted at the fixed latency (the RTL checker 0 in 320, no lost-lock word),
  against 4 in 384 in the sign-off run of 278a005 with the comparators trimmed where the ladder is
  collapsed; eye at the track-and-hold input 92.6 mV (model 98.6 mV, 6.4 %); each slice's eye at the flash
  84.8 to 100.9 mV.
- `signoff sim signoff/idryx.toml offset --corner tt` at a7afe27 (two probe codes): worst |threshold -
  target| after trim 8.75 mV (21.25 mV with one probe code at 8623a33), untrimmed errors at the references
  up to 157 mV, trim scales there 0.83 to 1.61 times the comparator bench's; the RTL's closed loop there
  trained in 77 472 symbols (three calibrations: span 3, 2 after the first span pass, 3 again).
- `signoff sim signoff/idryx.toml power --corner tt` at 2936d2f: energy 0.2220 pJ/b (long and short), the
  operating point's sum check 6 nA apart against its 7.4 nA allowance (the comparators start balanced with
  the new gate network: the design-failure note on the lane's operating point, on that branch).

**Seen.** The clean-clone `.ci/run` at 4d4483b (empty HOME, 8 cores): apt and venv installed, pytest 544
passed and 6 xfailed in 10.5 minutes, then the sign-off run's spec part. Its six slice-deck searches (lane and
offset benches at tt, ss and ff, four slices each) and the power and model benches loaded the machine to
about 27 runnable threads; a bisection step (one transient of a slice deck, about 45 s of one core) took
2.3 minutes, so the first search (8 steps) took 19 minutes. That run was stopped 38 minutes into its spec
part. From those step times: the lane bench's chain at each corner (block simulations, 25 search steps, the
RTL's training, at ff a second span's search and training, two lane pieces of about 2 100 CPU seconds each)
and then the faults' reruns project to between about 130 and 190 minutes for the whole run (the load falls as
benches end, which the upper figure leaves out), against CI's 120-minute limit; the last landing's run, of
b8c5d78, took 103 minutes, and in the main line's sign-off run of 7991b73 the first cut's search steps took
about 2 minutes each under the same load, so most of the difference is the extra steps, the larger decks,
the longer training and ff's second span, not the load.

**Cause.** The lane and offset benches each run the same calibration searches on the same slice decks at
every corner (the lane bench needs the RTL's trims, the offset bench the row), 25 and 33 steps a slice, where
the first cut ran 22 and 33 on a slice deck without the pair's circuits; the decks are about a fifth larger
with cal_ref and the pair's switches; the RTL's training with three calibrations is longer (77 472 symbols
against 54 048); and a span other than the reset one at a corner adds a search and a training.

**Not landed for that reason**: a sign-off run past CI's limit fails, so the main line keeps the calibration
with the ladder collapsed (prbs_long pending as before) until the run fits.

**Fix, built on the same branch and not yet measured** (commit 60ee180, benches/deckcache.py, with its
tests): run each identical slice deck once for both benches: a cache in the sign-off run's
folder keyed by the deck's content (its text with each included file's content, the cells in a canonical
order), where the second bench waits for the first's result; the same for the RTL's closed loop, whose
inputs are identical in both benches. By the step times above it halves the searches' load but leaves the lane
bench's chain (searches, training, pieces) about as long, so the run must be measured before it is known to
fit; then the searches' steps (untrimmed 8, probes 9
and 8, check 8) and the lane's pieces are the next levers, none of them to be cut below what the rows need.

## Landed: each measurement once, in the bench that reports it

The cache of the branch was not the fix (benches share no results and write no cache), and the branch
itself was lost; the calibration was built again on the main line from this note and the design note, and
its sign-off run made to fit by doing each measurement once, in the bench that reports it, and no finer
than its figures need:
- the offset bench is gone: the lane bench measures the 28 comparators that it runs, each at its own
  reference, and prints the offset figures (the row offset_trimmed reads them);
- every search starts from a bracket of what the bench already knows (code 0: the target +-192 mV; the
  first probe: the comparator bench's curve +-128 mV; the second: the first probe's scales +-24 mV; the
  check at the logic's trims: the fitted model +-8 mV), widens only where a threshold lies outside it, and
  resolves 1 to 2 mV (benches/lane.py says which and why): 20 transients a slice before the training,
  against 25 and 33 of the branch;
- the comparator bench's trim curve in one transient a bisection step (all 64 codes), 10 steps, about half
  its CPU seconds;
- four lane pieces instead of two, beside the check at the RTL's trims, so that the cores left idle by the
  searches run pieces;
- the span where the RTL is likely to settle named by a first training on the nominal model (about 20 CPU
  seconds), and measured beside the reset span, instead of after a first training (ff settles at span code
  2: in a clean-clone run at 27336d8 its second chain made its lane bench 41 minutes against 30 at tt and ss);
- the trim fault aimed at the comparator bench (trim_monotonic) and the layout fault at the constraints
  bench, so that no fault reruns a lane chain;
- the own tests in parallel (pytest-xdist): 85 s on 8 cores.
The clean-clone `.ci/run` at 27336d8 (before the first training on the nominal model and a fix to the span rule)
took 2 828 s, its sign-off run 2 705 s; the run that the README names is recorded in `docs/ci_time.md`.

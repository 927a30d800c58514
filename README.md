# Idryx

Idryx is the receive slice of a switch or retimer port: 16 Gb/s PAM4 at 8 GBd, an ADC-based receiver on
ASAP7 FinFETs at 0.7 V (±5 %) from 0 to 100 °C, pre-layout on the kit's predictive models. A 50 Ω
termination behind 150 fF of pad and ESD feeds one source-degenerated CTLE (short and long settings), which
removes most of the channel's ISI so that a coarse four-way time-interleaved 3-bit flash suffices: four
track-and-holds with source followers, 28 StrongARM comparators with SR latches and 6-bit trim, one shared
reference ladder whose span is a register. Clocks are quarter rate, four 2 GHz phases through local CMOS
buffers. The logic (SystemVerilog in `rtl/`, 500 MHz on 16-symbol words after a 2 GHz capture) calibrates
each comparator's offset, picks the span, locks the sampling phase with a Mueller-Muller detector and then
centres it by a scan of the PRBS7 checker's errors (and holds it: the bench clocks have no frequency offset),
adapts a five-tap FFE and a one-tap look-ahead DFE by sign-sign LMS, and checks PAM4 PRBS7, under a training
sequencer with a time-out on each step. The lane is written in SPICE, one hand-written subcircuit a block in
`circuits/`; the bit-by-bit link model is Python in `model/`, and cocotb drives the RTL around it in Icarus;
the two channels are the project's own RLGC ladders in `channels/`.

## Block diagram

```
 bench TX ─ channel ─┬─ rx_pad ─ rx_term ─ ctle ─┬─ th_slice[0] ─ 7×(strongarm ─ sr_latch) ─┐
 (0.8 Vppd, 15 ps,   │  (150 fF,   (2×50 Ω,       ├─ th_slice[1] ─ ...                        ├─ therm[4][7] ─► idryx_rx
  50 Ω, 150 fF)      │   ESD)       CM bias)      ├─ th_slice[2] ─ ...                        │   capture 2 GHz, FFE,
                     │                            └─ th_slice[3] ─ ...                        ┘   DFE, LMS, MM, PRBS7,
 bench clocks ck0..ck3 (2 GHz, 90° apart) ─ clk_buf ×8 (two a slice) ─ sampling and comparator clocks   calibration,
 bias_gen ─ ctle, th_slice            ref_ladder t1..t7 ─ all 28 strongarm references (shared)      training, registers
 cal_ref calp/caln (the ladder's span bits, ksel0..6) ─ the four th_slices' followers while th_slice.cal = 1
 idryx_rx ─► ctle.long, ref_ladder.span1/span0/zero, th_slice.cal, 28 × 6 trim bits, phase_code (to the bench clocks)
```

Every part that the specification names is built, but the logic's flow is not yet run in CI. The logic goes
through the kit's stock OpenROAD flow by one script (`flow/run.sh`; the flow bench `benches/flow.py`, `make
flow`), which is not yet in the sign-off configuration: one run takes about an hour, and in the sign-off run it
would take CI past its limit, so its five layout rows stay on the pending list (its three constraint rows
are read by the short constraints bench, `benches/constraints.py`, in CI, and the layout fault is aimed at it); the short channel's model and transistor lane
run as `make short`, recorded in `docs/short_channel.md`. Not met, each on the pending list `signoff/pending`
with its figures and three recorded attempts: the lane with every device's drawn mismatch makes bit errors
(prbs_long, below), and the flow's slacks (after global routing, -0.82 ns of setup at the slow corner: the
calibration's counters at 2 GHz and the crossings between the two clocks; the design-failure note "Logic: setup slack at the slow corner in the stock
OpenROAD flow"). So no release is cut, and `signoff run signoff/idryx.toml --release`, whose bars take no open row, was not run.
In the lane the sampling phase that the logic commands is applied by placing the bench clocks; no phase
interpolator is drawn.

Levels, clocking and the code conventions that the blocks share: `docs/architecture.md`. Each block's
figures: `docs/datasheet.md`. The model's equations: `model/README.md`. The calibration of each comparator at its own
reference: "Calibration of each comparator at its own reference", a design note with an exploration in
transistors; its circuits are in the lane (`cal_ref`, whose pair reaches the track-and-holds' followers while
`cal` = 1, and `rx_lane`'s seven `ksel` inputs; the power bench holds them at 0, the lane in use). The logic's
sequence that drives `ksel` is not built yet, and at this commit the lane and offset benches' decks do not yet
give `rx_lane` its `ksel` inputs nor their `adc_slice` copies the pair. The equaliser's arithmetic, error
slicer and timing loop: `docs/equaliser.md`. The logic's ports, registers and sequencer: `docs/logic.md`.

## Results

From one sign-off run, `bash .ci/run` on a clean clone with an empty HOME at commit 278a005 (it runs
`make test`, whose `signoff run signoff/idryx.toml` runs every bench at every corner side by side), on the
schematic with junction areas: every block in transistors, pre-layout, nothing extracted. Its spec part was
**OPEN** (not signed off; 16 of 26 items passed in 4 408 s): every row that failed is on the pending list
`signoff/pending` with its reason. Its faults part ended in ERROR: the CTLE fault's patch no longer applied to
the CTLE with junction areas (its context had moved), so that `.ci/run` failed after 104 minutes on 8 cores;
the patch was remade and a test now applies every fault patch to a copy. With the remade patch, `signoff run
signoff/idryx.toml --only faults` at commit 4d093c2 caught the CTLE fault (`ser_long` 6.9e-5 to 0.096 over the
corners, two of three past 1e-4) and the DFE fault (`logic_failures` 3); that run was stopped before its
trim-bus fault and its clean baseline had finished, so no whole `.ci/run` has passed on a commit with these
changes yet. CI passes on OPEN so that work can
land while rows stay open, and fails on anything else; only SIGNOFF PASS is signed off.

In the transistor benches every device instance carries a threshold offset drawn by its hierarchical name
(seed 7001, the specification's 15 mV sigma; `benches/mismatch.py`), the same device the same offset in
every bench; the power bench alone runs nominal devices.

| Row | Limit | Figure (worst) | Corner of the worst | Model, RTL or transistors | Bench |
|---|---|---|---|---|---|
| `prbs_long_tt`, `prbs_long`: bit errors after the RTL's equaliser, long channel, with mismatch | at most 0 | **6: missed, pending** (4 tt, 6 ss, 0 ff; the RTL checker's count 3, 6, 0) | ss | transistors, RTL | `lane` |
| `prbs_long_tt_bits`, `prbs_long_bits`: bits compared (every bit of the counted window at the fixed latency, below) | at least 254 | **384: met** (384 at every corner; the checker's own 320) | | transistors, RTL | `lane` |
| `eye_agreement`: model against transistors, smallest eye at the track-and-hold input | at most 20 % | **7.7 %: met** (6.6 tt, 4.9 ff) | ss | both | `lane` |
| `return_loss`: differential, at the pad, 10 MHz to 4 GHz | at least 10 dB | **17.0 dB: met** (19.5 tt, 18.6 ff) | ss | transistors | `rl` |
| `ctle_boost_long`: CTLE boost at 4 GHz, long setting | at least 6 dB | **6.85 dB: met** | ff | transistors | `ctle` |
| `offset_trimmed`: worst comparator threshold after the logic's trims, 28 comparators | at most 12 mV | **5.1 mV: met** (5.1 at every corner; 65 to 73 mV untrimmed) | tt, ss, ff | transistors, RTL on the model | `offset` |
| `energy_long`: supply energy a bit, long setting | at most 0.75 pJ/b | **0.220 pJ/b: met** | tt | transistors | `power` |
| `energy_short` (stretch): the same, short setting, short channel | at most 0.55 pJ/b | **0.220 pJ/b: met** | tt | transistors | `power` |
| `ser_long`: estimated SER, long channel (2 mV rms, 0.02 UI rms) | at most 1e-4 | **4.0e-17: met** (3.0e-21 tt, 3.1e-18 ss) | ff | model | `model` |
| `ser_short`: estimated SER, short channel | at most 1e-4 | **8.2e-22: met** | ff | model | `model` |
| `training`: symbols from reset to error-free, long channel | at most 100 000 | **54 048: met** (53 584 ss, 52 192 ff) | tt | model, RTL | `model` |
| `logic_failures`, `logic_closed_loop_errors`, `logic_reset_unknown` | at most 0 | **0: met** | | RTL | `logic` |
| `logic_closed_loop_bits`: bits checked after the RTL trained itself | at least 254 | **102 752: met** | | RTL | `logic` |
| `logic_cal_unreachable`: an unreachable comparator flagged | at least 1 | **1: met** | | RTL | `logic` |
| `flow_route_violations`, `flow_setup_*`, `flow_hold_*` (5 rows) | as specified | **not in CI, pending**: the flow bench is built (`make flow`) but not in the sign-off configuration; after global routing (eb96609) setup -0.82 ns slow, -0.47 ns fast, hold -0.69 ns slow, -0.67 ns fast | slow | OpenSTA on the flow's database (placed, routed globally) | `flow/run.sh` |
| `flow_derate`, `flow_word_clock`, `flow_capture_clock`: the flow's constraints as OpenSTA holds them | at least 5 %, at most 2.0 ns, at most 0.5 ns | **5 %, 2.0 ns, 0.5 ns: met** (`signoff sim signoff/idryx.toml constraints --out build/constraints`, tt) | one file for both corners | OpenSTA on the flow's synthesised netlist (no placement) | `constraints` |

Every transistor carries its source and drain junction areas and perimeters (the architecture page,
"Junction areas"). With them the block benches at tt (`signoff sim signoff/idryx.toml BENCH --corner tt`,
schematic, commit 71ad866; the block tables of `docs/datasheet.md`) give a track-and-hold bandwidth of 11.9
GHz (8.2 GHz at ss, against 13.5 and 9.1 GHz without them), a decision time of 41.6 ps (32.7 ps) and a trim
step of 4.3 mV with a range of -138 to +135 mV (5.4 mV, -174 to +170 mV). Before the junctions (the sign-off
run of a3bfad6) the lane made 3, 0 and 2 bit errors in 320 at tt, ss and ff by the checker's count.

The lane's gated count: `bit_errors` and `bits_checked` are the bits at the design's fixed latency over
every symbol of the counted window (words 1 to 12 of the logic with two pieces: 192 symbols, 384 bits, from
the first word after the settling to the last word of counted symbols; a word left out or counted twice
fails the bench), with the RTL PRBS7 checker's own count printed beside them (`checker_bit_errors`,
`checker_bits_checked`, `checker_lost_lock_words`: it leaves out its seed and lock words, 64 of the 384
bits, and counts the words it sees unlocked after its first lock); a loss of the checker's lock inside the
window fails the bench after its figures are printed. In the run above the checker never lost its lock.
Each wrong symbol, found from the run's captured codes at the reset taps it ran with (tt: all four slice 2's
+2 data slicer reading level 3 as below it; ss: two of that slicer's and four of the -2 data slicers of
slices 1 and 3 reading level 0 as above them), comes from a comparator trimmed with the ladder collapsed,
where none decides; the cure is the calibration at each comparator's reference above, built on the git
branch calib-at-references (0 bit errors in 384 at tt there, a single lane bench run) but not in this
commit, since its sign-off run does not yet fit CI's time (the design-failure note "Calibration at each
comparator's reference: built, but its sign-off run does not fit CI's time"). At ss
the eye at the flash also narrowed with the junctions (19.9 mV, against 63.5 mV before), not yet traced: the
design-failure note "The lane at ss: the eye at the flash narrowed once the devices carried their junctions".

The planted faults in that run: `dfe_wrong_previous` caught by `logic_failures` (3 at tt), `trim_bus_reversed`
by `offset_trimmed_tt` (178 mV at tt, against 5.1 mV without it); `ctle_long_caps_tenth` not run there (its
patch, above; caught in the faults-only run). The SER figures are estimates from the model (a statistical eye over the PRBS7's patterns with
the 3-bit quantisation exact, at the settings that the RTL found), each beside a bit-by-bit count of the
model; the model bench's comparator offsets are drawn (33 mV sigma), not the transistor lane's.

The lane with mismatch: the offset and lane benches measure the 28 thresholds in transistors (bisection,
the ladder collapsed), the RTL calibrates them on the model in two rounds (the second with each
comparator's trim scale, measured in transistors at the first round's codes), and the transistor lane runs
at those trims. Its errors are all one data slicer's (slice 2's +2 slicer, at tt and ff), whose threshold at
its reference lies far from the one its trim was found for at zero: the four-input StrongARM's offset and
its trim's shift both depend on the reference pair once its devices mismatch (the design-failure note "The
lane with mismatch: a data slicer's threshold away from the one its trim was found for", with three
recorded attempts; the track-and-hold's followers as unit devices and the StrongARM's inputs as slvt
devices, the third, cut the error rate by about ten). Without mismatch the lane (with the first cut's one-instance
followers and rvt comparator inputs) made no error in 320 bits at every corner. The CTLE needed a common-mode loop and unit devices to hold its bias
under mismatch (`docs/failures/ctle-bias-mismatch.md`). Every comparator's threshold before and after trim:
`docs/offsets.md`; what offsets, interleaving and three bits cost: `docs/study.md`; the lane's CPU cost
(2.53 to 2.99 CPU s a simulated bit in that run, on a loaded machine; 1.66 at best with the deck's settings on
the first CTLE; near 1 s a bit is not reached; simulating each group of parallel unit devices as one instance
at the mean of its units' draws took a third off but moved the lane's samples by up to 3.5 mV, against 1 mV, so
the benches simulate every unit): `docs/lane_cost.md`; the wire loads doubled: `docs/wire_loads.md`.

`docs/eye_tt.png` is that run's tt eye at the track-and-hold input, with mismatch (the CTLE's output, ahead
of the slices whose own offsets the trims follow); `docs/channel_loss.png` the two
channels' loss; `docs/datasheet.md` the lane, the model, the offsets and the energy at every corner
(generated from the sign-off run).

Known misses of the project's own tests, kept as listed misses (strict xfail in `tests/test_equaliser.py`):
sign-sign LMS on ISI much smaller than a code step but larger than the noise walks the taps to the edge of
correct decisions (three synthetic cases, and the long channel under the long setting at the first cut's
phase: 900 errors after training against none at the reset taps; the design-failure note on sharp
comparators); the wider-flash case of the clipped-flash note, whose taps walk on the edge of its error-free
region (errors at 698 of 939 stops with the delayed LMS, 609 with the first cut's update; the note on the
wider flash); and the stored adaptation case stopped at every word from 10 000 symbols on (180 or 65
errors at 416 of 3 126 stops, 399 with the first cut's update; the note on the stop point).

## Running it

Set-up and the main job (the whole transistor lane at the typical corner, printing its bit errors and eyes):

    make venv && make lane

It runs the block benches, the 28 comparators' thresholds with mismatch (four slice decks side by side, two
rounds), the RTL's training around the model (twice, about a minute each), then 464 bits of the transistor
lane in two pieces side by side (about 10 minutes each on an idle core, with no output while ngspice runs),
then the lane's codes through the RTL; its last lines give each row that it bears. Its run folder is
`build/signoff/idryx/spec/lane/tt` (the decks, logs, waveforms and `model_out.json`); `benches/plot_eye.py
RUN_FOLDER OUT.png` draws the eye from it. Other targets: `make model` (the model bench at tt, about
5 minutes), `make logic` (the logic's self-checking bench, about 7 minutes: its sequencer tests run each step at its longest setting), `make rtl` (Verilator lint and
Yosys elaboration of the logic), `make offset` (the offset bench at tt, about 10 minutes on four cores),
`make lane-long` (the lane at three corners with six pieces, 1152 bits a corner; run in two parts,
`IDRYX_LANE_PIECES=6 signoff sim signoff/idryx.toml lane --corner ss,ff --out build/lane-long` at commit
c4db92e and the same with `--corner tt` on the same netlists and bench code before that commit was made
(what came between is comments and the pending list), schematic, with mismatch: bit errors in bits counted by the RTL's checker 6 / 1088 at tt, 0 / 1088 at
ss, 5 / 1088 at ff, every error the one slicer's named above),
`make short` (the model and the transistor lane on the short channel in the CTLE's short setting at tt: the
lane bench with `IDRYX_LANE_CHANNEL=short` into `build/short`, with the long-channel lane's mismatch and the
trims, taps and span that the RTL finds on the model of the short channel, then `docs/make_short.py` writes
`docs/short_channel.md`; 37 minutes at commit eb96609 on two cores beside the flow, 3.00 CPU s a
simulated bit; schematic, with mismatch: 0 bit errors in 320 bits counted by the RTL's checker),
`make flow` (the logic through the kit's stock OpenROAD flow, `benches/flow.py --out build/flow`, then
`docs/layout.png` from the routed GDS; `flow/run.sh` at eb96609 on six threads, beside a two-core lane run, took
synthesis 4 minutes, floorplan 2, placement 10, clock trees and their repair 5, global route 12, and was
stopped 20 minutes into its detailed route; no run has finished yet, so `docs/layout.png` is not drawn), `make study` (the model study, docs/study.md), `make wires` (every bench with the wire loads doubled,
docs/wire_loads.md; its two simulation commands took about 70 minutes on 8 cores at 54799e8, and every
row but the lane's holds at 0.3 fF).

The tests (the README's test command, which CI runs): builds the channel fits from source, lints the logic,
runs the project's own tests (pytest, cocotb in Icarus), then `signoff run signoff/idryx.toml` whole, then
prints `signoff/pending`:

    make test

On a fresh machine `bash .ci/run` installs what the project uses (apt packages, the Python virtual
environment) and runs `make test`'s steps one by one; on eight cores the whole took 81 minutes (the own tests
about 4, the rest the sign-off run, most of it the lane and offset benches at three corners, and the planted
faults). It writes each phase's wall seconds (installs, channels, rtl, unit, signoff) and the total to
`build/ci_time.txt` and prints them at its end; `make ci-time` then writes `docs/ci_time.md` from that file and
the sign-off run's folder (each bench's wall and CPU seconds at each corner, each fault's time). `make unit`
runs the own tests in parallel (pytest-xdist, one worker a core, one numpy thread a worker): at fcb1fb6 on 8
cores, with the machine's load average about 8 from other runs when it started, 159 s (523 passed, 6 listed
misses, and 1 failed: a wire-load report test that still reads offset_trimmed from the offset bench), against
450 s for the serial run at c488a20 on two cores (the same counts, the same failure).

## Tools the project needs

- `signoff`, the project's sign-off command (installed on the machine, tested; `signoff help`). Only a last
  line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list `signoff/pending`, which is not a sign-off; CI passes on OPEN so that work can land while rows stay
  open, and fails on anything else.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI); both come with the machine.
- Icarus Verilog 13 and Verilator 5 (on the machine; `.ci/run` installs Debian's where they are missing) and
  Yosys with read_slang built in (on the machine).
- The kit's stock OpenROAD flow under `$FLOW_HOME` (platform asap7) with `openroad`, `yosys` and `klayout` on
  the machine, for the logic's flow bench (`flow/run.sh`); `$PYTHON_EXE` (a Python with the klayout module)
  draws `docs/layout.png`.
- Python 3.11 with numpy, scipy, matplotlib, scikit-rf, pytest, pytest-xdist and cocotb (installed into `.venv` by
  `make venv`, pinned in `requirements.txt`).

## Layout of the tree

| Folder | What it holds |
|---|---|
| `circuits/` | the IP: nine leaf blocks (the sign-off cells) and the parents `rx_afe`, `adc_slice`, `rx_lane` |
| `rtl/` | the IP's logic: one SystemVerilog module a file, `rtl/files.f` in dependency order, top `idryx_rx` |
| `benches/` | ngspice bench decks, the bench transmitter, the lane and model bench (`lane.py`), the offset bench (`offset.py`), the power bench (`power.py`), device mismatch by hierarchical name (`mismatch.py`), the study (`study.py`), the logic bench (`logic_bench.py`), the one ngspice runner (`spice.py`); not IP |
| `benches/logic/` | the logic's cocotb tests, the Icarus reset test and the replay bench of the lane's codes |
| `channels/` | the channels' physical description, the scikit-rf ladder fit and its generated subcircuits |
| `model/` | the link model, the fixed-point equaliser and timing references, PRBS7, the SER estimate, the co-simulation driver and the lane's measurements |
| `flow/` | the logic's stock OpenROAD flow: its settings (`config.mk`), constraints (`constraint.sdc`, ps and fF), the word clock's hooks around the tree builder, the per-corner timing report, the one script (`run.sh`) and the layout plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests (pytest); `tests/cases/` holds inputs the project writes (with their generators), `tests/faults/` the planted faults' patches |
| `docs/` | architecture, datasheet, plots, and `docs/failures/` (each design failure, its cause and fix) |

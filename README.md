# Idryx

**Status:** signed off with the release bars. CI's sign-off run at commit 1076b17 (`bash .ci/run` on a clean clone
with an empty HOME; `signoff run signoff/idryx.toml --release`) ended in **SIGNOFF PASS**: every row of the
specification met (26 of 26 items), the four planted faults caught, nothing open; `signoff/pending` holds no row.
`.ci/run` took 2 554 s (43 minutes) on 8 cores (`docs/ci_time.md`), within the project's 55-minute budget
and above the specification's aim of 30; the flow bench 22 minutes of it beside the lane benches (21 on
the machine alone), routed with worst setup slack +125.8 / +231.3 ps and hold +67.4 / +27.6 ps at the slow /
fast corner, the logic 25 802 cells after the flow's synthesis. Open (none of them a row of the
specification): the CTLE's own offset is still outside every calibration (no loop cancels it); the benches drive the
comparators' trim lines from ideal sources, not from a CMOS inverter a line; `make lane-long` (1 152 bits a
corner) has not been run with the calibration at the references. Each design failure on the way and its
status: the index below ("Design failures").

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

**Status in full.** The sign-off run in CI at commit 1076b17 holds the release bars (`make test` runs `make
signoff SIGNOFF_RELEASE=1`, i.e. `signoff run signoff/idryx.toml --release`, which takes no open row and passes
only on SIGNOFF PASS) and ended in SIGNOFF PASS: every row of the specification is met, the five layout rows of
the logic's flow among them, and the four planted faults are caught. The pending list `signoff/pending` holds
nothing. `.ci/run` took 43 minutes on 8 cores (`docs/ci_time.md`, beside the design review's run at
8c8f04d: 99.5 minutes), the sign-off run's spec part 2 212 s and its faults 223 s. What took the flow off
the run's critical path: the logic from 39 716 to 25 802 cells after the flow's synthesis (the
Mueller-Muller detector on the DFE's error signs, the DFE without its copies of y, the design's adder map
with the kit's full-adder cell, no reset on 511 data flops, the FFE's products as two operands from the
code's bits, the calibration's code written once, the raw word selected at capture: `docs/logic.md`,
section "Lint and synthesis"),
and every ngspice run of the benches at a lower priority than the flow's steps (`docs/ci_time.md`, "Who gets
a core"). Every figure of the lane, the model,
the blocks and the logic's bench in that run equals that of the runs at d223266 and 8491fbb (the tables that `make docs`
writes from each run's folder into the datasheet, the offsets page and the model page, compared); the
flow's figures and the CPU and wall seconds moved.

Every part that the specification names is built. The lane, with every device at its drawn mismatch, is
error-free at tt, ss and ff in the 384 bits counted at each corner, with each of the 28 comparators
calibrated by the logic at its own reference: a calibration pair (`cal_ref`, one resistor string beside the
ladder) drives the track-and-holds' followers while `th_slice.cal` = 1, the logic steps `cal_ksel` through
the seven comparators and searches each one's trim by successive approximation, four slices at once, at the
word rate (the design note "Calibration of each comparator at its own reference"; the logic page, "Offset
calibration"). The logic goes through the kit's stock OpenROAD flow by one script (`flow/run.sh`; the flow
bench `benches/flow.py` in the sign-off run, `make flow` alone), routed with no violation and with positive
setup and hold slack at the slow and the fast corner with the 5 % derate (`docs/layout.png`; the
design-failure note "Logic: setup slack at the slow corner in the stock OpenROAD flow", attempt 4). Its three
constraint rows are read in CI by the short constraints bench (`benches/constraints.py`: the flow's own
synthesis, then OpenSTA on the flow's SDC), at which the layout fault is aimed. The short channel's model and transistor lane run as `make short`, recorded
in `docs/short_channel.md` (`make short` at f244937, a clean tree, tt, schematic with seed 7001's
mismatch and the calibration at the references: 0 bit errors in the 384 bits counted at the fixed latency
and 0 in the checker's 320; smallest eye 116.2 mV at the track-and-hold input and 96.5 mV at the flash,
the model's 133.0 and 126.4 mV; the model's SER estimate at the measured thresholds 9.3e-52). One slice closes
both channels. In the lane the sampling phase that the logic
commands is applied by placing the bench clocks; no phase interpolator is drawn.

Levels, clocking and the code conventions that the blocks share: `docs/architecture.md`. Each block's
figures: `docs/datasheet.md`. The model's equations: `model/README.md`. The calibration at each comparator's
reference: "Calibration of each comparator at its own reference" (`docs/calibration.md`). The equaliser's
arithmetic, error slicer and timing loop: `docs/equaliser.md`. The logic's ports, registers and sequencer:
`docs/logic.md`. Where CI's time goes: `docs/ci_time.md`.

## Results

From one sign-off run, `bash .ci/run` on a clean clone with an empty HOME at commit 1076b17 (it runs `make
test`, whose `signoff run signoff/idryx.toml --release` runs every bench at every corner side by side), on the
schematic with junction areas: every block in transistors, pre-layout, nothing extracted; the logic in RTL
and, for the flow's rows, routed by the stock flow (its own extraction, no layout of the analog blocks). It
ended in **SIGNOFF PASS** with the release bars: its spec part 26 of 26 items in 2 212 s, its four planted
faults caught in 223 s; `.ci/run` took 2 554 s (43 minutes) on 8 cores (`docs/ci_time.md`), with nothing else
on the machine. Only SIGNOFF PASS is signed off, and with the release bars CI passes on nothing else. Every
figure of the lane, the model, the blocks and the logic's bench below equals, to the last digit printed,
that of the runs at d223266 and 8491fbb (the tables that `make docs` writes from each run's folder,
compared); the flow's figures are the new logic's, and the CPU and wall seconds moved (the lane bench's CPU
seconds fell from 5 552 / 5 693 / 8 732 in the design review's run at 8c8f04d to 2 952 / 2 963 / 4 353 at
d223266 and 2 955 / 3 024 / 4 436 here with no change to the lane: the load beside it fell with the flow's;
why the same simulations took fewer CPU seconds was not measured).

In the transistor benches every device instance carries a threshold offset drawn by its hierarchical name
(seed 7001, the specification's 15 mV sigma; `benches/mismatch.py`), the same device the same offset in
every bench; the power bench alone runs nominal devices.

| Row | Limit | Figure (worst) | Corner of the worst | Model, RTL or transistors | Bench |
|---|---|---|---|---|---|
| `prbs_long_tt`, `prbs_long`: bit errors after the RTL's equaliser, long channel, with mismatch | at most 0 | **0: met** (0 at tt, ss and ff; the RTL checker's own count 0 in 320 at each, no lost-lock word) | | transistors, RTL | `lane` |
| `prbs_long_tt_bits`, `prbs_long_bits`: bits compared (every bit of the counted window at the fixed latency, below) | at least 254 | **384: met** (384 at every corner) | | transistors, RTL | `lane` |
| `eye_agreement`: model against transistors, smallest eye at the track-and-hold input | at most 20 % | **13.4 %: met** (5.1 tt, 5.0 ff; at ss 56.3 mV transistors, 48.8 mV model) | ss | both | `lane` |
| `offset_trimmed`: worst comparator threshold after the logic's trims, 28 comparators, each at its own reference | at most 12 mV | **7.52 mV: met** (6.01 ss, 6.06 ff; untrimmed errors at the references up to 159.8 / 156.8 / 135.8 mV) | tt | transistors, RTL on the model | `lane` |
| `trim_monotonic`: most negative DNL of the trim at its major carries | at least -1 LSB | **-0.34 LSB: met** (-0.27 tt, -0.22 ss) | ff | transistors | `comparator` |
| `return_loss`: differential, at the pad, 10 MHz to 4 GHz | at least 10 dB | **17.0 dB: met** (19.5 tt) | ss | transistors | `rl` |
| `ctle_boost_long`: CTLE boost at 4 GHz, long setting | at least 6 dB | **6.86 dB: met** (8.06 tt) | ff | transistors | `ctle` |
| `energy_long`: supply energy a bit, long setting | at most 0.75 pJ/b | **0.222 pJ/b: met** | tt | transistors | `power` |
| `energy_short` (stretch): the same, short setting, short channel | at most 0.55 pJ/b | **0.222 pJ/b: met** | tt | transistors | `power` |
| `ser_long`: estimated SER, long channel (2 mV rms, 0.02 UI rms) | at most 1e-4 | **5.5e-17: met** (6.2e-21 tt, 4.4e-17 ss) | ff | model | `model` |
| `ser_short`: estimated SER, short channel | at most 1e-4 | **3.7e-32: met** (1.5e-56 tt, 1.0e-45 ss) | ff | model | `model` |
| `training`: symbols from reset to error-free, long channel | at most 100 000 | **72 688: met** (59 872 tt, 58 848 ss; at ff a second calibration at span code 2) | ff | model, RTL | `model` |
| `logic_failures`, `logic_closed_loop_errors`, `logic_reset_unknown` | at most 0 | **0: met** | | RTL | `logic` |
| `logic_closed_loop_bits`: bits checked after the RTL trained itself | at least 254 | **102 752: met** | | RTL | `logic` |
| `logic_cal_unreachable`: an unreachable comparator flagged | at least 1 | **1: met** | | RTL | `logic` |
| `flow_derate`, `flow_word_clock`, `flow_capture_clock`: the flow's constraints as OpenSTA holds them | at least 5 %, at most 2.0 ns, at most 0.5 ns | **5 %, 2.0 ns, 0.5 ns: met** | one file for both corners | OpenSTA on the flow's synthesised netlist (no placement) | `constraints` |
| `flow_route_violations`: the detailed router's violations | at most 0 | **0: met** (26 544 cells, 3 543 µm² of cells on a 9 323 µm² die; 5 iterations) | | the stock flow's routed result | `flow` |
| `flow_setup_slow`, `flow_hold_slow`, `flow_setup_fast`, `flow_hold_fast`: worst slack with the 5 % derate | at least 0 ns | **+0.028 ns: met** (setup +0.126 slow, +0.231 fast; hold +0.067 slow, +0.028 fast) | fast (hold) | the flow's final report (its extraction), each corner apart | `flow` |

The lane bench's chain at each corner (`benches/lane.py`, each phase's CPU seconds printed): the block
simulations; a first training of the RTL on the model with nominal comparators, which names the span code
where the RTL is likely to settle; the 28 comparators measured in transistors at their own references at
that span and at the reset span (`benches/slices.py`: one slice deck a slice, the ladder at the span, the
slice input from bench sources at the CTLE's output common mode; thresholds by bisection at trim code 0, at
the codes that the comparator bench's trim curve predicts and at the codes predicted with the trim scales
measured there, each search from a bracket of what the bench already knows, widened where a threshold lies
outside it); the model's comparators fitted there (offsets a span code, a trim scale a comparator, each
slice's gain); the RTL's calibration and training on that model (Icarus, cocotb); then four pieces of the
transistor lane side by side with, beside them, the 28 thresholds at the RTL's trims (the offset figures:
each threshold's distance from its target, the calibration pair's voltage at the slice input); the captured
codes through the RTL's datapath, whose decisions are counted at the design's fixed latency. The untrimmed
errors at the references reach 160 mV (a four-input StrongARM's offset and its trim's shift both depend
on its reference pair once its devices mismatch), and the trim scales there run from 0.73 to
1.93 times the comparator bench's; every comparator was reached (largest code 22 of 31).

The sampling instant is written once (model/blocks.py, `bench_clock_fall_s`): the lane now samples where the
model's held sample stands, 17.5, 25.1 and 13.1 ps earlier than before at tt, ss and ff (the track-and-hold's tracking
delay, which was counted twice; the design-failure note "The transistor lane sampled one tracking delay
later than the model's instant"). At ss that took the eye at the flash from 19.9 mV in the last landing's run
to 82.7 mV. The lane's clock at each slice's ck pin is the clk bench's to within 0.3 ps
(`clk_delay_lane_vs_bench_ps`). The CTLE's tails leave saturation in the lane's transients
(`ctle_tail_headroom_mv`, the least Vds - vdsat of the first unit of each side's tails after the first sample: -44.6, -64.1 and -18.5 mV at tt, ss and ff; a figure of the lane bench, no row reads it): a
headroom finding that the design review listed, not repaired here.

The lane's gated count: `bit_errors` and `bits_checked` are the bits at the design's fixed latency over
every symbol of the counted window (words 1 to 12 of the logic with four pieces: 192 symbols, 384 bits, from
the first word after the settling to the last word of counted symbols; a word left out or counted twice
fails the bench), with the RTL PRBS7 checker's own count printed beside them (`checker_bit_errors`,
`checker_bits_checked`, `checker_lost_lock_words`: it leaves out its seed and lock words, 64 of the 384
bits, and counts the words it sees unlocked after its first lock); a loss of the checker's lock inside the
window fails the bench after its figures are printed. In the run above the checker never lost its lock. A
count of 384 bits a corner shows no low error rate: the SER figures are estimates from the model (a
statistical eye over the PRBS7's patterns with the 3-bit quantisation exact, at the settings that the RTL
found), each beside a bit-by-bit count of the model; the model bench's comparator offsets are drawn (33 mV
sigma), not the transistor lane's.

The planted faults in that run, each caught: `dfe_wrong_previous` by `logic_failures` (3 at tt), `strongarm_trim_weights_reversed` (the StrongARM's trim varactors' binary weights in the reverse bit order) by `trim_monotonic` (-30.0 LSB at ss, -29.9 to -30.0 at every corner, against -0.34 at worst without it), `sdc_derate_left_out` by `flow_derate` (0 %), `ctle_long_caps_tenth` by `ser_long` (0.117 at ff, two corners of three past 1e-4); the faults part took 356 s.

Every comparator's threshold at its reference before and after trim: `docs/offsets.md`; the same
measurement over nine mismatch seeds, and the transistor lane at the worst of them: `docs/seeds.md` (`make
seeds` at dc5028f, a clean tree, tt, schematic: the worst error after trim 3.71 to 11.34 mV over the nine seeds,
no comparator's wanted code outside the trim range, the model's smallest margin at the measured thresholds
41.9 to 46.9 mV on the long channel; the whole transistor lane at the worst seed, 7008, made 0 bit errors in
the 1 152 bits counted at the fixed latency); what offsets, interleaving and three bits cost, now with the comparators' error at their
references (left in, and after the calibration at the references) and zero-forcing taps on three bits:
`docs/study.md` (`make study` at 62988f8, from a clean tree; model); the training from reset (sequencer
step, calibration, span, phase, taps and errors against symbols, long channel, tt, the model bench with the
RTL in Icarus): `docs/training.png` (`make training` at be30f34, clean tree; model and RTL); the lane's CPU
cost: `docs/lane_cost.md` and, for this run, `docs/ci_time.md`; the wire loads doubled: `docs/wire_loads.md`
(an earlier commit's). `docs/layout.png` is the routed logic of the flow (klayout on the flow's GDS, the
routing layers M3 to M7). `docs/eye_tt.png` is the run's tt eye at the track-and-hold input;
`docs/channel_loss.png` the two channels' loss; `docs/datasheet.md` every block, the lane, the model, the
offsets and the energy at every corner (generated from the sign-off run by `make docs`).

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

It runs the block benches, a first training on the nominal model, the 28 comparators' thresholds at their
references with mismatch (four slice decks side by side a span code, three searches), the RTL's training
around the fitted model (about a minute), then 544 bits of the transistor lane in four pieces side by side
with the thresholds at the RTL's trims beside them (about 10 minutes of one core a piece, with no output
while ngspice runs), then the lane's codes through the RTL; its last lines give each row that it bears and
each phase's CPU seconds. In the sign-off run above it took 2 952, 2 963 and 4 353 CPU seconds at tt, ss and
ff beside the other benches (ff measures two span codes); `docs/ci_time.md` gives each point's wall. Its run folder is `build/signoff/idryx/spec/lane/tt` (the decks, logs, waveforms,
`offset_table.md` and `model_out.json`); `benches/plot_eye.py RUN_FOLDER OUT.png` draws the eye from it.
Other targets: `make model` (the model bench at tt, about 5 minutes), `make logic` (the logic's
self-checking bench, about 7 minutes: its sequencer tests run each step at its longest setting), `make rtl`
(Verilator lint and Yosys elaboration of the logic), `make constraints` (the constraints bench, about 4
minutes on one core), `make lane-long` (the lane at three corners with 12 pieces, 1152 bits counted a corner; not run with the
calibration at the references: its last record, from the first cut's calibration with the ladder collapsed,
`IDRYX_LANE_PIECES=6 signoff sim signoff/idryx.toml lane --corner ss,ff --out build/lane-long` at commit
c4db92e and the same with `--corner tt` before it, gave 6 / 1088, 0 / 1088 and 5 / 1088 bit errors in bits
counted by the RTL's checker at tt, ss and ff),
`make short` (the model and the transistor lane on the short channel in the CTLE's short setting at tt: the
lane bench with `IDRYX_LANE_CHANNEL=short` into `build/short`, with the long-channel lane's mismatch and the
trims, taps and span that the RTL finds on the model of the short channel, then `docs/make_short.py` writes
`docs/short_channel.md`; 74 minutes at commit f244937 at low priority beside other runs, 3.71 CPU s a
simulated bit at f244937; schematic, with mismatch: 0 bit errors in 384 at the fixed latency),
`make flow` (the logic through the kit's stock OpenROAD flow on eight threads, `benches/flow.py --out
build/flow`, then `docs/layout.png` from the routed GDS; `flow/run.sh` on a clean clone of 2821197 (the
RTL and flow settings of the run above) with nothing else on the machine, 1 233 s (20.6 minutes), of which
the detailed route 519 s and 3 571 CPU s; in the CI run above, beside the lane benches, 1 292 s by its step
logs and 4 689 CPU s; about 10 GiB of memory at the detailed route's peak in the run alone), `make study` (the model study, docs/study.md: the model bench at tt and ss, then the study's points on
two processes; about 30 minutes; it refuses to write docs/study.md from a tree with uncommitted changes),
`make seeds` (the lane bench's measurement of the 28 comparators at their references, untrimmed and at the
logic's trims, for nine mismatch seeds at tt, one at a time, then the transistor lane at the worst of them
with 12 pieces: docs/seeds.md), `make training` (the model bench at tt, then docs/training.png from its
trace), `make docs` (every page generated from a sign-off run's folder, RUN=build/signoff/idryx by default:
the datasheet's tables, docs/offsets.md, model/README.md's tt table, the tt eye and, with build/ci_time.txt,
docs/ci_time.md; each page names the run's commit and whether its tree was clean, read from the
provenance.json that every command bench writes into its run folder), `make release` (the channels, the
logic's lint, then the sign-off run with the release bars, as CI's sign-off phase runs it), `make wires` (every bench with the wire loads doubled,
docs/wire_loads.md; its two simulation commands took about 70 minutes on 8 cores at 54799e8, and every
row but the lane's holds at 0.3 fF).

The model without the kit or ngspice, on the committed block data of the typical corner
(`tests/cases/blocks_tt/`: schematic block benches at tt, from a commit before the junction areas, as that
folder's README says; model figures only):

    .venv/bin/python -m model.link --inputs tests/cases/blocks_tt --figures tests/cases/blocks_tt/figures.json \
        --channel long --out build/model_long.json --noise-rms 0.002 --jitter-ui 0.02

(PDK_ROOT unset, about 6 s: the model's own training, not the RTL's; on that older block data it ends at
span code 3, FFE 0, 78, 0, 1, 0, SER estimate 1.2e-7 and 0 errors in 1 999 872 bits counted bit by bit.)

The tests (the README's test command, which CI runs): builds the channel fits from source, lints the logic,
runs the project's own tests (pytest, cocotb in Icarus), then `signoff run signoff/idryx.toml --release`
whole (the release bars: nothing may be open, and only SIGNOFF PASS passes), then prints `signoff/pending`:

    make test

On a fresh machine `bash .ci/run` installs what the project uses (apt packages, the Python virtual
environment) and runs `make test`, whose phases time themselves: the whole took 2 554 s (43 minutes) on 8 cores in the run
above (`docs/ci_time.md`: each phase, each bench's wall and CPU seconds at each corner, each fault's). It
writes each phase's wall seconds (installs, channels, rtl, unit, signoff) and the total to
`build/ci_time.txt` and prints them at its end; `make ci-time` then writes `docs/ci_time.md` from that file
and the sign-off run's folder. `make unit` runs the own tests in parallel (pytest-xdist, one worker a core,
one numpy thread a worker).

## Design failures

Each design failure met on the way has a short note in `docs/failures/` (what was tried, the figure, the
cause and the fix); its index, with the ground of each status, is `docs/failures/README.md`. The statuses were
labelled by reading each record and the code (no simulation was run for them):

| Area | Note | Status |
|---|---|---|
| CTLE and front end | [CTLE: the long setting's peak is not near 4 GHz](docs/failures/afe-ctle-peak.md) | superseded |
| CTLE and front end | [CTLE first cut: the setting switched the degeneration resistance](docs/failures/afe-ctle-rs-switch.md) | fixed |
| CTLE and front end | [CTLE: the long setting's peak, moved into 4 to 8 GHz](docs/failures/ctle-peak-output-pole.md) | fixed |
| CTLE and front end | [CTLE: its bias and its offset set by a few devices' mismatch](docs/failures/ctle-bias-mismatch.md) | fixed |
| CTLE and front end | [rx_pad: the clamps' junctions took the pad past 150 fF](docs/failures/pad-clamp-junctions.md) | fixed |
| Sampler | [th_slice: nmos_lvt source followers left the held common mode too low](docs/failures/sampler-follower-level.md) | fixed |
| Sampler | [th_slice: a 12-fin sampling switch missed 8 GHz of track bandwidth at the slow corner](docs/failures/sampler-switch-bandwidth.md) | fixed |
| Flash and ladder | [Reference ladder: first span table too narrow for the signal at the flash](docs/failures/flash-ladder-span.md) | fixed |
| Flash and ladder | [Flash: reference ladder centred below the held common mode](docs/failures/flash-ladder-common-mode.md) | fixed |
| Flash and ladder | [flash: first StrongARM sizing with slvt input devices](docs/failures/flash-offset-sigma.md) | superseded |
| Flash and ladder | [flash: switched-capacitor offset trim on the StrongARM's internal nodes (first cut)](docs/failures/flash-switched-cap-trim.md) | fixed |
| Clocks | [clk_buf: first sizes gave edges faster than asked and a 3.7 ps out/outb skew](docs/failures/sampler-clkbuf-first-cut.md) | fixed |
| Channels | [Channels: first-cut ladder fits that missed](docs/failures/channels-fit-split.md) | fixed |
| Channels | [Channels: the regeneration check failed on another host](docs/failures/channels-regeneration-host.md) | fixed |
| Lane bench | [Lane bench: the whole lane ran unpowered](docs/failures/lane-unpowered-supply-name.md) | fixed |
| Lane bench | [Lane bench: a whole run at ss judged as cut short](docs/failures/lane-end-of-run-check.md) | fixed |
| Lane bench | [Lane: the transient started from a non-converged operating point at tt and ff](docs/failures/lane-operating-point.md) | fixed |
| Lane bench | [Lane at ff: the eye closed at the CTLE output (read then as compression; the cause was the operating point)](docs/failures/lane-ff-ctle-compression.md) | fixed |
| Lane bench | [Lane at ss: one bit error from the trained FFE's second post-cursor tap](docs/failures/lane-ss-ffe-tap-overshoot.md) | superseded |
| Lane bench | [Lane at ss: the taps that the logic adapts on the model flip decisions of the transistor lane](docs/failures/lane-ss-adapted-taps.md) | fixed |
| Lane bench | [The lane at ss: the eye at the flash narrowed once the devices carried their junctions](docs/failures/lane-ss-flash-eye-junctions.md) | superseded |
| Lane bench | [The transistor lane sampled one tracking delay later than the model's instant](docs/failures/lane-sampling-instant.md) | fixed |
| Lane bench | [Merged parallel units move the lane by more than the tolerance](docs/failures/bench-merged-units.md) | open |
| Model | [Model: input noise counted only to 4 GHz](docs/failures/model-noise-nyquist-band.md) | fixed |
| Model | [Model: sampling phase from the widest open run of the eye](docs/failures/model-phase-first-cut.md) | fixed |
| Model | [Model: SER estimate with linearised jitter](docs/failures/model-ser-linearised-jitter.md) | fixed |
| Model | [Model: plain sign-sign LMS on 3-bit codes](docs/failures/model-sslms-3bit.md) | superseded |
| Model | [Model: one-symbol sign-sign LMS with 1-LSB steps](docs/failures/model-sslms-one-symbol.md) | fixed |
| Model | [Model: sign-sign LMS on a clipped flash](docs/failures/model-sslms-clipped-flash.md) | fixed |
| Model | [Model: sign-sign LMS against small ISI with sharp comparators (a listed miss)](docs/failures/model-sslms-sharp-comparators.md) | listed miss |
| Model | [Model: the adaptation case's errors depend on where the LMS is stopped](docs/failures/model-sslms-stop-point.md) | listed miss |
| Model | [Model: the wider-flash over-equalised case is a listed miss again](docs/failures/model-sslms-wider-flash.md) | listed miss |
| Logic and flow | [Logic: adapted taps made errors in the closed loop](docs/failures/logic-adapted-taps-errors.md) | fixed |
| Logic and flow | [Logic: the Mueller-Muller loop locks at an edge of the short setting's eye](docs/failures/logic-mm-short-eye-edge.md) | fixed |
| Logic and flow | [Logic: the span search chose a code on the plateau](docs/failures/logic-span-plateau.md) | fixed |
| Logic and flow | [Logic: fixed time-outs against programmable step durations](docs/failures/logic-timeouts-programmed-durations.md) | fixed |
| Logic and flow | [Logic: the capture stage's code sum at 2 GHz after ABC's area mapping](docs/failures/logic-capture-code-sum.md) | fixed |
| Logic and flow | [Logic: setup slack at the slow corner in the stock OpenROAD flow](docs/failures/logic-flow-slow-setup.md) | fixed |
| Power | [Power bench: the transient stops at a block group's supply sensor with all wire loads doubled](docs/failures/power-supply-sensor-tolerance.md) | fixed |
| Calibration | [The lane with mismatch: a data slicer's threshold away from the one its trim was found for](docs/failures/lane-mismatch-slicer-gain.md) | superseded |
| Calibration | [The comparators' trims found on the model missed the transistors by up to 19 mV](docs/failures/offset-trim-scale.md) | superseded |
| Calibration | [Calibration at each comparator's reference: a SAR's residue over the 4 mV aim with today's trim step](docs/failures/calibration-reference-trim-step.md) | open |
| Calibration | [The calibration pair left floating in use: the lane's operating point failed in the short setting](docs/failures/calref-pair-floating.md) | fixed |
| Calibration | [Calibration at each comparator's reference: built, but its sign-off run does not fit CI's time](docs/failures/calibration-at-references-ci-time.md) | fixed |
| Benches and runs | [Bench decks: the licence line above the title left five decks with an empty netlist](docs/failures/bench-deck-title-line.md) | fixed |
| Benches and runs | [The first release run: the flow bench timed out beside other simulations](docs/failures/release-flow-time-out.md) | fixed |

In all 46 notes: 34 fixed, 7 superseded, 3 listed miss, 2 open.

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
| `benches/` | ngspice bench decks, the bench transmitter, the lane and model bench (`lane.py`) with its slice decks at the references (`slices.py`), the constraints bench (`constraints.py`), the power bench (`power.py`), device mismatch by hierarchical name (`mismatch.py`), the study (`study.py`), the logic bench (`logic_bench.py`), the one ngspice runner (`spice.py`); not IP |
| `benches/logic/` | the logic's cocotb tests, the Icarus reset test and the replay bench of the lane's codes |
| `channels/` | the channels' physical description, the scikit-rf ladder fit and its generated subcircuits |
| `model/` | the link model, the fixed-point equaliser and timing references, PRBS7, the SER estimate, the co-simulation driver and the lane's measurements |
| `flow/` | the logic's stock OpenROAD flow: its settings (`config.mk`), constraints (`constraint.sdc`, ps and fF), the word clock's hooks around the tree builder, the per-corner timing report, the one script (`run.sh`) and the layout plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests (pytest); `tests/cases/` holds inputs the project writes (with their generators), `tests/faults/` the planted faults' patches |
| `docs/` | architecture, datasheet, plots, and `docs/failures/` (each design failure, its cause and fix) |

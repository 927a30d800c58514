# Idryx

Idryx is the receive slice of a switch or retimer port: 16 Gb/s PAM4 at 8 GBd, an ADC-based receiver on ASAP7
FinFETs at 0.7 V (±5 %) from 0 to 100 °C, pre-layout on the kit's predictive models. A 50 Ω termination behind
150 fF of pad and ESD feeds one source-degenerated CTLE (short and long settings), which removes most of the
channel's ISI so that a coarse four-way time-interleaved 3-bit flash suffices: four track-and-holds with source
followers, 28 StrongARM comparators with SR latches and 6-bit trim, one shared reference ladder whose span is a
register. Clocks are quarter rate, four 2 GHz phases through local CMOS buffers. The logic (500 MHz on 16-symbol
words after a 2 GHz capture) calibrates each comparator's offset at its own reference, picks the span, locks the
sampling phase with a Mueller-Muller detector and then centres it by a scan of the PRBS7 checker's errors (and
holds it), adapts a five-tap FFE and a one-tap look-ahead DFE by sign-sign LMS, and checks PAM4 PRBS7, under a
training sequencer with a time-out on each step. One slice closes both channels (`channels/`, RLGC ladders).

Stage: the analog blocks are schematics (SPICE, one hand-written subcircuit a block in `circuits/`: pre-layout,
no analog layout, nothing extracted); the logic is RTL (SystemVerilog in `rtl/`), routed by the kit's stock
OpenROAD flow (`flow/`); the bit-by-bit link model is Python (`model/`), with cocotb driving the RTL around it
in Icarus.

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

## Getting started

### What must be on the machine

`.ci/run` installs Debian's make and python3-venv, and Icarus Verilog and Verilator where none is on PATH; it fails
unless `signoff`, `ngspice`, `iverilog`, `verilator`, `yosys`, `openroad` and `sta` are on PATH, the kit is under
`$PDK_ROOT/asap7` and the flow under `$FLOW_HOME`; it checks no version, nor OSDI, `klayout` or `$PYTHON_EXE`.

- `signoff`, the project's sign-off command (comes with the machine; `signoff help`). Its last line is its
  verdict, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list `signoff/pending`, which is no sign-off: a plain `make signoff` passes on OPEN, so that
  work can land while rows stay open; with the release bars (`signoff run --release`, `make signoff
  SIGNOFF_RELEASE=1`, which CI runs) nothing may be open and only SIGNOFF PASS passes.
- ngspice 45 with OSDI (the kit's BSIM-CMG devices run through it) and the ASAP7 kit under `$PDK_ROOT`; both
  come with the machine.
- Icarus Verilog 13, Verilator 5, and Yosys with read_slang built in (all three come with the machine).
- The kit's stock OpenROAD flow under `$FLOW_HOME` (its Makefile and the platform asap7), with `openroad`, `sta`,
  `yosys` and `klayout` on PATH, for the flow and constraints benches (`flow/run.sh`, `benches/constraints.py`);
  `$PYTHON_EXE` (a Python with the klayout module) draws `docs/layout.png`.
- Python 3.11 as `python3` with its venv module, and make; `make venv` installs numpy, scipy, matplotlib, scikit-rf,
  pytest, pytest-xdist and cocotb into `.venv`, pinned in `requirements.txt`.

### The main job: the transistor lane at the typical corner

    make venv && make lane

`make venv` makes the Python environment `.venv` (again only when `requirements.txt` changes). `make lane` runs
the lane bench at tt (`signoff sim signoff/idryx.toml lane --corner tt --out build/lane`): the block benches, a
first training on the nominal model, the 28 comparators' thresholds at their references with mismatch (four
slice decks side by side at the span code where the RTL settles: code 0, up to two probes, then the RTL's trims
beside the pieces), the RTL's training around the fitted model, then 544 bits of the transistor lane in four
pieces side by side with the thresholds at the RTL's trims beside them, then the lane's codes through the RTL.
It prints a progress line for each phase as it runs, so that a long ngspice phase shows which it is; its last
lines give each row that it bears and each phase's CPU seconds. Its run folder is `build/lane/spec/lane/tt`
(the decks, logs, waveforms, `offset_table.md` and `model_out.json`); `docs/make_eye.py build/lane/spec/lane/tt
OUT.png` draws the eye from it. Its time in the last CI run (the same point in the sign-off run, beside the
other benches), with its CPU seconds phase by phase: `docs/ci_time.md`.

### The tests, as CI runs them on a fresh machine

    bash .ci/run

As root on a machine with Debian's packages (it runs apt-get): it installs and checks what the list above says,
makes `.venv` (`make venv`), then runs `make test`: the channel fits built from source (`make channels`), the
logic linted and elaborated (`make rtl`), the project's own tests (`make unit`: pytest, cocotb in Icarus), then
`signoff run signoff/idryx.toml --release` whole (`make signoff SIGNOFF_RELEASE=1`: only SIGNOFF PASS passes), then
`signoff/pending` printed. On a machine already set up, `make test` runs the same without the installs. `.ci/run`
writes each phase's wall seconds and the total to `build/ci_time.txt` and prints them at its end; `make ci-time`
then writes `docs/ci_time.md` from that file and the sign-off run's folder `build/signoff/idryx`.

### The model alone, without the kit or ngspice

On the committed block data of the typical corner (`tests/cases/blocks_tt/`: schematic block benches at tt,
from a commit before the junction areas, as that folder's README says; model figures only):

    .venv/bin/python -m model.link --inputs tests/cases/blocks_tt --figures tests/cases/blocks_tt/figures.json \
        --channel long --out build/model_long.json --noise-rms 0.002 --jitter-ui 0.02

(PDK_ROOT unset, about 6 s: the model's own training, not the RTL's; on that older block data it ends at
span code 3, FFE 0, 78, 0, 1, 0, SER estimate 1.2e-7 and 0 errors in 1 999 872 bits counted bit by bit.)

## Results

<!-- generated results table: begin -->
Generated by `docs/make_tables.py` from the sign-off run `signoff run signoff/idryx.toml --release` (with the release bars, as its report.json records; verdict PASS) at commit 656c3ac, the tree with no uncommitted changes (each row's worst figure over its corners from the benches' logs in the run folder, its limit from the sign-off configuration, the run's judgement from its report.json); do not edit by hand.
Rows judged: 26, met: 26; stretch rows: energy_short met; the planted faults: 4 of 4 caught.

| Row | What it is | Limit | Worst figure | Corner of the worst | From | Bench |
|---|---|---|---|---|---|---|
| `prbs_long_tt` | PAM4 PRBS7 bit errors after the RTL's equaliser, long channel, typical corner | at most 0 bits | **0 bits**: met | tt (the row's only corner) | schematic lane; the RTL's decisions | `lane` |
| `prbs_long_tt_bits` | bits compared with those sent, long channel, typical corner | at least 254 bits | **384 bits**: met | tt (the row's only corner) | schematic lane; the RTL's decisions | `lane` |
| `prbs_long` | PAM4 PRBS7 bit errors after the RTL's equaliser, long channel, every corner | at most 0 bits | **0 bits**: met | tt, ss, ff (equal) | schematic lane; the RTL's decisions | `lane` |
| `prbs_long_bits` | bits compared with those sent, long channel, every corner | at least 254 bits | **384 bits**: met | tt, ss, ff (equal) | schematic lane; the RTL's decisions | `lane` |
| `eye_agreement` | model against transistors: smallest PAM4 eye height at the track-and-hold input | at most 20 % | **16 %**: met | ss | model and schematic | `lane` |
| `flow_route_violations` | detailed-route violations of the logic in the kit's stock OpenROAD flow | at most 0 | **0**: met | one run, no corner | RTL, routed by the stock flow | `flow` |
| `flow_setup_slow` | worst setup slack, slow corner, 5 % derate | at least 0 ns | **0.1258 ns**: met | one run, no corner | RTL, routed by the stock flow | `flow` |
| `flow_hold_slow` | worst hold slack, slow corner, 5 % derate | at least 0 ns | **0.0674 ns**: met | one run, no corner | RTL, routed by the stock flow | `flow` |
| `flow_setup_fast` | worst setup slack, fast corner, 5 % derate | at least 0 ns | **0.2313 ns**: met | one run, no corner | RTL, routed by the stock flow | `flow` |
| `flow_hold_fast` | worst hold slack, fast corner, 5 % derate | at least 0 ns | **0.02756 ns**: met | one run, no corner | RTL, routed by the stock flow | `flow` |
| `flow_derate` | on-chip-variation derate in the flow's constraints, as OpenSTA holds it | at least 5 % | **5 %**: met | one run, no corner | RTL, synthesised by the stock flow | `constraints` |
| `flow_word_clock` | period of the 500 MHz word clock in the flow's constraints | at most 2 ns | **2 ns**: met | one run, no corner | RTL, synthesised by the stock flow | `constraints` |
| `flow_capture_clock` | period of the 2 GHz capture clock in the flow's constraints | at most 0.5 ns | **0.5 ns**: met | one run, no corner | RTL, synthesised by the stock flow | `constraints` |
| `return_loss` | differential return loss at the pad, worst from 10 MHz to 4 GHz | at least 10 dB | **17.07 dB**: met | ss | schematic (transistors) | `rl` |
| `ctle_boost_long` | CTLE gain at 4 GHz over its dc gain, long setting | at least 6 dB | **8.337 dB**: met | ss | schematic (transistors) | `ctle` |
| `offset_trimmed` | worst comparator threshold error after the logic's trims, all 28 at their own references, fixed-seed mismatch | at most 12 mV | **6.968 mV**: met | tt | schematic; trims by the RTL on the model | `lane` |
| `trim_monotonic` | most negative DNL of a comparator's trim at its major carries, in mean steps | at least -1 LSB | **-0.3831 LSB**: met | ff | schematic (transistors) | `comparator` |
| `energy_long` | supply energy a bit of the CTLE, track-and-holds, comparators, trim, ladder and clock buffers, long setting | at most 0.75 pJ/b | **0.2049 pJ/b**: met | tt (the row's only corner) | schematic (transistors) | `power` |
| `energy_short` (stretch: gates nothing) | the same blocks' energy a bit, short setting | at most 0.55 pJ/b | **0.2048 pJ/b**: met | tt (the row's only corner) | schematic (transistors) | `power` |
| `ser_long` | estimated symbol error ratio, long channel, 2 mV rms of noise, 0.02 UI rms of jitter | at most 0.0001 | **1.6e-11**: met | ss | model (the corner's schematic block benches) | `model` |
| `ser_short` | estimated symbol error ratio, short channel, 2 mV rms of noise, 0.02 UI rms of jitter | at most 0.0001 | **1e-10**: met | ff | model (the corner's schematic block benches) | `model` |
| `training` | symbols from reset to error-free PRBS7, long channel | at most 100000 symbols | **74736 symbols**: met | ff | RTL on the model | `model` |
| `logic_failures` | failed checks of the self-checking logic bench, closed around the model | at most 0 | **0**: met | one run, no corner | RTL | `logic` |
| `logic_closed_loop_errors` | PRBS7 bit errors after the RTL trained itself around the model, long channel | at most 0 bits | **0 bits**: met | one run, no corner | RTL on the model | `logic` |
| `logic_closed_loop_bits` | bits that the RTL's checker compared after training | at least 254 bits | **102752 bits**: met | one run, no corner | RTL on the model | `logic` |
| `logic_cal_unreachable` | 1 when a calibration that can't succeed ends in the sequencer's failure flag | at least 1 | **1**: met | one run, no corner | RTL on the model | `logic` |
| `logic_reset_unknown` | outputs unknown after reset, in Icarus | at most 0 | **0**: met | one run, no corner | RTL | `logic` |
<!-- generated results table: end -->

`make docs` writes the table above from a sign-off run's folder (`docs/make_tables.py --readme README.md`): each row
of the specification (`signoff/idryx.limits.toml`, included by `signoff/idryx.toml`), its limit, its worst figure
over the row's corners as the benches' logs print it, that figure's corner, and the run's judgement as its
report.json gives it (the generator judges no row itself). Its first line names the run: its command, with
`--release` (the release bars) or without as the run's report.json records it ("not recorded" where the report does
not say), its verdict and its commit. A row, figure or file missing from the run fails the generator, and then no
page changes. Every figure is pre-layout: the schematic's every block in transistors with junction areas and
estimated wire loads, nothing extracted; the flow's rows are the logic synthesised by the stock flow (the
constraints) or routed by it and timed on the flow's own extraction. In the transistor benches every device carries
a threshold offset drawn by its hierarchical name (`benchlib/mismatch.py`), the same device the same offset in every
bench; the power bench runs nominal devices. A count of a few hundred bits proves no low error rate: the SER figures
are the model's estimates, with the noise and jitter that their rows name. The same run's figures at every corner,
block by block: `docs/datasheet.md`; what moved since earlier runs: `docs/changelog.md`.

## Interfaces

### Pins of the lane (`rx_lane`, `circuits/rx_lane.sp`)

The ports follow the specification's block list ("Idryx blocks and ports"); the controls are static logic levels
(0 or vdd) from the logic's register block, each named here beside the top's port that drives it.

| Pin | Direction | What | From or to the logic (`idryx_rx`) |
|---|---|---|---|
| `padp`, `padn` | in | the pads, the channel's far end: 50 Ω a leg to the termination's centre tap, 150 fF a leg of pad and ESD | |
| `ck0` .. `ck3` | in | the four 2 GHz bench phases, `ck(s)` delayed by s × 125 ps | the bench clocks, placed at `phase_code` |
| `long` | in | CTLE setting: 1 long channel, 0 short | `ctle_long` |
| `span0`, `span1`, `zero` | in | the ladder's span code; `zero` = 1 collapses every tap to `t4` | `span`, `ladder_zero` |
| `cal` | in | 1 feeds every slice's followers from the calibration pair (offset calibration) | `th_cal` |
| `ksel0` .. `ksel6` | in | one-hot: `ksel(i)` = 1 puts the calibration pair at comparator i's target (k = i − 3) while calibrating; all 0 in use | `cal_ksel` |
| `qS_I` (28) | out | thermometer bit I (0 = the lowest threshold) of slice S, an SR latch's `q` | `therm[7*S+I]` |
| `trS_I_B` (168) | in | trim bit B (0 = LSB, 5 = sign) of comparator I of slice S, two's complement; the trim's figures hold with each line held by an ideal source, and driven by a logic gate, as here, the trim fails them (the StrongARM netlist's header, "Trim") | `trim[6*c + B]`, c = 7*S+I |
| `vdd`, `vss` | supply | | |
| `pchg` | in | the CTLE's precharge at power-up (the last port): vdd for at least T1 from vdd's ramp, 0 in use (the datasheet's "Start-up") | none: the chip's power-up sequencing drives it, as it releases `rst_n` |

The top's ports, widths and clock domains: `docs/logic.md`, section "Top `idryx_rx`: ports and clocks".

### Supplies

One supply, `vdd` against `vss`: 0.7 V, 0.665 V and 0.735 V at the corners tt (25 °C), ss (100 °C) and ff
(0 °C) of `signoff/idryx.limits.toml`. The logic's timing uses the stock flow's own slow and fast libraries.

### Clocks

- The lane: four 2 GHz phases `ck0..ck3` from the bench, 90° apart, each through a source impedance with real
  edges. Each slice buffers two of them (`clk_buf`): its own phase for its track-and-hold (track while high,
  sample on the falling edge) and the phase one UI later as its comparators' strobe (`docs/architecture.md`,
  "Clocks"). The sampling phase that the logic commands (`phase_code`, UI/64 a step) is applied by placing the
  bench clocks; no phase interpolator is drawn. The bench clocks have no frequency offset.
- The logic: `clk_cap` at 2 GHz for the capture stage alone, and `clk_word` = `clk_cap` / 4 (500 MHz), made in
  `idryx_capture`, for the rest; `rst_n` asserts asynchronously and is released through a synchroniser in each
  domain.

### Registers

A 16-bit register port on `clk_word` (`reg_en`, `reg_we`, `reg_addr[7:0]`, `reg_wdata[15:0]`, `reg_rdata`): the
channel mode, the span, the training's durations and time-outs, status, taps and trims. The map:
`docs/logic.md`, section "Register map".

## The make targets

The Makefile's header says each in full. Each target's time in the last CI run, from that run's records, and
for each target that CI does not run the page that records its last run: `docs/ci_time.md` (generated by `make
ci-time` or `make docs`).

| Target | What it does |
|---|---|
| `venv` | the Python environment `.venv`, pinned in `requirements.txt` |
| `channels` | the four channel fits from source into `build/channels` |
| `rtl` | Verilator lint and Yosys elaboration of the logic |
| `unit` | the project's own tests, one pytest-xdist worker a core (`UNIT_JOBS`), one numpy thread a worker |
| `lane` | the whole transistor lane at tt into `build/lane` (above) |
| `lane-long` | the lane at tt, ss and ff with 12 pieces, 1 152 bits counted a corner, into `build/lane-long` |
| `model` | the model bench at tt: block simulations, the model, the RTL's training |
| `logic` | the logic's self-checking bench, closed around the model; its sequencer tests run each step at its longest setting; its reset test carries a clean PRBS7 stream from reset through every step of the training to train_done twice (the trim override, a restart with the span forced), with no output unknown in Icarus and every output, each capture cycle, equal in Verilator at eight fixed seeds that draw every unreset flop |
| `training` | the model bench at tt into `build/model_tt`, then `docs/training.png` from its training trace |
| `constraints` | the constraints bench: the stock flow's synthesis, then OpenSTA on the flow's SDC |
| `flow` | the logic through the stock OpenROAD flow on eight threads into `build/flow`, then `docs/layout.png` |
| `short` | the model and the transistor lane on the short channel, short setting, tt, into `build/short`; `docs/short_channel.md` |
| `mid-channels` | the transistor lane at tt on the mid6 and mid8 channels (6 and 8 dB at 4 GHz), each in the long and the short setting (`IDRYX_LANE_CHANNEL`, `IDRYX_LANE_SETTING`), two runs at a time into `build/mid`; `docs/mid_channels.md` (not in CI) |
| `seeds` | the 28 comparators at their references for nine mismatch seeds, then the lane at the worst; `docs/seeds.md` |
| `reset-span` | at tt, ss and ff, seeds 7001 and 7008: where the RTL settles off the reset span, that span measured too and the RTL trained again; `docs/reset_span.md`, the two trainings compared |
| `startup` | the front end from power-up at tt, ss and ff, with and without the CTLE's precharge (`pchg`), 2 ms from a vdd ramp; `docs/startup.md` and `docs/startup.png` (not in CI) |
| `study` | the model study at tt and ss: `docs/study.md` (only from a tree without uncommitted changes) |
| `wires` | every bench with the wire loads doubled: `docs/wire_loads.md` |
| `search-record` | the threshold searches' record at tt, ss and ff on lane points (`SEARCH_POINTS`, by default the sign-off run's): `docs/search_record.md` |
| `signoff` | `signoff run signoff/idryx.toml` whole into `build/signoff/idryx`; `SIGNOFF_RELEASE=1` for the release bars |
| `release` | `channels` and `rtl`, then `signoff` with the release bars |
| `test` | what CI runs after its installs: `venv`, `channels`, `rtl`, `unit`, `signoff` with the release bars, then `pending` |
| `docs` | every page generated from a sign-off run's folder (`RUN=build/signoff/idryx` by default): this page's results table, the datasheet's tables, `docs/offsets.md`, `model/README.md`'s table, the tt eye, and `docs/ci_time.md` with `build/ci_time.txt`; each page names the run's commit and whether its tree was clean (from the provenance.json that every command bench writes into its run folder), and the tables' first lines whether the run had the release bars (from its report.json) |
| `ci-time` | `docs/ci_time.md` from the sign-off run's folder and `build/ci_time.txt` |
| `regmap` | `docs/logic.md`'s register table from the register map's one source, `model/regmap.py` (`docs/make_regmap.py`) |
| `pending` | prints `signoff/pending` |

## Open items

Every part that the specification names is built. Open, none of them a row of the specification
(`signoff/pending` holds no row):

- The CTLE's outputs are AC-coupled, so its own dc offset no longer reaches the comparators; the PRBS7
  pattern's mean (+0.024 of a level unit), which the coupling removes, shifts the data by about 2 mV at the
  flash against every comparator, and the model does not carry it. The loop that holds the CTLE's current
  has an offset of its own: under the lane's draws its supply spreads by about 3 % (seeds 7001 to 7008, tt,
  the ctle cell's header).
- The model's held response (model/held.py, fitted at every corner to the afe_th block bench) covers the long
  setting on the long channel only: the short setting and the other channels stay linear (not measured), and
  there the measured thresholds still enter times each slice's measured gain while the model's signal takes
  |H_th(0)| (about 1 % apart); the held response is fitted to nominal devices. The results table's figures
  come from the sign-off run at b3f0080, made with the linear model; the model bench with the held response
  puts its flash eye within 3.0 / 5.8 / 1.5 % of that run's smallest slice at tt / ss / ff (the design-failure
  note "Model: linear where the front end compresses the outer levels and lags at the full swing").
- The lane's start from power-up: the front end's common-mode loop charges the channel's coupling on the
  termination's centre tap for about a millisecond, against the training's 12.5 us; every lane run starts from
  its converged operating point (the design-failure note "CTLE: from power-up the front end takes about a
  millisecond to reach the operating point that every lane run starts from"): a start-up wait and a precharge
  are proposed, not built.
- The level separation mismatch ratio from the plain level means of each slice's 48 counted symbols carries
  the residual ISI of the neighbours that they happen to hold (about +-0.1): the lane bench prints it beside the
  ratio from the levels fitted with the neighbours' ISI taken out; the plain figure at ss (slice 2) stays under
  the 0.85 aimed at (the design-failure note "The front end compressed the outer PAM4 levels").
- The benches drive the comparators' trim lines from ideal sources, not from a CMOS inverter a line (the
  design-failure note "The trim's figures hold only with stiff trim lines").
- The comparators' trims hold at the temperature and supply at which the calibration ran; the training is to be
  restarted after either has moved (the logic page, "Not done").
- `make lane-long` (1 152 bits a corner) has not been run with the calibration at the references.
- The lane bench's threshold searches took 1 076 / 1 069 / 1 185 CPU s at tt / ss / ff in the sign-off run at
  b1d7b22, above the 1 000 a corner aimed at, and 819 / 807 / 914 with the same searches in the sign-off run at
  6d89ab3 (`bash .ci/run` on a clean clone, a quieter machine): the aim depends on the machine's load. Since the
  check measures whole slices (all 28 thresholds at the logic's trims, about 100 CPU s more a corner) they took
  1 047 / 1 040 / 1 159 in the sign-off run at 45481d5 and 930 / 914 / 1 013 in that at 6c3da59 (the new front
  end), so the design-failure note "The lane bench's threshold searches: above 1 000 CPU seconds a corner" stays
  open.

The design-failure notes whose status is open, and the listed misses of the project's own tests, are in the
failure index (`docs/failures/README.md`).

## Design notes

- `docs/architecture.md`: levels, clocking and the code conventions that the blocks share.
- `docs/datasheet.md`: each block's figures, the lane, the model, the offsets and the energy at every corner
  (generated from the sign-off run by `make docs`).
- `docs/calibration.md`: "Calibration of each comparator at its own reference".
- `docs/equaliser.md`: the equaliser's arithmetic, error slicer and timing loop.
- `docs/logic.md`: the logic's ports, registers, sequencer, bench, synthesis and flow.
- `model/README.md`: the model's equations and its files.
- `docs/offsets.md`: every comparator's threshold at its reference before and after trim (generated by `make
  docs`); `docs/seeds.md`: the same over nine mismatch seeds, and the lane at the worst of them (`make seeds`).
- `docs/study.md`: what offsets, interleaving and three bits cost (model; `make study`); `docs/short_channel.md`:
  the short channel's record (`make short`); `docs/mid_channels.md`: the lane on the two channels between the short
  and the long one, in both settings (`make mid-channels`); `docs/reset_span.md`: what measuring the reset span too changes in
  the RTL's training (`make reset-span`); `docs/startup.md`: the front end from power-up, with and without the
  CTLE's precharge, the ground of the datasheet's start-up sequence (`make startup`); `docs/wire_loads.md`: the wire loads doubled (its tables by `make
  wires`); `docs/lane_cost.md`: the lane's CPU cost; `docs/search_record.md`: the threshold searches' record
  (`make search-record`). `docs/seeds.md`, `docs/reset_span.md` and `docs/search_record.md` are records of the
  commits that each names, before the front end's taps and 80-fin followers; they were not run again on it.
  `docs/short_channel.md` and `docs/mid_channels.md` are records of cb09b9b, before the CTLE's precharge and the
  model's held response (the precharge's switches are off in use; the short and mid channels' model stays
  linear); they were not run again since.
- `docs/ci_time.md`: where CI's time goes: each phase of `.ci/run`, each bench's wall and CPU seconds at each
  corner, each fault's, and each make target's time or the page of its run (generated by `make ci-time`).
- Figures: `docs/eye_tt.png` (the run's tt eye at the track-and-hold input, `docs/make_eye.py`), `docs/layout.png`
  (the routed logic, the routing layers M3 to M7), `docs/training.png` (the training from reset),
  `docs/channel_loss.png` (the four channels' loss), `docs/margin_scan.png` and `docs/bathtub.png` (the study's).
- `docs/changelog.md`: what moved, run by run, and the records of the earlier runs.
- `docs/failures/README.md`: the index of the design failures met on the way, each note with what was tried,
  the figure, the cause, the fix and its status.

## Layout of the tree

| Folder | What it holds |
|---|---|
| `circuits/` | the IP: nine leaf blocks (the sign-off cells) and the parents `rx_afe`, `adc_slice`, `rx_lane` |
| `rtl/` | the IP's logic: one SystemVerilog module a file, `rtl/files.f` in dependency order, top `idryx_rx` |
| `benches/` | the sign-off benches, not IP: the bench decks (`rl.sp`, `ctle.sp`, `th.sp`, `clk.sp`, `ladder.sp`, `comparator.sp`), the model bench (`model_bench.py`) and the lane bench (`lane.py`) with their shared start at a corner (`corner.py`), the RTL's training around the model that both run (`backend.py`), the comparators at their own references, the lane bench's step 3 (`references.py`), the lane's slice decks for the threshold searches (`slices.py`), the bench transmitter (`txgen.py`), the replay of the lane's codes through the RTL (`replay.py`), the power bench (`power.py`), the flow bench (`flow.py`), the constraints bench (`constraints.py`, its OpenSTA session `constraints.tcl`) and the logic bench (`logic_bench.py`); and the start-up record's deck (`startup.sp`, run by `records/startup.py`, not a sign-off bench) |
| `benches/logic/` | the logic's cocotb tests, the reset test (plain SystemVerilog, run in Icarus and in Verilator), the datapath's and the replay's bench wrappers, and the equaliser's adaptation case |
| `benchlib/` | what the benches and the pages' generators share, not IP: the one ngspice runner (`spice.py`), the one SPICE netlist reader (`netlist.py`), the figure-line reader (`figure_lines.py`), the runs' provenance (`provenance.py`), device mismatch by hierarchical name (`mismatch.py`) |
| `records/` | records that pages cite, not sign-off benches: the threshold searches' record (`search_record.py`), the merged parallel units and their check (`merged.py`, `merge_check.py`), the study's generator of `docs/study.md` (`study.py`, `make study`), the reset span's record of `docs/reset_span.md` (`reset_span.py`, run through its configuration `reset_span.toml`, `make reset-span`), the start-up record of `docs/startup.md` (`startup.py`, run through `startup.toml` on the deck `benches/startup.sp`, `make startup`), the calibration pair's DC deck (`calref.sp`) |
| `explore/` | explorations, not sign-off benches: one slice's comparators calibrated at their own references (`calref.py`) and a StrongARM variant that it wrote (`strongarm.sp`) |
| `channels/` | the channels' physical description, the scikit-rf ladder fit and its generated subcircuits |
| `model/` | the link model and its pulse responses (`responses.py`), the fixed-point equaliser and timing references, PRBS7, the SER estimate, the register map's one source (`regmap.py`), the co-simulation driver and its cocotb runner (`cocotb_run.py`), the lane's measurements and shared definitions (`lanespec.py`), and the study's sweeps (`study.py`); its files one by one: `model/README.md` |
| `flow/` | the logic's stock OpenROAD flow: its settings (`config.mk`), constraints (`constraint.sdc`, ps and fF), the adder map, the word clock's hooks around the tree builder, the per-corner timing report (`final_report.tcl`) and the OpenSTA report sections that it and the constraints bench write (`sta_report.tcl`, one writer), the one script (`run.sh`) and the layout plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests (pytest); `tests/cases/` holds inputs the project writes (with their generators), `tests/faults/` the planted faults' patches |
| `docs/` | architecture, datasheet, plots, the changelog, the pages' generators (`make_*.py`, among them the eye plot `make_eye.py`), and `docs/failures/` (each design failure, its cause and fix) |

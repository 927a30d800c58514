# Idryx

Idryx is the receive slice of a switch or retimer port: 16 Gb/s PAM4 at 8 GBd, an ADC-based receiver on
ASAP7 FinFETs at 0.7 V (±5 %) from 0 to 100 °C, pre-layout on the kit's predictive models. A 50 Ω
termination behind 150 fF of pad and ESD feeds one source-degenerated CTLE (short and long settings), which
removes most of the channel's ISI so that a coarse four-way time-interleaved 3-bit flash suffices: four
track-and-holds with source followers, 28 StrongARM comparators with SR latches and 6-bit trim, one shared
reference ladder whose span is a register. Clocks are quarter rate, four 2 GHz phases through local CMOS
buffers. The digital side equalises the codes with a five-tap FFE and a one-tap look-ahead DFE adapted by
sign-sign LMS. The lane is written in SPICE, one hand-written subcircuit a block in `circuits/`; the link
model is Python in `model/`; the two channels are the project's own RLGC ladders in `channels/`.

## Block diagram

```
 bench TX ─ channel ─┬─ rx_pad ─ rx_term ─ ctle ─┬─ th_slice[0] ─ 7×(strongarm ─ sr_latch) ─┐
 (0.8 Vppd, 15 ps,   │  (150 fF,   (2×50 Ω,       ├─ th_slice[1] ─ ...                        ├─ therm[4][7] ─► logic
  50 Ω, 150 fF)      │   ESD)       CM bias)      ├─ th_slice[2] ─ ...                        │   (2 GHz capture,
                     │                            └─ th_slice[3] ─ ...                        ┘    500 MHz words)
 bench clocks ck0..ck3 (2 GHz, 90° apart) ─ clk_buf ×8 (two a slice) ─ sampling and comparator clocks
 bias_gen ─ ctle, th_slice            ref_ladder t1..t7 ─ all 28 strongarm references (shared)
```

Levels, clocking and the code conventions that the blocks share: `docs/architecture.md`. Each block's
first figures: `docs/datasheet.md`. The model's equations: `model/README.md`.

## Results

From one sign-off run, `make test` (`signoff run signoff/idryx.toml`, every corner side by side), on the
schematic: every block in transistors, pre-layout, nothing extracted. Its last line was **SIGNOFF OPEN**
(not signed off): every row that failed is on the pending list `signoff/pending`, which holds the reasons.

| Row | Limit | Figure (worst) | Corner of the worst | Model or transistors | Bench (command) |
|---|---|---|---|---|---|
| `prbs_long_tt`: bit errors after the equaliser, long channel, tt | at most 0 | **0 bits: met** | tt | transistors | `lane` (`.venv/bin/python benches/lane.py`) |
| `prbs_long_tt_bits`: bits compared, long channel, tt | at least 254 | **280: met** | tt | transistors | `lane` |
| `prbs_long`: bit errors, long channel, every corner | at most 0 | 51 bits: missed (0 at tt and ss) | ff | transistors | `lane` |
| `prbs_long_bits`: bits compared, every corner | at least 254 | 280: met | all | transistors | `lane` |
| `eye_agreement`: model against transistors, eye at the track-and-hold input | at most 20 % | 170.8 %: missed (17.4 at tt, 6.3 at ss) | ff | both | `lane` |
| `return_loss`: differential, at the pad, 10 MHz to 4 GHz | at least 10 dB | 16.8 dB: met | ss | transistors | `rl` (`benches/rl.sp`) |
| `ctle_boost_long`: CTLE boost at 4 GHz, long setting | at least 6 dB | 7.59 dB: met | ff | transistors | `ctle` (`benches/ctle.sp`) |
| `offset_trimmed`, `energy_long`, `ser_long`, `ser_short`, `training` | as specified | not measured: their benches are not built | | | |
| `energy_short` (stretch) | at most 0.55 pJ/b | not measured: no power bench | | | |
| `logic_*` (5 rows), `flow_*` (8 rows) | as specified | not measured: the logic and its flow are not built | | | |

The lane bench prints, at tt: smallest PAM4 eye height 102.4 mV at the track-and-hold input and 97.9 mV
at the flash (the model: 84.6 mV), span code 3, FFE taps 0, 64, 1, 0, 1 and DFE tap −1 from the model.
`docs/eye_tt.png` is that eye; `docs/channel_loss.png` the two channels' loss; `docs/datasheet.md` the
lane at every corner and each block's first figures.

## Running it

Set-up and the main job (the whole transistor lane at the typical corner, printing its bit errors and eyes):

    make venv && make lane

It simulates 376 bits of the transistor lane in two pieces side by side and takes about 12 minutes on two
cores; its last lines give each row that it bears.

The tests (the README's test command, which CI runs): builds the channel fits from source, runs the
project's own tests, then `signoff run signoff/idryx.toml` whole, then prints `signoff/pending`:

    make test

On a fresh machine `bash .ci/run` installs what the project uses (apt packages, the Python virtual
environment) and runs `make test`; on eight cores the whole takes about 18 minutes, most of it the lane at
three corners.

## Tools the project needs

- `signoff`, the project's sign-off command (installed on the machine, tested; `signoff help`). Only a last
  line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list `signoff/pending`, which is not a sign-off; CI passes on OPEN so that work can land while rows stay
  open, and fails on anything else.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI).
- Python 3.11 with numpy, scipy, matplotlib, scikit-rf and pytest (installed into `.venv` by `make venv`).

## Layout of the tree

| Folder | What it holds |
|---|---|
| `circuits/` | the IP: nine leaf blocks (the sign-off cells) and the parents `rx_afe`, `adc_slice`, `rx_lane` |
| `benches/` | ngspice bench decks, the bench transmitter and the lane bench (`lane.py`); not IP |
| `channels/` | the channels' physical description, the scikit-rf ladder fit and its generated subcircuits |
| `model/` | the link model, the fixed-point equaliser, PRBS7 and the lane's measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests (pytest); `tests/cases/` holds inputs the project writes |
| `docs/` | architecture, datasheet, plots, and `docs/failures/` (each design failure, its cause and fix) |

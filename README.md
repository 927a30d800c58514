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

RESULTS_TABLE

## Running it

Set-up and the main job (the whole transistor lane at the typical corner, printing its bit errors and eyes):

    make venv && make lane

The tests (the README's test command, which CI runs): builds the channel fits from source, runs the
project's own tests, then `signoff run signoff/idryx.toml` whole, then prints `signoff/pending`:

    make test

On a fresh machine `bash .ci/run` installs what the project uses (apt packages, the Python virtual
environment) and runs `make test`.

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

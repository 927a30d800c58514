# Idryx datasheet: first figures of each block

First cut, pre-layout: every figure is from a **schematic** simulation (ASAP7 BSIM-CMG models, no
extraction) at the typical corner (tt models, 0.7 V, 25 °C), unless it says otherwise. Each block's figures
come from its bench, run with `signoff sim signoff/idryx.toml BENCH --corner tt`; the bench decks in
`benches/` define every figure. The lane's figures are from the sign-off run, at every corner.

## Lane (long channel, PAM4 PRBS7 at 8 GBd)

From the sign-off run `make test` (`signoff run signoff/idryx.toml`, its lane bench at every corner;
transistor lane on the schematic, model from each corner's block simulations):

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| bit errors / bits checked after the equaliser | 0 / 280 | 0 / 280 | 51 / 280 | transistors |
| smallest PAM4 eye height at the track-and-hold input | 102.4 mV | 79.1 mV | 30.9 mV | transistors |
| smallest PAM4 eye height at the flash (held nodes, 0.8 UI after sampling) | 97.9 mV | 75.7 mV | 25.5 mV | transistors |
| the model's eye at the track-and-hold input | 84.6 mV | 84.1 mV | 83.6 mV | model |
| model against transistors, eye at the track-and-hold input | 17.4 % | 6.3 % | 170.8 % | both |
| span code (full scale t7 − t1) | 3 (240 mV) | 3 | 2 | model |
| sampling phase from the first TX edge | 3517.6 ps | 3527.3 ps | 3511.7 ps | model |
| FFE taps (main = 64); DFE tap | 0, 64, 1, 0, 1; −1 | 0, 64, 1, 1, 2; −1 | −1, 74, 0, −1, −2; 0 | model (sign-sign LMS) |

At ff the lane is not closed: the pending list and the design-failure notes give what was seen. A work run
at tt (`signoff sim signoff/idryx.toml lane --corner tt`) put the held common mode at 0.245 to 0.248 V.

`docs/eye_tt.png` is the eye at the track-and-hold input from the sign-off run's tt lane
(`benches/plot_eye.py build/signoff/idryx/spec/lane/tt docs/eye_tt.png`).

## Front end: rx_pad, rx_term, ctle, bias_gen

| Figure | Value | Bench |
|---|---|---|
| differential return loss at the pad, worst 10 MHz to 4 GHz | 19.6 dB (at 4 GHz) | `rl` |
| pad and ESD capacitance a leg | 150 fF (136 fF of capacitor plus the clamps) | `rl` (block header) |
| termination, centre-tap common mode | 2 × 50 Ω, 0.452 V | `rl`, op of rx_afe |
| CTLE boost at 4 GHz over dc, long / short setting | 8.96 dB / 2.79 dB | `ctle` |
| CTLE dc gain, long / short | −3.95 dB / −4.01 dB | `ctle` |
| CTLE peak frequency, long setting | 18.4 GHz (a known miss: the aim was near 4 GHz) | `ctle` |
| CTLE output common mode; supply current | 0.501 V; 3.0 mA | `ctle` |
| bias_gen: nb_ctle and nb_th references | 10 µA each into 2-fin diodes (about 0.34 V) | op (block header) |

## Sampler: th_slice, clk_buf

| Figure | Value | Bench |
|---|---|---|
| track-and-hold dc gain (input to hold node) | 0.941 | `th` |
| track-mode −3 dB bandwidth | 13.5 GHz | `th` |
| held common mode (input at 0.50 V) | 0.231 V | `th` |
| effective sampling instant after ck's falling 50 % crossing | −16.4 ps | `th` |
| supply current a slice | 379 µA | `th` |
| clk_buf delay, falling / rising output | 23.1 ps / 19.8 ps | `clk` |
| skew between out and outb | 2.9 ps | `clk` |
| output fall / rise time at the slice's load | 9.4 ps / 10.8 ps | `clk` |
| supply current a buffer at 2 GHz | 16.4 µA | `clk` |

## Flash: strongarm, sr_latch, ref_ladder

| Figure | Value | Bench |
|---|---|---|
| decision time, ck to output, ±2 mV, trim code 0 | 39.7 ps | `comparator` |
| ck to SR-latch output | 47.5 ps | `comparator` |
| kickback on a 15 fF held input | 4.5 mV (nearly all common mode) | `comparator` |
| trim step (mean of codes −8..+8); threshold at +8 / −8 | 3.9 mV; +39.5 / −22.7 mV | `comparator` |
| threshold at code 0 (no mismatch) | 0.02 mV | `comparator` |
| supply current, comparator and latch at 2 GHz | 8.8 µA | `comparator` |
| ladder centre tap t4 | 0.245 V | `ladder` |
| full scale t7 − t1 at span codes 0..3 | 96 / 144 / 192 / 240 mV | `ladder` |
| tap spread with zero = 1 | under 0.001 mV | `ladder` |
| ladder string current | 100 µA | `ladder` |

The comparator bench holds the input and reference common mode at 0.245 V, the ladder's t4.

## Supply current at tt (an estimate from the block benches, not a power bench)

CTLE 3.0 mA; four track-and-holds 1.51 mA; eight clock buffers 0.13 mA; 28 comparators with latches
0.25 mA; ladder 0.10 mA; bias generator 0.02 mA; termination divider 0.02 mA: about 5.0 mA from 0.7 V,
3.5 mW, or about 0.22 pJ/b at 16 Gb/s. This is a sum of the block benches' own supply figures, each at its
bench's load; the energy rows of the specification need the power bench, which is not built yet, and stay
on the pending list.

# Idryx architecture: levels, clocks and conventions

This page is the contract between the blocks of the lane. Each block's file header gives its own topology
and sizes; this page gives what they agree on. Figures marked "target" are design targets; the measured
figures are in `docs/datasheet.md`, each with the run that made it.

## Signal path and levels (typical corner, 0.7 V, 25 °C)

| Node | Common mode | Differential swing | Who sets it |
|---|---|---|---|
| bench TX | AC-coupled in the bench | 0.8 Vppd into a matched 100 Ω load (source EMF 1.6 Vppd, 50 Ω a leg, 150 fF a leg, 15 ps edges) | `benches/txgen.py` |
| pad (`padp`/`padn`) | `vcm` of `rx_term`, set by the CTLE's common-mode loop where its pair carries its designed current: 0.373 V at tt (0.351 V at ss, 0.384 V at ff; the ctle bench's `term_vcm_v`) | about 0.7 Vppd at low frequency after the long channel's DC loss | channel, `rx_pad`, `rx_term`, `ctle` |
| CTLE drains (inside `ctle`) | 0.597 V at tt (0.565 V at ss, 0.627 V at ff), from its loads and its loop | the stage's swing; the pair stays in saturation at the lane's peaks (the lane bench's `ctle_pair_headroom_mv`) | `ctle` |
| CTLE output | AC-coupled inside `ctle` (1 pF, 80 kHz) and biased at 0.7157·vdd (0.501 V at tt), a ratio of resistors | linear to about ±0.2 V differential | `ctle` |
| track-and-hold output (held node) | target 0.22 V (band 0.15 to 0.30 V); 0.232 V in the track-and-hold bench (`signoff sim signoff/idryx.toml th --corner tt`, schematic, with the junctions; 0.231 V before), 0.240 to 0.241 V in the lane under signal before the junctions were counted (the four slices over the second half of a lane run from a converged operating point, `signoff sim signoff/idryx.toml lane --corner tt`, schematic; the first cut's 0.245 to 0.248 V came from a run that had not converged) | follower gain 0.94 (tt) | `th_slice` |
| ladder centre tap `t4` | 0.245 V at tt (a ratio of vdd), equal to the held node's common mode in the lane | outer taps per span code, below | `ref_ladder` |

The channel is AC-coupled in the bench (10 nF a leg, bench parts, not IP), so the pad's common mode is the
termination's `vcm`. The track-and-hold's NMOS followers shift the CTLE's 0.5 V common mode down to about
0.25 V, which is why the StrongARM has a PMOS input pair and why the ladder is centred at 0.245 V. The
comparator weighs its signal pair's currents against its reference pair's, so the two pairs must sit at the
same common mode: a reference 26 mV below the signal scaled the thresholds up by about 1.3 at tt.

## Flash thresholds and the ladder span

Comparator k (k = −3..3) compares `inp − inn` with `t(4+k) − t(4−k)`. With a uniform ladder of tap step Δ
the seven differential thresholds are 2kΔ: 0, ±2Δ, ±4Δ, ±6Δ. For PAM4 levels ±a and ±3a at the flash the
span is chosen so that 6Δ = 3a: the comparators at 0 and ±4Δ = ±2a are the PAM4 data slicers and those at
±2Δ = ±a and ±6Δ = ±3a sit on the data levels and give the sign of the error for sign-sign LMS.

| `span1 span0` | outermost threshold `t7 − t1` (target, differential) |
|---|---|
| 0 0 | 96 mV |
| 0 1 | 144 mV |
| 1 0 | 192 mV |
| 1 1 | 240 mV |

`zero` = 1 collapses every tap to `t4` (the first cut's offset calibration, at a zero reference). The model
picks the span code from the simulated signal level at the corner in hand.

## Calibration pair

One `cal_ref` beside the ladder gives the lane's calibration pair `calp`/`caln`, shared by the four slices.
While `cal` = 1 each track-and-hold's followers take the pair in place of the CTLE's outputs (two equal TGs on
each follower gate: one from the CTLE, on while `cal` = 0, one from the pair, on while `cal` = 1), so the
followers, the sampling switch, the hold node's kickback and the comparator are inside the trim's loop. With
`ksel(k+3)` = 1 (one-hot) and the ladder's span bits, the pair sits at comparator k's ideal threshold at the
slice input, V(k, s) = 2·k·n(s)·U_L / G0 (U_L = vdd·80/7000, n = 2, 3, 4, 5 for span codes 0..3, G0 = 0.955
the followers' design gain): a ratio of the string's resistors, centred at 0.7157·vdd (0.501 V at tt), the
same ratio of vdd that biases the CTLE's AC-coupled outputs, so each comparator is trimmed at its own threshold with the ladder at the
span in use (`zero` = 0). In use every `ksel` is 0, and cal_ref then holds both halves of the pair at its centre. The design, its
measurements and what is still to be built: the design note "Calibration of each comparator at its own
reference". The first cut fed the n follower from `inp` while `cal` = 1 (a zero input), where no comparator of
the flash decides in use.

## Codes

Thermometer bit k of a slice (index k+3, 0..6) is the `q` of its comparator k's SR latch: 1 when
`inp − inn > t(4+k) − t(4−k)`. The 3-bit code is the count of ones after bubble correction (0..7); its
value in threshold units is `2·code − 7` (odd multiples of Δ). PAM4 symbols: level index 0..3 for levels
−3, −1, +1, +3; Gray map (MSB, LSB): 00 → 0, 01 → 1, 11 → 2, 10 → 3.

## Clocks (quarter rate)

- The bench gives four 2 GHz phases `ck0..ck3`, `ck(k)` delayed by k·125 ps, 0 to vdd, each through a
  source impedance with real edges.
- Each `adc_slice` k buffers two phases through its own `clk_buf`s: phase k for its track-and-hold (track
  while high, sample on the falling edge), and phase (k+3) mod 4 as the comparator strobe. That strobe rises
  125 ps (one UI) after slice k's sampling edge, inside the 250 ps hold, so the held value has settled
  before the comparators fire; it falls 125 ps into the next track, when the comparators reset and the
  SR latches keep the decision.
- A slice's decision is stable from about 40 ps after its strobe rises until its next strobe rises
  500 ps later; the lane bench reads the SR latches in that window and hands the bits of each capture
  cycle to the RTL's 4:1 capture (`idryx_capture`) in Icarus.

## StrongARM and SR latch

`strongarm` resets while `ck` = 0 with both outputs at vdd (active low). After `ck` rises, if
`inp − inn > refp − refn`, `outn` falls to 0 and `outp` stays at vdd; otherwise `outp` falls. The
`sr_latch` takes `s_n` = `outn` and `r_n` = `outp`, so `q` = 1 means "above the threshold". Trim is a 6-bit
two's-complement code on `trim5..trim0`; code 0 adds no offset.

## Netlist conventions

- One leaf block a file, `circuits/NAME.sp`, `.subckt NAME` with the ports of the specification's block list
  in order, extra ports after them with a reason in the header.
- Devices are ASAP7 BSIM-CMG instances whose names start with N (`nmos_rvt`, `nmos_lvt`, `nmos_slvt`,
  `pmos_*`), sized by `nfin` at `l=20n`.
- Every R is `{nominal*rscale}` and every C is `{nominal*cscale}`; every net of a block other than `vdd`
  and `vss` carries one `{cwire}` capacitor to `vss`.
- No B, E, F, G, H, S, W or A element and no V or I source inside the IP.
- Corner parameters `vdd rscale cscale cwire vtsigma noise_rms jitter_ui` come from the sign-off header.
- Every kit transistor of a leaf block carries its source and drain junctions, in one form (below).

## Junction areas

The specification asks that schematics be simulated with junction areas. BSIM-CMG takes them as instance
parameters, the whole device's source and drain junction area and perimeter: `asej`, `adej` (m²) and `psej`,
`pdej` (m), not scaled by `nfin` or `nf`, zero by default (so without them a device has no junction
capacitance). With `bulkmod = 1`, as in every ASAP7 card, each junction's capacitance is `cjs·asej +
cjsws·psej` (drain alike), bias-dependent; the cards set no junction parameter, so the model's defaults
hold: 0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias (built-in potential 1 V, grading 0.5 and
0.33), and no separate gate-edge term. The perimeter dominates.

One rule gives every device its figures from its fin count K, from the kit's design-rule manual (*ASAP7 PDK
Design Rule Manual*, PDK release 1p7):

| Figure | Value | Source (section, rule) |
|---|---|---|
| fin pitch, and the ACTIVE height a fin | 27 nm | 3.3 FIN Design Rules, FIN.S.1; 3.5 ACTIVE Design Rules, ACTIVE.W.1 and ACTIVE.W.2 (27 nm steps; ACTIVE.FIN.EX.1, 10 nm past a 7 nm fin each side) |
| gate (poly) pitch; gate length | 54 nm; 20 nm | 3.4 GATE Design Rules, GATE.S.1, GATE.W.1 |
| source or drain shared between two gates | 34 nm long (54 − 20) | 3.4, GATE.S.1 and GATE.W.1 |
| end source or drain | 25 nm long | 3.4, GATE.ACTIVE.EX.2 (ACTIVE at least 25 nm past the gate; with the next, dummy, gate one pitch on, GATE.ACTIVE.S.4's 9 nm leaves exactly 25 nm) |

Counting: every device instance is a single finger with an end diffusion on both sides, so its source and
its drain are each a rectangle K × 27 nm high and 25 nm long: area K × 675 nm², perimeter the whole
rectangle's, 2 × (K × 27 nm + 25 nm) (the gate edge included, as the cards give it no term of its own). No
diffusion is shared between fingers or units: shared, a device would get half of 34 nm and no perimeter along
the shared edges, so the rule is conservative in both area and perimeter (for the 600-fin pad clamps, one
finger each, most of all). On one 16-fin `nmos_slvt` (gate, source and bulk at 0 V; ac at 1 GHz, tt card)
the drain's capacitance is 0.180 fF without the junctions and 0.643 fF with them at 0 V on the drain
(0.599 fF at 0.35 V, 0.568 fF at 0.7 V); `tests/test_cells.py` holds that deck, at 0.35 V on the drain, to
the model's default junction on the rule's area and perimeter within 5 % (`.venv/bin/python -m pytest -q
tests/test_cells.py -k junctions_load_a_drain`, which checks the junction's share and prints no figure).

Form: the rule is written once, as two functions in `circuits/junctions.inc`, which every leaf block with a
transistor includes ahead of its subcircuit; every device line ends in

    asej={jn_area(K)} adej={jn_area(K)} psej={jn_perim(K)} pdej={jn_perim(K)}

with K its own `nfin`, so a change of the rule is one edit of that file. `signoff` reads each leaf cell with
its include expanded, so the bench decks, the lane deck and the offset and power benches' decks (which take
the cells from the sign-off netlist) all carry it. Identical unit devices on the same nets (the CTLE's and the
track-and-hold's units) keep identical lines apart from their names, so units that a deck merges into one
instance with the multiplier `m` keep their junctions per unit.

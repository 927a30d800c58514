# Idryx link model

Python (numpy, scipy) model of the lane, bit by bit, from the block simulations of one corner. The equations
are in each module's docstring; this page gathers them, says where each parameter comes from and what is
not modelled yet. Every figure from it is a model figure (not schematic, not transistors), and a symbol
error ratio from it is an estimate that assumes the noise and jitter it prints.

| Module | What it is |
|---|---|
| `measure.py` | thermometer to code with 3-input majority bubble correction; code value 2c - 7; PAM4 eye heights (eye j = min of level j+1 - max of level j); bit count at a fixed latency; ngspice `wrdata` reader |
| `equaliser.py` | the RTL's fixed-point equaliser: formats, five-tap FFE (one pre-, three post-cursors), one-tap look-ahead DFE, sign-sign LMS (its own docstring) |
| `timing.py` | the Mueller-Muller detector and loop in the RTL's integers (its own docstring) |
| `blocks.py` | readers of the block benches' files and figures; the one list of the block benches the model needs |
| `responses.py` | the signal path's responses (TX, channel, measured ac responses with their extensions), the pulse response by inverse FFT and its derivatives, cursors, a record's samples with noise and jitter; the first cut's eye, phase rule, span choice and flash (its own docstring) |
| `frontend.py` | the front end: pulse responses of both CTLE settings, the hold node's noise, periodic sample tables (through the held response where there is one), the 28 comparators; `fit_held`, the held response's fit to the afe_th bench; `LaneModel`, the lane of the co-simulation |
| `held.py` | the held response: each slice's held value at its strobe as a memoryless cubic of the linear model's value, with a delay, saturated beyond its turning points; its least-squares fit and the tests that choose its terms (its own docstring) |
| `offsets.py` | the comparators' drawn offsets, the trim curve from the comparator bench, the model's calibration, the comparator noise |
| `calibration.py` | the logic's offset calibration at each comparator's reference (rtl/idryx_offset_cal.sv) in Python, bit-exact with the RTL: its search, the nearer code, the ends, its words and the calibration step's time-out |
| `regmap.py` | the register map of the register block (rtl/idryx_regs.sv), its one source: addresses, names, access, fields with bit ranges and reset values, each field's port signal; `addr`, `field`, `word` and `decode` for its users; docs/logic.md's register table is generated from it (`make regmap`) |
| `ser.py` | the symbol error ratio estimate (statistical) and the bit-by-bit count beside it |
| `link.py` | the hold node's noise gain, eyes and eye centres over the periodic PRBS7, span, Mueller-Muller detector and lock, training, check, SER; `run_model` and the CLI; `evaluate`, the same figures at given settings |
| `prbs.py` | PRBS7 and the PAM4 Gray map (its own docstring) |
| `lanespec.py` | the lane's shared definitions: rates, clocks, words, the bench transmitter, PAM4 levels, every random draw's seed (the seeds study's list too), the phase code's step and range, the span codes and the trim range (the ranges from the register map's fields) |
| `cosim.py` | the closed-loop co-simulation: the RTL top in Icarus, driven by cocotb, around the model's lane (`LaneModel`) |
| `study.py` | the study's sweeps from the design point: comparator offset sigma (untrimmed, trimmed), the four slices' skew, gain and offset mismatch, 4-bit, 5-bit and ideal quantisers, the bathtub (`docs/study.md`) |
| `energy.py` | average power from a supply current over whole clock periods, energy a bit (the power bench's) |
| `cocotb_run.py` | builds one SystemVerilog top in Icarus and runs one cocotb test module on it (a dotted name from the repository root), the sources in rtl/files.f's order; the runner of the co-simulation (`cosim.py`) and of the logic bench's suites (`benches/logic/`) |

## Equations

Signal (`responses.py`, `frontend.py`):

- EMF to CTLE output: H_in = H_tx * S21 * H_afe; to the hold node: H_hold = H_in * H_th. S21 is the fit of
  one of the four bench channels (`lanespec.CHANNELS`: short, mid6, mid8, long; `channels/chan_<name>.json`).
  The CTLE setting is the channel's own in `run_model` unless its `setting` names one (long for the long
  channel, short for the short; mid6 and mid8 have none and need it named: `lanespec.own_setting`); in
  `LaneModel` it is the `long` control of each cycle.
- H_tx = sinc(f t_r) exp(-j pi f t_r) / (1 + j 2 pi f (R/2) C): 15 ps linear edges, 50 ohm and 150 fF a leg.
- Pulse of one symbol (1 V EMF, launched at t = 0): p(t) = IFFT{H(f) UI sinc(f UI) exp(-j pi f UI)},
  2^15 points at UI/64 (64 ns, the last 4 ns negative time). Measured responses: log-magnitude and phase
  interpolation; |H| held below the lowest point; above the last point (32 GHz) |H| falls as f^-2 and the
  phase follows the top octave's group delay.
- The TX sends its PRBS7 (127 symbols a period) forever, so a sample depends only on n mod 127:
  mu_m = sum_j a_{(m-j) mod 127} p(tau + j UI), slope_m and curv_m the same with p' and p''.
  A sample: r_n = mu + delta slope + delta^2/2 curv + w, delta ~ N(0, (jitter_ui UI)^2), w ~ N(0, sigma_hold^2),
  both independent from symbol to symbol. Levels a = (-3, -1, 1, 3) * 0.8/3 V of EMF (1.6 Vppd).

Held response (`held.py`, `frontend.py`). What the flash sees is each slice's held value at its strobe, which
the transistor front end makes at the full PAM4 swing: the outer levels a little compressed, the hold's own
gain, pedestal and feedthrough, and a large-signal pulse whose neighbouring cursors are not quite the
small-signal one's. The model takes it as a cubic of the linear model's value d after the instant, plus
cursor terms in the neighbouring symbols:

    y = f_s(x(tau + d)) + sum_j c_j s_(n-j),   f_s(x) = o_s + g1_s x + g2_s x^2 + g3_s x^3,   j = -1, 1, 2

(s_n = -3, -1, 1, 3 the symbols), fitted by least squares to the afe_th bench's held samples (`benches/afe_th.py`:
the bench TX at its full swing, the long channel, rx_afe and the four track-and-holds in transistors with the
flash's input stages as their load, nominal devices, 48 fitted symbols of PRBS7 sampled at the model's start
phase, each slice's held value at its strobe) against the linear model's values and the symbols of the same
record (zero before it). The odd terms g1, g3 always; the delay d, the cursor terms c_j (one set for the four
slices: the CTLE is theirs in common), the even terms o, g2 and one set of f a slice only where an F test (P
below 0.01) and a change of more than 0.5 mV in a held value say so (d against the model with the cursor
terms, so that a lag that they hold is not kept twice). Beyond its turning points the cubic is held at its
extreme (it saturates, never falls). In the tables of the long setting on the long channel (the case the
bench measures) mu' = f(mu) + sum_j c_j s_(m-j) over the periodic pattern, slope' = f'(mu) slope,
curv' = f'(mu) curv + f''(mu) slope^2, with the linear tables taken at tau + d (and the track-and-hold
input's, linear, at tau + d too, so that the input's eye is read where the held value's is); the pattern of a
table is then one of whole capture cycles (508 symbols, entry m sampled by slice m mod 4: `FrontEnd.pattern`).
The short setting and the other channels stay linear (not measured). The identity (g1 = 1, the rest 0) leaves
the model as it was (`tests/test_held.py`). The model bench (and the lane bench, with its offset figures)
prints the fit's coefficients a slice (`held_g1_slice<s>`, `held_g3_per_v2_slice<s>`, ...), the cursor terms
(`held_cursor_pre1_mv`, `held_cursor_post1_mv`, `held_cursor_post2_mv`, a unit of symbol), d (`held_delay_ps`),
its rms residual (`held_fit_rms_mv`; the linear model's, `held_linear_rms_mv`, and the odd fit's without d),
the tests' P values, the outer level spacing over the inner one (`held_outer_ratio`) and the smallest eyes of
the fitted samples slice by slice (the bench's held values, the linear model's and the fit's:
`held_eye_bench_mv`, `held_eye_linear_mv`, `held_eye_fit_mv`).

At 9b6a746 (`signoff sim signoff/idryx.toml model --corner tt|ss|ff`, schematic) the fit kept, at every corner,
the odd cubic and the cursor terms, one set for the four slices, no delay and no even terms: g1 1.012 / 1.009
/ 1.008 and g3 -1.14 / -1.36 / -0.88 /V^2 at tt / ss / ff (the outer spacing 0.91 / 0.89 / 0.95 of the inner),
the cursor terms (pre-cursor, first and second post-cursor) +0.38, +1.09, +0.15 / +0.50, +1.12, +0.56 /
+0.23, +0.46, 0.00 mV a unit of symbol, an rms residual of 0.91 / 0.93 / 0.48 mV against the linear model's
11.5 / 15.1 / 5.3 mV. Read on the transistor lane's own symbols at its settings (the sign-off run at b3f0080,
`signoff sim signoff/idryx.toml lane --corner C`, schematic, its held values at each strobe; an exploratory
reading of its run folders, not kept), the held response leaves 1.1 / 1.3 / 0.7 mV rms from the lane's held
values after a gain and offset a slice (the lane's mismatch), against the linear model's 4.4 / 5.3 / 2.1 mV;
the cubic with the delay, without the cursor terms, left 1.5 / 2.5 / 0.8 mV, and at ss the RTL's training
around it then locked two phase codes earlier (the design-failure note "Model: linear where the front end
compresses the outer levels and lags at the full swing").

The convention for the comparators' input: the slice's held value in held volts. The signal is the held
response's (fitted to the slices' own held values, so it carries the hold's gain over the track mode's
|H_th(0)|); the ladder's thresholds and the comparators' offsets are at the hold node already; a voltage
measured at the slice input (the lane bench's thresholds, the calibration pair) enters times the
track-and-hold's own gain to its held value: each slice's measured g_s where the lane bench's slice decks
measure it, |H_th(0)| by default (the model bench's calibration pair). Not the held response's g1: fitted over
the full swing it carries what compression there is. Where the model has no held response (the short setting,
the other channels, the committed block data) the signal is the linear one, |H_th(0)| from the slice input.

Noise at the hold node (`frontend.py`). A sampler aliases all the noise within its bandwidth, so the
whole band counts:

    sigma_hold^2 = (noise_rms^2 / 4 GHz) * integral_0^inf |2 H_afe(f) H_th(f)|^2 df

The convention, plainly: the specification's 2 mV rms input noise is taken as white noise **at the pad**,
band-limited to 0..4 GHz, so its one-sided density is (2 mV)^2 / 4 GHz; it reaches the hold node through
2 H_afe H_th (H_afe is measured from a 50 ohm a leg EMF, which a matched pad halves) and is integrated over
the whole band: the measured data (10 MHz to 32 GHz, flat below) and the model's high-band extension to
32 THz (0.5 % of the power at tt, long setting; 1.2 % in the short). At tt this gives 5.27 mV rms at the
hold node in the long setting (3.42 mV in the short) against the first cut's 2.40 mV (1.43 mV) from
0..4 GHz alone: only 21 % of the long setting's noise power lies below 4 GHz (18 % in the short; the CTLE's
long setting peaks at 6.1 GHz, the track-and-hold's bandwidth is 13.5 GHz; `tests/cases/blocks_tt/`). One could argue for noise white to the front end's own bandwidth instead (the same density
to infinity): that is this integral too, so the convention is the density, stated above.

Comparators (`frontend.py`, `offsets.py`): comparator c = 7 s + i (slice s, comparator i, k = i - 3)
decides 1 when r + n_c > T_k + off_c + shift(trim_c), with

- T_k = t(4+k) - t(4-k) the ladder's measured threshold at the span code; every T_k = 0 with `zero` = 1;
- off_c the input-referred offset, **drawn in the model bench** (the lane bench measures the transistor lane's and passes them in); 28 values from
  `numpy.random.default_rng(lanespec.RNG_CMP_OFFSETS)` (seed 3) with sigma 33 mV
  (`lanespec.CMP_OFFSET_SIGMA_V`), a constant of the model: the first-cut StrongARM's estimate (pmos_rvt
  inputs) from the specification's 15 mV a device, the sum of squares of each device's sensitivity (the
  design-failure note "flash: first StrongARM sizing with slvt input devices"), not measured. It is not the
  transistor comparator's figure: with its pmos_slvt inputs the offset bench of the sign-off run of c4db92e
  measured 39.9 mV sigma at zero reference at tt (42.5 at ss, 40.1 at ff; schematic, seed 7001, before the
  junctions were counted; the StrongARM header, "Range");
- shift(code) = thr(code) - thr(0), the comparator bench's thresholds at codes -32, -24, -16, -8, -4, -2,
  -1, 0, 1, 2, 4, 8, 16, 24, 31 (`cmp_thr_code_L_mv`), linear in the code between them (monotonic;
  a curve that does not rise strictly raises);
- n_c ~ N(0, 1.8 mV^2), an estimate of the comparator's input noise (`lanespec.CMP_NOISE_RMS_V`; not
  simulated): the four 4-fin input devices' thermal noise over a 25 ps integration phase,
  sigma^2 = 4 (4 k T gamma / g_m) / (2 T_int), g_m = 0.4 mS, gamma = 1;
- `cal` = 1 shorts the slice inputs: r = 0 and only n_c remains.

Symbol n is sampled by slice n mod 4. Bubble correction and the code as in `measure.py`; then the
equaliser (`equaliser.py`).

Mueller-Muller timing (`link.mm_lock`, with `timing.py`'s detector and loop, K = 8): word by word, each
word sampled at the phase code in force, the DFE decisions and error signs of word w
(`equaliser.dfe_decide`) computed once word w+1's first code exists (the FFE's pre-cursor), so M_w moves
the phase from word w+2 on. The detector is the sign-sign type A, m_n = e_n s_(n-1) - e_(n-1) s_n with
e_n = sign(z_n - G s_n): at the reset taps, where the lock runs, it is the first cut's detector on y
divided by 64 (`timing.py`'s docstring), and the loop settles where the equalised pulse's first pre- and
post-cursors are equal. It is decision-directed, so it locks only from a start inside the open eye (the
pulse peak is inside at tt). Where that is depends on the pulse (`link.mm_detector_scan`,
`link.mm_stable_zero`: the detector's mean a symbol at each phase code with the taps and d1 in hand,
E[e_n] = P(z_n > G s_n) - P(z_n < G s_n) from y's PMF, each sample Gaussian about
mu + sigma_j^2 curv / 2 with spread sqrt(sigma_hold^2 + sigma_c^2 + sigma_j^2 slope^2) through the sorted
thresholds and the five codes' PMFs convolved through the FFE, decisions right; and the code where a loop
from phase_code 0 comes to rest, reported as `mm_detector_zero_code`). In the long setting the first post-cursor changes sign inside the eye and the
rest point is within 4 ps of the hold node's eye centre. In the short setting the pulse has no first
pre-cursor and a small positive post-cursor (1.5 to 2.9 mV a level against 74 mV) across the whole open
eye, so the detector reads "early" all across it and rests only at the late edge, where the next symbol's
rise makes h(-1) = h(+1): about +20 codes (+39 ps) at tt, for the model's own loop and the RTL's alike
(design-failure note "Logic: the Mueller-Muller loop locks at an edge of the short setting's eye").
At ss the short setting's residual post-cursor is slightly negative instead, and the rest point is the
early edge (the RTL's loop: -10 codes, 43 ps before the centre).

SER estimate (`ser.py`), over the 508 pairs (PRBS7 position, slice), each symbol with its full ISI
context: each sample the lane's own, x = mu + delta slope + delta^2/2 curv + w, with the hold noise w
Gaussian and the jitter delta integrated exactly through both terms (`ser.code_pmf_jitter`: given
delta = u sigma_j the sample is Gaussian about mu + a u + b u^2; a uniform grid in u over +-9 fine enough
that this mean moves by a quarter of the sample's own noise a step, or the quadratic's roots with no noise;
the closed form, variance sigma_hold^2 + sigma_j^2 slope^2, where curv = 0). The first estimate took the
jitter through the slope alone (curvature only in the mean) and was about 1000 times optimistic late in the
short setting's eye, where the curvature term bends one tail (design-failure note "Model: SER estimate with
linearised jitter"). The 3-bit quantisation exact (the 128 thermometer patterns of the seven comparators, each with its
threshold, offset and trim residue and its own noise, through the bubble correction, integrated over the
sample's Gaussian); the FFE exact on the codes' PMFs (the five codes independent: their scaled PMFs
convolved); the DFE with the correct previous decision. Error propagation is left out of `ser` and bounded
by `ser_bound` = ser / (1 - q), q the largest probability of an error after a previous decision one level off.
Beside it a bit-by-bit count of 10^6 symbols (`lanespec.PRBS_SEED_COUNT`, `RNG_COUNT`) through the same
model with the DFE's own decisions.

## Where each parameter comes from

| Parameter | Source |
|---|---|
| H_afe (long, short) | `afe_ac_long.txt`, `afe_ac_short.txt` from the CTLE bench, EMF with 50 ohm a leg to the CTLE output |
| H_th | `th_ac.txt` from the track-and-hold bench, track mode |
| held response (long setting, long channel) | `afe_th_held.txt` and `afe_th_phase_ps` from the afe_th bench (`benches/afe_th.py`), fitted by `frontend.fit_held`; without the file (the committed `tests/cases/blocks_tt/`) the model is linear |
| S21 | `channels.rlgc.ladder_s21` on the channel's fit (`load_fit(name)["fit"]`), zero above 100 GHz |
| thresholds | the ladder bench's taps `span{0..3}_t{1..7}_v` |
| trim curve | the comparator bench's `cmp_thr_code_L_mv` at 15 of its 64 codes (all 64 searched side by side, bisection of 10 steps over ±200 mV, a 0.39 mV final interval) |
| cmp_decision_ps, cmp_q_ps | the comparator bench; checked to come within the strobe's 250 ps high phase |
| offsets | model bench: drawn (seed `RNG_CMP_OFFSETS`, 33 mV sigma: `CMP_OFFSET_SIGMA_V`, the first cut's estimate, not measured); lane bench: measured in transistors at each comparator's own reference (benches/slices.py), with a trim scale a comparator and each slice's gain |
| comparator noise | 1.8 mV rms, an estimate (above) |
| TX | the architecture's bench TX: 1.6 Vppd EMF, 50 ohm and 150 fF a leg, 15 ps edges |
| noise_rms, jitter_ui | the corner's parameters (`$SIGNOFF_NOISE_RMS`, `$SIGNOFF_JITTER_UI`); the specification's 2 mV and 0.02 UI |
| seeds | all in `lanespec.py` (PRBS7 seeds and numpy seeds, each named) |

## Choices at a corner (`run_model`)

- Trims: the model's calibration, the code nearest to cancelling each offset through the trim curve (the
  logic's offset calibration replaces it in co-simulation).
- Start phase: the peak of the hold node's pulse response (phase_code 0, `start_phase_s`).
- Span: the code whose outermost threshold is nearest to the outer PAM4 level at the flash, at the phase in hand:
  the held level (an isolated outer symbol's linear value through the held response, the four slices' mean
  half swing), where the model has a held response.
- Phase: the Mueller-Muller lock with the reset taps (main 64, others 0), as the logic's phase step runs it,
  2000 words from phase_code 0; the locked code is the mean of the second half. The span at the lock, and
  the lock again (at most three passes) until the span at the lock is the one it ran with. The lock reads
  no trained taps: when it ran with taps trained at the previous pass's phase, each retraining at a later
  phase learned a larger pre-cursor tap that moved the next lock later still, and on a synthetic 3 GHz
  pole (tests/test_link.py) the passes went to codes 6, 8 and then, with a pre-cursor tap of -11, ran to
  28, where the eye is shut (with the delayed LMS; the first cut's update got there two passes later).
- Taps: `equaliser.train` on 20 000 PRBS7 symbols (seed 0x15) from main = 64, others 0, once, at the lock
  with the phase held (the logic's adapt step), with noise, jitter, offsets, trims and comparator noise.
- Check: 100 000 fresh symbols (seed 0x2A) through the frozen taps: `model_bit_errors`.
- Reported beside the lock: the eye centre (phase of the largest noise-free smallest-eye) at the hold node
  and at the track-and-hold input, and the eyes at each; the first cut's phase rule for comparison; the
  Mueller-Muller detector's scan and its rest point from phase_code 0 at the final taps
  (`mm_detector_scan_codes`, `mm_detector_scan_mean`, `mm_detector_zero_code`; from the lock,
  `mm_detector_rest_from_phase_code`). Where the mean stays near zero across the eye (a plateau: the short
  setting with taps that cancel its small post-cursor) the two differ and the lock is ill-defined.
- `eye_th_in_mv` and `eye_flash_mv` are noise-free, steady state over the PRBS7, at the locked phase.

## Figures at given settings (`evaluate`)

`link.evaluate(inputs, figures, channel, corner_params, settings, offsets_v, n_count=N_COUNT, setting=None)`
judges settings found elsewhere, such as those the logic ends its training with in co-simulation
(`settings` = span, `ffe` (five taps), `d1`, `phase_code`, `trims` (28 codes); `link.cosim_settings` reads
them from `model.cosim`'s result), against the offsets the logic calibrated against (zeros for the
transistor lane, whose comparators have no mismatch yet). It builds `frontend.LaneModel` on the same front
end and takes from it the start phase (phase_code 0 is the hold node's pulse peak in the channel's own CTLE
setting, whichever `setting` is evaluated; on mid6 and mid8, in `setting`), the hold node's noise of the
setting, the comparator noise and the 28 thresholds; the eyes, the eye centres, the SER estimate and the count come from `link.figures_at`,
the code that `run_model` uses too. It returns `ser`, `ser_bound`, `ser_method`, `ser_count`,
`count_symbol_errors`, `count_symbols`, `phase_s`, `eye_th_in_mv`, `eye_flash_mv` (noise-free at that
phase), `eye_centre_phase_s`, `eye_th_in_mv_at_centre`, `noise_at_hold_v`, `noise_rms_v`, `jitter_ui`,
`trim_residue_worst_mv` (the worst of the 28 offsets plus their trim shifts) and `mm_detector_zero_code`
(where the sign-sign type-A detector comes to rest from phase_code 0 at those taps; compare with the settings'
`phase_code`), among others. Out-of-range
settings (a tap beyond ±127, a trim count other than 28, a span beyond 0..3, a phase code beyond
-128..127, a non-integer) raise. At `run_model`'s own settings it gives `run_model`'s figures to the
last digit (`tests/test_link.py`, on `tests/cases/blocks_tt/`).

## Results at tt (model)

The model point of the sign-off run at tt (`signoff run signoff/idryx.toml`, its folder's spec/model/tt;
`make docs` writes this table from it):

<!-- generated model table: begin -->
Generated by `docs/make_tables.py` from the sign-off run `signoff run signoff/idryx.toml --release` (with the release bars, as its report.json records; verdict PASS) at commit 656c3ac, the tree with no uncommitted changes: its model point at tt (spec/model/tt: the model bench, the blocks simulated in schematic transistors at tt with nominal devices, drawn comparator offsets, the RTL trained around the model on each channel), 2 mV rms of noise and 0.02 UI rms of jitter; do not edit by hand.

| | long channel, long setting | short channel, short setting |
|---|---|---|
| noise at the hold node (whole band) | 5.41 mV | 3.90 mV |
| training (the RTL around the model): symbols from reset to error-free | 59872 | 73712 |
| phase code at the end of the RTL's training (its Mueller-Muller lock); sampling instant after a symbol's launch | -4; 3537.1 ps | 12; 1464.8 ps |
| the detector's rest point from the phase in hand, at the final taps | -10.8 | -8.6 |
| that instant against the eye centre: hold node; track-and-hold input | +11.7 ps; +31.2 ps | -17.6 ps; -2.0 ps |
| smallest eye at that instant: flash; track-and-hold input | 78.4 mV; 79.2 mV | 107.9 mV; 113.5 mV |
| smallest eye at the centres: flash; track-and-hold input | 87.3 mV; 92.2 mV | 116.3 mV; 121.8 mV |
| span code, FFE, DFE | 3, [0, 64, 0, 0, 0], 0 | 2, [0, 64, 0, 0, 0], 0 |
| trim residue (28 drawn offsets, the RTL's trims) | at most 2.40 mV | at most 2.67 mV |
| the RTL's PRBS7 check after training | 0 bit errors in 2400 bits | 0 bit errors in 2400 bits |
| ser estimate (bound with error propagation) | 3e-12 (3e-12) | 7.8e-22 (7.8e-22) |
| bit-by-bit count at the same settings | 0 symbol errors in 999936 | 0 symbol errors in 999936 |
| seconds of the evaluation at those settings: whole; SER estimate; count (in the run, beside its other points) | 4.9 s; 0.7 s; 1.0 s | 4.5 s; 0.6 s; 1.2 s |
<!-- generated model table: end -->

An earlier run, `.venv/bin/python -m model.link --inputs tests/cases/blocks_tt --figures
tests/cases/blocks_tt/figures.json --channel long --out OUT.json --noise-rms 0.002 --jitter-ui 0.02` (and
`--channel short`), on the block data of `tests/cases/blocks_tt/` (schematic block benches at tt, from before
the junctions were counted), with the model's own training (not the RTL's), 2 mV rms noise and 0.02 UI rms
jitter:

| | long channel, long setting | short channel, short setting |
|---|---|---|
| noise at the hold node (whole band; 0..4 GHz only) | 5.27 mV (2.40 mV) | 3.42 mV (1.43 mV) |
| Mueller-Muller lock (phase_code) | -13: 25.4 ps before the pulse peak | +19: 37.1 ps after it |
| the detector's rest point from phase_code 0 at the final taps | -13.2 | +19.8 |
| lock against the eye centre: hold node; track-and-hold input | -3.9 ps; +13.7 ps | +37.1 ps; +60.5 ps |
| smallest eye at the lock: flash; track-and-hold input | 113.9 mV; 108.0 mV | 106.4 mV; 55.2 mV |
| smallest eye at the centres: flash; track-and-hold input | 115.3 mV; 121.6 mV | 120.9 mV; 132.2 mV |
| first cut's phase rule against the lock | 15.6 ps after it | 33.2 ps before it |
| span code, FFE, DFE | 3, [0, 77, 0, 1, 0], 0 | 3, [0, 77, -1, 0, 0], 1 |
| trim residue (28 drawn offsets) | at most 2.38 mV | the same |
| check, 100 000 symbols | 0 bit errors in 199 872 bits | 0 in 199 872 |
| ser estimate (bound with error propagation) | 2.5e-9 (2.5e-9) | 1.9e-7 (1.9e-7) |
| bit-by-bit count, 999 936 symbols | 0 symbol errors | 1 symbol error |
| time: whole run; SER estimate; count (one core, a shared machine) | 7.6 s; 0.9 s; 1.6 s | 7.4 s; 1.1 s; 1.9 s |

In that run the short channel's lock lay at the late edge of its eye (the detector, above); its eye there was still
106 mV at the flash, but the estimate is 1.9e-7 there against 5e-37 at phase_code 0 and 4e-17 at +16
(`link.evaluate` at the same span, taps and trims).

That table's rest points are the first cut's detector on y. The same two commands on the committed
`tests/cases/blocks_tt/` before the detector moved to the error signs (commit 8c8f04d) and after (93d5f00):
the locks, taps, checks and SER figures are the same (long: phase_code -14, FFE [0, 78, 0, 1, 0], d1 0,
estimate 1.18e-7; short: phase_code +20, span 2, FFE [-2, 55, -2, -2, 0], d1 2, estimate 3.17e-5, 22
symbol errors in 999 936), since the lock runs with the reset taps; the detector's rest point at the
trained taps is -13.3 on the long channel before and after, and on the short channel +19.7 before and -10.2
after. There the trained taps leave a plateau: the y-based mean stays between +10 and +17 (Delta/64 a
symbol) from phase code -8 to +16, and the sign-sign mean between -0.07 and -0.17 (its units) over the
same codes, so the two forms rest at opposite edges of the eye; the lock is ill-defined there in either
form, and no loop runs at trained taps in the logic (`docs/equaliser.md`, section "Mueller-Muller timing").

The count of 10^6 symbols resolves ratios down to about 1e-6 only: below that the estimate stands alone.
Where both resolve, they agree (same command from Python, `run_model` with a larger `noise_rms`, tt block
data, 0.02 UI; the phase, span and taps found anew at each noise; the command above with `--noise-rms
0.005` or `--noise-rms 0.007` makes the same call):

| channel | noise_rms at the pad | at the hold node | ser estimate (bound) | count in 999 936 symbols |
|---|---|---|---|---|
| long | 5 mV | 13.2 mV | 1.39e-5 (1.39e-5) | 15 (1.5e-5) |
| long | 7 mV | 18.5 mV | 6.12e-4 (6.17e-4) | 616 (6.16e-4) |
| short | 5 mV | 8.6 mV | 7.2e-7 (7.2e-7) | 1 (1.0e-6) |
| short | 7 mV | 12.0 mV | 5.77e-5 (5.78e-5) | 46 (4.6e-5) |

At the settings that the RTL's training ends with on the short channel (the model bench at tt: span 2,
FFE -1, 54, 0, 0, 0, d1 0, phase_code +22, its trims, `link.evaluate`), 2 mV and 0.02 UI: estimate
8.45e-6, count 17 in 999 936 (six other count seeds: 7 to 13); at phase codes +23, +24, +25 the
estimate and the count agree within 4 % (1.58e-4 and 152, 1.53e-3 and 1495, 8.85e-3 and 8932). There the
jitter's curvature term sets the tail: the first, linearised estimate gave 1.8e-8 at +22.

## Not modelled yet

Reflections between the channel and the pad (the channel is taken as matched at both ends); the AC coupling
capacitors; the front end's large-signal memory beyond the held response's cubic, delay and three cursor
terms (the fit's rms residual is what is left), and the held response of the short setting and of the other
channels (they stay linear) and of devices with mismatch (the bench's are nominal); the held response's slope
applied to the noise (the linear model's noise is added after it); the track-and-hold's aperture averaging,
droop and its own noise beyond what the held response holds; the
comparators' kickback and metastability, the change of an offset with the reference level, and, in the
model bench, measured (rather than drawn) offsets (the lane bench measures the transistor lane's and gives
them to the model); the interleaving mismatch of the four slices (gain, offset, timing) in
`run_model` and `evaluate` (`study.py` sweeps it); a
correlated (rather than independent) jitter and the loop's jitter tracking; the DFE's error propagation in
the estimate (bounded, above); the training sequencer's time-outs; the estimate's confidence bound
(its noise tails are Gaussian by assumption, and its jitter follows the lane's second-order expansion of
the pulse in delta: on the short channel at phase_code +22 it is within 1.6 mV of the pulse itself at
+10 ps, 4 jitter sigmas late, the side that errs, and within 4.6 mV at -10 ps).

## Use

    python -m model.link --inputs DIR --figures FIGURES.json --channel long --out OUT.json \
        [--noise-rms 0.002 --jitter-ui 0.02]

`DIR` holds the three ac files; `FIGURES.json` the block figures (the ladder's, the track-and-hold's, the
clock buffer's and the comparator's); without the options the corner's `$SIGNOFF_NOISE_RMS` and
`$SIGNOFF_JITTER_UI` are read. `run_model(inputs, figures, channel, corner_params)` does the same from
Python and returns the keys the lane bench reads (`span_code`, `ffe`, `d1`, `phase_s`, `eye_th_in_mv`,
`eye_flash_mv`, `model_bit_errors`, `model_bits_checked`), the SER figures (`ser`, `ser_long` or
`ser_short`, `ser_bound`, `ser_count`) and what the co-simulation needs (`start_phase_s`, `mm_phase_code`,
`offsets_v`, `trims`, `trim_curve_v`, `cmp_noise_v`).

In co-simulation `frontend.LaneModel(blk, figures, channel, corner_params, offsets_v, trim_curve, seed)`
gives the 28 latch bits of one capture cycle a call (`cycle(long, span, zero, cal, trims, phase_code)`),
sampling at `start_phase_s + phase_code * UI/64`; `start_phase_s` is the hold node's pulse peak of the
channel's own CTLE setting (on mid6 and mid8, of the setting given as `setting`, which they need). About 75
to 100 us a cycle (25 000 cycles in 2.4 s at tt).

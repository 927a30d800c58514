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
| `frontend.py` | the front end: pulse responses of both CTLE settings, the hold node's noise, periodic sample tables, the 28 comparators; `LaneModel`, the lane of the co-simulation |
| `offsets.py` | the comparators' drawn offsets, the trim curve from the comparator bench, the model's calibration, the comparator noise |
| `ser.py` | the symbol error ratio estimate (statistical) and the bit-by-bit count beside it |
| `link.py` | responses, pulse response by inverse FFT, eyes, span, Mueller-Muller lock, training, check, SER; `run_model` and the CLI; `evaluate`, the same figures at given settings |
| `prbs.py` | PRBS7 and the PAM4 Gray map (its own docstring) |

## Equations

Signal (`link.py`, `frontend.py`):

- EMF to CTLE output: H_in = H_tx * S21 * H_afe; to the hold node: H_hold = H_in * H_th. The CTLE
  setting is the channel's own in `run_model` (long for the long channel, short for the short); in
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

Noise at the hold node (`frontend.py`). A sampler aliases all the noise within its bandwidth, so the
whole band counts:

    sigma_hold^2 = (noise_rms^2 / 4 GHz) * integral_0^inf |2 H_afe(f) H_th(f)|^2 df

The convention, plainly: the specification's 2 mV rms input noise is taken as white noise **at the pad**,
band-limited to 0..4 GHz, so its one-sided density is (2 mV)^2 / 4 GHz; it reaches the hold node through
2 H_afe H_th (H_afe is measured from a 50 ohm a leg EMF, which a matched pad halves) and is integrated over
the whole band: the measured data (10 MHz to 32 GHz, flat below) and the model's high-band extension to
32 THz (2.6 % of the power at tt, long setting). At tt this gives 7.56 mV rms at the hold node in the long
setting (5.19 mV in the short) against the first cut's 2.28 mV (1.34 mV) from 0..4 GHz alone: only 9 % of
the long setting's noise power lies below 4 GHz (the CTLE peaks at 18 GHz, the track-and-hold's bandwidth
is 13.5 GHz). One could argue for noise white to the front end's own bandwidth instead (the same density
to infinity): that is this integral too, so the convention is the density, stated above.

Comparators (`frontend.py`, `offsets.py`): comparator c = 7 s + i (slice s, comparator i, k = i - 3)
decides 1 when r + n_c > T_k + off_c + shift(trim_c), with

- T_k = t(4+k) - t(4-k) the ladder's measured threshold at the span code; every T_k = 0 with `zero` = 1;
- off_c the input-referred offset, **drawn, not measured: the mismatch bench comes later**; 28 values from
  `numpy.random.default_rng(lanespec.RNG_CMP_OFFSETS)` (seed 3) with sigma 33 mV, the StrongARM header's
  estimate from the specification's 15 mV a device (`lanespec.CMP_OFFSET_SIGMA_V`);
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
word sampled at the phase code in force, y and the DFE decisions of word w computed once word w+1's first
code exists (the FFE's pre-cursor), so M_w moves the phase from word w+2 on. E[M] = 5 (g(+1) - g(-1)) x 16:
the loop settles where the equalised pulse's first pre- and post-cursors are equal. It is
decision-directed, so it locks only from a start inside the open eye (the pulse peak is inside at tt).

SER estimate (`ser.py`), over the 508 pairs (PRBS7 position, slice), each symbol with its full ISI
context: each sample Gaussian with mean mu + sigma_j^2/2 curv and variance sigma_hold^2 + sigma_j^2 slope^2;
the 3-bit quantisation exact (the 128 thermometer patterns of the seven comparators, each with its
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
| S21 | `channels.rlgc.ladder_s21` on the channel's fit (`load_fit(name)["fit"]`), zero above 100 GHz |
| thresholds | the ladder bench's taps `span{0..3}_t{1..7}_v` |
| trim curve | the comparator bench's `cmp_thr_code_L_mv` (15 codes, bisection of 14 steps, 37 uV) |
| cmp_decision_ps, cmp_q_ps | the comparator bench; checked to come within the strobe's 250 ps high phase |
| offsets | drawn (seed `RNG_CMP_OFFSETS`, 33 mV sigma, the StrongARM header's estimate): not measured |
| comparator noise | 1.8 mV rms, an estimate (above) |
| TX | the architecture's bench TX: 1.6 Vppd EMF, 50 ohm and 150 fF a leg, 15 ps edges |
| noise_rms, jitter_ui | the corner's parameters (`$SIGNOFF_NOISE_RMS`, `$SIGNOFF_JITTER_UI`); the specification's 2 mV and 0.02 UI |
| seeds | all in `lanespec.py` (PRBS7 seeds and numpy seeds, each named) |

## Choices at a corner (`run_model`)

- Trims: the model's calibration, the code nearest to cancelling each offset through the trim curve (the
  logic's offset calibration replaces it in co-simulation).
- Start phase: the peak of the hold node's pulse response (phase_code 0, `start_phase_s`).
- Span: the code whose outermost threshold is nearest to the outer PAM4 level at the flash, at the phase in hand.
- Taps: `equaliser.train` on 20 000 PRBS7 symbols (seed 0x15) from main = 64, others 0, at the phase in
  hand, with noise, jitter, offsets, trims and comparator noise.
- Phase: the Mueller-Muller lock with those taps frozen, 2000 words from phase_code 0; the locked code is
  the mean of the second half. Training and lock alternate (at most three passes) until the code moves by
  at most one and the span stays. In the logic both run together; here they alternate.
- Check: 100 000 fresh symbols (seed 0x2A) through the frozen taps: `model_bit_errors`.
- Reported beside the lock: the eye centre (phase of the largest noise-free smallest-eye) at the hold node
  and at the track-and-hold input, and the eyes at each; the first cut's phase rule for comparison.
- `eye_th_in_mv` and `eye_flash_mv` are noise-free, steady state over the PRBS7, at the locked phase.

## Figures at given settings (`evaluate`)

`link.evaluate(inputs, figures, channel, corner_params, settings, offsets_v, n_count=N_COUNT, setting=None)`
judges settings found elsewhere, such as those the logic ends its training with in co-simulation
(`settings` = span, `ffe` (five taps), `d1`, `phase_code`, `trims` (28 codes); `link.cosim_settings` reads
them from `model.cosim`'s result), against the offsets the logic calibrated against (zeros for the
transistor lane, whose comparators have no mismatch yet). It builds `frontend.LaneModel` on the same front
end and takes from it the start phase (phase_code 0 is the hold node's pulse peak in the channel's own CTLE
setting, whichever `setting` is evaluated), the hold node's noise of the setting, the comparator noise and
the 28 thresholds; the eyes, the eye centres, the SER estimate and the count come from `link.figures_at`,
the code that `run_model` uses too. It returns `ser`, `ser_bound`, `ser_method`, `ser_count`,
`count_symbol_errors`, `count_symbols`, `phase_s`, `eye_th_in_mv`, `eye_flash_mv` (noise-free at that
phase), `eye_centre_phase_s`, `eye_th_in_mv_at_centre`, `noise_at_hold_v`, `noise_rms_v`, `jitter_ui` and
`trim_residue_worst_mv` (the worst of the 28 offsets plus their trim shifts), among others. Out-of-range
settings (a tap beyond ±127, a trim count other than 28, a span beyond 0..3, a phase code beyond
-128..127, a non-integer) raise. At `run_model`'s own settings it gives `run_model`'s figures to the
last digit (`tests/test_link.py`, on `tests/cases/blocks_tt/`).

## Results at tt (model)

`.venv/bin/python -m model.link --inputs tests/cases/blocks_tt --figures tests/cases/blocks_tt/figures.json
--channel long --out OUT.json --noise-rms 0.002 --jitter-ui 0.02` (and `--channel short`), block data of
`tests/cases/blocks_tt/` (schematic block benches at tt), 2 mV rms noise and 0.02 UI rms jitter:

| | long channel, long setting | short channel, short setting |
|---|---|---|
| noise at the hold node (whole band; 0..4 GHz only) | 7.56 mV (2.28 mV) | 5.19 mV (1.34 mV) |
| Mueller-Muller lock (phase_code) | -16: 31.3 ps before the pulse peak | -4: 7.8 ps before it |
| lock against the eye centre: hold node; track-and-hold input | +0.0 ps; +17.6 ps | -21.5 ps; -7.8 ps |
| smallest eye at the lock: flash; track-and-hold input | 104.5 mV; 90.1 mV | 108.3 mV; 115.5 mV |
| smallest eye at the centres: flash; track-and-hold input | 104.5 mV; 110.3 mV | 113.7 mV; 121.2 mV |
| first cut's phase rule and its flash eye | 25.4 ps after the lock, 84.8 mV | 25.4 ps after the lock, 111.7 mV |
| span code, FFE, DFE | 2, [0, 55, 0, 1, 0], 0 | 2, [0, 55, 0, -1, -1], 0 |
| trim residue (28 drawn offsets) | at most 2.38 mV | the same |
| check, 100 000 symbols | 0 bit errors in 199 872 bits | 0 in 199 872 |
| ser estimate (bound with error propagation) | 9.5e-10 (9.5e-10) | 7.3e-17 (7.3e-17) |
| bit-by-bit count, 999 936 symbols | 0 symbol errors | 0 symbol errors |
| time: whole run; SER estimate; count (one core, two runs on a shared machine) | 6.8 to 12.0 s; 1.5 to 4.8 s; 1.3 to 2.2 s | 8.2 to 9.7 s; 1.6 to 2.1 s; 1.6 to 2.0 s |

The count of 10^6 symbols resolves ratios down to about 1e-6 only: below that the estimate stands alone.
Where both resolve, they agree (same command from Python, `run_model` with a larger `noise_rms`, tt block
data, 0.02 UI; the phase, span and taps found anew at each noise):

| channel | noise_rms at the pad | at the hold node | ser estimate (bound) | count in 999 936 symbols |
|---|---|---|---|---|
| long | 5 mV | 18.9 mV | 1.125e-3 (1.135e-3) | 1146 (1.146e-3) |
| long | 7 mV | 26.5 mV | 1.285e-2 (1.342e-2) | 12 973 (1.297e-2) |
| short | 5 mV | 13.0 mV | 1.74e-5 (1.74e-5) | 20 (2.0e-5) |
| short | 7 mV | 18.2 mV | 8.43e-4 (8.51e-4) | 829 (8.29e-4) |

## Not modelled yet

Reflections between the channel and the pad (the channel is taken as matched at both ends); the AC coupling
capacitors; the track-and-hold's aperture averaging, droop, hold-mode feedthrough and its own noise; the
comparators' kickback and metastability, the change of an offset with the reference level, and measured
(rather than drawn) offsets; the interleaving mismatch of the four slices (gain, offset, timing); a
correlated (rather than independent) jitter and the loop's jitter tracking; the DFE's error propagation in
the estimate (bounded, above); the training sequencer's time-outs; the estimate's confidence bound
(its tails are Gaussian by assumption).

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
channel's own CTLE setting. About 75 to 100 us a cycle (25 000 cycles in 2.4 s at tt).

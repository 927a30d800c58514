# Idryx link model (first cut)

Python (numpy) model of the lane, bit by bit, from the block simulations of one corner. The equations are in
each module's docstring; this page says where each parameter comes from and what is not modelled yet.

| Module | What it is |
|---|---|
| `measure.py` | thermometer to code with 3-input majority bubble correction; code value 2c - 7; PAM4 eye heights (eye j = min of level j+1 - max of level j); lag search and Gray bit count; ngspice `wrdata` reader |
| `equaliser.py` | the RTL's fixed-point equaliser: formats, five-tap FFE (one pre-, three post-cursors), one-tap look-ahead DFE, sign-sign LMS with a leak |
| `blocks.py` | readers of the block benches' files and figures |
| `link.py` | responses, pulse response by inverse FFT, sampling with noise and jitter, flash, training, check; `run_model` and the CLI |
| `prbs.py` | PRBS7 and the PAM4 Gray map (its own docstring) |

## Equations (link.py)

- EMF to CTLE output: H_in = H_tx * S21 * H_afe; to the hold node: H_hold = H_in * H_th.
- H_tx = sinc(f t_r) exp(-j pi f t_r) / (1 + j 2 pi f (R/2) C): 15 ps linear edges, 50 ohm and 150 fF a leg.
- Pulse of one symbol (1 V EMF, launched at t = 0, the start of its first edge):
  p(t) = IFFT{H(f) UI sinc(f UI) exp(-j pi f UI)}, 2^15 points at UI/64 (64 ns, the last 4 ns negative time).
- Sample of symbol n at time tau after its launch: r_n = sum_j a_{n-j} p(tau + j UI + delta_n) + w_n, levels
  a = (-3, -1, 1, 3) * 0.8/3 V of EMF (1.6 Vppd); delta_n by a second-order Taylor expansion of p.
- Noise at the hold node: sigma = noise_rms * sqrt(mean over 0..4 GHz of |2 H_afe H_th|^2) (noise_rms white
  at the pad to the Nyquist frequency; 2 H_afe as the pad-to-CTLE gain of a matched pad).
- Flash: bit k+3 = [r > t(4+k) - t(4-k)] at the chosen span, bubble correction, codes 0..7.

## Where each parameter comes from

| Parameter | Source |
|---|---|
| H_afe (long, short) | `afe_ac_long.txt`, `afe_ac_short.txt` from the CTLE bench, EMF with 50 ohm a leg to the CTLE output |
| H_th | `th_ac.txt` from the track-and-hold bench, track mode |
| S21 | `channels.rlgc.ladder_s21` on the channel's fit (`load_fit(name)["fit"]`), zero above 100 GHz |
| thresholds | the ladder bench's taps `span{0..3}_t{1..7}_v` |
| TX | the architecture's bench TX: 1.6 Vppd EMF, 50 ohm and 150 fF a leg, 15 ps edges |
| noise_rms, jitter_ui | the corner's parameters (`$SIGNOFF_NOISE_RMS`, `$SIGNOFF_JITTER_UI`) |
| th_gain, th_bw_ghz, th_aperture_ps, clk_delay_fall_ps | required and checked; the lane bench uses the last two to place its clock edges (`phase_s` is the effective sampling instant) |

## First-cut choices

- Sampling phase: the centre of the widest run of sampling times (one UI around the hold node's pulse peak)
  at which all three noise-free eyes at the hold node are open. Not yet Mueller-Muller.
- Span: the code whose outermost threshold is nearest to the outer PAM4 level at the flash at that phase.
- Taps: sign-sign LMS on 20 000 PRBS7 symbols (seed 0x15) from main = 64, others 0, one update each 16
  symbols, with the leak of the design-failure note "Model: plain sign-sign LMS on 3-bit codes"; then
  100 000 fresh symbols (seed 0x2A, fresh noise and jitter) through the frozen taps.
- `eye_th_in_mv` and `eye_flash_mv` are noise-free, at the chosen phase, over PRBS7.

## Not modelled yet

Reflections between the channel and the pad (the channel is taken as matched at both ends); the AC coupling
capacitors; the track-and-hold's aperture averaging, droop and hold-mode feedthrough (the held value is the
tracked value at the sampling instant); comparator offsets, noise, kickback and metastability; the
interleaving mismatch of the four slices (gain, offset, timing); Mueller-Muller timing; the training
sequencer's time-outs and the symbol error ratio estimate's confidence bound. A rate from this model is an
estimate that assumes the noise and jitter above.

## Use

    python -m model.link --inputs DIR --figures FIGURES.json --channel long --out OUT.json \
        [--noise-rms 0.002 --jitter-ui 0.02]

`DIR` holds the three ac files; without the options the corner's `$SIGNOFF_NOISE_RMS` and
`$SIGNOFF_JITTER_UI` are read. `run_model(inputs, figures, channel, corner_params)` does the same from Python.

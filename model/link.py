"""The first bit-by-bit link model of the Idryx lane, from the block simulations at one corner.

Signal path (all differential; f in Hz, responses complex, ngspice's phase convention e^{+j w t}):
  H_in(f)   = H_tx(f) * S21(f) * H_afe(f)       source EMF -> CTLE output (track-and-hold input)
  H_hold(f) = H_in(f) * H_th(f)                  source EMF -> hold node (flash input)
  H_tx(f)   = sinc(f*t_r) * exp(-j*pi*f*t_r) / (1 + j*2*pi*f*(R_tx/2)*C_tx)
            the 15 ps linear edge (a box of width t_r) and the 150 fF a leg at the TX output seen through
            50 ohm || 50 ohm (source and matched channel); H_tx(0) = 1.
  S21       the fitted channel (channels.rlgc.ladder_s21), at 100 ohm differential, taken as 0 above
            100 GHz (it is below -100 dB there).
  H_afe     measured from a 50 ohm a leg source EMF into the pad, so a matched channel's output,
            whose Thevenin EMF is S21 times the TX EMF, drives it the same way. Reflections between
            the channel and the pad are neglected (the return loss is at least 10 dB to 4 GHz).
  H_th      the track-and-hold's measured track-mode transfer; the held value is taken as the tracked
            value at the sampling instant (the aperture's averaging is not modelled).
Pulse response of one symbol of 1 V EMF, launched at t = 0 (the start of its first edge):
  p(t) = IFFT{ H(f) * T * sinc(f*T) * exp(-j*pi*f*T) },  T = 1 UI = 125 ps,
  on a uniform grid of N = 2^15 points, dt = UI/64 (f to 256 GHz, a 64 ns window whose last 4 ns
  stand for negative time, where a band-limited response's pre-ringing wraps). The measured
  responses are interpolated in log|H| against log f and in unwrapped phase against f; below their
  lowest frequency |H| is held and the phase runs linearly to 0 (or pi) at DC; above their highest
  frequency f_max |H| falls as (f_max/f)^2 and the phase continues with the group delay of the top
  octave.
Received sample of symbol n at time tau after its launch, levels a_m = L_m * 0.8/3 V (L in -3,-1,1,3,
an EMF of 1.6 Vppd):
  r_n = sum_j a_{n-j} p(tau + j*UI + delta_n) + w_n
  delta_n ~ N(0, (jitter_ui*UI)^2), entered by a second-order Taylor expansion of p in delta;
  w_n ~ N(0, sigma^2), sigma = noise_rms * sqrt(mean_{0<f<=4 GHz} |2*H_afe(f)*H_th(f)|^2):
  noise_rms is taken as white noise at the pad in the band to the symbol rate's Nyquist frequency,
  and the pad-to-hold gain as 2*H_afe (a matched pad).
Flash: therm bit k+3 = [r_n > T_k], T_k = t(4+k) - t(4-k) at the chosen span, bubble correction,
code 0..7; no comparator offset, noise or kickback. Then the equaliser of model.equaliser.

First-cut choices (the full model's Mueller-Muller timing is not built yet):
  phase  the centre of the widest run of sampling times, within one UI around the hold node's pulse
         peak, at which all three noise-free PAM4 eyes at the hold node are open (the time of the
         largest smallest-eye if none is open);
  span   the span code whose outermost threshold t7 - t1 is nearest to the outer PAM4 level at the
         flash, 3 * 0.8/3 V * p_hold(phase);
  taps   sign-sign LMS (with model.equaliser's leak) over 20 000 symbols of PRBS7 from main = 64, the
         others 0; then checked with frozen taps on 100 000 fresh PRBS7 symbols, noise and jitter.
"""
import argparse
import json
import os
import sys

import numpy as np

from model import blocks, equaliser, lanespec, measure

UI = lanespec.UI
OVERSAMPLE = 64
DT = UI / OVERSAMPLE
NFFT = 2 ** 15
TX_EMF_VPPD = lanespec.TX_EMF_VPPD
LEVEL_V = TX_EMF_VPPD / 2 / 3          # EMF volts per level unit
TX_R = lanespec.TX_R
TX_C = lanespec.TX_C
TX_EDGE = lanespec.TX_EDGE
F_NOISE = 1 / (2 * UI)                 # noise band edge: the symbol rate's Nyquist frequency
N_TRAIN = 20000
N_CHECK = 100000
SKIP = 64
SEED_TRAIN, SEED_CHECK, SEED_EYE = lanespec.PRBS_SEED_TRAIN, lanespec.PRBS_SEED_CHECK, lanespec.PRBS_SEED_EYE
RNG_TRAIN, RNG_CHECK = lanespec.RNG_TRAIN, lanespec.RNG_CHECK
S21_FMAX = 100e9
T_NEG = 4e-9                           # the window's last 4 ns stand for negative time
CURSOR_TRIM = 1e-4                     # cursors below this fraction of the largest are dropped at the ends
N_PRE_REPORT, N_POST_REPORT = 2, 8


# ------------------------------------------------------------------ responses

def tx_response(f, r=TX_R, c=TX_C, edge=TX_EDGE):
    """H_tx(f) = sinc(f*t_r) exp(-j pi f t_r) / (1 + j 2 pi f (R/2) C)."""
    f = np.asarray(f, dtype=float)
    return np.sinc(f * edge) * np.exp(-1j * np.pi * f * edge) / (1 + 2j * np.pi * f * (r / 2) * c)


def measured_response(f_meas, h_meas):
    """A callable H(f) from a measured ac response, with the DC and high-band extensions above."""
    f_meas = np.asarray(f_meas, dtype=float)
    h_meas = np.asarray(h_meas, dtype=complex)
    if f_meas.size < 4 or np.any(np.diff(f_meas) <= 0) or f_meas[0] <= 0:
        raise ValueError("a measured response needs increasing positive frequencies")
    mag = np.log(np.abs(h_meas))
    ph = np.unwrap(np.angle(h_meas))
    f_lo, f_hi = f_meas[0], f_meas[-1]
    # DC: phase 0 or pi, whichever the lowest point is nearer to (in its unwrapped branch).
    ph_dc = np.pi * np.round(ph[0] / np.pi)
    top = f_meas >= f_hi / 2
    if np.count_nonzero(top) >= 2:
        tau_top = max(0.0, -np.polyfit(2 * np.pi * f_meas[top], ph[top], 1)[0])
    else:
        tau_top = 0.0

    def h(f):
        f = np.asarray(f, dtype=float)
        out_m = np.empty(f.shape)
        out_p = np.empty(f.shape)
        lo, hi = f < f_lo, f > f_hi
        mid = ~(lo | hi)
        out_m[mid] = np.interp(np.log(f[mid]), np.log(f_meas), mag)
        out_p[mid] = np.interp(f[mid], f_meas, ph)
        out_m[lo] = mag[0]
        out_p[lo] = ph_dc + (ph[0] - ph_dc) * f[lo] / f_lo
        out_m[hi] = mag[-1] + 2 * np.log(f_hi / f[hi])
        out_p[hi] = ph[-1] - 2 * np.pi * (f[hi] - f_hi) * tau_top
        return np.exp(out_m + 1j * out_p)

    return h


def channel_response(s21, f_max=S21_FMAX):
    """A channel callable made safe for the uniform grid: at f = 0 it is evaluated at 1 MHz (real part
    kept), and above f_max it is 0 (the fitted ladder's ABCD overflows far above its sections'
    cut-off; both channels are below -100 dB there)."""
    def h(f):
        f = np.asarray(f, dtype=float)
        out = np.zeros(f.shape, dtype=complex)
        band = (f > 0) & (f <= f_max)
        out[band] = np.asarray(s21(f[band]), dtype=complex)
        dc = f == 0
        if np.any(dc):
            h1 = complex(np.asarray(s21(np.array([1e6])), dtype=complex).ravel()[0])
            out[dc] = abs(h1) * np.sign(h1.real)
        return out
    return h


def pulse_response(h, ui=UI, dt=DT, n=NFFT):
    """p(t) = IFFT{ H(f) * UI sinc(f UI) exp(-j pi f UI) } for one symbol of unit amplitude at t = 0.

    Returns (t, p, dp, d2p): the pulse response and its first and second time derivatives.
    """
    f = np.fft.rfftfreq(n, dt)
    hp = np.asarray(h(f), dtype=complex) * ui * np.sinc(f * ui) * np.exp(-1j * np.pi * f * ui)
    w = 2j * np.pi * f
    p = np.fft.irfft(hp, n) / dt
    dp = np.fft.irfft(hp * w, n) / dt
    d2p = np.fft.irfft(hp * w * w, n) / dt
    return np.arange(n) * dt, p, dp, d2p


def check_settled(p, name, tol=1e-3):
    """The pulse response must have died out from half the window to the start of its negative-time
    part (else its tail wraps round onto the cursors)."""
    n = len(p)
    late = np.abs(p[n // 2:n - int(round(T_NEG / DT))]).max()
    if late > tol * np.abs(p).max():
        raise ValueError(f"{name} pulse response has not settled in its {n * DT * 1e9:.0f} ns window")


def cursors(p, tau, dt=DT, ui=UI):
    """c_j = p(tau + j*UI) for every j with tau + j*UI in [-T_NEG, N*dt - T_NEG): the window's last
    T_NEG is negative time (the pre-ringing of a band-limited response wraps there).
    Returns (j0, c), c[i] at j = j0 + i, j0 <= 0."""
    n = len(p)
    t_win = n * dt
    j0 = -int(np.floor((tau + T_NEG) / ui))
    j1 = int(np.ceil((t_win - T_NEG - tau) / ui)) - 1
    j = np.arange(j0, j1 + 1)
    c = np.interp(tau + j * ui, np.arange(n) * dt, p, period=t_win)
    return j0, c


def trim(j0, cs, ref):
    """Drops the leading and trailing cursors below CURSOR_TRIM of ref's largest, in every array of cs."""
    keep = np.flatnonzero(np.abs(ref) >= CURSOR_TRIM * np.abs(ref).max())
    a, b = keep[0], keep[-1] + 1
    if j0 + a > 0:                     # keep j = 0 so that the convolution below stays aligned
        a = -j0
    return j0 + a, [c[a:b] for c in cs]


def isi(levels_v, j0, c):
    """r_n = sum_j a_{n-j} c_j, for n = 0..N-1 (j0 <= 0); symbols outside the record are 0."""
    full = np.convolve(levels_v, c)
    return full[-j0:-j0 + len(levels_v)]


def symbols_to_volts(symbols):
    return equaliser.LEVELS[np.asarray(symbols)] * LEVEL_V


def sampled(symbols, p, dp, d2p, tau, jitter_s=0.0, noise_v=0.0, rng=None):
    """Received samples r_n at tau after each symbol's launch, with jitter and noise (see module)."""
    j0, c = cursors(p, tau)
    _, dc = cursors(dp, tau)
    _, d2c = cursors(d2p, tau)
    j0, (c, dc, d2c) = trim(j0, [c, dc, d2c], c)
    a = symbols_to_volts(symbols)
    r = isi(a, j0, c)
    if jitter_s > 0 or noise_v > 0:
        if rng is None:
            raise ValueError("noise or jitter needs a seeded generator")
        delta = rng.normal(0.0, jitter_s, len(a)) if jitter_s > 0 else np.zeros(len(a))
        r = r + delta * isi(a, j0, dc) + 0.5 * delta ** 2 * isi(a, j0, d2c)
        if noise_v > 0:
            r = r + rng.normal(0.0, noise_v, len(a))
    return r


def eye_at(symbols, p, tau, skip):
    """Noise-free smallest PAM4 eye height at tau, volts, over the symbols after `skip`."""
    j0, c = cursors(p, tau)
    j0, (c,) = trim(j0, [c], c)
    r = isi(symbols_to_volts(symbols), j0, c)
    tail = max(0, -j0)                 # the last symbols miss their pre-cursors' partners
    sl = slice(skip, len(symbols) - tail)
    return measure.smallest_eye_height(r[sl], np.asarray(symbols)[sl])


def eye_symbols(p):
    """A PRBS7 record long enough to settle the ISI: the pulse's span in UI plus four periods."""
    from model.prbs import prbs7_symbols

    settle = int(np.ceil(len(p) * DT / UI))
    return np.asarray(prbs7_symbols(settle + 4 * 127, SEED_EYE)), settle


def choose_phase(p, symbols, skip):
    """Centre of the widest run of open eyes (all three) over one UI around the pulse peak."""
    t_peak = np.argmax(p) * DT
    taus = t_peak - UI / 2 + np.arange(OVERSAMPLE) * DT
    taus = taus[taus >= 0]
    eyes = np.array([eye_at(symbols, p, tau, skip) for tau in taus])
    open_ = eyes > 0
    best, best_len, start = None, 0, None
    for i, o in enumerate(np.append(open_, False)):
        if o and start is None:
            start = i
        elif not o and start is not None:
            if i - start > best_len:
                best, best_len = (start + i - 1) // 2, i - start
            start = None
    if best is None:
        best = int(np.argmax(eyes))
    return float(taus[best]), eyes, taus, best_len


def choose_span(outer_thresholds, outer_level):
    """The span code whose outermost threshold is nearest to the outer level (first one on a tie)."""
    thr = np.asarray(outer_thresholds, dtype=float)
    if thr.ndim != 1 or thr.size == 0 or not np.all(np.isfinite(thr)) or not np.isfinite(outer_level):
        raise ValueError("span candidates and the outer level must be finite numbers")
    return int(np.argmin(np.abs(thr - outer_level)))


def flash(r, thresholds):
    """Samples -> codes 0..7: bit k+3 = [r > T_k], then measure.therm_to_code."""
    therm = (np.asarray(r)[:, None] > np.asarray(thresholds)[None, :]).astype(int)
    return measure.therm_to_code(therm)


# ------------------------------------------------------------------ the model

def noise_gain(h_afe, h_th):
    """sqrt(mean over 0 < f <= 4 GHz of |2 H_afe H_th|^2): the pad-to-hold rms gain for white noise."""
    f = np.linspace(F_NOISE / 400, F_NOISE, 400)
    return float(np.sqrt(np.mean(np.abs(2 * h_afe(f) * h_th(f)) ** 2)))


def load_s21(channel):
    from channels.rlgc import ladder_s21, load_fit

    rec = load_fit(channel)             # the whole record; the ladder's values are under 'fit'
    return lambda f: ladder_s21(rec["fit"], f)


def run_model(inputs, figures, channel="long", corner_params=None, s21=None,
              n_train=N_TRAIN, n_check=N_CHECK):
    """The first link model at one corner (see the module docstring). Returns a dict of results.

    inputs: folder with afe_ac_long.txt, afe_ac_short.txt, th_ac.txt; figures: the block figures;
    corner_params: needs noise_rms (V) and jitter_ui (UI); s21: a callable channel response standing
    in for the fitted channel (tests), else channels.rlgc's fit of `channel`.
    """
    from model.prbs import prbs7_symbols

    if channel not in ("long", "short"):
        raise ValueError(f"channel must be long or short, not {channel}")
    if corner_params is None or "noise_rms" not in corner_params or "jitter_ui" not in corner_params:
        raise ValueError("corner_params must give noise_rms and jitter_ui")
    noise_rms = float(corner_params["noise_rms"])
    jitter_ui = float(corner_params["jitter_ui"])
    if not (noise_rms >= 0 and jitter_ui >= 0):
        raise ValueError("noise_rms and jitter_ui must be >= 0")
    blk = blocks.load_inputs(inputs, figures)
    h_afe = measured_response(*blk["afe_" + channel])
    h_th = measured_response(*blk["th"])
    h_ch = channel_response(s21 if s21 is not None else load_s21(channel))

    def h_in(f):
        return tx_response(f) * h_ch(f) * h_afe(f)

    _, p_in, _, _ = pulse_response(h_in)
    _, p_hold, dp_hold, d2p_hold = pulse_response(lambda f: h_in(f) * h_th(f))
    check_settled(p_in, "the CTLE output's")
    check_settled(p_hold, "the hold node's")

    sym_eye, settle = eye_symbols(p_hold)
    tau, eyes, taus, open_width = choose_phase(p_hold, sym_eye, settle)
    eye_flash = eye_at(sym_eye, p_hold, tau, settle)
    eye_in = eye_at(sym_eye, p_in, tau, settle)

    main_v = float(np.interp(tau, np.arange(NFFT) * DT, p_hold))
    outer_level = 3 * LEVEL_V * main_v
    thr_all = blk["thresholds"]
    span = choose_span(thr_all[:, 6], outer_level)
    thr = thr_all[span]

    sigma = noise_rms * noise_gain(h_afe, h_th)
    jit = jitter_ui * UI

    sym_train = np.asarray(prbs7_symbols(n_train, SEED_TRAIN))
    r_train = sampled(sym_train, p_hold, dp_hold, d2p_hold, tau, jit, sigma, np.random.default_rng(RNG_TRAIN))
    ffe0 = [0, 64, 0, 0, 0]
    ffe, d1, trace, dec_train = equaliser.train(flash(r_train, thr), ffe0, 0, n_train)
    wrong = np.flatnonzero(dec_train != sym_train)
    last_train_error = int(wrong[-1]) if wrong.size else -1

    sym_chk = np.asarray(prbs7_symbols(n_check, SEED_CHECK))
    r_chk = sampled(sym_chk, p_hold, dp_hold, d2p_hold, tau, jit, sigma, np.random.default_rng(RNG_CHECK))
    dec = equaliser.equalise(flash(r_chk, thr), ffe, d1)
    lag, bit_errors, bits_checked = measure.count_bits(sym_chk, dec, lag=0, skip=SKIP)
    sym_errors = int(np.count_nonzero(dec[SKIP:] != sym_chk[SKIP:]))

    j0, c_hold = cursors(p_hold, tau)
    _, c_in = cursors(p_in, tau)
    sel = slice(-j0 - N_PRE_REPORT, -j0 + N_POST_REPORT + 1)
    return {
        "channel": channel,
        "span_code": span,
        "ffe": [int(t) for t in ffe],
        "d1": int(d1),
        "phase_s": tau,
        "eye_th_in_mv": eye_in * 1e3,
        "eye_flash_mv": eye_flash * 1e3,
        "eye_open_width_ps": open_width * DT * 1e12,
        "model_bit_errors": int(bit_errors),
        "model_bits_checked": int(bits_checked),
        "model_symbol_errors": sym_errors,
        "model_symbols_checked": int(bits_checked // 2),
        "model_lag": int(lag),
        "training_symbols_run": n_train,
        "training_last_error_symbol": last_train_error,
        "noise_rms_v": noise_rms,
        "jitter_ui": jitter_ui,
        "noise_at_hold_v": sigma,
        "outer_level_flash_v": outer_level,
        "outer_threshold_v": float(thr[6]),
        "thresholds_v": [float(x) for x in thr],
        "cursor_first": -N_PRE_REPORT,
        "cursors_hold_v": [float(x) * LEVEL_V for x in c_hold[sel]],
        "cursors_th_in_v": [float(x) * LEVEL_V for x in c_in[sel]],
        "eye_scan_ps": [float(t) * 1e12 for t in taus],
        "eye_scan_flash_mv": [float(e) * 1e3 for e in eyes],
        "tap_trace_last": [int(x) for x in trace[-1]] if len(trace) else [],
        "ffe_start": ffe0,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description="Idryx first link model at one corner")
    ap.add_argument("--inputs", required=True, help="folder with afe_ac_long.txt, afe_ac_short.txt, th_ac.txt")
    ap.add_argument("--figures", required=True, help="JSON file of the block figures")
    ap.add_argument("--channel", default="long", choices=("long", "short"))
    ap.add_argument("--out", required=True, help="JSON file for the results")
    ap.add_argument("--noise-rms", type=float, default=None, help="V rms (default $SIGNOFF_NOISE_RMS)")
    ap.add_argument("--jitter-ui", type=float, default=None, help="UI rms (default $SIGNOFF_JITTER_UI)")
    args = ap.parse_args(argv)
    params = {}
    for key, val in (("noise_rms", args.noise_rms), ("jitter_ui", args.jitter_ui)):
        if val is None:
            env = os.environ.get("SIGNOFF_" + key.upper())
            if env is None:
                ap.error(f"give --{key.replace('_', '-')} or set SIGNOFF_{key.upper()}")
            val = float(env)
        params[key] = val
    with open(args.figures) as fh:
        figures = json.load(fh)
    out = run_model(args.inputs, figures, channel=args.channel, corner_params=params)
    with open(args.out, "w") as fh:
        json.dump(out, fh, indent=1)
    sys.stderr.write(f"link model: span {out['span_code']}, phase {out['phase_s'] * 1e12:.1f} ps, "
                     f"eye at the flash {out['eye_flash_mv']:.1f} mV, "
                     f"{out['model_bit_errors']} errors in {out['model_bits_checked']} bits\n")


if __name__ == "__main__":
    main()

# SPDX-License-Identifier: Apache-2.0
"""Responses of the lane's signal path, their pulse responses and the samples a record of symbols makes.

Signal path (all differential; f in Hz, responses complex, ngspice's phase convention e^{+j w t}):
  H_in(f)   = H_tx(f) * S21(f) * H_afe(f)       source EMF -> CTLE output (track-and-hold input)
  H_hold(f) = H_in(f) * H_th(f)                  source EMF -> hold node (flash input)
  H_tx(f)   = sinc(f*t_r) * exp(-j*pi*f*t_r) / (1 + j*2*pi*f*(R_tx/2)*C_tx)             (tx_response)
            the 15 ps linear edge (a box of width t_r) and the 150 fF a leg at the TX output seen through
            50 ohm || 50 ohm (source and matched channel); H_tx(0) = 1.
  S21       the fitted channel (channels.rlgc.ladder_s21 on load_fit(name)["fit"]: load_s21), at 100 ohm
            differential, taken as 0 above S21_FMAX = 100 GHz (it is below -100 dB there) and at f = 0 as
            its magnitude at 1 MHz with the sign of its real part (channel_response).
  H_afe     measured from a 50 ohm a leg source EMF into the pad, so a matched channel's output,
            whose Thevenin EMF is S21 times the TX EMF, drives it the same way. Reflections between
            the channel and the pad are neglected (the return loss is at least 10 dB to 4 GHz).
  H_th      the track-and-hold's measured track-mode transfer; the held value is taken as the tracked
            value at the sampling instant (the aperture's averaging is not modelled).
Measured responses (measured_response): interpolated in log|H| against log f and in unwrapped phase
  against f; below the lowest frequency f_lo |H| is held and the phase runs linearly to 0 (or pi) at DC;
  above the highest frequency f_max
      |H(f)| = |H(f_max)| * (f_max/f)^2,   arg H(f) = arg H(f_max) - 2*pi*(f - f_max)*tau_top
  with tau_top the group delay of the top octave (a line fitted to the phase over f_max/2..f_max, >= 0).
Pulse response of one symbol of 1 V EMF, launched at t = 0 (the start of its first edge; pulse_response):
  p(t) = IFFT{ H(f) * T * sinc(f*T) * exp(-j*pi*f*T) },  T = 1 UI = 125 ps,
  p'(t), p''(t) the same with the factors (j*2*pi*f) and (j*2*pi*f)^2,
  on a uniform grid of NFFT = 2^15 points, DT = UI/64 (f to 256 GHz, a 64 ns window whose last
  T_NEG = 4 ns stand for negative time, where a band-limited response's pre-ringing wraps). The pulse
  must have died out to 1e-3 of its peak from half the window to the negative-time part (check_settled).
Cursors at a sampling instant tau after the launch (cursors, trim):
  c_j = p(tau + j*UI) for every j with tau + j*UI in [-T_NEG, NFFT*DT - T_NEG), linear interpolation on
  the grid; the leading and trailing cursors below CURSOR_TRIM = 1e-4 of the largest are dropped (at the
  leading end not beyond j = 0).
Received samples of a record of symbols (levels a_m = L_m * LEVEL_V, L in -3,-1,1,3, LEVEL_V = 0.8/3 V: an
EMF of 1.6 Vppd; sampled):
  r_n = sum_j a_{n-j} c_j + delta_n * sum_j a_{n-j} c'_j + delta_n^2/2 * sum_j a_{n-j} c''_j + w_n
  (symbols outside the record are 0), delta_n ~ N(0, jitter_s^2) and w_n ~ N(0, noise_v^2) independent
  from symbol to symbol, drawn from the caller's seeded generator: a second-order Taylor expansion of
  p(tau + j*UI + delta_n). The hold node's noise and the sample tables of the TX's periodic PRBS7 are
  model/frontend.py's.
Eyes, phase, span and flash of the first cut:
  eye_at       the noise-free smallest PAM4 eye (model.measure.smallest_eye_height) at tau over a record,
               after `skip` symbols and without the last ones whose pre-cursors' partners are missing;
  eye_symbols  a PRBS7 record (seed SEED_EYE) as long as the window in UI plus four periods (127 symbols
               each), and that window length, the symbols to skip while the ISI settles;
  choose_phase the centre of the widest run of open eyes among the 64 phases DT apart over one UI
               around the pulse peak (the largest eye if none is open);
  choose_span  the span code whose outermost threshold is nearest to the outer level (the first on a tie);
  flash        bit k+3 = [r > T_k], then model.measure.therm_to_code (bubble correction, codes 0..7).
"""
import numpy as np

from model import equaliser, lanespec, measure

UI = lanespec.UI
OVERSAMPLE = 64
DT = UI / OVERSAMPLE
NFFT = 2 ** 15
TX_EMF_VPPD = lanespec.TX_EMF_VPPD
LEVEL_V = TX_EMF_VPPD / 2 / 3          # EMF volts per level unit
TX_R = lanespec.TX_R
TX_C = lanespec.TX_C
TX_EDGE = lanespec.TX_EDGE
SEED_EYE = lanespec.PRBS_SEED_EYE
S21_FMAX = 100e9
T_NEG = 4e-9                           # the window's last 4 ns stand for negative time
CURSOR_TRIM = 1e-4                     # cursors below this fraction of the largest are dropped at the ends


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

    h.f_lo, h.f_hi = float(f_lo), float(f_hi)      # the measured span (the noise integral's grid)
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


def load_s21(channel):
    """S21(f) of the channel's fitted ladder: channels.rlgc.ladder_s21 on load_fit(channel)["fit"]."""
    from channels.rlgc import ladder_s21, load_fit

    rec = load_fit(channel)             # the whole record; the ladder's values are under 'fit'
    return lambda f: ladder_s21(rec["fit"], f)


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

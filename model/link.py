# SPDX-License-Identifier: Apache-2.0
"""The bit-by-bit link model of the Idryx lane, from the block simulations at one corner.

Signal path and pulse responses (model/responses.py, with their equations):
  H_in(f)   = H_tx(f) * S21(f) * H_afe(f)       source EMF -> CTLE output (track-and-hold input)
  H_hold(f) = H_in(f) * H_th(f)                  source EMF -> hold node (flash input)
  p(t)      = IFFT{ H(f) * T * sinc(f*T) * exp(-j*pi*f*T) }, the pulse of one symbol of 1 V EMF launched at
            t = 0, T = 1 UI = 125 ps, on 2^15 points UI/64 apart (a 64 ns window, its last 4 ns negative time).
  The CTLE setting is the channel's own: long for the long channel, short for the short; a run on the
  mid6 or mid8 channel (6 and 8 dB at 4 GHz), which have none, names it (lanespec.own_setting).
Received sample of symbol n at time tau after its launch, levels a_m = L_m * 0.8/3 V (L in -3,-1,1,3,
an EMF of 1.6 Vppd), the TX's PRBS7 periodic (127 symbols) and sent forever (model/frontend.py):
  r_n = sum_j a_{n-j} p(tau + j*UI + delta_n) + w_n
  delta_n ~ N(0, (jitter_ui*UI)^2), entered by a second-order Taylor expansion of p in delta;
  w_n ~ N(0, sigma^2), sigma^2 = (noise_rms^2 / 4 GHz) * integral_0^inf |2*H_afe(f)*H_th(f)|^2 df:
  noise_rms white at the pad over 0..4 GHz, the pad-to-hold gain 2*H_afe*H_th (a matched pad), and the
  sampler aliasing all of it (the whole measured band and the high-band extension; model/frontend.py).
Flash: comparator c = 7 s + i of slice s = n mod 4 decides [r_n + n_c > T_k + off_c + shift(trim_c)]
  (model/frontend.py, model/offsets.py: the ladder's threshold at the span code, a drawn offset, the
  trim curve of the comparator bench, comparator noise), bubble correction, code 0..7; then the
  equaliser of model.equaliser.

Choices of the model at a corner (run_model):
  offsets 28 drawn from lanespec.RNG_CMP_OFFSETS with 33 mV sigma (lanespec.CMP_OFFSET_SIGMA_V, the first
          cut's estimate, not measured; drawn in the model bench; the lane bench passes in the measured
          ones); trims by the model's calibration (the code nearest to cancelling each offset through the
          trim curve), standing in for the logic's offset calibration;
  start   start_phase_s = the peak of the hold node's pulse response (phase_code 0);
  span    the span code whose outermost threshold t7 - t1 is nearest to the outer PAM4 level at the
          flash, 3 * 0.8/3 V * p_hold(tau), at the phase in hand;
  phase   Mueller-Muller (model.timing's detector and loop, K = 8) word by word on the model's DFE
          decisions and error signs with the reset taps (main 64, the others 0), as the logic's phase step
          runs it, from phase_code 0 for 2000 words; the locked code is the mean of the second half,
          rounded. Then the span at the lock, and the loop run again from phase_code 0 until the span at
          the lock is the span it ran with (at most three passes; mm_converged = 1 where the last pass's
          span at its lock is the one it ran with, 0 where the passes ran out first: the phase, span, taps and
          figures are then the last pass's, and the command line fails after writing them, main). The
          detector is decision-directed: it
          locks only from a start inside the open eye. The lock does not read trained taps: with taps
          trained at one phase and the loop run with them, each retraining later learned a larger
          pre-cursor tap, which moved the next lock later still (a synthetic 3 GHz pole: trained at codes
          0, 6, 8, then a pre-cursor tap of -11 and a run to code 28, where the eye is shut);
  taps    sign-sign LMS (model.equaliser.train) over 20 000 symbols of PRBS7 from main = 64, the others
          0, once, at the lock with the phase held (the logic's adapt step), with noise, jitter, offsets,
          trims and comparator noise;
  check   100 000 fresh PRBS7 symbols, noise and jitter through the frozen taps (model_bit_errors);
  SER     model/ser.py's statistical estimate and a bit-by-bit count of 10^6 symbols beside it.
Reported beside the lock: the eye centre (the phase of the largest smallest-eye, noise-free) at the
hold node and at the track-and-hold input, the eyes there, the first cut's phase rule (the centre of
the widest open run, model.responses.choose_phase) for comparison, and the detector's scan: the mean of
the sign-sign type-A detector's output a symbol at each phase code with the taps in hand, averaged over the
noise and jitter with the decisions right (mm_detector_mean), and the code where a loop started at
phase_code 0 comes to rest (mm_stable_zero). On a pulse whose first post-cursor
exceeds its pre-cursor across the whole open eye (the short channel's short setting) that rest point is
the eye's late edge, where the next symbol's rise makes h(-1) = h(+1): the detector, not the loop, puts
the lock there.

Figures at given settings (evaluate): the settings that the logic ended with in co-simulation (span, the
five FFE taps, the DFE tap, phase_code, the 28 trims; cosim_settings reads them from model.cosim's result)
and the offsets it calibrated against are judged by the same code as run_model's own (figures_at): the
noise-free eyes at that phase at the hold node and the track-and-hold input, the eye centres, the SER
estimate and the count of 10^6 symbols beside it. The start phase, the hold node's noise of the CTLE
setting, the comparator noise and the comparators' thresholds (ladder, offsets, trims through the trim
curve) are those of model.frontend.LaneModel built on the same front end, so phase_code 0 is LaneModel's
start_phase_s (the pulse peak of the channel's own setting, whichever setting is evaluated).
"""
import argparse
import json
import os
import sys
import time

import numpy as np
from scipy.special import ndtr

from model import blocks, equaliser, frontend, lanespec, measure, offsets, responses, timing
from model import ser as ser_mod

UI = lanespec.UI
F_NOISE = 1 / (2 * UI)                 # noise band edge: the symbol rate's Nyquist frequency
N_TRAIN = 20000
N_CHECK = 100000
N_MM_WORDS = 2000                      # words of the Mueller-Muller lock run (32 000 symbols)
MM_PASSES = 3                          # train, lock; retrain at the lock, lock again (at most 3 passes)
N_COUNT = 1000000                      # symbols of the bit-by-bit count beside the SER estimate
PHASE_STEP = lanespec.PHASE_STEP      # phase_code step
SCAN_CODES = range(-lanespec.UI_PHASE_CODES, lanespec.UI_PHASE_CODES)   # codes -64..63: a UI either side
STROBE_HIGH_S = 2 * UI                 # the comparator strobe's high phase (250 ps)
SKIP = 64
SEED_TRAIN, SEED_CHECK = lanespec.PRBS_SEED_TRAIN, lanespec.PRBS_SEED_CHECK
RNG_TRAIN, RNG_CHECK = lanespec.RNG_TRAIN, lanespec.RNG_CHECK
N_PRE_REPORT, N_POST_REPORT = 2, 8


# ------------------------------------------------------------------ the model

def noise_gain(h_afe, h_th, f_lo=None, f_hi=None):
    """sqrt(integral_0^inf |2 H_afe H_th|^2 df / 4 GHz): the rms gain from noise white at the pad over
    0..4 GHz to the hold node, which aliases all of it (model.frontend.noise_bandwidth: the measured span
    f_lo..f_hi, flat below, the high-band extension above). f_lo, f_hi default to the measured spans of
    h_afe and h_th (model.responses.measured_response's attributes)."""
    if f_lo is None or f_hi is None:
        try:
            f_lo = max(h_afe.f_lo, h_th.f_lo) if f_lo is None else f_lo
            f_hi = min(h_afe.f_hi, h_th.f_hi) if f_hi is None else f_hi
        except AttributeError as exc:
            raise ValueError("noise_gain needs f_lo and f_hi for responses that are not measured_response's") \
                from exc
    return float(np.sqrt(frontend.noise_bandwidth(h_afe, h_th, f_lo, f_hi) / lanespec.NOISE_BAND_HZ))


def noise_gain_nyquist(h_afe, h_th):
    """The first cut's gain, sqrt(mean over 0 < f <= 4 GHz of |2 H_afe H_th|^2), for comparison only:
    it leaves out the noise above 4 GHz that the sampler aliases."""
    f = np.linspace(F_NOISE / 400, F_NOISE, 400)
    return float(np.sqrt(np.mean(np.abs(2 * h_afe(f) * h_th(f)) ** 2)))


def periodic_eye(fe, setting, tau, levels, node="hold"):
    """Noise-free smallest PAM4 eye (V) at tau over the periodic pattern `levels` (steady state)."""
    mu, _, _ = fe.tables(setting, tau, levels, node=node)
    return measure.smallest_eye_height(mu, levels)


def eye_centre(fe, setting, levels, tau0, node="hold", codes=SCAN_CODES):
    """The phase (s) of the largest smallest-eye among tau0 + code * UI/64 (the first on a tie), its eye
    (V), and the scan (taus, eyes)."""
    taus = np.array([tau0 + c * PHASE_STEP for c in codes])
    eyes = np.array([periodic_eye(fe, setting, t, levels, node) for t in taus])
    i = int(np.argmax(eyes))
    return float(taus[i]), float(eyes[i]), taus, eyes


def mm_detector_mean(mu, levels, theta, ffe, sd=0.0, d1=0):
    """The Mueller-Muller detector's mean output a symbol over one period of the pattern and the four
    slices: E[m] = mean of E[e_n] s_(n-1) - E[e_(n-1)] s_n (model.timing's sign-sign detector) with the
    decisions equal to the symbols sent (the DFE's when it decides right), e_n = sign(z_n - G s_n) the error
    sign against the sent level's target, z_n = y_n - d1 s_(n-1), the FFE taps ffe on the code values
    v = 2c - 7 of the samples through the comparators theta (4, 7). mu: the samples' means for one period
    (V); sd: their spread (V rms, a scalar or one a pattern position), 0 for noise-free codes.
    With sd > 0 the sample is taken as Gaussian about mu with that spread through noise-free comparators,
    its code the count of thresholds below it (the bubble correction's rare changes left out), the five
    codes of a window independent (independent samples): y's PMF is the convolution of the five scaled
    code PMFs (as model/ser.py's) and E[e_n] = P(z_n > G s_n) - P(z_n < G s_n), exact under those
    assumptions; the noise averages the 3-bit steps as the loop's many words do. Positive: the equalised
    pulse's post-cursor is larger than its pre-cursor, and the loop moves later. The sign-sign mean is a
    saturating function of that difference: with the reset taps each e_n is a data-level comparator's bit,
    and the mean counts how often the neighbours' ISI moves a sample across it."""
    mu = np.asarray(mu, dtype=float)
    lev = np.asarray(levels)
    if mu.ndim != 1 or mu.size < 2 or lev.shape != mu.shape or not np.all(np.isfinite(mu)):
        raise ValueError("mu and levels must be equal 1-d arrays of one period")
    th = np.asarray(theta, dtype=float)
    if th.shape != (4, 7) or not np.all(np.isfinite(th)):
        raise ValueError("theta must be (4 slices, 7 comparators), finite")
    sd = np.broadcast_to(np.asarray(sd, dtype=float), mu.shape)
    if not np.all(np.isfinite(sd)) or np.any(sd < 0):
        raise ValueError("sd must be finite and >= 0")
    ffe, d1 = equaliser.check_taps(ffe, d1)
    P = mu.size
    L = int(np.lcm(P, 4))
    n = np.arange(L)
    x, th_n, sd_n = mu[n % P], th[n % 4], sd[n % P]
    s = timing.levels_from_index(lev[n % P])
    target = equaliser.G * s + d1 * s[(n - 1) % L]          # e_n = sign(y_n - target_n)
    if np.all(sd_n == 0):
        v = 2 * measure.therm_to_code((x[:, None] > th_n).astype(np.int64)) - 7
        y = sum(t * v[(n + 1 - i) % L] for i, t in enumerate(ffe))     # periodic: every symbol has its window
        ee = np.sign(y - target).astype(float)
    else:
        if np.any(sd_n == 0):
            raise ValueError("sd must be 0 everywhere or > 0 everywhere")
        # P(code >= k) = P(x > the k-th smallest threshold), k = 1..7; the code's PMF (L, 8)
        above = ndtr((x[:, None] - np.sort(th_n, axis=1)) / sd_n[:, None])
        ge = np.concatenate([np.ones((L, 1)), above, np.zeros((L, 1))], axis=1)
        pmf = ge[:, :-1] - ge[:, 1:]
        span = 7 * sum(abs(t) for t in ffe)
        py = np.zeros((L, 2 * span + 1))
        py[:, span] = 1.0                                   # y's PMF on -span..span, a row a symbol
        for i, tap in enumerate(ffe):
            if tap == 0:
                continue
            pc = pmf[(n + 1 - i) % L]                        # the code of v_(n+1-i)
            new = np.zeros_like(py)
            for c in range(8):
                sh = tap * (2 * c - 7)
                if sh >= 0:
                    new[:, sh:] += pc[:, c:c + 1] * py[:, :py.shape[1] - sh]
                else:
                    new[:, :sh] += pc[:, c:c + 1] * py[:, -sh:]
            py = new
        cdf = np.cumsum(py, axis=1)

        def cdf_at(j):                                       # P(y <= j - span) a symbol
            return np.where(j < 0, 0.0, np.where(j > 2 * span, 1.0, cdf[n, np.clip(j, 0, 2 * span)]))

        col = target + span                                  # the target's column
        ee = (1.0 - cdf_at(col)) - cdf_at(col - 1)           # P(y > target) - P(y < target)
    m = ee * s[(n - 1) % L] - ee[(n - 1) % L] * s
    return float(m.mean())


def mm_detector_scan(fe, setting, levels, tau0, theta, ffe, codes=SCAN_CODES, sigma=0.0, jitter_s=0.0,
                     cmp_noise=0.0, d1=0):
    """mm_detector_mean at tau0 + code * UI/64 for each code: (codes array, means array). With noise
    (sigma at the hold node, the jitter, the comparator noise) each sample's mean carries the jitter's
    curvature term and its spread is sqrt(sigma^2 + cmp_noise^2 + (jitter slope)^2)."""
    codes = np.asarray(list(codes), dtype=np.int64)
    means = np.empty(codes.size)
    for i, c in enumerate(codes):
        mu, slope, curv = fe.tables(setting, tau0 + int(c) * PHASE_STEP, levels)
        sd = np.sqrt(sigma ** 2 + cmp_noise ** 2 + (jitter_s * slope) ** 2)
        means[i] = mm_detector_mean(mu + 0.5 * jitter_s ** 2 * curv, levels, theta, ffe, sd, d1)
    return codes, means


def mm_stable_zero(codes, means, start=0):
    """The phase code at which a loop that moves later while the detector's mean is positive and earlier
    while it is negative comes to rest from `start`: walking from start in the sign's direction to the first
    change of sign, interpolated linearly between the two codes around it. None when the scan ends first.
    codes: increasing integers with `start` among them."""
    c = np.asarray(codes, dtype=float)
    m = np.asarray(means, dtype=float)
    if c.ndim != 1 or c.shape != m.shape or c.size < 2 or np.any(np.diff(c) <= 0) or \
            not np.all(np.isfinite(m)):
        raise ValueError("codes must increase and match the means, all finite")
    hit = np.flatnonzero(c == start)
    if hit.size != 1:
        raise ValueError(f"the start code {start} is not in the scan")
    i = int(hit[0])
    if m[i] == 0:
        return float(c[i])
    step = 1 if m[i] > 0 else -1
    j = i
    while 0 <= j + step < c.size:
        k = j + step
        if np.sign(m[k]) != np.sign(m[i]):
            return float(c[j] + (c[k] - c[j]) * m[j] / (m[j] - m[k]))
        j = k
    return None


def equalise_word(v_win, ffe, d1, prev_s):
    """One word's FFE outputs y, DFE decisions s (levels -3..3) and the DFE's error signs e (-1, 0, +1;
    model.equaliser.dfe_decide) from the code values v = 2c - 7 of symbols n0-3 .. n0+16 (20 values, 0
    before the record's start; model.equaliser's formats), the previous decision prev_s carried in."""
    v = np.asarray(v_win, dtype=np.int64)
    if v.shape != (timing.WORD + 4,):
        raise ValueError(f"a word's window is {timing.WORD + 4} code values")
    y = equaliser.ffe_output(v, ffe)[3:3 + timing.WORD]
    s, e = equaliser.dfe_decide(y, d1, prev_s)
    return y, s, e


def mm_lock(fe, setting, levels, tau0, theta, sigma_hold, jitter_s, cmp_noise, ffe, d1, n_words, rng,
            k=timing.K_DEFAULT, start_code=0):
    """Mueller-Muller timing (model.timing's detector and loop, on the DFE's error signs and decisions)
    on the model's equalised samples, word by word, from phase_code start_code (tau0 + code * UI/64),
    frozen taps.

    Word w is sampled at the phase code in force when it is sampled; its decisions and error signs come out
    once word w+1's first code exists (the FFE's pre-cursor), so M_w moves the phase from word w+2 on.
    Returns (phase codes after each word, M a word, the codes)."""
    if n_words < 8:
        raise ValueError("the lock run needs at least 8 words")
    loop = timing.MMLoop(k)
    loop.phase_code = int(start_code)
    W = timing.WORD
    codes = np.zeros(W * (n_words + 1), np.int64)

    def sample(w):
        tabs = fe.tables(setting, tau0 + loop.phase_code * PHASE_STEP, levels)
        n = np.arange(W * w, W * (w + 1))
        r = frontend.draw_samples(tabs, n, jitter_s, sigma_hold, rng)
        codes[n] = measure.therm_to_code(frontend.flash_therm(r, n % 4, theta, cmp_noise, rng))

    sample(0)
    prev_s = int(equaliser.LEVELS[equaliser.RESET_PREV_INDEX])
    phases = np.empty(n_words, np.int64)
    ms = np.empty(n_words, np.int64)
    for w in range(n_words):
        sample(w + 1)
        lo = W * w - 3
        win = equaliser.code_values(codes[max(lo, 0):W * (w + 1) + 1])
        if lo < 0:
            win = np.concatenate([np.zeros(-lo, np.int64), win])     # v = 0 before the record's start
        _, s, e = equalise_word(win, ffe, d1, prev_s)
        prev_s = int(s[-1])
        ms[w] = loop.word(e, s)
        phases[w] = loop.phase_code
        if abs(loop.phase_code) >= lanespec.PHASE_MAX:
            raise ValueError("the Mueller-Muller loop ran to the end of the phase code's range")
    return phases, ms, codes


def lock_summary(phases):
    """The locked phase code (mean of the second half, rounded), the first word from which the phase
    stays within 3 codes of it, and the spread (standard deviation) of the second half."""
    ph = np.asarray(phases, dtype=float)
    half = ph[ph.size // 2:]
    code = int(np.round(half.mean()))
    outside = np.flatnonzero(np.abs(ph - code) > 3)
    first = int(outside[-1] + 1) if outside.size else 0
    drift = abs(ph[ph.size // 2: 3 * ph.size // 4].mean() - ph[3 * ph.size // 4:].mean())
    return code, first, float(half.std()), float(drift)


FFE_START = (0, 64, 0, 0, 0)            # the taps' reset values: main = 64 (1.0), the others 0
SETTING_KEYS = ("span", "ffe", "d1", "phase_code", "trims")


def corner_noise(corner_params):
    """(noise_rms V, jitter_ui UI) from the corner's parameters; a missing or negative one raises."""
    if corner_params is None or "noise_rms" not in corner_params or "jitter_ui" not in corner_params:
        raise ValueError("corner_params must give noise_rms and jitter_ui")
    noise_rms = float(corner_params["noise_rms"])
    jitter_ui = float(corner_params["jitter_ui"])
    if not (noise_rms >= 0 and jitter_ui >= 0):
        raise ValueError("noise_rms and jitter_ui must be >= 0")
    return noise_rms, jitter_ui


def load_lane(inputs, figures, channel, s21=None):
    """The block data (model.blocks.load_inputs, the comparator's timing checked against the strobe) and
    the front end of `channel` (model.frontend.FrontEnd; one of lanespec.CHANNELS)."""
    lanespec.check_channel(channel)
    blk = blocks.load_inputs(inputs, figures)
    if not 0 < blk["cmp_q_ps"] < STROBE_HIGH_S * 1e12 or not 0 < blk["cmp_decision_ps"] < blk["cmp_q_ps"]:
        raise ValueError(f"the comparator's decision ({blk['cmp_decision_ps']} ps) and latch output "
                         f"({blk['cmp_q_ps']} ps) must come within the strobe's {STROBE_HIGH_S * 1e12:.0f} ps")
    return blk, frontend.FrontEnd(blk, channel, s21)


def span_at(p_hold, thresholds, tau, held=None):
    """(span code, outer level at the flash V) at tau: responses.choose_span on the outer PAM4 level against
    each span's outermost threshold. The outer level is the held one: an isolated outer symbol's, its linear
    value a = 3 * responses.LEVEL_V * p_hold(tau + d) through the held response `held` (model/held.py's
    HeldResponse with its delay d, the four slices' mean of (f_s(a) - f_s(-a)) / 2: the level the flash sees,
    compressed); a at tau itself without one."""
    t = tau if held is None else tau + held.delay_s
    main_v = float(np.interp(t, np.arange(responses.NFFT) * responses.DT, p_hold))
    outer_level = 3 * responses.LEVEL_V * main_v
    if held is not None:
        outer_level = held.half_swing(outer_level)
    return responses.choose_span(np.asarray(thresholds)[:, 6], outer_level), outer_level


def train_at(fe, setting, tau, levels, theta, sigma, jit, cmp_noise, n_train):
    """Sign-sign LMS (model.equaliser.train) from FFE_START over n_train symbols of the periodic pattern
    `levels` sampled at tau with noise, jitter and the comparators (seed RNG_TRAIN).
    Returns equaliser.train's (ffe, d1, trace, decided)."""
    tabs = fe.tables(setting, tau, levels)
    n = np.arange(n_train)
    rng_t = np.random.default_rng(RNG_TRAIN)
    r = frontend.draw_samples(tabs, n, jit, sigma, rng_t)
    codes_train = measure.therm_to_code(frontend.flash_therm(r, n % 4, theta, cmp_noise, rng_t))
    return equaliser.train(codes_train, list(FFE_START), 0, n_train)


def figures_at(fe, setting, tau0, tau, theta, sigma, jit, cmp_noise, ffe, d1, n_count, ser=True,
               clock=None):
    """The figures of the lane at fixed settings, shared by run_model and evaluate so that the two can never
    disagree: the noise-free eyes (steady state over the PRBS7, seed PRBS_SEED_EYE) at tau at the hold node
    and at the track-and-hold input at tau less the tracking delay (fe.track_delay_s: the input that the held
    sample at tau holds; eye_th_in_late_mv, the input at tau itself, is kept beside it); the eye centres (the largest smallest-eye among tau0 + code * UI/64,
    codes -64..63) at both nodes; the Mueller-Muller detector's noise-free scan over the same codes at these
    taps and its rest point from phase_code 0 (mm_detector_zero_code); with ser, model/ser.py's statistical
    estimate (over the same PRBS7) and,
    with n_count > 0, a bit-by-bit count of n_count symbols (PRBS_SEED_COUNT, RNG_COUNT) through noise,
    jitter, the comparators theta (4, 7) and the frozen taps. clock: a dict that gets the SER's times.
    Returns a dict of result keys (channel-free names)."""
    from model.prbs import prbs7_symbols, PRBS7_PERIOD

    clock = {} if clock is None else clock
    lev_eye = fe.pattern(prbs7_symbols(PRBS7_PERIOD, responses.SEED_EYE))
    tc_hold, eye_c_hold, taus, eyes_hold = eye_centre(fe, setting, lev_eye, tau0, "hold")
    tc_in, eye_c_in, _, eyes_in = eye_centre(fe, setting, lev_eye, tau0, "in")
    out = {
        "eye_th_in_mv": periodic_eye(fe, setting, tau - fe.track_delay_s, lev_eye, "in") * 1e3,
        "eye_th_in_late_mv": periodic_eye(fe, setting, tau, lev_eye, "in") * 1e3,
        "eye_flash_mv": periodic_eye(fe, setting, tau, lev_eye, "hold") * 1e3,
        "eye_centre_phase_s": tc_hold,
        "eye_centre_th_in_phase_s": tc_in,
        "eye_flash_mv_at_centre": eye_c_hold * 1e3,
        "eye_th_in_mv_at_centre": eye_c_in * 1e3,
        "eye_scan_ps": [float(t) * 1e12 for t in taus],
        "eye_scan_flash_mv": [float(e) * 1e3 for e in eyes_hold],
        "eye_scan_th_in_mv": [float(e) * 1e3 for e in eyes_in],
    }
    # The type-A detector's lock point on this pulse at these taps, from phase_code 0 (noise-averaged error
    # signs, decisions right): where the Mueller-Muller loop comes to rest (model.timing, the RTL's detector).
    mm_codes, mm_means = mm_detector_scan(fe, setting, lev_eye, tau0, theta, ffe, sigma=sigma, jitter_s=jit,
                                          cmp_noise=cmp_noise, d1=d1)
    zero = mm_stable_zero(mm_codes, mm_means, 0)
    here = int(round((tau - tau0) / PHASE_STEP))
    rest_here = mm_stable_zero(mm_codes, mm_means, here) if mm_codes[0] <= here <= mm_codes[-1] else None
    out.update({
        "mm_detector_scan_codes": [int(c) for c in mm_codes],
        "mm_detector_scan_mean": [float(m) for m in mm_means],
        "mm_detector_zero_code": zero,
        "mm_detector_zero_phase_s": None if zero is None else float(tau0 + zero * PHASE_STEP),
        "mm_detector_rest_from_phase_code": rest_here,
        "mm_detector_rule": "the mean of e_n s_(n-1) - e_(n-1) s_n (e_n = sign(z_n - G s_n), the DFE's "
                            "error sign) over the PRBS7 x 4 slices at each phase code (these taps and d1, "
                            "correct decisions, the codes' distribution over the noise and jitter); the "
                            "loop's rest point from phase_code 0 (mm_detector_zero_code), or "
                            "from the phase in hand (mm_detector_rest_from_phase_code), is its first change "
                            "of sign in the direction of its sign",
    })
    if not ser:
        return out
    t1 = time.perf_counter()
    st = ser_mod.statistical_ser(*fe.tables(setting, tau, lev_eye), lev_eye, sigma, jit, theta, cmp_noise,
                                 ffe, d1)
    clock["ser_statistical_s"] = time.perf_counter() - t1
    out.update({"ser": st["ser"], "ser_bound": st["ser_bound"], "ser_q_propagation": st["q_propagation"],
                "ser_worst_symbol": st["worst_symbol_error"], "ser_symbols": st["symbols"],
                "ser_method": "statistical eye over the PRBS7's 127 patterns x 4 slices, the lane's samples "
                "(Gaussian noise, jitter integrated through the slope and curvature terms), exact flash, FFE "
                "on the code PMFs, DFE with the correct previous decision (error propagation bounded by "
                "ser_bound)"})
    if n_count:
        t1 = time.perf_counter()
        lev_count = fe.pattern(prbs7_symbols(PRBS7_PERIOD, lanespec.PRBS_SEED_COUNT))
        cnt = ser_mod.count_ser(fe.tables(setting, tau, lev_count), lev_count, n_count, sigma, jit, theta,
                                cmp_noise, ffe, d1, np.random.default_rng(lanespec.RNG_COUNT), skip=SKIP)
        clock["ser_count_s"] = time.perf_counter() - t1
        out.update({"ser_count": cnt["ser_count"], "count_symbol_errors": cnt["symbol_errors"],
                    "count_symbols": cnt["symbols_checked"], "count_bit_errors": cnt["bit_errors"],
                    "count_bits": cnt["bits_checked"]})
    return out


def ser_keys(figs, channel):
    """figures_at's SER keys with run_model's channel-named copies (ser_long or ser_short, ser_count_...)."""
    out = {}
    if "ser" in figs:
        out[f"ser_{channel}"] = figs["ser"]
    if "ser_count" in figs:
        out[f"ser_count_{channel}"] = figs["ser_count"]
    return out


def run_model(inputs, figures, channel="long", corner_params=None, s21=None,
              n_train=N_TRAIN, n_check=N_CHECK, n_mm_words=N_MM_WORDS, n_count=N_COUNT, ser=True, setting=None):
    """The link model at one corner (see the module docstring). Returns a dict of results.

    inputs: folder with afe_ac_long.txt, afe_ac_short.txt, th_ac.txt; figures: the block figures;
    corner_params: needs noise_rms (V) and jitter_ui (UI); s21: a callable channel response standing
    in for the fitted channel (tests), else channels.rlgc's fit of `channel`. The CTLE setting: `setting`
    if given, else the channel's own (long for long, short for short; mid6 and mid8 have none and need it:
    lanespec.own_setting); the start phase is its pulse peak. n_count: the bit-by-bit count beside the SER
    estimate (0 leaves the count out); ser=False leaves both out.
    """
    from model.prbs import prbs7_symbols, PRBS7_PERIOD

    t_start = time.perf_counter()
    clock = {}
    setting = lanespec.own_setting(channel, setting)
    noise_rms, jitter_ui = corner_noise(corner_params)
    blk, fe = load_lane(inputs, figures, channel, s21)
    clock["responses_s"] = time.perf_counter() - t_start
    p_hold, p_in = fe.p_hold[setting], fe.p_in[setting]
    held = fe.held[setting]

    lev_train = fe.pattern(prbs7_symbols(PRBS7_PERIOD, SEED_TRAIN))
    lev_check = fe.pattern(prbs7_symbols(PRBS7_PERIOD, SEED_CHECK))

    sigma = fe.hold_noise(noise_rms, setting)
    sigma_nyq = noise_rms * noise_gain_nyquist(fe.h_afe[setting], fe.h_th)
    jit = jitter_ui * UI
    cmp_noise = lanespec.CMP_NOISE_RMS_V

    # Comparators: offsets drawn (the lane bench passes in measured ones), trims from the model's
    # calibration through the comparator bench's trim curve.
    off = offsets.draw_offsets()
    curve = blk["trim_curve"]
    trims = offsets.calibrate(off, curve)
    resid = offsets.residues(off, curve, trims)

    # Phase: Mueller-Muller from the hold node's pulse peak (phase_code 0) with the reset taps, as the logic's
    # phase step runs it; the span at the lock, and the lock again until the span at the lock is the one it
    # ran with; then the taps are trained once at the lock, the phase held (the logic's adapt step).
    tau0 = fe.peak_s[setting]
    thr_all = blk["thresholds"]
    rng_mm = np.random.default_rng(lanespec.RNG_MM)
    code = 0
    passes = []
    done = False
    for it in range(MM_PASSES):
        span, _ = span_at(p_hold, thr_all, tau0 + code * PHASE_STEP, held)
        theta = frontend.comparator_thresholds(thr_all[span], off, trims, curve)
        phases, _, _ = mm_lock(fe, setting, lev_train, tau0, theta, sigma, jit, cmp_noise, list(FFE_START), 0,
                               n_mm_words, rng_mm)
        new_code, first, spread, drift = lock_summary(phases)
        passes.append({"span": span, "lock_code": new_code, "lock_word": first, "spread_codes": spread,
                       "drift_codes": drift})
        done = span_at(p_hold, thr_all, tau0 + new_code * PHASE_STEP, held)[0] == span
        code = new_code
        if done:
            break
    tau = tau0 + code * PHASE_STEP
    span, outer_level = span_at(p_hold, thr_all, tau, held)
    thr = thr_all[span]
    theta = frontend.comparator_thresholds(thr, off, trims, curve)
    ffe, d1, trace, dec_train = train_at(fe, setting, tau, lev_train, theta, sigma, jit, cmp_noise, n_train)
    clock["training_and_mm_s"] = time.perf_counter() - t_start - clock["responses_s"]
    sym_train = lev_train[np.arange(n_train) % lev_train.size]
    wrong = np.flatnonzero(dec_train != sym_train)
    last_train_error = int(wrong[-1]) if wrong.size else -1

    # The first cut's phase rule, for comparison.
    sym_eye, settle = responses.eye_symbols(p_hold)
    tau_first, _, _, open_width = responses.choose_phase(p_hold, sym_eye, settle)

    # Bit-by-bit check with the frozen taps (fresh symbols, noise and jitter).
    tabs_chk = fe.tables(setting, tau, lev_check)
    chk = ser_mod.count_ser(tabs_chk, lev_check, n_check, sigma, jit, theta, cmp_noise, ffe, d1,
                            np.random.default_rng(RNG_CHECK), skip=SKIP)
    clock["check_s"] = time.perf_counter() - t_start - sum(clock.values())

    # Eyes (noise-free, steady state over the PRBS7) at the locked phase and at the eye centres; the SER.
    figs = figures_at(fe, setting, tau0, tau, theta, sigma, jit, cmp_noise, ffe, d1, n_count, ser=ser,
                      clock=clock)
    clock["total_s"] = time.perf_counter() - t_start

    j0, c_hold = responses.cursors(p_hold, tau)
    _, c_in = responses.cursors(p_in, tau)
    sel = slice(-j0 - N_PRE_REPORT, -j0 + N_POST_REPORT + 1)
    out = {
        "channel": channel,
        "ctle_setting": setting,
        "span_code": span,
        "ffe": [int(t) for t in ffe],
        "d1": int(d1),
        "phase_s": tau,
        "phase_rule": "Mueller-Muller lock (model.timing, K = 8) from start_phase_s with the trained taps",
        "start_phase_s": tau0,
        "start_phase_rule": "the peak of the hold node's pulse response (this CTLE setting)",
        "mm_phase_code": int(code),
        "mm_passes": passes,
        "mm_converged": int(done),
        "mm_minus_eye_centre_ps": (tau - figs["eye_centre_phase_s"]) * 1e12,
        "mm_minus_eye_centre_th_in_ps": (tau - figs["eye_centre_th_in_phase_s"]) * 1e12,
        "held_response": ("none (linear)" if held is None
                          else "fitted to the afe_th bench (long channel, long setting)"),
        "first_cut_phase_s": tau_first,
        "eye_open_width_ps": open_width * responses.DT * 1e12,
        "model_bit_errors": int(chk["bit_errors"]),
        "model_bits_checked": int(chk["bits_checked"]),
        "model_symbol_errors": int(chk["symbol_errors"]),
        "model_symbols_checked": int(chk["symbols_checked"]),
        "model_lag": 0,
        "training_symbols_run": n_train,
        "training_last_error_symbol": last_train_error,
        "noise_rms_v": noise_rms,
        "jitter_ui": jitter_ui,
        "noise_at_hold_v": sigma,
        "noise_at_hold_nyquist_only_v": sigma_nyq,
        "noise_bandwidth_hz": fe.noise_bw[setting],
        "noise_convention": NOISE_CONVENTION,
        "cmp_noise_v": cmp_noise,
        "cmp_decision_ps": blk["cmp_decision_ps"],
        "cmp_q_ps": blk["cmp_q_ps"],
        "offsets_v": [float(x) for x in off],
        "offsets_note": offsets.SIGMA_NOTE,
        "trims": [int(t) for t in trims],
        "trim_residue_v": [float(x) for x in resid],
        "trim_residue_worst_mv": float(np.abs(resid).max() * 1e3),
        "trim_curve_v": [float(x) for x in curve],
        "outer_level_flash_v": outer_level,
        "outer_threshold_v": float(thr[6]),
        "thresholds_v": [float(x) for x in thr],
        "cursor_first": -N_PRE_REPORT,
        "cursors_hold_v": [float(x) * responses.LEVEL_V for x in c_hold[sel]],
        "cursors_th_in_v": [float(x) * responses.LEVEL_V for x in c_in[sel]],
        "tap_trace_last": [int(x) for x in trace[-1]] if len(trace) else [],
        "ffe_start": list(FFE_START),
        "prbs_seed_lane": lanespec.PRBS_SEED_LANE,
        "time_s": clock,
    }
    out.update(figs)
    out.update(ser_keys(figs, channel))
    return out


NOISE_CONVENTION = ("noise_rms white at the pad over 0..4 GHz, integrated through |2 H_afe H_th|^2 over the "
                    "whole band (measured data and the high-band extension)")


def _int_setting(name, v, lo, hi):
    """An integer lo..hi (a bool, a fraction or a value out of range raises)."""
    ok = isinstance(v, (int, float, np.integer, np.floating)) and not isinstance(v, (bool, np.bool_)) \
        and np.isfinite(v) and int(v) == v and lo <= int(v) <= hi
    if not ok:
        raise ValueError(f"{name} must be an integer {lo}..{hi}, got {v!r}")
    return int(v)


def check_settings(settings):
    """The logic's settings, checked: span 0..3, five FFE taps and the DFE tap -127..127 (integers),
    phase_code PHASE_MIN..PHASE_MAX of model.lanespec, 28 trim codes -32..31. A missing key raises KeyError,
    a bad value ValueError. Returns a plain copy (ints and lists)."""
    if not isinstance(settings, dict):
        raise ValueError("settings must be a dict of span, ffe, d1, phase_code, trims")
    missing = [k for k in SETTING_KEYS if k not in settings]
    if missing:
        raise KeyError(f"settings miss {', '.join(missing)}")
    span = _int_setting("span", settings["span"], 0, lanespec.N_SPANS - 1)
    ffe = list(settings["ffe"])
    if len(ffe) != equaliser.N_TAPS:
        raise ValueError(f"the FFE has {equaliser.N_TAPS} taps, got {len(ffe)}")
    ffe = [_int_setting(f"ffe[{i}]", t, -equaliser.TAP_MAX, equaliser.TAP_MAX) for i, t in enumerate(ffe)]
    d1 = _int_setting("d1", settings["d1"], -equaliser.TAP_MAX, equaliser.TAP_MAX)
    code = _int_setting("phase_code", settings["phase_code"], lanespec.PHASE_MIN, lanespec.PHASE_MAX)
    trims = [int(t) for t in offsets.check_trims(settings["trims"])]
    return {"span": span, "ffe": ffe, "d1": d1, "phase_code": code, "trims": trims}


def cosim_settings(result):
    """The settings that the RTL's closed loop ended with (model.cosim.run_closed_loop's result: span,
    taps, d1, phase_code, trims) in evaluate's form, checked."""
    return check_settings({"span": result["span"], "ffe": result["taps"], "d1": result["d1"],
                           "phase_code": result["phase_code"], "trims": result["trims"]})


def evaluate(inputs, figures, channel, corner_params, settings, offsets_v, n_count=N_COUNT, setting=None,
             s21=None, trim_scale=None, pair_gains=None):
    """The model's figures at settings found elsewhere (the logic's own, at the end of its training).

    settings: dict(span, ffe (5 ints), d1, phase_code, trims (28 ints)), checked by check_settings;
    offsets_v: the 28 comparator offsets (V) the logic calibrated against (zeros for the transistor lane), or
    4 span codes of 28 (the offsets at each span's references); trim_scale, pair_gains: LaneModel's;
    setting: the CTLE setting, 'long' or 'short' (default the channel's own; needed on mid6 and mid8, which have
    none: lanespec.own_setting); s21 as in run_model.
    The same front end, noise convention, comparator noise and trim curve as run_model and
    model.frontend.LaneModel; phase_code 0 is LaneModel's start_phase_s (the hold node's pulse peak in the
    channel's own CTLE setting, whatever `setting` is; on mid6 and mid8 in `setting`), and the sampling instant is
    start_phase_s + phase_code * UI/64. The eyes, eye centres, SER estimate and count come from figures_at,
    the very code of run_model. Returns a dict (see model/README.md, "Figures at given settings").
    """
    t_start = time.perf_counter()
    noise_rms, jitter_ui = corner_noise(corner_params)
    st = check_settings(settings)
    setting = lanespec.own_setting(channel, setting)
    blk, fe = load_lane(inputs, figures, channel, s21)
    clock = {"responses_s": time.perf_counter() - t_start}
    # The co-simulation's own lane on this front end: its start phase, its hold-node noise a setting, its
    # comparator noise and its thresholds (offsets, trims through the trim curve) are the ones used here.
    lane = frontend.LaneModel(blk, figures, channel, {"noise_rms": noise_rms, "jitter_ui": jitter_ui},
                              offsets_v, blk["trim_curve"], lanespec.RNG_COSIM, frontend=fe,
                              trim_scale=trim_scale, pair_gains=pair_gains, setting=setting)
    tau0 = lane.start_phase_s
    tau = lane.tau(st["phase_code"])
    theta = lane.theta(st["span"], 0, st["trims"])
    sigma = lane.sigma[setting]
    thr = frontend.ladder_for(lane.thresholds, st["span"], 0)
    resid = offsets.residues(frontend.offsets_at(lane.offsets_v, st["span"]), lane.trim_curve, st["trims"],
                             lane.trim_scale)
    figs = figures_at(fe, setting, tau0, tau, theta, sigma, lane.jitter_ui * UI, lane.cmp_noise,
                      st["ffe"], st["d1"], n_count, ser=True, clock=clock)
    _, outer_level = span_at(fe.p_hold[setting], blk["thresholds"], tau, fe.held[setting])
    clock["total_s"] = time.perf_counter() - t_start
    out = {
        "channel": channel,
        "ctle_setting": setting,
        "settings": st,
        "span_code": st["span"],
        "ffe": st["ffe"],
        "d1": st["d1"],
        "phase_code": st["phase_code"],
        "start_phase_s": tau0,
        "start_phase_rule": "LaneModel's: the peak of the hold node's pulse response in the channel's own "
                            "CTLE setting (on a channel without one, in the setting evaluated)",
        "phase_s": tau,
        "phase_minus_eye_centre_ps": (tau - figs["eye_centre_phase_s"]) * 1e12,
        "phase_minus_eye_centre_th_in_ps": (tau - figs["eye_centre_th_in_phase_s"]) * 1e12,
        "noise_rms_v": noise_rms,
        "jitter_ui": jitter_ui,
        "noise_at_hold_v": sigma,
        "noise_bandwidth_hz": fe.noise_bw[setting],
        "noise_convention": NOISE_CONVENTION,
        "cmp_noise_v": lane.cmp_noise,
        "offsets_v": [float(x) for x in frontend.offsets_at(lane.offsets_v, st["span"])],
        "trim_scale": [float(x) for x in lane.trim_scale],
        "trims": st["trims"],
        "trim_residue_v": [float(x) for x in resid],
        "trim_residue_worst_mv": float(np.abs(resid).max() * 1e3),
        "outer_level_flash_v": outer_level,
        "outer_threshold_v": float(thr[6]),
        "thresholds_v": [float(x) for x in thr],
        "time_s": clock,
    }
    out.update(figs)
    out.update(ser_keys(figs, channel))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="Idryx first link model at one corner")
    ap.add_argument("--inputs", required=True, help="folder with afe_ac_long.txt, afe_ac_short.txt, th_ac.txt")
    ap.add_argument("--figures", required=True, help="JSON file of the block figures")
    ap.add_argument("--channel", default="long", choices=lanespec.CHANNELS)
    ap.add_argument("--setting", choices=lanespec.CTLE_SETTINGS,
                    help="the CTLE setting (default the channel's own; needed on mid6 and mid8)")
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
    try:
        setting = lanespec.own_setting(args.channel, args.setting)
    except ValueError as exc:
        ap.error(str(exc))
    out = run_model(args.inputs, figures, channel=args.channel, corner_params=params, setting=setting)
    with open(args.out, "w") as fh:
        json.dump(out, fh, indent=1)
    sys.stderr.write(report(out))
    if not out["mm_converged"]:
        sys.stderr.write(f"FAILED: the Mueller-Muller passes did not converge in {MM_PASSES}: the span at the last "
                         "lock is not the one it ran with\n")
        sys.exit(1)


def report(out):
    """A plain-text summary of a run_model result (model figures)."""
    ch = out["channel"]
    lines = [
        f"link model (model, not transistors), {ch} channel, CTLE {out['ctle_setting']} setting",
        f"  assumes noise {out['noise_rms_v'] * 1e3:.2f} mV rms at the pad (white over 0..4 GHz; "
        f"{out['noise_at_hold_v'] * 1e3:.2f} mV rms at the hold node, {out['noise_at_hold_nyquist_only_v'] * 1e3:.2f} "
        f"mV if only 0..4 GHz were counted), jitter {out['jitter_ui']:.3f} UI rms, comparator noise "
        f"{out['cmp_noise_v'] * 1e3:.1f} mV rms",
        f"  offsets: {out['offsets_note']}; trimmed residue at most {out['trim_residue_worst_mv']:.2f} mV",
        f"  start phase {out['start_phase_s'] * 1e12:.1f} ps (hold node's pulse peak); Mueller-Muller lock "
        f"{out['phase_s'] * 1e12:.1f} ps (phase_code {out['mm_phase_code']})",
        f"  eye centre at the hold node {out['eye_centre_phase_s'] * 1e12:.1f} ps (MM {out['mm_minus_eye_centre_ps']:+.1f} ps), "
        f"at the track-and-hold input {out['eye_centre_th_in_phase_s'] * 1e12:.1f} ps "
        f"(MM {out['mm_minus_eye_centre_th_in_ps']:+.1f} ps); first cut's rule {out['first_cut_phase_s'] * 1e12:.1f} ps",
        "  Mueller-Muller detector's rest point at these taps (noise-averaged scan): from phase_code 0 "
        + ("none in the scan" if out.get("mm_detector_zero_code") is None
           else f"{out['mm_detector_zero_code']:+.1f}") + ", from the lock "
        + ("none in the scan" if out.get("mm_detector_rest_from_phase_code") is None
           else f"{out['mm_detector_rest_from_phase_code']:+.1f}"),
        f"  eyes at the lock: flash {out['eye_flash_mv']:.1f} mV, track-and-hold input {out['eye_th_in_mv']:.1f} mV; "
        f"at the centres: {out['eye_flash_mv_at_centre']:.1f} mV and {out['eye_th_in_mv_at_centre']:.1f} mV",
        f"  span code {out['span_code']}, FFE {out['ffe']}, DFE {out['d1']}; Mueller-Muller passes "
        f"{len(out['mm_passes'])}, mm_converged = {out['mm_converged']}",
        f"  check: {out['model_bit_errors']} bit errors in {out['model_bits_checked']} bits",
    ]
    if "ser" in out:
        lines.append(f"  ser_{ch} (estimate) {out['ser']:.3e}, with error propagation at most {out['ser_bound']:.3e}")
    if "ser_count" in out:
        lines.append(f"  bit-by-bit count: {out['count_symbol_errors']} symbol errors in {out['count_symbols']} "
                     f"symbols ({out['count_bit_errors']} bit errors in {out['count_bits']} bits)")
    lines.append("  time: " + ", ".join(f"{k} {v:.2f}" for k, v in out["time_s"].items()))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()

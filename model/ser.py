# SPDX-License-Identifier: Apache-2.0
"""The symbol error ratio estimate of the lane (model), and the bit-by-bit count beside it.

Both are estimates that assume the noise and jitter they are given (the specification's 2 mV rms input
noise and 0.02 UI rms jitter unless a corner says otherwise); the taps are the trained ones, frozen.

Statistical estimate (`statistical_ser`), over every symbol of the pattern in its full ISI context:
  The TX sends a PRBS7 forever (period P = 127 symbols) and symbol n goes to slice n mod 4, so the
  L = 4P = 508 pairs (pattern position n mod P, slice n mod 4) are equally likely; each is taken once.
  Sample of symbol n, the lane's own (model/frontend.py's draw_samples):
      x = mu_n + delta * slope_n + delta^2/2 * curv_n + w,   delta ~ N(0, sigma_j^2),  w ~ N(0, sigma_hold^2)
  independent from symbol to symbol. The jitter is integrated exactly through that second-order term
  (code_pmf_jitter): given delta = u sigma_j the sample is Gaussian about m(u) = mu + a u + b u^2
  (a = sigma_j slope, b = sigma_j^2 curv / 2), and the code's PMF is the integral over u of the
  Gaussian-sample PMF below, on a uniform grid in u over +-9 (the mass beyond: 2e-19) fine enough that
  m(u) moves by at most a quarter of the sample's own noise sqrt(sigma_hold^2 + sigma_c^2) a step (with
  no noise at all, exactly by the roots of m(u) = theta_i). Where curv = 0 the sample is Gaussian, mean
  mu, variance sigma_hold^2 + sigma_j^2 slope^2, and that closed form is used. A linearised jitter
  (Gaussian with variance sigma_hold^2 + sigma_j^2 slope^2 whatever the curvature) was used first and
  was a factor of about 1000 optimistic on the short channel 43 ps after the eye centre, where the
  curvature term bends one tail of the sample (design-failure note "Model: SER estimate with linearised
  jitter").
  Flash, exact: comparator i of slice s decides 1 when x + n_i > theta_{s,i} (theta with the ladder's
  threshold, the drawn offset and the trim's shift, i.e. the trim residue included), n_i ~ N(0, sigma_c^2)
  independent. Given x the 128 thermometer patterns have probability prod_i p_i^b_i (1 - p_i)^(1 - b_i),
  p_i = Phi((x - theta_i)/sigma_c); each pattern maps to its code through measure.therm_to_code (the
  bubble correction); the code's PMF is the integral of that over x's Gaussian (trapezoid on a grid
  that is fine, sigma_c/8, within 8 sigma_c of each threshold and sigma/32 elsewhere, over +-10 sigma,
  normalised by the grid's own integral of the Gaussian).
  With sigma_c = 0 the pattern is constant between thresholds and the PMF is a sum of Gaussian
  interval probabilities; with sigma = 0 it is the product at x = mu.
  FFE, exact on the codes' PMFs: y_n = sum_i tap_i (2 c_{n+1-i} - 7), the five codes independent
  (independent samples), so y's PMF is the convolution of the five scaled code PMFs.
  DFE with the correct previous decision: z = y_n - d1 * s_{n-1} (s_{n-1} the symbol sent), sliced at
  0, +-2G (model.equaliser.slice_level); P(error_n) = P(slice(z) != s_n). ser = mean over the L symbols.
  Error propagation is left out of `ser`, and bounded: q = the largest over the L symbols of P(error_n)
  with the previous decision one level off (either side, where that is a level), and
  ser_bound = ser / (1 - q) (a wrong decision two or more levels off is not covered).

Bit-by-bit count (`count_ser`): N symbols of PRBS7 through the same samples (noise, jitter), the 28
comparators with their offsets, trims and noise, bubble correction, model.equaliser.equalise with the
frozen taps (its DFE carries its own decisions, so error propagation is in), symbol errors counted
after a settling skip. Its resolution is about 1/N: with 10^6 symbols a ratio of 1e-4 is about 100 errors.
"""
import numpy as np
from scipy.special import log_ndtr, ndtr

from model import equaliser, measure
from model.frontend import draw_samples, flash_therm

N_THERM = 7
G = equaliser.G
_PATTERNS = ((np.arange(128)[:, None] >> np.arange(N_THERM)[None, :]) & 1).astype(np.int64)   # (128, 7)
_PATTERN_CODE = measure.therm_to_code(_PATTERNS)                                               # (128,)
_ONEHOT = np.zeros((128, 8))
_ONEHOT[np.arange(128), _PATTERN_CODE] = 1.0


def _finite(name, x):
    a = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} must be finite")
    return a


def code_pmf(mu, sigma, theta, sigma_c):
    """PMF (8,) of one sample's bubble-corrected code: x ~ N(mu, sigma^2), comparator i decides 1 when
    x + n_i > theta[i], n_i ~ N(0, sigma_c^2) independent (see the module)."""
    mu = float(_finite("mu", mu))
    th = _finite("theta", theta)
    if th.shape != (N_THERM,):
        raise ValueError(f"theta must be {N_THERM} thresholds")
    if not (sigma >= 0 and sigma_c >= 0) or not np.isfinite(sigma) or not np.isfinite(sigma_c):
        raise ValueError("sigma and sigma_c must be finite and >= 0")
    if sigma_c == 0:
        # The pattern is constant between the sorted thresholds.
        edges = np.unique(th)
        pmf = np.zeros(8)
        bounds = np.concatenate([[-np.inf], edges, [np.inf]])
        for a, b in zip(bounds[:-1], bounds[1:]):
            xm = (a + b) / 2 if np.isfinite(a) and np.isfinite(b) else (b - 1 if np.isfinite(b) else a + 1)
            code = int(measure.therm_to_code((xm > th).astype(np.int64)))
            if sigma == 0:
                # a sample on a threshold decides 0 there (x > theta is strict): intervals (a, b]
                p = float((mu > a) and (mu <= b))
            else:
                za, zb = (a - mu) / sigma, (b - mu) / sigma
                # upper tails from the survival side for precision
                p = float(ndtr(-za) - ndtr(-zb)) if za > 0 else float(ndtr(zb) - ndtr(za))
            pmf[code] += p
        return pmf
    if sigma == 0:
        xs = np.array([mu])
        w = np.array([1.0])
    else:
        coarse = mu + sigma * np.linspace(-10, 10, 641)
        fine = (th[:, None] + sigma_c * np.linspace(-8, 8, 129)[None, :]).ravel()
        xs = np.unique(np.concatenate([coarse, fine[(fine > coarse[0]) & (fine < coarse[-1])]]))
        phi = np.exp(-0.5 * ((xs - mu) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
        dx = np.diff(xs)
        w = np.zeros(xs.size)
        w[:-1] += dx / 2
        w[1:] += dx / 2
        w *= phi
    z = (xs[:, None] - th[None, :]) / sigma_c            # (G, 7)
    lp, lq = log_ndtr(z), log_ndtr(-z)
    logp = lp @ _PATTERNS.T + lq @ (1 - _PATTERNS).T      # (G, 128)
    pc = np.exp(logp) @ _ONEHOT                           # (G, 8)
    pmf = w @ pc
    total = w.sum()                    # the quadrature's own integral of the Gaussian: normalises its error
    if abs(total - 1) > 1e-3 or abs(pmf.sum() / total - 1) > 1e-9:
        raise ValueError(f"the code PMF sums to {pmf.sum()} of {total}: the integration grid failed")
    return pmf / total


N_JIT_SIGMAS = 9.0                 # the jitter's integration range, +-9 sigma (the mass beyond: 2e-19)
JIT_STEP_MAX = 0.1                 # the coarsest step of that grid, in jitter sigmas
JIT_NODES_MAX = 40001              # a finer grid is refused (a sample with almost no noise of its own)


def _code_probs(xs, th, sigma_c):
    """P(code | x) (G, 8) for the held values xs through the seven comparators with noise sigma_c."""
    xs = np.asarray(xs, dtype=float)
    if sigma_c == 0:
        codes = measure.therm_to_code((xs[:, None] > th[None, :]).astype(np.int64))
        out = np.zeros((xs.size, 8))
        out[np.arange(xs.size), codes] = 1.0
        return out
    z = (xs[:, None] - th[None, :]) / sigma_c
    logp = log_ndtr(z) @ _PATTERNS.T + log_ndtr(-z) @ (1 - _PATTERNS).T
    return np.exp(logp) @ _ONEHOT


def _interval_probs(means, sigma, th):
    """P(code) (U, 8) of x ~ N(means, sigma^2), sigma > 0, through comparators without noise."""
    edges = np.unique(th)
    bounds = np.concatenate([[-np.inf], edges, [np.inf]])
    out = np.zeros((means.size, 8))
    for a, b in zip(bounds[:-1], bounds[1:]):
        xm = (a + b) / 2 if np.isfinite(a) and np.isfinite(b) else (b - 1 if np.isfinite(b) else a + 1)
        code = int(measure.therm_to_code((xm > th).astype(np.int64)))
        za, zb = (a - means) / sigma, (b - means) / sigma
        out[:, code] += np.where(za > 0, ndtr(-za) - ndtr(-zb), ndtr(zb) - ndtr(za))
    return out


def _pmf_no_noise(mu, a, b, th):
    """PMF (8,) of the code of x = mu + a u + b u^2, u ~ N(0, 1), b != 0, comparators without noise:
    exact, from the roots of x(u) = theta_i."""
    roots = []
    for t in th:
        disc = a * a - 4 * b * (mu - t)
        if disc > 0:
            q = -0.5 * (a + np.copysign(np.sqrt(disc), a if a != 0 else 1.0))
            roots += [q / b, (mu - t) / q] if q != 0 else [-a / (2 * b)]
    u_br = np.unique(np.array(roots, dtype=float))
    bounds = np.concatenate([[-np.inf], u_br, [np.inf]])
    pmf = np.zeros(8)
    for lo, hi in zip(bounds[:-1], bounds[1:]):
        if np.isfinite(lo) and np.isfinite(hi):
            um = (lo + hi) / 2
        else:                          # an end interval (or the whole line, with no root)
            um = hi - 1 if np.isfinite(hi) else (lo + 1 if np.isfinite(lo) else 0.0)
        code = int(measure.therm_to_code(((mu + a * um + b * um * um) > th).astype(np.int64)))
        pmf[code] += float(ndtr(-lo) - ndtr(-hi)) if lo > 0 else float(ndtr(hi) - ndtr(lo))
    return pmf


def code_pmf_jitter(mu, slope, curv, sigma, jitter_s, theta, sigma_c):
    """PMF (8,) of one sample's bubble-corrected code for the lane's sample
    x = mu + delta slope + delta^2/2 curv + w, delta ~ N(0, jitter_s^2), w ~ N(0, sigma^2), through
    comparators i deciding 1 when x + n_i > theta[i], n_i ~ N(0, sigma_c^2) (see the module)."""
    mu, slope, curv = (float(_finite(n, v)) for n, v in (("mu", mu), ("slope", slope), ("curv", curv)))
    th = _finite("theta", theta)
    if th.shape != (N_THERM,):
        raise ValueError(f"theta must be {N_THERM} thresholds")
    for name, v in (("sigma", sigma), ("jitter_s", jitter_s), ("sigma_c", sigma_c)):
        if not (np.isfinite(v) and v >= 0):
            raise ValueError(f"{name} must be finite and >= 0")
    a, b = jitter_s * slope, 0.5 * jitter_s ** 2 * curv
    if b == 0:
        # a Gaussian sample: the jitter's slope term adds its variance
        return code_pmf(mu, float(np.hypot(sigma, a)), th, sigma_c)
    s_eff = float(np.hypot(sigma, sigma_c))
    if s_eff == 0:
        return _pmf_no_noise(mu, a, b, th)
    # u grid: m(u) moves by at most s_eff / 4 a step (|m'(u)| <= |a| + 2 |b| U)
    step = min(JIT_STEP_MAX, s_eff / (4 * (abs(a) + 2 * abs(b) * N_JIT_SIGMAS)))
    n_u = 2 * int(np.ceil(N_JIT_SIGMAS / step)) + 1
    if n_u > JIT_NODES_MAX:
        raise ValueError(f"the jitter integral needs {n_u} nodes (the sample's own noise {s_eff:.3g} V "
                         f"against its jitter terms {a:.3g}, {b:.3g} V): too fine")
    u = np.linspace(-N_JIT_SIGMAS, N_JIT_SIGMAS, n_u)
    wu = np.exp(-0.5 * u * u)
    wu /= wu.sum()                     # the grid's own integral of the Gaussian (trapezoid; ends ~0)
    m = mu + a * u + b * u * u
    if sigma == 0:
        pmf = wu @ _code_probs(m, th, sigma_c)
    elif sigma_c == 0:
        pmf = wu @ _interval_probs(m, sigma, th)
    else:
        # the held value's density, a mixture of Gaussians about m(u), on an x grid of step
        # min(sigma, sigma_c)/4 over the mixture's span +-10 sigma, and P(code | x) on that grid
        h = min(sigma, sigma_c) / 4
        x = np.arange(m.min() - 10 * sigma, m.max() + 10 * sigma + h, h)
        keep = wu > 1e-300
        dens = np.zeros(x.size)
        for lo in range(0, int(keep.sum()), 256):
            mm, ww = m[keep][lo:lo + 256], wu[keep][lo:lo + 256]
            dens += ww @ np.exp(-0.5 * ((x[None, :] - mm[:, None]) / sigma) ** 2)
        dens *= h / (sigma * np.sqrt(2 * np.pi))
        total = dens.sum()
        if abs(total - 1) > 1e-6:
            raise ValueError(f"the jittered sample's density integrates to {total}: the grid failed")
        pmf = (dens @ _code_probs(x, th, sigma_c)) / total
    if abs(pmf.sum() - 1) > 1e-6:
        raise ValueError(f"the jittered code PMF sums to {pmf.sum()}: the integration failed")
    return pmf / pmf.sum()


def ffe_pmf(pmfs, ffe):
    """PMF of y = sum_i tap_i * (2 c_i - 7) for five independent codes with PMFs pmfs[i] (i = tap index:
    pmfs[0] is the code of symbol n+1, pmfs[1] of symbol n, ...). Returns (y_min, pmf) on integers."""
    ffe, _ = equaliser.check_taps(ffe, 0)
    p = np.asarray(pmfs, dtype=float)
    if p.shape != (len(ffe), 8) or np.any(p < -1e-15) or not np.all(np.isfinite(p)):
        raise ValueError("pmfs must be (5, 8) probabilities")
    vals = 2 * np.arange(8) - 7
    span = 7 * sum(abs(t) for t in ffe)
    out = np.zeros(2 * span + 1)
    out[span] = 1.0
    for tap, pm in zip(ffe, p):
        if tap == 0:
            continue
        new = np.zeros_like(out)
        for v, pv in zip(vals, pm):
            if pv == 0:
                continue
            sh = tap * v
            if sh >= 0:
                new[sh:] += pv * out[:out.size - sh]
            else:
                new[:sh] += pv * out[-sh:]
        out = new
    return -span, out


def _error_prob(y0, pmf, d1, s_prev, s_now):
    y = y0 + np.arange(pmf.size)
    dec = equaliser.slice_level(y - int(d1) * int(s_prev))
    return float(pmf[dec != s_now].sum())


def statistical_ser(mu, slope, curv, levels, sigma_hold, jitter_s, theta, sigma_c, ffe, d1):
    """The statistical SER estimate over a periodic pattern (see the module).

    mu, slope, curv: the hold node's noise-free sample and its time derivatives for one period of the
    pattern (model.frontend tables, V and V/s); levels: that period's level indices 0..3; sigma_hold: the
    hold node's noise (V rms); jitter_s: the jitter (s rms); theta: (4, 7) comparator thresholds (V);
    sigma_c: the comparator noise (V rms); ffe, d1: the frozen taps.
    Returns a dict: ser, ser_bound, q_propagation, per_symbol (L,), and the assumptions.
    """
    mu, slope, curv = (_finite(n, a) for n, a in (("mu", mu), ("slope", slope), ("curv", curv)))
    lev = np.asarray(levels)
    P = mu.size
    if P < 2 or slope.shape != (P,) or curv.shape != (P,) or lev.shape != (P,):
        raise ValueError("mu, slope, curv and levels must be equal 1-d arrays of one period")
    if not np.all(np.isin(lev, (0, 1, 2, 3))):
        raise ValueError("levels must be level indices 0..3")
    th = _finite("theta", theta)
    if th.shape != (4, N_THERM):
        raise ValueError("theta must be (4 slices, 7 comparators)")
    for name, v in (("sigma_hold", sigma_hold), ("jitter_s", jitter_s), ("sigma_c", sigma_c)):
        if not (np.isfinite(v) and v >= 0):
            raise ValueError(f"{name} must be finite and >= 0")
    ffe, d1 = equaliser.check_taps(ffe, d1)
    L = int(np.lcm(P, 4))
    n = np.arange(L)
    m, sl = n % P, n % 4
    pmfs = np.array([code_pmf_jitter(mu[m[i]], slope[m[i]], curv[m[i]], sigma_hold, jitter_s, th[sl[i]],
                                     sigma_c) for i in range(L)])
    s_sent = 2 * lev[m].astype(np.int64) - 3
    per = np.empty(L)
    q = 0.0
    for i in range(L):
        win = pmfs[[(i + 1 - t) % L for t in range(len(ffe))]]     # codes of n+1, n, n-1, n-2, n-3
        y0, py = ffe_pmf(win, ffe)
        sp = s_sent[(i - 1) % L]
        per[i] = _error_prob(y0, py, d1, sp, s_sent[i])
        for wrong in (sp - 2, sp + 2):
            if wrong in (-3, -1, 1, 3):
                q = max(q, _error_prob(y0, py, d1, wrong, s_sent[i]))
    ser = float(per.mean())
    bound = ser / (1 - q) if q < 1 else float("inf")
    return {"ser": ser, "ser_bound": float(bound), "q_propagation": float(q), "per_symbol": per,
            "symbols": L, "sigma_hold_v": float(sigma_hold), "jitter_s": float(jitter_s),
            "sigma_cmp_v": float(sigma_c), "worst_symbol_error": float(per.max())}


def count_ser(tabs, levels, n_symbols, sigma_hold, jitter_s, theta, sigma_c, ffe, d1, rng, skip=64):
    """Bit-by-bit count: n_symbols of the periodic pattern (tables `tabs` of model.frontend for one period,
    levels its level indices) through noise, jitter, the 28 comparators and the equaliser with frozen taps.
    Returns a dict of symbol_errors, symbols_checked, bit_errors, bits_checked, ser_count."""
    if int(n_symbols) != n_symbols or n_symbols <= skip + 8:
        raise ValueError("n_symbols must be an integer larger than the skip")
    lev = np.asarray(levels)
    P = lev.size
    if any(np.shape(t) != (P,) for t in tabs):
        raise ValueError("the tables and the levels must be one period each")
    th = _finite("theta", theta)
    if th.shape != (4, N_THERM):
        raise ValueError("theta must be (4 slices, 7 comparators)")
    n = np.arange(int(n_symbols))
    r = draw_samples(tabs, n, jitter_s, sigma_hold, rng)
    codes = measure.therm_to_code(flash_therm(r, n % 4, th, sigma_c, rng))
    dec = equaliser.equalise(codes, ffe, d1)
    sent = lev[n % P]
    lag, bit_errors, bits_checked = measure.count_bits(sent, dec, lag=0, skip=skip)
    sym_err = int(np.count_nonzero(dec[skip:] != sent[skip:]))
    checked = int(n_symbols) - skip
    return {"symbol_errors": sym_err, "symbols_checked": checked, "bit_errors": int(bit_errors),
            "bits_checked": int(bits_checked), "ser_count": sym_err / checked}

"""The symbol error ratio estimate of the lane (model), and the bit-by-bit count beside it.

Both are estimates that assume the noise and jitter they are given (the specification's 2 mV rms input
noise and 0.02 UI rms jitter unless a corner says otherwise); the taps are the trained ones, frozen.

Statistical estimate (`statistical_ser`), over every symbol of the pattern in its full ISI context:
  The TX sends a PRBS7 forever (period P = 127 symbols) and symbol n goes to slice n mod 4, so the
  L = 4P = 508 pairs (pattern position n mod P, slice n mod 4) are equally likely; each is taken once.
  Sample of symbol n (model/frontend.py): Gaussian,
      mean  mu_n + sigma_j^2/2 * curv_n,     variance  sigma_hold^2 + sigma_j^2 * slope_n^2
  (jitter delta ~ N(0, sigma_j^2) through the second-order Taylor expansion; the variance of its
  delta^2 term is left out), independent from symbol to symbol.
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
    mean = mu[m] + 0.5 * jitter_s ** 2 * curv[m]
    sd = np.sqrt(sigma_hold ** 2 + (jitter_s * slope[m]) ** 2)
    pmfs = np.array([code_pmf(mean[i], sd[i], th[sl[i]], sigma_c) for i in range(L)])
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

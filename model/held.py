# SPDX-License-Identifier: Apache-2.0
"""The held response: each slice's held value at its strobe against the linear model's value.

The linear model (model/frontend.py) gives the hold node's value of symbol n at the sampling instant tau,
x_n(tau) = sum_j a_(n-j) p_hold(tau + j UI), from small-signal responses (the ctle bench's ac with tracking
track-and-hold loads, the th bench's track-mode ac). The transistor front end compresses the outer PAM4
levels (the CTLE's input pair has a linear range well under the pads' swing), and the hold adds its own
effects (the switch's charge and the dummy's, feedthrough while holding): what the flash sees is slice s's
held value at its strobe, taken here as a memoryless function of the linear value:

    y = f_s(x_n(tau + d)),   f_s(x) = o_s + g1_s x + g2_s x^2 + g3_s x^3

fitted by least squares (fit_delayed, fit) to the afe_th bench's held samples (benches/afe_th.py: the bench
transmitter, the long channel, rx_afe and the four slices in transistors, nominal devices, at the corner)
against the linear model's prediction of the same symbols (model/frontend.py's fit_held: the record's own
symbols, zero before its first, as the bench's transmitter sits at the mid level before it). The bench's
clocks hold the linear model's sample at tau by the model's one definition of the sampling instant
(model/blocks.py's bench_clock_fall_s, from the ac responses and the clock buffer's and track-and-hold's
small-signal timing); d, the delay, is how much later (d > 0) or earlier (d < 0) the linear value lies that
the large-signal front end's held value follows.

Which terms, from the data (the bench is deterministic: its residual is the model's misfit, not noise):
  - the odd pair g1, g3 always (a symmetric differential front end is odd);
  - the delay d only where it lowers the pooled odd model's residual significantly (an F test of one more
    coefficient at P_KEEP) and moves a held value by more than KEEP_TOL_V (d from a scan over
    +-DELAY_SPAN_S, refined; a least at the scan's end fails);
  - the even pair o, g2 only where the data say so by the same rule (F test and KEEP_TOL_V);
  - one set for each slice only where the slices differ by the same rule (the per-slice sets against one
    set for all four); otherwise one set serves the four slices, as the linear model's one signal does.
The fit's rms residual is the part that a memoryless response does not hold: the front end's large-signal
memory (an outer neighbour's ISI compressed with it, for one) and the linear pulse's own error.
A fit that cannot be made raises ValueError: fewer than MIN_SAMPLES samples of a slice, a PAM4 level that a
slice never holds, a non-finite sample, or a response whose levels' means do not rise with the level.

A cubic that compresses (g3 < 0) turns down beyond its turning points, where f' = 0: there f is held at its
extreme (it saturates, as the front end does), so it never falls and no pair of levels is ever reordered,
wherever the model samples.

In the model (model/frontend.py's FrontEnd.tables) the held response maps the linear tables of the hold node
taken d after the instant (mu, slope, curv; the sample r = mu + delta slope + delta^2/2 curv for a jitter
delta) to the held ones, to the same second order in delta:

    mu' = f(mu),   slope' = f'(mu) slope,   curv' = f'(mu) curv + f''(mu) slope^2

The noise at the hold node is the linear model's, added after f (at the outer levels, where f' is below
g1, that overstates it a little). The identity (g1 = 1, every other term 0, no delay) leaves every table, and
so the model, as it was.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy import stats

from model import lanespec

N_SLICES = lanespec.N_SLICES
TERMS = ("o", "g1", "g2", "g3")       # the coefficients of f, in this order: volts, 1, 1/V, 1/V^2
ODD = (1, 3)                          # the powers of x always fitted
EVEN = (0, 2)                         # the powers fitted only where the data say so
DELAY_SPAN_S = 40e-12                 # the delay scan: +-40 ps (+-20 phase codes) ...
DELAY_STEP_S = 1e-12                  # ... in 1 ps steps, then refined
MIN_SAMPLES = 12                      # a slice's samples at the least (four coefficients, four levels, and
                                      # four more for the per-slice test's residual)
P_KEEP = 0.01                         # a term's (or the per-slice sets') F test: kept below this P value ...
KEEP_TOL_V = 0.5e-3                   # ... and only if it moves a held value by more than this (0.5 mV, half
                                      # the lane's 1 mV tolerance on a held sample)


def turning_points(g1, g2, g3):
    """(x_lo, x_hi): the interval about 0 on which f' = g1 + 2 g2 x + 3 g3 x^2 > 0 (g1 > 0): the nearest real
    roots of f' below and above 0, -inf or +inf where there is none."""
    roots = np.roots([3 * g3, 2 * g2, g1]) if (g3 != 0 or g2 != 0) else np.array([])
    real = np.real(roots[np.abs(np.imag(roots)) <= 1e-12 * np.maximum(1.0, np.abs(roots))])
    lo, hi = real[real < 0], real[real > 0]
    return (float(lo.max()) if lo.size else -np.inf), (float(hi.min()) if hi.size else np.inf)


class HeldResponse:
    """f_s(x) = o_s + g1_s x + g2_s x^2 + g3_s x^3 for the four slices, coef (4 slices, 4 terms of TERMS), of
    the linear value delay_s after the instant asked for (DELAY: the held value is the compressed linear value
    at tau + delay_s). Beyond its turning points (a cubic that compresses turns down past them) f is held at
    its value there: it saturates and never falls, so no pair of levels is ever reordered."""

    def __init__(self, coef, delay_s=0.0):
        c = np.asarray(coef, dtype=float)
        if c.shape != (N_SLICES, len(TERMS)) or not np.all(np.isfinite(c)):
            raise ValueError(f"a held response is ({N_SLICES} slices, {len(TERMS)} terms), finite")
        if np.any(c[:, 1] <= 0):
            raise ValueError("a held response's linear gain g1 must be positive")
        if not np.isfinite(delay_s):
            raise ValueError("a held response's delay must be finite")
        self.coef = c
        self.delay_s = float(delay_s)
        self.limits = np.array([turning_points(*c[s, 1:]) for s in range(N_SLICES)])     # (4, 2)

    @classmethod
    def identity(cls):
        """f_s(x) = x for every slice, no delay: the linear model."""
        c = np.zeros((N_SLICES, len(TERMS)))
        c[:, 1] = 1.0
        return cls(c)

    def _c(self, slices):
        s = np.asarray(slices)
        if not np.all(np.isin(s, np.arange(N_SLICES))):
            raise ValueError(f"slices are 0..{N_SLICES - 1}")
        s = s.astype(np.int64)
        return self.coef[s].T, self.limits[s].T          # (4 terms, ...), (2, ...) for broadcasting

    def _inside(self, x, slices):
        (o, g1, g2, g3), (lo, hi) = self._c(slices)
        x = np.asarray(x, dtype=float)
        return (o, g1, g2, g3), np.clip(x, lo, hi), (x >= lo) & (x <= hi)

    def value(self, x, slices):
        """f_s(x) (V) for samples x of slices s (arrays of one shape, or a scalar slice), held beyond the
        turning points."""
        (o, g1, g2, g3), xc, _ = self._inside(x, slices)
        return o + xc * (g1 + xc * (g2 + xc * g3))

    def slope(self, x, slices):
        """f_s'(x) (0 beyond the turning points)."""
        (_, g1, g2, g3), xc, inside = self._inside(x, slices)
        return np.where(inside, g1 + xc * (2 * g2 + 3 * g3 * xc), 0.0)

    def curvature(self, x, slices):
        """f_s''(x) (1/V; 0 beyond the turning points)."""
        (_, _, g2, g3), xc, inside = self._inside(x, slices)
        return np.where(inside, 2 * g2 + 6 * g3 * xc, 0.0)

    def tables(self, mu, slope, curv):
        """The held tables from the linear ones (taken delay_s after the instant) of a pattern of whole capture
        cycles (entry m is sampled by slice m mod 4): mu' = f(mu), slope' = f'(mu) slope,
        curv' = f'(mu) curv + f''(mu) slope^2."""
        mu, slope, curv = (np.asarray(a, dtype=float) for a in (mu, slope, curv))
        if mu.ndim != 1 or mu.size % N_SLICES or slope.shape != mu.shape or curv.shape != mu.shape:
            raise ValueError(f"the tables must be one period of whole capture cycles ({N_SLICES} samples each)")
        s = np.arange(mu.size) % N_SLICES
        d1 = self.slope(mu, s)
        return self.value(mu, s), d1 * slope, d1 * curv + self.curvature(mu, s) * slope ** 2

    def gain(self, s):
        """g1_s, the small-signal gain of slice s's held value over the linear model's."""
        return float(self.coef[int(s), 1])

    def half_swing(self, a):
        """The held half swing of a symmetric pair of linear values +-a, over the four slices' mean:
        mean_s (f_s(a) - f_s(-a)) / 2 (the outer PAM4 level for a the outer level's main cursor)."""
        s = np.arange(N_SLICES)
        return float(np.mean((self.value(np.full(N_SLICES, a), s) - self.value(np.full(N_SLICES, -a), s)) / 2))

    def is_identity(self):
        return bool(np.array_equal(self.coef, HeldResponse.identity().coef)) and self.delay_s == 0.0


@dataclass
class Fit:
    """A fit's outcome: the response, and the record of what it found (for the bench's figures)."""
    response: HeldResponse
    per_slice: bool                   # one set a slice (the slices differ) or one for all
    even: bool                        # the even terms kept
    rms_residual_v: float             # rms of y - f(x) over the samples
    rms_linear_v: float               # rms of y - x: the linear model's own misfit
    n_samples: int
    x_range_v: tuple                  # the smallest and largest x fitted
    p_even: float                     # the F tests' P values
    p_slices: float
    delay_found_s: float = 0.0        # fit_delayed's: the delay of least residual, its test's P value and the
    p_delay: float = 1.0              # pooled odd model's rms residual at no delay
    rms_no_delay_v: float = float("nan")
    extra: dict = field(default_factory=dict)   # further figures of the caller's (name: number)

    def outer_ratio(self, a):
        """The outer level spacing over the inner one for the isolated PAM4 levels -3a, -a, a, 3a (a: a level's
        main cursor at the hold node), the four slices' mean: (f(3a) - f(a)) / (f(a) - f(-a)); 1 when linear."""
        s = np.arange(N_SLICES)
        f = {k: self.response.value(np.full(N_SLICES, k * a), s) for k in (-1, 1, 3)}
        return float(np.mean((f[3] - f[1]) / (f[1] - f[-1])))

    def figures(self):
        """The fit's figures (name: number), coefficients a slice in the units of their names."""
        out = {"held_fit_samples": self.n_samples, "held_fit_per_slice": int(self.per_slice),
               "held_fit_even_terms": int(self.even), "held_fit_rms_mv": self.rms_residual_v * 1e3,
               "held_linear_rms_mv": self.rms_linear_v * 1e3, "held_fit_p_even": self.p_even,
               "held_fit_p_slices": self.p_slices, "held_delay_ps": self.response.delay_s * 1e12,
               "held_delay_found_ps": self.delay_found_s * 1e12, "held_fit_p_delay": self.p_delay,
               "held_fit_rms_no_delay_mv": self.rms_no_delay_v * 1e3}
        out.update(self.extra)
        for s in range(N_SLICES):
            o, g1, g2, g3 = self.response.coef[s]
            out[f"held_offset_mv_slice{s}"] = o * 1e3
            out[f"held_g1_slice{s}"] = g1
            out[f"held_g2_per_v_slice{s}"] = g2
            out[f"held_g3_per_v2_slice{s}"] = g3
        return out


def _design(x, powers):
    return np.stack([x ** k for k in powers], axis=1)


def _lstsq(x, y, powers):
    """Least squares of y on the powers of x: (coefficients a power, residual sum of squares)."""
    a = _design(x, powers)
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    r = y - a @ c
    return c, float(r @ r)


def _model(x, y, slices, powers, per_slice):
    """Coefficients (4, 4 terms) of the model with these powers, one set or one a slice, and its RSS and
    number of coefficients."""
    coef = np.zeros((N_SLICES, len(TERMS)))
    rss, k = 0.0, 0
    groups = [np.flatnonzero(slices == s) for s in range(N_SLICES)] if per_slice else [np.arange(x.size)]
    for g, idx in enumerate(groups):
        c, r = _lstsq(x[idx], y[idx], powers)
        rows = [g] if per_slice else list(range(N_SLICES))
        for p, v in zip(powers, c):
            coef[rows, p] = v
        rss += r
        k += len(powers)
    return coef, rss, k


def _f_test(rss_small, k_small, rss_big, k_big, n):
    """P value of the F test of the bigger model's extra coefficients against the smaller model."""
    dof = n - k_big
    if dof <= 0 or k_big <= k_small:
        raise ValueError("too few samples for the fit's tests")
    if rss_big <= 0:
        return 0.0 if rss_small > 0 else 1.0
    f = ((rss_small - rss_big) / (k_big - k_small)) / (rss_big / dof)
    return float(stats.f.sf(max(f, 0.0), k_big - k_small, dof))


def _largest_change(coef_a, coef_b, x, slices):
    """The largest |f_a - f_b| over the samples (V)."""
    return float(np.max(np.abs(HeldResponse(coef_a).value(x, slices) - HeldResponse(coef_b).value(x, slices))))


def check_samples(x, y, slices, levels):
    """The fit's inputs as arrays, checked: finite, one of each a sample, slices 0..3, levels 0..3, at least
    MIN_SAMPLES a slice and every PAM4 level held by every slice; else ValueError."""
    x, y = np.asarray(x, dtype=float).ravel(), np.asarray(y, dtype=float).ravel()
    sl, lv = np.asarray(slices).ravel(), np.asarray(levels).ravel()
    if not (x.size == y.size == sl.size == lv.size) or x.size == 0:
        raise ValueError("the fit needs one linear value, held value, slice and level a sample")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a linear or held value is not finite")
    if not (np.all(np.isin(sl, np.arange(N_SLICES))) and np.all(np.isin(lv, np.arange(4)))):
        raise ValueError("slices must be 0..3 and levels 0..3")
    sl, lv = sl.astype(np.int64), lv.astype(np.int64)
    for s in range(N_SLICES):
        n = int(np.sum(sl == s))
        if n < MIN_SAMPLES:
            raise ValueError(f"slice {s} has {n} samples, the fit needs {MIN_SAMPLES}")
        missing = sorted(set(range(4)) - set(lv[sl == s].tolist()))
        if missing:
            raise ValueError(f"slice {s} holds no sample of level {missing}")
    return x, y, sl, lv


def fit(x, y, slices, levels, delay_s=0.0):
    """The held response fitted to held values y against linear values x (V) taken delay_s after the bench's
    instant, a slice and a PAM4 level index a sample (see the module: the odd terms always, the even ones and
    one set a slice where the data say so). Returns a Fit; raises ValueError where no fit can be made."""
    x, y, sl, lv = check_samples(x, y, slices, levels)
    n = x.size
    odd, full = list(ODD), sorted(ODD + EVEN)
    # one set for all four slices: the odd model, and the even terms where the data say so
    c_odd, rss_odd, k_odd = _model(x, y, sl, odd, False)
    c_full, rss_full, k_full = _model(x, y, sl, full, False)
    p_even = _f_test(rss_odd, k_odd, rss_full, k_full, n)
    even = p_even < P_KEEP and _largest_change(c_full, c_odd, x, sl) > KEEP_TOL_V
    powers = full if even else odd
    c_one, rss_one, k_one = (c_full, rss_full, k_full) if even else (c_odd, rss_odd, k_odd)
    # one set a slice where the slices differ
    c_per, rss_per, k_per = _model(x, y, sl, powers, True)
    p_slices = _f_test(rss_one, k_one, rss_per, k_per, n)
    per_slice = p_slices < P_KEEP and _largest_change(c_per, c_one, x, sl) > KEEP_TOL_V
    coef = c_per if per_slice else c_one
    resp = HeldResponse(coef, delay_s)
    fx = resp.value(x, sl)
    for s in range(N_SLICES):
        means = [float(np.mean(fx[(sl == s) & (lv == k)])) for k in range(4)]
        if not all(b > a for a, b in zip(means, means[1:])):
            raise ValueError(f"the held response of slice {s} does not keep the PAM4 levels apart: its levels' "
                             f"means {[round(m * 1e3, 1) for m in means]} mV")
    res = y - fx
    out = Fit(response=resp, per_slice=bool(per_slice), even=bool(even),
              rms_residual_v=float(np.sqrt(np.mean(res ** 2))), rms_linear_v=float(np.sqrt(np.mean((y - x) ** 2))),
              n_samples=int(n), x_range_v=(float(x.min()), float(x.max())), p_even=p_even, p_slices=p_slices)
    if not all(np.isfinite(v) for v in (out.rms_residual_v, out.rms_linear_v, p_even, p_slices)):
        raise ValueError("the fit's residual is not finite")
    return out


def _rss_odd(x, y, sl):
    return _model(x, y, sl, list(ODD), False)[1]


def fit_delayed(x_at, y, slices, levels):
    """The held response with its delay (DELAY): x_at(d) gives the linear values (V) d seconds after the bench's
    instant. The pooled odd model's residual is scanned over |d| <= DELAY_SPAN_S in DELAY_STEP_S and refined
    between the neighbours of its least (bounded scalar search); the delay is kept where the data say so (the
    F test of one more coefficient against d = 0 below P_KEEP, and held values moved by more than KEEP_TOL_V),
    else 0. A least at the scan's end raises. Returns fit()'s Fit at the delay kept, which also records the
    delay found, its test's P value and the residual without it."""
    from scipy.optimize import minimize_scalar

    y = np.asarray(y, dtype=float).ravel()
    sl = np.asarray(slices).ravel()
    x0, y, sl, lv = check_samples(x_at(0.0), y, sl, levels)
    grid = np.arange(-DELAY_SPAN_S, DELAY_SPAN_S + DELAY_STEP_S / 2, DELAY_STEP_S)
    rss = np.array([_rss_odd(np.asarray(x_at(d), dtype=float), y, sl) for d in grid])
    if not np.all(np.isfinite(rss)):
        raise ValueError("the delay scan's residual is not finite")
    i = int(np.argmin(rss))
    if i in (0, grid.size - 1):
        raise ValueError(f"the held response's delay lies at or beyond the scan's end ({grid[i] * 1e12:+.1f} ps)")
    best = minimize_scalar(lambda d: _rss_odd(np.asarray(x_at(d), dtype=float), y, sl),
                           bounds=(grid[i - 1], grid[i + 1]), method="bounded", options={"xatol": 1e-14})
    d_best = float(best.x)
    rss0, rss_d = _rss_odd(x0, y, sl), float(best.fun)
    k = len(ODD)
    p_delay = _f_test(rss0, k, rss_d, k + 1, y.size)
    x_d = np.asarray(x_at(d_best), dtype=float)
    c0 = _model(x0, y, sl, list(ODD), False)[0]
    cd = _model(x_d, y, sl, list(ODD), False)[0]
    moved = float(np.max(np.abs(HeldResponse(cd).value(x_d, sl) - HeldResponse(c0).value(x0, sl))))
    keep = p_delay < P_KEEP and moved > KEEP_TOL_V
    out = fit(x_d, y, sl, lv, d_best) if keep else fit(x0, y, sl, lv, 0.0)
    out.delay_found_s, out.p_delay, out.rms_no_delay_v = d_best, p_delay, float(np.sqrt(rss0 / y.size))
    return out

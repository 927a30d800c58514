# SPDX-License-Identifier: Apache-2.0
"""The held response: each slice's held value at its strobe against the linear model's value.

The linear model (model/frontend.py) gives the hold node's value of symbol n at the sampling instant tau,
x_n(tau) = sum_j a_(n-j) p_hold(tau + j UI), from small-signal responses (the ctle bench's ac with tracking
track-and-hold loads, the th bench's track-mode ac). The transistor front end at the full PAM4 swing
compresses the outer levels a little (the CTLE's input pair and the track-and-hold's followers), its pulse is
not quite the small-signal one, and the hold adds its own effects (the switch's charge and the dummy's,
feedthrough while holding): what the flash sees is slice s's held value at its strobe, taken here as

    y = f_s(x_n(tau + d)) + sum_j c_j s_(n-j),   f_s(x) = o_s + g1_s x + g2_s x^2 + g3_s x^3

with s_n = 2 L_n - 3 the PAM4 symbol (-3, -1, 1, 3) of level index L_n and j over CURSORS (the neighbours
next to the symbol: one before, two after), fitted by least squares (fit_delayed, fit) to the afe_th bench's
held samples (benches/afe_th.py: the bench transmitter, the long channel, rx_afe and the four slices in
transistors, nominal devices, at the corner) against the linear model's prediction of the same symbols
(model/frontend.py's fit_held: the record's own symbols, zero before its first, as the bench's transmitter sits
at the mid level before it). The bench's clocks hold the linear model's sample at tau by the model's one
definition of the sampling instant (model/blocks.py's bench_clock_fall_s, from the ac responses and the clock
buffer's and track-and-hold's small-signal timing); d, the delay, is how much later (d > 0) or earlier (d < 0)
the linear value lies that the large-signal front end's held value follows. The cursor terms c_j (volts a unit
of symbol) are where the large-signal pulse's neighbouring cursors differ from the small-signal pulse's, after
f: the front end's memory at the full swing, one set for the four slices (the CTLE is theirs in common).

Which terms, from the data (the bench is deterministic: its residual is the model's misfit, not noise):
  - the odd pair g1, g3 always (a symmetric differential front end is odd);
  - the delay d (the least of the pooled odd model's residual over a scan of +-DELAY_SPAN_S, refined; a least
    at the scan's end fails) only where it lowers the residual significantly (an F test of one more
    coefficient at P_KEEP) and moves a held value by more than KEEP_TOL_V, the residual that of the pooled odd
    model with the cursor terms where the caller gives the neighbours' symbols: a lag of the large-signal pulse
    moves its neighbouring cursors most (the main cursor sits at its peak), so the delay is kept only for what
    the cursor terms do not hold;
  - the cursor terms, as a group, only where the data say so by the same rule (their F test against the odd
    model at the delay kept, and KEEP_TOL_V), and only where the caller gives the neighbours' symbols;
  - the even pair o, g2 only where the data say so by the same rule (with the cursor terms where kept);
  - one set of f for each slice only where the slices differ by the same rule (the per-slice sets against
    one set for all four); otherwise one set serves the four slices, as the linear model's one signal does.
The fit's rms residual is the part that these terms do not hold: the front end's memory beyond them and the
linear pulse's own error.
A fit that cannot be made raises ValueError: fewer than MIN_SAMPLES samples of a slice, a PAM4 level that a
slice never holds, a non-finite sample or neighbour, or a response whose levels' means do not rise with the
level.

A cubic that compresses (g3 < 0) turns down beyond its turning points, where f' = 0: there f is held at its
extreme (it saturates, as the front end does), so it never falls and no pair of levels is ever reordered,
wherever the model samples.

In the model (model/frontend.py's FrontEnd.tables) the held response maps the linear tables of the hold node
taken d after the instant (mu, slope, curv; the sample r = mu + delta slope + delta^2/2 curv for a jitter
delta) of a periodic pattern to the held ones, to the same second order in delta:

    mu' = f(mu) + sum_j c_j s_(m-j),   slope' = f'(mu) slope,   curv' = f'(mu) curv + f''(mu) slope^2

(the cursor terms carry no slope of their own: a jitter moves the held value through the linear pulse's slope
only). The noise at the hold node is the linear model's, added after f (at the outer levels, where f' is below
g1, that overstates it a little). The identity (g1 = 1, every other term 0, no delay, no cursor terms) leaves
every table, and so the model, as it was.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy import stats

from model import lanespec

N_SLICES = lanespec.N_SLICES
TERMS = ("o", "g1", "g2", "g3")       # the coefficients of f, in this order: volts, 1, 1/V, 1/V^2
ODD = (1, 3)                          # the powers of x always fitted
EVEN = (0, 2)                         # the powers fitted only where the data say so
CURSORS = (-1, 1, 2)                  # the neighbours j of the cursor terms c_j s_(n-j): the next symbol
                                      # (pre-cursor) and the two before it (post-cursors), where the pulse is
CURSOR_NAMES = {-1: "pre1", 1: "post1", 2: "post2"}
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


def symbol_values(levels):
    """s = 2 L - 3 (-3, -1, 1, 3) of level indices L = 0..3, as floats."""
    lv = np.asarray(levels)
    if not np.all(np.isin(lv, np.arange(4))):
        raise ValueError("levels must be 0..3")
    return (2 * lv - 3).astype(float)


def periodic_neighbours(levels):
    """(P, len(CURSORS)): the symbol values s_(m-j) of a periodic pattern's entries m, a column a cursor j."""
    s = symbol_values(levels)
    if s.ndim != 1 or s.size == 0:
        raise ValueError("a pattern is a non-empty 1-d array of level indices")
    m = np.arange(s.size)
    return np.stack([s[(m - j) % s.size] for j in CURSORS], axis=1)


class HeldResponse:
    """f_s(x) = o_s + g1_s x + g2_s x^2 + g3_s x^3 for the four slices, coef (4 slices, 4 terms of TERMS), of
    the linear value delay_s after the instant asked for (DELAY: the held value is the compressed linear value
    at tau + delay_s), and the cursor terms c_j (volts a unit of symbol, one for each of CURSORS; None: none).
    Beyond its turning points (a cubic that compresses turns down past them) f is held at its value there: it
    saturates and never falls, so no pair of levels is ever reordered."""

    def __init__(self, coef, delay_s=0.0, cursors=None):
        c = np.asarray(coef, dtype=float)
        if c.shape != (N_SLICES, len(TERMS)) or not np.all(np.isfinite(c)):
            raise ValueError(f"a held response is ({N_SLICES} slices, {len(TERMS)} terms), finite")
        if np.any(c[:, 1] <= 0):
            raise ValueError("a held response's linear gain g1 must be positive")
        if not np.isfinite(delay_s):
            raise ValueError("a held response's delay must be finite")
        cur = np.zeros(len(CURSORS)) if cursors is None else np.asarray(cursors, dtype=float)
        if cur.shape != (len(CURSORS),) or not np.all(np.isfinite(cur)):
            raise ValueError(f"a held response's cursor terms are {len(CURSORS)} finite volts")
        self.coef = c
        self.delay_s = float(delay_s)
        self.cursors = cur
        self.limits = np.array([turning_points(*c[s, 1:]) for s in range(N_SLICES)])     # (4, 2)

    @classmethod
    def identity(cls):
        """f_s(x) = x for every slice, no delay, no cursor terms: the linear model."""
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
        turning points (the cursor terms not included: cursor_terms)."""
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

    def cursor_terms(self, neighbours):
        """sum_j c_j s_(n-j) (V) for neighbours (N, len(CURSORS)): the symbol values of each sample's neighbours
        (periodic_neighbours for a periodic pattern)."""
        z = np.asarray(neighbours, dtype=float)
        if z.ndim != 2 or z.shape[1] != len(CURSORS) or not np.all(np.isfinite(z)):
            raise ValueError(f"the neighbours are (samples, {len(CURSORS)}) finite symbol values")
        return z @ self.cursors

    def tables(self, mu, slope, curv, levels=None):
        """The held tables from the linear ones (taken delay_s after the instant) of a pattern of whole capture
        cycles (entry m is sampled by slice m mod 4): mu' = f(mu) + sum_j c_j s_(m-j), slope' = f'(mu) slope,
        curv' = f'(mu) curv + f''(mu) slope^2. `levels`: the pattern's level indices, needed where the response
        has cursor terms."""
        mu, slope, curv = (np.asarray(a, dtype=float) for a in (mu, slope, curv))
        if mu.ndim != 1 or mu.size % N_SLICES or slope.shape != mu.shape or curv.shape != mu.shape:
            raise ValueError(f"the tables must be one period of whole capture cycles ({N_SLICES} samples each)")
        s = np.arange(mu.size) % N_SLICES
        d1 = self.slope(mu, s)
        mu2 = self.value(mu, s)
        if np.any(self.cursors != 0):
            if levels is None or np.shape(levels) != mu.shape:
                raise ValueError("a held response with cursor terms needs the pattern's levels, one an entry")
            mu2 = mu2 + self.cursor_terms(periodic_neighbours(levels))
        return mu2, d1 * slope, d1 * curv + self.curvature(mu, s) * slope ** 2

    def gain(self, s):
        """g1_s, the small-signal gain of slice s's held value over the linear model's."""
        return float(self.coef[int(s), 1])

    def half_swing(self, a):
        """The held half swing of a symmetric pair of linear values +-a, over the four slices' mean:
        mean_s (f_s(a) - f_s(-a)) / 2 (the outer PAM4 level for a the outer level's main cursor, an isolated
        symbol: its neighbours at the mid level, so no cursor term)."""
        s = np.arange(N_SLICES)
        return float(np.mean((self.value(np.full(N_SLICES, a), s) - self.value(np.full(N_SLICES, -a), s)) / 2))

    def is_identity(self):
        return bool(np.array_equal(self.coef, HeldResponse.identity().coef)) and self.delay_s == 0.0 and \
            not np.any(self.cursors)


@dataclass
class Fit:
    """A fit's outcome: the response, and the record of what it found (for the bench's figures)."""
    response: HeldResponse
    per_slice: bool                   # one set a slice (the slices differ) or one for all
    even: bool                        # the even terms kept
    rms_residual_v: float             # rms of y - f(x) - cursor terms over the samples
    rms_linear_v: float               # rms of y - x: the linear model's own misfit
    n_samples: int
    x_range_v: tuple                  # the smallest and largest x fitted
    p_even: float                     # the F tests' P values
    p_slices: float
    with_cursors: bool = False        # the cursor terms kept
    p_cursors: float = 1.0            # their test's P value (1 where no neighbours were given)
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
               "held_fit_even_terms": int(self.even), "held_fit_cursor_terms": int(self.with_cursors),
               "held_fit_rms_mv": self.rms_residual_v * 1e3, "held_linear_rms_mv": self.rms_linear_v * 1e3,
               "held_fit_p_even": self.p_even, "held_fit_p_slices": self.p_slices,
               "held_fit_p_cursors": self.p_cursors, "held_delay_ps": self.response.delay_s * 1e12,
               "held_delay_found_ps": self.delay_found_s * 1e12, "held_fit_p_delay": self.p_delay,
               "held_fit_rms_no_delay_mv": self.rms_no_delay_v * 1e3}
        for j, c in zip(CURSORS, self.response.cursors):
            out[f"held_cursor_{CURSOR_NAMES[j]}_mv"] = c * 1e3
        out.update(self.extra)
        for s in range(N_SLICES):
            o, g1, g2, g3 = self.response.coef[s]
            out[f"held_offset_mv_slice{s}"] = o * 1e3
            out[f"held_g1_slice{s}"] = g1
            out[f"held_g2_per_v_slice{s}"] = g2
            out[f"held_g3_per_v2_slice{s}"] = g3
        return out


def _model(x, y, slices, powers, per_slice, z=None):
    """Least squares of y on the powers of x (one set, or one a slice) and, where z (N, len(CURSORS)) is given,
    the cursor terms (one set): (coefficients (4, 4 terms), cursor terms (len(CURSORS)), residual sum of
    squares, number of coefficients)."""
    groups = [slices == s for s in range(N_SLICES)] if per_slice else [np.ones(x.size, dtype=bool)]
    cols = [np.where(g, x ** p, 0.0) for g in groups for p in powers]
    if z is not None:
        cols += list(np.asarray(z, dtype=float).T)
    a = np.stack(cols, axis=1)
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    r = y - a @ c
    coef = np.zeros((N_SLICES, len(TERMS)))
    for g in range(len(groups)):
        rows = [g] if per_slice else list(range(N_SLICES))
        for i, p in enumerate(powers):
            coef[rows, p] = c[g * len(powers) + i]
    cur = np.zeros(len(CURSORS)) if z is None else c[len(groups) * len(powers):]
    return coef, cur, float(r @ r), a.shape[1]


def _f_test(rss_small, k_small, rss_big, k_big, n):
    """P value of the F test of the bigger model's extra coefficients against the smaller model."""
    dof = n - k_big
    if dof <= 0 or k_big <= k_small:
        raise ValueError("too few samples for the fit's tests")
    if rss_big <= 0:
        return 0.0 if rss_small > 0 else 1.0
    f = ((rss_small - rss_big) / (k_big - k_small)) / (rss_big / dof)
    return float(stats.f.sf(max(f, 0.0), k_big - k_small, dof))


def _held(coef, cur, x, slices, z):
    """The held values of a candidate (f's coefficients, cursor terms) at linear values x and neighbours z."""
    out = HeldResponse(coef).value(x, slices)
    return out if z is None else out + np.asarray(z, dtype=float) @ cur


def _largest_change(a, b, x, slices, z):
    """The largest |held_a - held_b| over the samples (V) of two candidates (coef, cursor terms)."""
    return float(np.max(np.abs(_held(*a, x, slices, z) - _held(*b, x, slices, z))))


def check_samples(x, y, slices, levels, neighbours=None):
    """The fit's inputs as arrays, checked: finite, one of each a sample (neighbours, where given, a row of
    len(CURSORS) symbol values a sample), slices 0..3, levels 0..3, at least MIN_SAMPLES a slice and every PAM4
    level held by every slice; else ValueError."""
    x, y = np.asarray(x, dtype=float).ravel(), np.asarray(y, dtype=float).ravel()
    sl, lv = np.asarray(slices).ravel(), np.asarray(levels).ravel()
    if not (x.size == y.size == sl.size == lv.size) or x.size == 0:
        raise ValueError("the fit needs one linear value, held value, slice and level a sample")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a linear or held value is not finite")
    if not (np.all(np.isin(sl, np.arange(N_SLICES))) and np.all(np.isin(lv, np.arange(4)))):
        raise ValueError("slices must be 0..3 and levels 0..3")
    z = None
    if neighbours is not None:
        z = np.asarray(neighbours, dtype=float)
        if z.shape != (x.size, len(CURSORS)) or not np.all(np.isin(z, (-3.0, -1.0, 0.0, 1.0, 3.0))):
            raise ValueError(f"the neighbours are (samples, {len(CURSORS)}) symbol values -3, -1, 1, 3 (0 before "
                             "the record)")
    sl, lv = sl.astype(np.int64), lv.astype(np.int64)
    for s in range(N_SLICES):
        n = int(np.sum(sl == s))
        if n < MIN_SAMPLES:
            raise ValueError(f"slice {s} has {n} samples, the fit needs {MIN_SAMPLES}")
        missing = sorted(set(range(4)) - set(lv[sl == s].tolist()))
        if missing:
            raise ValueError(f"slice {s} holds no sample of level {missing}")
    return x, y, sl, lv, z


def fit(x, y, slices, levels, delay_s=0.0, neighbours=None):
    """The held response fitted to held values y against linear values x (V) taken delay_s after the bench's
    instant, a slice and a PAM4 level index a sample, and where given the neighbours' symbol values (N,
    len(CURSORS)) for the cursor terms (see the module: the odd terms always, the cursor terms, the even ones
    and one set a slice where the data say so). Returns a Fit; raises ValueError where no fit can be made."""
    x, y, sl, lv, z = check_samples(x, y, slices, levels, neighbours)
    n = x.size
    odd, full = list(ODD), sorted(ODD + EVEN)
    # one set for all four slices: the odd model, the cursor terms where the data say so
    c_odd, u_odd, rss_odd, k_odd = _model(x, y, sl, odd, False)
    with_cursors, p_cursors, zz = False, 1.0, None
    if z is not None:
        c_z, u_z, rss_z, k_z = _model(x, y, sl, odd, False, z)
        p_cursors = _f_test(rss_odd, k_odd, rss_z, k_z, n)
        with_cursors = p_cursors < P_KEEP and _largest_change((c_z, u_z), (c_odd, u_odd), x, sl, z) > KEEP_TOL_V
        if with_cursors:
            zz, (c_odd, u_odd, rss_odd, k_odd) = z, (c_z, u_z, rss_z, k_z)
    # the even terms where the data say so
    c_full, u_full, rss_full, k_full = _model(x, y, sl, full, False, zz)
    p_even = _f_test(rss_odd, k_odd, rss_full, k_full, n)
    even = p_even < P_KEEP and _largest_change((c_full, u_full), (c_odd, u_odd), x, sl, zz) > KEEP_TOL_V
    powers = full if even else odd
    c_one, u_one, rss_one, k_one = (c_full, u_full, rss_full, k_full) if even else (c_odd, u_odd, rss_odd, k_odd)
    # one set a slice where the slices differ
    c_per, u_per, rss_per, k_per = _model(x, y, sl, powers, True, zz)
    p_slices = _f_test(rss_one, k_one, rss_per, k_per, n)
    per_slice = p_slices < P_KEEP and _largest_change((c_per, u_per), (c_one, u_one), x, sl, zz) > KEEP_TOL_V
    coef, cur = (c_per, u_per) if per_slice else (c_one, u_one)
    resp = HeldResponse(coef, delay_s, cur if with_cursors else None)
    fx = _held(coef, resp.cursors, x, sl, zz)
    for s in range(N_SLICES):
        means = [float(np.mean(fx[(sl == s) & (lv == k)])) for k in range(4)]
        if not all(b > a for a, b in zip(means, means[1:])):
            raise ValueError(f"the held response of slice {s} does not keep the PAM4 levels apart: its levels' "
                             f"means {[round(m * 1e3, 1) for m in means]} mV")
    res = y - fx
    out = Fit(response=resp, per_slice=bool(per_slice), even=bool(even),
              rms_residual_v=float(np.sqrt(np.mean(res ** 2))), rms_linear_v=float(np.sqrt(np.mean((y - x) ** 2))),
              n_samples=int(n), x_range_v=(float(x.min()), float(x.max())), p_even=p_even, p_slices=p_slices,
              with_cursors=bool(with_cursors), p_cursors=p_cursors)
    if not all(np.isfinite(v) for v in (out.rms_residual_v, out.rms_linear_v, p_even, p_slices, p_cursors)):
        raise ValueError("the fit's residual is not finite")
    return out


def _rss_odd(x, y, sl, z=None):
    return _model(x, y, sl, list(ODD), False, z)[2]


def fit_delayed(x_at, y, slices, levels, neighbours=None):
    """The held response with its delay (DELAY): x_at(d) gives the linear values (V) d seconds after the bench's
    instant. The pooled odd model's residual is scanned over |d| <= DELAY_SPAN_S in DELAY_STEP_S and refined
    between the neighbours of its least (bounded scalar search; a least at the scan's end raises). The delay
    found is kept where the data say so: the F test of one more coefficient against d = 0 below P_KEEP, and held
    values moved by more than KEEP_TOL_V, the two models (at d and at 0) the pooled odd model with, where the
    neighbours' symbol values are given, the cursor terms, so that a lag that they hold is not kept twice; else
    d = 0. Then fit() at the delay kept, with the neighbours where given. Returns its Fit, which also records the
    delay found, its test's P value and the pooled odd model's rms residual at no delay."""
    from scipy.optimize import minimize_scalar

    y = np.asarray(y, dtype=float).ravel()
    sl = np.asarray(slices).ravel()
    x0, y, sl, lv, z = check_samples(x_at(0.0), y, sl, levels, neighbours)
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
    x_d = np.asarray(x_at(d_best), dtype=float)
    c0, u0, rss0, k = _model(x0, y, sl, list(ODD), False, z)
    cd, ud, rss_d, _ = _model(x_d, y, sl, list(ODD), False, z)
    p_delay = _f_test(rss0, k, rss_d, k + 1, y.size)
    moved = float(np.max(np.abs(_held(cd, ud, x_d, sl, z) - _held(c0, u0, x0, sl, z))))
    keep = p_delay < P_KEEP and moved > KEEP_TOL_V
    out = fit(x_d, y, sl, lv, d_best, z) if keep else fit(x0, y, sl, lv, 0.0, z)
    out.delay_found_s, out.p_delay = d_best, p_delay
    out.rms_no_delay_v = float(np.sqrt(_rss_odd(x0, y, sl) / y.size))
    return out

# SPDX-License-Identifier: Apache-2.0
"""What comparator offsets, interleaving mismatch and the flash's resolution cost the lane (model).

The study's own extension of the link model (model/link.py, model/ser.py): the same statistical SER
estimate at settings found elsewhere (the RTL's, from a model bench's model_out.json), with four things that
the link model holds ideal made parameters, each swept one at a time from the design point.

Sample of symbol n, slice s = n mod 4, at the comparators' input (the flash input, volts):
    x_n = g_s * (mu_n(tau + tau_s) + delta slope_n + delta^2/2 curv_n + w_n) + o_s
  mu, slope, curv   the hold node's periodic tables of model.frontend at the slice's own instant
                    tau + tau_s (tau = start_phase_s + phase_code * UI/64, the design point's);
  delta ~ N(0, (jitter_ui UI)^2), w ~ N(0, sigma_hold^2)   the lane's jitter and hold-node noise
                    (the corner's noise_rms and jitter_ui through model.frontend), as in model/ser.py;
  g_s, o_s, tau_s   the track-and-hold's gain, offset and sampling skew of slice s (1, 0, 0 in the link
                    model). The hold-node noise is upstream of the slice and is scaled by g_s with the signal.
Comparator j of slice s (j = 0..N-1, N = 2^B - 1) decides 1 when x_n + n_c > theta_{s,j},
    theta_{s,j} = T_j + off_{s,j} + shift(trim_{s,j}),   n_c ~ N(0, sigma_c^2)
  B = 3, the flash as built: T_j the ladder's seven measured thresholds at the span code
                    (model.frontend.comparator_thresholds, the link model's very thresholds);
  B = 4, 5          2^B - 1 thresholds spread evenly over the same span, T_j = T_lo + j (T_hi - T_lo)/(N - 1),
                    T_lo, T_hi the ladder's outermost measured thresholds at the span code, with offsets drawn
                    at the design sigma (lanespec.CMP_OFFSET_SIGMA_V, 33 mV, the model's constant; seed
                    RNG_FLASH_OFFSETS) and trimmed by model.offsets.calibrate through the measured trim curve;
  ideal quantiser   no comparators at all (no offsets, no comparator noise, no quantisation): the equaliser
                    gets x_n itself.
  Referred to the hold node, comparator j of slice s sits at (theta_{s,j} - o_s) / g_s with noise
  sigma_c / g_s, so the link model's exact flash (model.ser.code_pmf_jitter, the 128 patterns of seven
  comparators and their bubble correction) serves B = 3 as it is. For B = 4, 5 the bubble correction is the
  same three-input majority, m_j = maj(b_{j-1}, b_j, b_{j+1}), b_{-1} = 1, b_N = 0, code = sum m_j, and its
  code's probability given x is computed exactly by a recursion over the comparators (code_probs: the state
  is the last two bits and the partial count), the same numbers as the 128 patterns for N = 7.
Code values and the equaliser (model.equaliser's taps and slicer, unchanged):
  v(c) = (2c - N) * 6 / (N - 1) ladder steps Delta (Delta = (T_hi - T_lo) / 12, the 3-bit flash's step), so that
  the flash's outermost thresholds stay at +-6 Delta: for B = 3, v = 2c - 7, the RTL's integers. For B = 4, 5 the
  same FFE taps and DFE tap are applied in floating point, y_n = sum_i tap_i v_{n+1-i}, z = y_n - d1 s_{n-1},
  sliced at 0 and +-2G (G = 128) by model.equaliser.slice_level; the ideal quantiser's v_n = x_n / Delta.
  The taps are the design point's (trained by the RTL on the 3-bit flash): nothing is retrained.
SER (model/ser.py's method): over the 508 pairs (PRBS7 position, slice), each symbol in its full ISI context,
  the jitter integrated through slope and curvature, the five codes of the FFE's window independent (their
  PMFs convolved), the DFE with the correct previous decision; ser = the mean error probability (the bound
  for error propagation is not computed here). With g = 1, o = 0, tau_s = 0 and the 3-bit flash this is
  model.ser.statistical_ser's `ser` to the last digit (tests/test_study.py). The ideal quantiser's error
  probability is the own sample's exact tail (its jitter mixture through the normal CDF) against the
  other four terms' distribution on a fine grid (rebinned to 1/20 of the own term's noise).
Noise-free figures at each point (no noise, no jitter, no comparator noise):
  eye     the smallest PAM4 eye of x_n over the 508 pairs (all four slices pooled, model.measure);
  margin  over the 508 symbols, the smallest shift of a symbol's own x_n (mV at the flash input) that changes
          its decision, the other four codes of its FFE window held and the DFE's previous decision right:
          through the flash's thresholds (offsets and trim residues included) for B = 3, 4, 5, through the
          linear z for the ideal quantiser; negative when the noise-free decision is already wrong.
Mismatch patterns: a mismatch of spread D (gain, offset or skew) puts slice s at +D/2 (s even) or -D/2
  (s odd): neighbouring slices are D apart, the mean is the design point's.
Comparator offsets: off = sigma * z, z the unit normal draws of OFFSET_DRAW_SEEDS (the first is the link
  model's own draw, lanespec.RNG_CMP_OFFSETS, so sigma = 33 mV, lanespec.CMP_OFFSET_SIGMA_V, gives its
  offsets), the same z at every sigma;
  untrimmed: trims 0; trimmed: model.offsets.calibrate(off, trim curve). At each sigma the worst of the draws
  (largest SER; smallest margin) is reported.
The comparator's error at its reference: the part of a comparator's threshold error that a calibration at zero
  reference would leave (the offset's and the trim's change with the reference pair, kickback). Comparator
  c = 7 s + k at the design span then sits at
      theta_c = T_k + off_c + e_c + a_c shift(trim_c),   e_c = sigma_e * z'_c
  off_c the design point's offsets (the link model's draw, as in every other sweep), a_c its trim scales,
  z'_c unit normal draws: of each seed of OFFSET_DRAW_SEEDS the 28 values after the 28 that the offset sweep
  uses (ref_error_draws), so e is independent of the design point's offsets (the first seed's first 28).
  Left in: the design point's trims (the RTL's, found without e) held: what the error costs when nothing
  calibrates at the reference; at sigma_e = 0 the design point itself.
  After the design's calibration: the logic's calibration at the references (model.calibration.calibrate,
  the RTL's procedure, bit-exact) run on these comparators against the calibration pair as the model's lane
  holds it (model.frontend.LaneModel.pair: g_s T_k(N) / CAL_G0 at the hold node), each window's balance
  its expected value W (2 P(1) - 1), P(1) = Phi((pair - theta) / sigma_c), rounded to the nearest balance
  that W decisions can give (calibrate_at_references): deterministic, where the RTL's windows carry the
  comparator noise's draws, so a code on a near tie may differ from the RTL's by one.
  At each sigma_e the worst of the draws (largest SER; smallest margin) is reported (worst_over_draws).
Zero-forcing FFE (zero_forcing_taps): with the main tap held at 64, the pre-cursor tap and the three
  post-cursor taps that null the equalised pulse's cursors -1, +1, +2, +3 (the hold node's pulse at the
  design phase), rounded to integers; applied to unquantised samples (the ideal quantiser) and to the
  3-bit codes (equalised_eye: the noise-free eye of y Delta / main at the flash input).
"""
import json
import os

import numpy as np
from scipy.special import ndtr

from model import calibration, equaliser, frontend, lanespec, link, measure, offsets, responses
from model import ser as ser_mod
from model.prbs import prbs7_symbols, PRBS7_PERIOD

SER_TARGET = 1e-4                  # the specification's SER row
SER_FLOOR = 1e-300                 # an SER of 0 is taken as this in log SER
SLICE_PATTERN = np.array([0.5, -0.5, 0.5, -0.5])     # a mismatch of spread D: slice s at D * pattern[s]
OFFSET_DRAW_SEEDS = (lanespec.RNG_CMP_OFFSETS, 0x5A1, 0x5A2)   # numpy seeds of the offset sweep's unit draws
RNG_FLASH_OFFSETS = 0x5B0          # numpy seed of the 4- and 5-bit flashes' comparator offsets
FLASHES = (3, 4, 5, None)          # None: the ideal quantiser
N_JIT = ser_mod.N_JIT_SIGMAS
REBIN = 20                         # the ideal quantiser's grid: 1/REBIN of the own term's noise


# ------------------------------------------------------------------ the crossing of the SER target

def crossing(x, ser, target=SER_TARGET):
    """The swept value at which the SER first rises through `target`, walking from x[0] (the design end):
    linear in log10(SER) between the two points around it. x[0] itself when ser[0] is already above the
    target; None when no point of the sweep is above it ("not reached within the sweep").
    An SER of 0 counts as SER_FLOOR. Raises ValueError on fewer than two points, unequal lengths, a swept
    value that does not increase or decrease strictly, or an SER that is not a finite number >= 0."""
    xa = np.asarray(x, dtype=float)
    sa = np.asarray(ser, dtype=float)
    if xa.ndim != 1 or sa.ndim != 1 or xa.size < 2 or xa.size != sa.size:
        raise ValueError("a sweep needs at least two swept values and as many SERs")
    if not (np.all(np.isfinite(xa)) and np.all(np.isfinite(sa))) or np.any(sa < 0):
        raise ValueError("swept values and SERs must be finite, SERs >= 0")
    d = np.diff(xa)
    if not (np.all(d > 0) or np.all(d < 0)):
        raise ValueError("the swept values must increase (or decrease) strictly")
    if not 0 < target < 1:
        raise ValueError("the target must lie between 0 and 1")
    ls = np.log10(np.maximum(sa, SER_FLOOR))
    lt = np.log10(target)
    if ls[0] > lt:
        return float(xa[0])
    for i in range(1, xa.size):
        if ls[i] > lt:
            f = (lt - ls[i - 1]) / (ls[i] - ls[i - 1])
            return float(xa[i - 1] + f * (xa[i] - xa[i - 1]))
    return None


# ------------------------------------------------------------------ the flash of B bits

def n_comparators(bits):
    if bits not in (3, 4, 5, 6):
        raise ValueError(f"a flash of {bits!r} bits is not studied (3, 4, 5 or 6)")
    return 2 ** bits - 1


def flash_ladder(ladder7, bits):
    """The flash's N = 2^B - 1 thresholds (V): the seven measured ones for B = 3, else spread evenly over
    the same span (the ladder's outermost thresholds)."""
    lad = np.asarray(ladder7, dtype=float)
    if lad.shape != (7,) or not np.all(np.isfinite(lad)) or np.any(np.diff(lad) <= 0):
        raise ValueError("the ladder is seven finite thresholds rising with k")
    n = n_comparators(bits)
    if bits == 3:
        return lad.copy()
    return np.linspace(lad[0], lad[-1], n)


def ladder_step(ladder7):
    """Delta, the 3-bit flash's ladder step: the outermost thresholds are -6 Delta and +6 Delta."""
    lad = np.asarray(ladder7, dtype=float)
    return float((lad[-1] - lad[0]) / 12)


def code_values(bits):
    """v(c) for c = 0..N in ladder steps Delta: (2c - N) * 6 / (N - 1) (2c - 7 for B = 3)."""
    n = n_comparators(bits)
    return (2 * np.arange(n + 1) - n) * (6.0 / (n - 1))


def therm_to_code_n(therm):
    """Thermometer bits (..., N) -> codes 0..N with three-input majority bubble correction
    (model.measure.therm_to_code's rule for any N): m_j = maj(b_{j-1}, b_j, b_{j+1}), b_{-1} = 1, b_N = 0."""
    b = np.asarray(therm)
    if b.ndim < 1 or b.shape[-1] < 2 or b.size == 0:
        raise ValueError("thermometer input must end in at least two bits")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("thermometer bits must be 0 or 1")
    b = b.astype(np.int64)
    shape = b.shape[:-1] + (1,)
    below = np.concatenate([np.ones(shape, np.int64), b[..., :-1]], axis=-1)
    above = np.concatenate([b[..., 1:], np.zeros(shape, np.int64)], axis=-1)
    return ((below + b + above) >= 2).sum(axis=-1)


def quantise(x, theta):
    """Noise-free codes of samples x (V) through one slice's thresholds theta (N,): bit j = [x > theta_j],
    then the majority bubble correction."""
    th = np.asarray(theta, dtype=float)
    xs = np.atleast_1d(np.asarray(x, dtype=float))
    return therm_to_code_n((xs[:, None] > th[None, :]).astype(np.int64))


def code_probs(xs, theta, sigma_c):
    """P(code | x) (G, N + 1) of held values xs through comparators theta (N,) with independent noise
    sigma_c, the majority bubble correction exact: a recursion over the comparators whose state is
    (b_{j-1}, b_j, the count of m_0..m_{j-1})."""
    xs = np.asarray(xs, dtype=float)
    th = np.asarray(theta, dtype=float)
    n = th.size
    if sigma_c == 0:
        codes = quantise(xs, th)
        out = np.zeros((xs.size, n + 1))
        out[np.arange(xs.size), codes] = 1.0
        return out
    if not sigma_c > 0:
        raise ValueError("sigma_c must be >= 0")
    z = (xs[:, None] - th[None, :]) / sigma_c
    p1, p0 = ndtr(z), ndtr(-z)             # P(bit = 1), P(bit = 0), each from its own side for precision
    g = xs.size
    st = np.zeros((g, 2, 2, n + 1))        # [b_prev, b_cur, count]
    st[:, 1, 0, 0] = p0[:, 0]
    st[:, 1, 1, 0] = p1[:, 0]
    for j in range(n):
        nxt = (p0[:, j + 1], p1[:, j + 1]) if j + 1 < n else (np.ones(g), np.zeros(g))
        new = np.zeros_like(st)
        for bp in (0, 1):
            for bc in (0, 1):
                cur = st[:, bp, bc, :]
                for bn in (0, 1):
                    m = int(bp + bc + bn >= 2)
                    w = nxt[bn][:, None]
                    if m:
                        new[:, bc, bn, 1:] += cur[:, :-1] * w
                    else:
                        new[:, bc, bn, :] += cur * w
        st = new
    return st.sum(axis=(1, 2))


def jitter_mixture(mu, slope, curv, sigma, jitter_s, s_eff):
    """The sample x = mu + delta slope + delta^2/2 curv + w as a mixture of Gaussians of rms sigma about
    m(u) = mu + a u + b u^2 (a = jitter_s slope, b = jitter_s^2 curv / 2), u on model.ser's grid (+-9, a
    step at which m moves by at most s_eff / 4): (means, weights, sigma). With b = 0 one Gaussian of rms
    hypot(sigma, a)."""
    a, b = jitter_s * slope, 0.5 * jitter_s ** 2 * curv
    if b == 0:
        return np.array([float(mu)]), np.array([1.0]), float(np.hypot(sigma, a))
    if not s_eff > 0 or not sigma > 0:
        raise ValueError("a jittered sample needs noise of its own")
    step = min(ser_mod.JIT_STEP_MAX, s_eff / (4 * (abs(a) + 2 * abs(b) * N_JIT)))
    n_u = 2 * int(np.ceil(N_JIT / step)) + 1
    if n_u > ser_mod.JIT_NODES_MAX:
        raise ValueError(f"the jitter integral needs {n_u} nodes: too fine")
    u = np.linspace(-N_JIT, N_JIT, n_u)
    w = np.exp(-0.5 * u * u)
    w /= w.sum()
    keep = w > 1e-300
    return (mu + a * u + b * u * u)[keep], w[keep], float(sigma)


class FlashGrid:
    """P(code | x) of one slice's flash on a uniform grid of held values, for the PMFs of many samples."""

    def __init__(self, theta, sigma_c, sigma, x_lo, x_hi):
        self.theta = np.asarray(theta, dtype=float)
        self.n = self.theta.size
        h = min(sigma, sigma_c) / 4 if sigma_c > 0 else sigma / 8
        if not h > 0:
            raise ValueError("the flash grid needs noise")
        self.h = h
        self.x = np.arange(x_lo, x_hi + h, h)
        self.pc = code_probs(self.x, self.theta, sigma_c)

    def pmf(self, means, weights, sigma):
        """PMF (N + 1,) of the code of x ~ sum_u w_u N(m_u, sigma^2)."""
        lo, hi = means.min() - 10 * sigma, means.max() + 10 * sigma
        if lo < self.x[0] or hi > self.x[-1]:
            raise ValueError("a sample lies outside the flash grid")
        i0 = int(np.searchsorted(self.x, lo))
        i1 = int(np.searchsorted(self.x, hi)) + 1
        xs = self.x[i0:i1]
        dens = np.zeros(xs.size)
        for k in range(0, means.size, 256):
            dens += weights[k:k + 256] @ np.exp(-0.5 * ((xs[None, :] - means[k:k + 256, None]) / sigma) ** 2)
        total = dens.sum()
        if not total > 0:
            raise ValueError("the sample's density vanished on the grid")
        return (dens @ self.pc[i0:i1]) / total


def code_pmf_jitter_n(mu, slope, curv, sigma, jitter_s, theta, sigma_c):
    """PMF (N + 1,) of one sample's code through a flash of any N (model.ser.code_pmf_jitter's sample and
    comparators; on its own grid, for tests and single samples)."""
    th = np.asarray(theta, dtype=float)
    s_eff = float(np.hypot(sigma, sigma_c))
    m, w, sg = jitter_mixture(mu, slope, curv, sigma, jitter_s, s_eff)
    grid = FlashGrid(th, sigma_c, sg, min(m.min(), th.min()) - 12 * sg - 12 * sigma_c,
                     max(m.max(), th.max()) + 12 * sg + 12 * sigma_c)
    return grid.pmf(m, w, sg)


def ffe_pmf_n(pmfs, ffe, bits):
    """(y0, pmf) of y' = sum_i tap_i (2 c_i - N) on the integers from y0, for five independent codes of
    PMFs pmfs (5, N + 1) (model.ser.ffe_pmf for any N); y = y' * 6 / (N - 1) in units of Delta/64."""
    ffe, _ = equaliser.check_taps(ffe, 0)
    n = n_comparators(bits)
    p = np.asarray(pmfs, dtype=float)
    if p.shape != (len(ffe), n + 1):
        raise ValueError(f"pmfs must be ({len(ffe)}, {n + 1})")
    vals = 2 * np.arange(n + 1) - n
    span = n * sum(abs(t) for t in ffe)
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


def decision_region(s_now, d1, s_prev):
    """The y interval [lo, hi) (units of Delta/64) that model.equaliser.slice_level decides as s_now after
    the DFE term d1 * s_prev."""
    g2 = 2 * equaliser.G
    lo, hi = {-3: (-np.inf, -g2), -1: (-g2, 0), 1: (0, g2), 3: (g2, np.inf)}[int(s_now)]
    return lo + d1 * s_prev, hi + d1 * s_prev


# ------------------------------------------------------------------ the design point

class DesignPoint:
    """The lane at the settings that the RTL found: front end, noise, comparators, taps, phase.

    From a model bench's run folder (RUN/model_out.json, RUN/block_figures.json, RUN/model_inputs/) with
    DesignPoint.from_run(folder, channel), or from the parts (tests). The comparators' offsets are those
    that the RTL calibrated against (runs[channel].evaluate.offsets_v), its trims its own. setting: the CTLE
    setting (default the channel's own; needed on mid6 and mid8, which have none: lanespec.own_setting)."""

    def __init__(self, inputs, figures, channel, corner_params, settings, offsets_v, s21=None, fe=None, blk=None,
                 setting=None):
        noise_rms, jitter_ui = link.corner_noise(corner_params)
        self.settings = link.check_settings(settings)
        self.channel = channel
        self.setting = lanespec.own_setting(channel, setting)
        if blk is None or fe is None:
            blk, fe = link.load_lane(inputs, figures, channel, s21)
        self.blk, self.fe = blk, fe
        lane = frontend.LaneModel(blk, figures, channel, {"noise_rms": noise_rms, "jitter_ui": jitter_ui},
                                  offsets_v, blk["trim_curve"], lanespec.RNG_COSIM, frontend=fe,
                                  setting=self.setting)
        self.lane = lane
        self.noise_rms, self.jitter_ui = noise_rms, jitter_ui
        self.tau0 = lane.start_phase_s
        self.sigma = lane.sigma[self.setting]
        self.jit = lane.jitter_ui * lanespec.UI
        self.cmp_noise = lane.cmp_noise
        self.curve = lane.trim_curve
        self.offsets_v = np.asarray(lane.offsets_v, dtype=float)
        self.ladder7 = frontend.ladder_for(lane.thresholds, self.settings["span"], 0)
        self.delta = ladder_step(self.ladder7)
        self.theta3 = lane.theta(self.settings["span"], 0, self.settings["trims"])
        self.levels = fe.pattern(prbs7_symbols(PRBS7_PERIOD, responses.SEED_EYE))
        self.ffe = list(self.settings["ffe"])
        self.d1 = int(self.settings["d1"])
        self.phase_code = int(self.settings["phase_code"])
        self._flash = {}

    @classmethod
    def from_run(cls, folder, channel):
        """The design point of `channel` from a model bench's run folder."""
        path = os.path.join(folder, "model_out.json")
        for p in (path, os.path.join(folder, "block_figures.json"), os.path.join(folder, "model_inputs")):
            if not os.path.exists(p):
                raise FileNotFoundError(f"{p} is missing (a model bench's run folder is needed)")
        with open(path) as fh:
            out = json.load(fh)
        with open(os.path.join(folder, "block_figures.json")) as fh:
            figures = json.load(fh)
        try:
            run = out["runs"][channel]
            settings = run["cosim"]["settings"]
            ev = run["evaluate"]
            params = {"noise_rms": float(ev["noise_rms_v"]), "jitter_ui": float(ev["jitter_ui"])}
            off = [float(v) for v in ev["offsets_v"]]
        except (KeyError, TypeError) as exc:
            raise ValueError(f"{path} has no {channel} run with its settings and offsets: {exc!r}") from exc
        pt = cls(os.path.join(folder, "model_inputs"), figures, channel, params, settings, off)
        pt.bench_ser = float(ev["ser"])
        return pt

    def tau(self, phase_code=None):
        return self.lane.tau(self.phase_code if phase_code is None else phase_code)

    def theta(self, bits=3, offsets_v=None, trims=None):
        """The comparators' thresholds (4, N) at the flash input (V). bits = 3 with no offsets given: the
        design point's (the RTL's trims against its offsets). Otherwise offsets_v (4 N values, c = N s + j)
        with trims (None: model.offsets.calibrate through the trim curve; 0: untrimmed)."""
        n = n_comparators(bits)
        if bits == 3 and offsets_v is None and trims is None:
            return self.theta3
        if offsets_v is None:
            key = bits
            if key not in self._flash:
                off = np.random.default_rng(RNG_FLASH_OFFSETS).normal(0.0, lanespec.CMP_OFFSET_SIGMA_V, 4 * n)
                self._flash[key] = (off, offsets.calibrate(off, self.curve))
            offsets_v, trims = self._flash[key]
        off = np.asarray(offsets_v, dtype=float)
        if off.shape != (4 * n,) or not np.all(np.isfinite(off)):
            raise ValueError(f"a {bits}-bit flash needs {4 * n} finite offsets")
        if trims is None:
            trims = offsets.calibrate(off, self.curve)
        elif np.isscalar(trims):
            trims = np.full(4 * n, int(trims))
        resid = offsets.residues(off, self.curve, trims)
        return flash_ladder(self.ladder7, bits)[None, :] + resid.reshape(4, n)


def _slice_vectors(gain, t_offset, skew):
    out = []
    for name, v, dflt in (("gain", gain, 1.0), ("t_offset", t_offset, 0.0), ("skew", skew, 0.0)):
        a = np.full(4, dflt) if v is None else np.asarray(v, dtype=float)
        if a.shape != (4,) or not np.all(np.isfinite(a)):
            raise ValueError(f"{name} is four finite values, one a slice")
        out.append(a)
    if np.any(out[0] <= 0):
        raise ValueError("a slice's gain must be positive")
    return out


def study_ser(pt, bits=3, theta=None, gain=None, t_offset=None, skew=None, phase_code=None, ffe=None):
    """The SER estimate and the noise-free eye and margin at the design point `pt` with the given flash
    (bits 3, 4, 5 or None for the ideal quantiser; theta (4, N) the comparators, default pt.theta(bits)),
    per-slice gain g_s, offset o_s (V) and skew tau_s (s), phase_code (default the design's) and FFE taps
    (default the design's; the DFE tap is the design's). Returns dict(ser, eye_mv, margin_mv, per_symbol)."""
    g, o, ts = _slice_vectors(gain, t_offset, skew)
    tau = pt.tau(phase_code)
    lev = pt.levels
    P = lev.size
    # one table a slice at its own instant (the same object for equal instants)
    tabs = [pt.fe.tables(pt.setting, tau + float(ts[s]), lev) if ts[s] != 0 else
            pt.fe.tables(pt.setting, tau, lev) for s in range(4)]
    L = int(np.lcm(P, 4))
    n = np.arange(L)
    m, sl = n % P, n % 4
    s_sent = 2 * lev[m].astype(np.int64) - 3
    sigma, jit, sc = pt.sigma, pt.jit, pt.cmp_noise
    ffe, d1 = equaliser.check_taps(pt.ffe if ffe is None else ffe, pt.d1)
    if bits is None:
        per = _ideal_per_symbol(pt, tabs, m, sl, s_sent, g, o, ffe, d1)
        th = None
    else:
        th = pt.theta(bits) if theta is None else np.asarray(theta, dtype=float)
        nc = n_comparators(bits)
        if th.shape != (4, nc):
            raise ValueError(f"theta must be (4 slices, {nc} comparators)")
        th_hold = (th - o[:, None]) / g[:, None]          # referred to the hold node
        if bits == 3:
            pmfs = np.array([ser_mod.code_pmf_jitter(tabs[sl[i]][0][m[i]], tabs[sl[i]][1][m[i]],
                                                     tabs[sl[i]][2][m[i]], sigma, jit, th_hold[sl[i]],
                                                     sc / g[sl[i]]) for i in range(L)])
        else:
            pmfs = _pmfs_n(tabs, m, sl, sigma, jit, th_hold, sc / g)
        per = np.empty(L)
        scale = 6.0 / (nc - 1)
        for i in range(L):
            win = pmfs[[(i + 1 - t) % L for t in range(len(ffe))]]
            sp = s_sent[(i - 1) % L]
            if bits == 3:
                y0, py = ser_mod.ffe_pmf(win, ffe)
                per[i] = ser_mod._error_prob(y0, py, d1, sp, s_sent[i])
            else:
                y0, py = ffe_pmf_n(win, ffe, bits)
                y = (y0 + np.arange(py.size)) * scale
                dec = equaliser.slice_level(y - d1 * sp)
                per[i] = float(py[dec != s_sent[i]].sum())
    ser = float(per.mean())
    x_nf = np.array([g[sl[i]] * tabs[sl[i]][0][m[i]] + o[sl[i]] for i in range(L)])
    eye = measure.smallest_eye_height(x_nf, lev[m])
    margin = _margin(pt, x_nf, sl, s_sent, th, bits, ffe, d1)
    return {"ser": ser, "eye_mv": eye * 1e3, "margin_mv": margin * 1e3, "per_symbol": per}


def _pmfs_n(tabs, m, sl, sigma, jit, th_hold, sc_slice):
    """The code PMFs of the L samples through flashes of N > 7 comparators (FlashGrid a slice, spanning
    every sample's mixture and every threshold)."""
    L = m.size
    mixes = []
    for i in range(L):
        t = tabs[sl[i]]
        mixes.append(jitter_mixture(t[0][m[i]], t[1][m[i]], t[2][m[i]], sigma, jit,
                                    float(np.hypot(sigma, sc_slice[sl[i]]))))
    lo = min(min(float(mm.min()) - 10 * sg for mm, _, sg in mixes), float(th_hold.min())) - 0.01
    hi = max(max(float(mm.max()) + 10 * sg for mm, _, sg in mixes), float(th_hold.max())) + 0.01
    grids = [FlashGrid(th_hold[s], float(sc_slice[s]), sigma, lo, hi) for s in range(4)]
    out = np.empty((L, th_hold.shape[1] + 1))
    for i, (mm, w, sg) in enumerate(mixes):
        out[i] = grids[sl[i]].pmf(mm, w, sg)
    return out


def _term_dist(mu, slope, curv, sigma, jit, coef, off):
    """A discrete distribution (values, probs) of coef * x + off for one jittered sample x (grid sigma/8)."""
    mm, w, sg = jitter_mixture(mu, slope, curv, sigma, jit, sigma)
    h = sg / 8
    xs = np.arange(mm.min() - 10 * sg, mm.max() + 10 * sg + h, h)
    dens = np.zeros(xs.size)
    for k in range(0, mm.size, 256):
        dens += w[k:k + 256] @ np.exp(-0.5 * ((xs[None, :] - mm[k:k + 256, None]) / sg) ** 2)
    dens /= dens.sum()
    return coef * xs + off, dens


def _rebin(vals, probs, dy):
    """Mass of (vals, probs) split linearly onto a grid of step dy (keeps the total and the mean)."""
    k = vals / dy
    k0 = np.floor(k)
    f = k - k0
    base = int(k0.min())
    idx = (k0 - base).astype(np.int64)
    out = np.zeros(int(idx.max()) + 2)
    np.add.at(out, idx, probs * (1 - f))
    np.add.at(out, idx + 1, probs * f)
    return (base + np.arange(out.size)) * dy, out


def _ideal_per_symbol(pt, tabs, m, sl, s_sent, g, o, ffe, d1):
    """P(error) of each of the L symbols with the ideal quantiser: v = x / Delta, y = sum tap_i v."""
    L = m.size
    sigma, jit, delta = pt.sigma, pt.jit, pt.delta
    main = ffe[equaliser.MAIN]
    if main <= 0:
        raise ValueError("the ideal quantiser's error needs a positive main tap")
    per = np.empty(L)
    for i in range(L):
        # the other four terms: coef = tap_i g_s / Delta on x, offset tap_i o_s / Delta
        vals, probs = np.array([0.0]), np.array([1.0])
        dy = None
        s_i = sl[i]
        t_own = tabs[s_i]
        mm, w, sg = jitter_mixture(t_own[0][m[i]], t_own[1][m[i]], t_own[2][m[i]], sigma, jit, sigma)
        dy = main * g[s_i] * sg / delta / REBIN
        for t_idx, tap in enumerate(ffe):
            if t_idx == equaliser.MAIN or tap == 0:
                continue
            j = (i + 1 - t_idx) % L
            tj = tabs[sl[j]]
            tv, tp = _term_dist(tj[0][m[j]], tj[1][m[j]], tj[2][m[j]], sigma, jit, tap * g[sl[j]] / delta,
                                tap * o[sl[j]] / delta)
            tv, tp = _rebin(tv, tp, dy)
            keep = tp > 1e-30
            tv, tp = tv[keep], tp[keep]
            tot = (vals[:, None] + tv[None, :]).ravel()
            pr = (probs[:, None] * tp[None, :]).ravel()
            vals, probs = _rebin(tot, pr, dy)
            keep = probs > 1e-30
            vals, probs = vals[keep], probs[keep]
        lo, hi = decision_region(s_sent[i], d1, s_sent[(i - 1) % L])
        # own term: main * (g x + o) / Delta; x < A  <=>  y < lo with A = ((lo - rest) Delta / main - o) / g
        c = main * g[s_i] / delta
        c0 = main * o[s_i] / delta
        err = 0.0
        if np.isfinite(lo):
            a_lo = (lo - vals - c0) / c                                 # (K,)
            err += float(probs @ (ndtr((a_lo[:, None] - mm[None, :]) / sg) @ w))
        if np.isfinite(hi):
            a_hi = (hi - vals - c0) / c
            err += float(probs @ (ndtr((mm[None, :] - a_hi[:, None]) / sg) @ w))
        per[i] = err
    return per


def _margin(pt, x, sl, s_sent, th, bits, ffe, d1):
    """The smallest noise-free margin (V) over the L symbols (see the module)."""
    L = x.size
    main = ffe[equaliser.MAIN]
    if bits is None:
        v = x / pt.delta
        best = np.inf
        for i in range(L):
            rest = sum(tap * v[(i + 1 - t) % L] for t, tap in enumerate(ffe) if t != equaliser.MAIN)
            lo, hi = decision_region(s_sent[i], d1, s_sent[(i - 1) % L])
            if main <= 0:
                raise ValueError("the margin needs a positive main tap")
            y_own = main * v[i]
            lo_m = (y_own + rest - lo) * pt.delta / main if np.isfinite(lo) else np.inf
            hi_m = (hi - y_own - rest) * pt.delta / main if np.isfinite(hi) else np.inf
            best = min(best, lo_m, hi_m)
        return float(best)
    vals = code_values(bits)
    codes = np.array([int(quantise(x[i], th[sl[i]])[0]) for i in range(L)])
    vc = vals[codes]
    best = np.inf
    for i in range(L):
        thr = np.unique(th[sl[i]])
        # the own sample's intervals (a, b] between the sorted thresholds, their codes and decisions
        bounds = np.concatenate([[-np.inf], thr, [np.inf]])
        mids = np.concatenate([[thr[0] - 1.0], (thr[:-1] + thr[1:]) / 2, [thr[-1] + 1.0]])
        icodes = quantise(mids, th[sl[i]])
        rest = sum(tap * vc[(i + 1 - t) % L] for t, tap in enumerate(ffe) if t != equaliser.MAIN)
        z = rest + main * vals[icodes] - d1 * s_sent[(i - 1) % L]
        ok = equaliser.slice_level(z) == s_sent[i]
        k = int(np.searchsorted(thr, x[i], side="left"))          # interval k: bounds[k] < x <= bounds[k+1]
        if ok[k]:
            up = [bounds[j] - x[i] for j in range(k + 1, ok.size) if not ok[j]]
            dn = [x[i] - bounds[j + 1] for j in range(k - 1, -1, -1) if not ok[j]]
            mg = min(up[:1] + dn[:1] + [np.inf])
        else:
            up = [bounds[j] - x[i] for j in range(k + 1, ok.size) if ok[j]]
            dn = [x[i] - bounds[j + 1] for j in range(k - 1, -1, -1) if ok[j]]
            mg = -min(up[:1] + dn[:1] + [np.inf])
        best = min(best, mg)
    return float(best)


def mismatch(spread):
    """The four slices' values for a mismatch of spread D: D * SLICE_PATTERN."""
    return float(spread) * SLICE_PATTERN


def offset_draws(sigma_v, n=None):
    """The offset sweep's draws at sigma_v: a list of 28-value arrays (sigma_v * unit draw of each seed)."""
    seeds = OFFSET_DRAW_SEEDS if n is None else OFFSET_DRAW_SEEDS[:n]
    return [sigma_v * np.random.default_rng(s).normal(0.0, 1.0, lanespec.N_CMP) for s in seeds]


def ref_error_draws(sigma_v, n=None):
    """The reference-error sweep's draws at sigma_v: a list of 28-value arrays, sigma_v times the 28 unit
    normals that follow the offset sweep's 28 in each seed's stream (OFFSET_DRAW_SEEDS)."""
    if not (np.isfinite(sigma_v) and sigma_v >= 0):
        raise ValueError("the reference error's sigma must be a finite number >= 0")
    seeds = OFFSET_DRAW_SEEDS if n is None else OFFSET_DRAW_SEEDS[:n]
    return [sigma_v * np.random.default_rng(s).normal(0.0, 1.0, 2 * lanespec.N_CMP)[lanespec.N_CMP:]
            for s in seeds]


def _check_ref_error(ref_err_v):
    e = np.asarray(ref_err_v, dtype=float)
    if e.shape != (lanespec.N_CMP,) or not np.all(np.isfinite(e)):
        raise ValueError(f"the error at the references is {lanespec.N_CMP} finite volts")
    return e


def reference_thresholds(pt, ref_err_v, trims):
    """theta (4, 7) at the flash input at the design span: T_k + off_c + e_c + a_c shift(trim_c)."""
    e = _check_ref_error(ref_err_v)
    off = frontend.offsets_at(pt.offsets_v, pt.settings["span"]) + e
    return frontend.comparator_thresholds(pt.ladder7, off, offsets.check_trims(trims), pt.curve,
                                          pt.lane.trim_scale)


def window_balance(p_one, window):
    """The balance (ones - zeros) of a window of W decisions nearest to its expected value W (2 p - 1):
    an integer of W's parity in -W..W (half-way cases to the even count of ones)."""
    p = np.asarray(p_one, dtype=float)
    if not np.all((p >= 0) & (p <= 1)):
        raise ValueError("a probability of a one must lie in 0..1")
    w = max(1, int(window))
    ones = np.rint(w * p).astype(np.int64)
    return 2 * ones - w


def calibrate_at_references(pt, ref_err_v, window=calibration.WINDOW_RESET):
    """The logic's calibration at each comparator's reference (model.calibration.calibrate) on the design
    point's comparators with the error ref_err_v (28 V) at their references, at the design span, against
    the model lane's calibration pair; each window's balance from its expected value (window_balance).
    Returns (trims (28,), the calibration's dict)."""
    e = _check_ref_error(ref_err_v)
    span = int(pt.settings["span"])
    off = frontend.offsets_at(pt.offsets_v, span) + e
    scale = pt.lane.trim_scale
    sc = pt.cmp_noise

    def balance(k, codes4):
        idx = [7 * s + k for s in range(lanespec.N_SLICES)]
        th = pt.ladder7[k] + off[idx] + scale[idx] * offsets.trim_shift(pt.curve, list(codes4))
        r = pt.lane.pair(span, 1 << k)
        d = r - th
        p1 = ndtr(d / sc) if sc > 0 else (d > 0).astype(float)
        return [int(b) for b in window_balance(p1, window)]

    res = calibration.calibrate(balance, window)
    return np.array(res["trims"], dtype=np.int64), res


def ref_error_point(pt, ref_err_v, calibrated):
    """One point of the reference-error sweep: study_ser's dict at the comparators with the error ref_err_v
    at their references, with the design point's trims (calibrated False) or after the calibration at the
    references (True); adds residue_worst_mv (the largest |theta - T_k| at the flash input), unreachable
    (comparators that the calibration could not reach; 0 when not calibrated) and trims."""
    if calibrated:
        trims, res = calibrate_at_references(pt, ref_err_v)
        unreach = bin(int(res["unreach"])).count("1")
    else:
        trims, unreach = offsets.check_trims(pt.settings["trims"]), 0
    th = reference_thresholds(pt, ref_err_v, trims)
    r = study_ser(pt, theta=th)
    r["residue_worst_mv"] = float(np.abs(th - pt.ladder7[None, :]).max() * 1e3)
    r["unreachable"] = unreach
    r["trims"] = [int(t) for t in trims]
    return r


def worst_over_draws(results):
    """The worst of a sweep point's draws: the largest SER, the smallest eye and margin, and (where every
    draw gives them) the largest residue and number of unreachable comparators. Independent of the draws'
    order; raises ValueError on no draws or on a figure missing or not a number (a margin may be -inf:
    a level lost)."""
    rs = list(results)
    if not rs:
        raise ValueError("a sweep point needs at least one draw")
    out = {}
    for key, pick in (("ser", max), ("eye_mv", min), ("margin_mv", min)):
        try:
            vals = [float(r[key]) for r in rs]
        except (KeyError, TypeError, ValueError) as exc:
            raise ValueError(f"a draw has no usable {key}: {exc!r}") from exc
        if any(np.isnan(v) for v in vals) or (key == "ser" and not all(0 <= v <= 1 for v in vals)):
            raise ValueError(f"a draw's {key} is not a number in range: {vals}")
        out[key] = pick(vals)
    for key in ("residue_worst_mv", "unreachable"):
        have = [key in r for r in rs]
        if any(have) and not all(have):
            raise ValueError(f"some draws give {key} and some do not")
        if all(have):
            vals = [float(r[key]) for r in rs]
            if not all(np.isfinite(v) and v >= 0 for v in vals):
                raise ValueError(f"a draw's {key} is not a finite number >= 0: {vals}")
            out[key] = max(vals)
    return out


# ------------------------------------------------------------------ zero-forcing taps against three bits

def zero_forcing_taps(pt, main=64):
    """The FFE taps (5 ints) that null the equalised pulse's cursors -1, +1, +2, +3 with the main tap held
    at `main`: q_m = sum_i tap_i c_(m + 1 - i), c_j = the hold node's pulse at the design phase + j UI
    (model.responses.cursors), q_-1 = q_1 = q_2 = q_3 = 0; the four free taps rounded to integers. Returns
    (taps, cursors c_-1..c_3 over c_0)."""
    tau = pt.tau()
    j0, c = responses.cursors(pt.fe.p_hold[pt.setting], tau)

    def cur(j):
        i = j - j0
        return float(c[i]) if 0 <= i < c.size else 0.0

    c0 = cur(0)
    if not c0 > 0:
        raise ValueError("the main cursor must be positive")
    free = [i for i in range(equaliser.N_TAPS) if i != equaliser.MAIN]
    rows = (-1, 1, 2, 3)
    a = np.array([[cur(m + 1 - i) for i in free] for m in rows])
    b = -main * np.array([cur(m + 1 - equaliser.MAIN) for m in rows])
    sol = np.linalg.solve(a, b)
    taps = [0] * equaliser.N_TAPS
    taps[equaliser.MAIN] = int(main)
    for i, t in zip(free, sol):
        taps[i] = int(np.rint(t))
    equaliser.check_taps(taps, 0)
    return taps, [cur(j) / c0 for j in range(-1, 4)]


def equalised_eye(pt, ffe, bits=3):
    """Noise-free, over the 508 symbols, on the 3-bit codes of the design point's comparators (bits 3) or on
    the unquantised samples (bits None, v = x / Delta), with the design's DFE tap: dict(eye_mv: the smallest
    PAM4 eye of y Delta / main at the flash input, rest_max: the largest |sum of the non-main tap terms|
    (units of Delta/64), decisions: the level decided for each symbol (s in -3, -1, 1, 3, the previous
    decision the right one))."""
    ffe, _ = equaliser.check_taps(ffe, 0)
    tau = pt.tau()
    lev = pt.levels
    mu = pt.fe.tables(pt.setting, tau, lev)[0]
    L = int(np.lcm(lev.size, 4))
    n = np.arange(L)
    x = mu[n % lev.size]
    if bits is None:
        v = x / pt.delta
    elif bits == 3:
        v = code_values(3)[np.array([int(quantise(x[i], pt.theta3[i % 4])[0]) for i in range(L)])]
    else:
        raise ValueError("the equalised eye is on the 3-bit codes or unquantised samples")
    terms = np.array([[tap * v[(i + 1 - t) % L] for t, tap in enumerate(ffe)] for i in range(L)])
    y = terms.sum(axis=1)
    rest = np.delete(terms, equaliser.MAIN, axis=1).sum(axis=1)
    sent = lev[n % lev.size]
    eye = measure.smallest_eye_height(y * pt.delta / ffe[equaliser.MAIN], sent)
    prev = 2 * sent[(n - 1) % L].astype(np.int64) - 3
    dec = equaliser.slice_level(y - pt.d1 * prev)
    return {"eye_mv": eye * 1e3, "rest_max": float(np.abs(rest).max()), "decisions": dec}


# ------------------------------------------------------------------ a bit-by-bit count beside the estimate

def equalise_float(v, ffe, d1):
    """Level indices 0..3 decided from code values v (floats, ladder steps): y_n = sum_i tap_i v_{n+1-i}
    (v = 0 outside the record), then the look-ahead DFE of model.equaliser in floating point (the previous
    decision reset to -3). For the 3-bit flash's integers this is model.equaliser.equalise."""
    ffe, d1 = equaliser.check_taps(ffe, d1)
    v = np.asarray(v, dtype=float)
    pad = np.concatenate([np.zeros(3), v, np.zeros(1)])
    y = np.zeros(v.size)
    for i, tap in enumerate(ffe):
        y += tap * pad[3 + 1 - i:3 + 1 - i + v.size]
    cand = equaliser.slice_level(y[None, :] - d1 * equaliser.LEVELS[:, None])      # (4, N)
    out = np.empty(v.size, np.int64)
    prev = equaliser.RESET_PREV_INDEX
    for k in range(v.size):
        s = cand[prev, k]
        out[k] = (s + 3) // 2
        prev = out[k]
    return out


def count_ser(pt, n_symbols, seed, bits=3, theta=None, gain=None, t_offset=None, skew=None, phase_code=None,
              skip=64):
    """A bit-by-bit count of n_symbols of the design point's PRBS7 through the same samples (each slice at
    its own instant, gain and offset), the flash with its comparator noise (or the ideal quantiser) and the
    equaliser with its own decisions (error propagation in). numpy seed `seed`. Returns (errors, symbols)."""
    if int(n_symbols) != n_symbols or n_symbols <= skip + 8:
        raise ValueError("n_symbols must be an integer larger than the skip")
    g, o, ts = _slice_vectors(gain, t_offset, skew)
    tau = pt.tau(phase_code)
    lev = pt.levels
    rng = np.random.default_rng(seed)
    n = np.arange(int(n_symbols))
    x = np.empty(n.size)
    for s in range(4):
        idx = n[n % 4 == s]
        tabs = pt.fe.tables(pt.setting, tau + float(ts[s]), lev)
        x[idx] = g[s] * frontend.draw_samples(tabs, idx, pt.jit, pt.sigma, rng) + o[s]
    if bits is None:
        v = x / pt.delta
    else:
        th = pt.theta(bits) if theta is None else np.asarray(theta, dtype=float)
        noise = rng.normal(0.0, pt.cmp_noise, (n.size, th.shape[1])) if pt.cmp_noise > 0 else 0.0
        therm = ((x[:, None] + noise) > th[n % 4]).astype(np.int64)
        v = code_values(bits)[therm_to_code_n(therm)]
    dec = equalise_float(v, pt.ffe, pt.d1)
    sent = lev[n % lev.size]
    return int(np.count_nonzero(dec[skip:] != sent[skip:])), int(n.size - skip)

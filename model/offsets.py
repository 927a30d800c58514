# SPDX-License-Identifier: Apache-2.0
"""The flash comparators' offsets, their trim curve, their calibration in the model and their noise.

Offsets (drawn: the model bench's; the lane bench measures the transistor lane's and passes them in)
  off_c ~ N(0, CMP_OFFSET_SIGMA_V), c = 7*s + i (slice s 0..3, comparator i 0..6), 28 values drawn in that
  order from numpy.random.default_rng(lanespec.RNG_CMP_OFFSETS). The sigma, 33 mV, is a constant of the
  model: the first-cut StrongARM's estimate (pmos_rvt inputs) from the specification's 15 mV threshold
  mismatch a device, the sum of squares of each device's input-referred sensitivity (the design-failure
  note "flash: first StrongARM sizing with slvt input devices", its fix); no Monte Carlo of the comparator
  has been run. It is not the present comparator's measured figure: with its pmos_slvt inputs the offset
  bench in the sign-off run of c4db92e measured 39.9 / 42.5 / 40.1 mV sigma at tt / ss / ff over the 28 at
  zero reference, at the slice input, before the junctions were counted (the StrongARM header, "Range").
  An offset is input-referred and adds to the comparator's threshold: comparator c decides 1 when
  x > T_k + off_c + shift(trim_c), x the held differential value, T_k the ladder's threshold (0 with zero = 1).
  The offset is taken as the same at every reference level (its change with the reference is not modelled).

Trim curve
  shift(code) = thr(code) - thr(0), code -32..31, from the comparator bench (benches/comparator.sp):
  thr(code) is its figure cmp_thr_code_L_mv (L = m32 m24 m16 m8 m4 m2 m1 0 p1 p2 p4 p8 p16 p24 p31), the
  threshold found by a bisection on the input with trim code `code` and no mismatch. Between the
  measured codes the curve is linear in the code, which keeps it monotonic; the measured points must rise
  strictly with the code (else ValueError). A positive code raises the threshold.

Calibration (the model-only stand-in for the logic's offset calibration)
  With cal = 1 and zero = 1 the comparator sees x = 0 against off_c + shift(trim_c); the code whose
  shift is nearest to -off_c (the smaller |code| on a tie) leaves the residue off_c + shift(trim_c).
  A code that saturates at -32 or +31 leaves the rest of the offset (the trim range is about -137..+134 mV
  at tt, the comparator bench: about 4.1 of the 33 mV sigmas).

Comparator noise (an estimate: not simulated, ngspice's devices are silent in transient)
  CMP_NOISE_RMS_V = 1.8 mV rms input-referred, independent from comparator to comparator and from decision
  to decision: the thermal noise of the four input devices (4 fins, pmos_rvt) integrated over the
  StrongARM's integration phase, sigma^2 = 4 * (4 k T gamma / g_m) / (2 T_int) with g_m = 0.4 mS a device,
  gamma = 1, T_int = 25 ps (about the 37 to 40 ps decision time less the latch's regeneration) at 25 C:
  1.8 mV. Its seed is the caller's (the noise generator of the run that uses it).
"""
import numpy as np

from model import lanespec

N_CMP = lanespec.N_CMP
TRIM_MIN, TRIM_MAX = lanespec.TRIM_MIN, lanespec.TRIM_MAX
N_CODES = TRIM_MAX - TRIM_MIN + 1                  # 64
TRIM_CODES_MEASURED = (-32, -24, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 24, 31)
SIGMA_NOTE = ("drawn (the lane bench measures the lane's) "
              f"(sigma {lanespec.CMP_OFFSET_SIGMA_V * 1e3:.0f} mV, the first cut's estimate, not measured)")


def trim_label(code):
    """Trim code -> the label of its bench figure: -32 -> 'm32', 0 -> '0', 8 -> 'p8'."""
    code = int(code)
    return "0" if code == 0 else (f"m{-code}" if code < 0 else f"p{code}")


def trim_figure_names():
    """The comparator bench's trim figures, in code order."""
    return [f"cmp_thr_code_{trim_label(c)}_mv" for c in TRIM_CODES_MEASURED]


def trim_curve(figures):
    """Threshold shift (V) against trim code -32..31, index code + 32, from the comparator bench's figures.

    Raises KeyError on a missing figure, ValueError on a non-finite one or a curve that does not rise
    strictly with the code at the measured points.
    """
    thr = []
    for name in trim_figure_names():
        if name not in figures:
            raise KeyError(f"comparator figure {name} is missing")
        v = float(figures[name])
        if not np.isfinite(v):
            raise ValueError(f"comparator figure {name} is not finite")
        thr.append(v * 1e-3)
    thr = np.array(thr)
    if np.any(np.diff(thr) <= 0):
        raise ValueError("the comparator's threshold must rise strictly with the trim code")
    codes = np.arange(TRIM_MIN, TRIM_MAX + 1)
    curve = np.interp(codes, TRIM_CODES_MEASURED, thr)
    return curve - curve[-TRIM_MIN]


def check_curve(curve):
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (N_CODES,) or not np.all(np.isfinite(curve)):
        raise ValueError(f"a trim curve is {N_CODES} finite values (codes {TRIM_MIN}..{TRIM_MAX})")
    if np.any(np.diff(curve) <= 0):
        raise ValueError("a trim curve must rise strictly with the code")
    return curve


def check_trims(trims, n=N_CMP):
    t = np.asarray(trims)
    if t.shape != (n,) or np.any(t != np.round(t)) or np.any(t < TRIM_MIN) or np.any(t > TRIM_MAX):
        raise ValueError(f"trims must be {n} integers {TRIM_MIN}..{TRIM_MAX}")
    return t.astype(np.int64)


def trim_shift(curve, trims):
    """The thresholds' shifts (V) for the given codes, through the curve."""
    curve = check_curve(curve)
    t = np.asarray(trims)
    if np.any(t != np.round(t)) or np.any(t < TRIM_MIN) or np.any(t > TRIM_MAX):
        raise ValueError(f"trim codes must be integers {TRIM_MIN}..{TRIM_MAX}")
    return curve[t.astype(np.int64) - TRIM_MIN]


def draw_offsets(seed=lanespec.RNG_CMP_OFFSETS, sigma=lanespec.CMP_OFFSET_SIGMA_V, n=N_CMP):
    """The comparators' input-referred offsets (V), c = 7*s + i: drawn (see the module)."""
    if not sigma >= 0:
        raise ValueError("sigma must be >= 0")
    return np.random.default_rng(seed).normal(0.0, sigma, n)


def calibrate(offsets, curve):
    """Per comparator the trim code whose shift is nearest to -offset (the smaller |code| on a tie)."""
    curve = check_curve(curve)
    off = np.asarray(offsets, dtype=float)
    if off.ndim != 1 or off.size == 0 or not np.all(np.isfinite(off)):
        raise ValueError("offsets must be a non-empty 1-d array of finite volts")
    codes = np.arange(TRIM_MIN, TRIM_MAX + 1)
    err = np.abs(off[:, None] + curve[None, :])             # (n, 64)
    # order the candidates by |residue|, then |code|: lexsort's last key is the primary one
    out = np.empty(off.size, np.int64)
    for c in range(off.size):
        order = np.lexsort((np.abs(codes), err[c]))
        out[c] = codes[order[0]]
    return out


def residues(offsets, curve, trims, trim_scale=None):
    """off_c + a_c * shift(trim_c): what is left of each offset after trim (V); a_c the comparators' trim
    scales (None: 1)."""
    off = np.asarray(offsets, dtype=float)
    sh = trim_shift(curve, check_trims(trims, off.size))
    return off + (sh if trim_scale is None else np.asarray(trim_scale, dtype=float) * sh)

# SPDX-License-Identifier: Apache-2.0
"""Tests of model/ser.py: the statistical SER estimate against known answers (Q-functions), its parts,
the bit-by-bit count beside it, and bad input."""
import numpy as np
import pytest
from scipy.integrate import quad
from scipy.special import ndtr

from model import ser
from model.prbs import prbs7_symbols

DELTA = 0.05
THETA = np.tile(2 * DELTA * np.arange(-3, 4), (4, 1))          # uniform ladder, 2k delta
LEV = np.asarray(prbs7_symbols(127, 0x7F))
S = 2 * LEV - 3
MU = S * 2 * DELTA                                             # levels on the +-2, +-6 delta comparators
ZERO = np.zeros(127)
RESET = ([0, 64, 0, 0, 0], 0)


def Q(x):
    return ndtr(-x)


def expected_no_isi(sigma):
    """Inner levels err on both sides, outer on one: each at 2 delta from a decision threshold."""
    n_inner = np.count_nonzero(np.abs(S) == 1)
    n_outer = S.size - n_inner
    return (2 * n_inner + n_outer) / S.size * Q(2 * DELTA / sigma)


@pytest.mark.parametrize("sigma", [DELTA / 2, DELTA / 3])
def test_no_isi_hold_noise_is_q_function(sigma):
    out = ser.statistical_ser(MU, ZERO, ZERO, LEV, sigma, 0.0, THETA, 0.0, *RESET)
    assert out["ser"] == pytest.approx(expected_no_isi(sigma), rel=1e-6)
    # a factor of 2 in sigma is far outside
    assert not out["ser"] == pytest.approx(expected_no_isi(2 * sigma), rel=0.5)
    assert not out["ser"] == pytest.approx(expected_no_isi(sigma / 2), rel=0.5)
    assert out["symbols"] == 508


def test_comparator_noise_alone_halves_by_the_bubble_correction():
    # With the comparators' own noise and a level on a comparator (50/50), an error needs that comparator
    # and the one beside it both wrong: the majority corrects a single flip, so each error is Q/2.
    sigma = DELTA / 2
    alone = ser.statistical_ser(MU, ZERO, ZERO, LEV, 0.0, 0.0, THETA, sigma, *RESET)
    assert alone["ser"] == pytest.approx(0.5 * expected_no_isi(sigma), rel=1e-3)


def test_hold_and_comparator_noise_by_direct_integration():
    # The same cases with both noises: integral over the held value x of the two comparators' joint
    # wrong decision (the others are 2 delta or more from x, 6.7 comparator sigmas: negligible).
    s1, s2 = 0.4 * DELTA, 0.3 * DELTA

    def joint(mean, lo_thr, hi_thr, wrong_high):
        def f(x):
            phi = np.exp(-0.5 * ((x - mean) / s1) ** 2) / (s1 * np.sqrt(2 * np.pi))
            if wrong_high:        # both comparators decide 1
                return phi * ndtr((x - lo_thr) / s2) * ndtr((x - hi_thr) / s2)
            return phi * ndtr((lo_thr - x) / s2) * ndtr((hi_thr - x) / s2)
        return quad(f, mean - 12 * s1, mean + 12 * s1, points=[lo_thr, hi_thr], limit=200)[0]

    d = DELTA
    inner = joint(2 * d, 0.0, 2 * d, False) + joint(2 * d, 2 * d, 4 * d, True)
    outer = joint(6 * d, 4 * d, 6 * d, False)
    n_inner = np.count_nonzero(np.abs(S) == 1)
    want = (n_inner * inner + (S.size - n_inner) * outer) / S.size
    both = ser.statistical_ser(MU, ZERO, ZERO, LEV, s1, 0.0, THETA, s2, *RESET)
    assert both["ser"] == pytest.approx(want, rel=2e-3)


def test_jitter_enters_through_the_slope():
    sigma, jit = DELTA / 2, 2.5e-12
    slope = np.full(127, sigma / jit)                  # jitter * slope = sigma
    out = ser.statistical_ser(MU, slope, ZERO, LEV, 0.0, jit, THETA, 0.0, *RESET)
    assert out["ser"] == pytest.approx(expected_no_isi(sigma), rel=1e-6)


# Jitter through the curvature (the lane's second-order term, model/frontend.py's draw_samples): the sample is
# x = mu + a u + b u^2, u ~ N(0, 1), a = jitter * slope, b = jitter^2 * curv / 2. With no noise and no slope
# an error needs u^2 beyond the distance over |b|: a chi-square tail, which a Gaussian of the slope's
# variance (the first estimate) gave as 0.
JIT = 2.5e-12


def curv_for(b):
    return np.full(127, 2 * b / JIT ** 2)


@pytest.mark.parametrize("sign", [-1, 1])
def test_curvature_alone_is_a_chi_square_tail(sign):
    th = 2 * DELTA * np.arange(-3, 4)
    b = sign * DELTA / 9                       # x = delta + b u^2 between the thresholds 0 and 2 delta
    p = ser.code_pmf_jitter(DELTA, 0.0, 2 * b / JIT ** 2, 0.0, JIT, th, 0.0)
    assert p.sum() == pytest.approx(1.0)
    if sign < 0:                               # down: below 0 when u^2 > 9, below -2 delta when u^2 > 27
        assert p[3] == pytest.approx(2 * Q(3) - 2 * Q(np.sqrt(27)), rel=1e-9)
        assert p[2] == pytest.approx(2 * Q(np.sqrt(27)) - 2 * Q(np.sqrt(45)), rel=1e-6)
        assert p[5] == 0
    else:                                      # up: above 2 delta when u^2 > 9, above 4 delta when u^2 > 27
        assert p[5] == pytest.approx(2 * Q(3) - 2 * Q(np.sqrt(27)), rel=1e-9)
        assert p[6] == pytest.approx(2 * Q(np.sqrt(27)) - 2 * Q(np.sqrt(45)), rel=1e-6)
        assert p[3] == 0
    # the linearised jitter (a Gaussian of variance (jitter slope)^2 = 0) saw no error at all
    assert ser.code_pmf(DELTA + b, 0.0, th, 0.0)[4] == 1.0


def test_slope_and_curvature_with_noise_by_direct_integration():
    # x = mu + a u + b u^2 + w, w ~ N(0, s^2); P(x < 0) = integral phi(u) Phi(-m(u)/s) du (quad)
    th = 2 * DELTA * np.arange(-3, 4)
    a, b, s = 0.3 * DELTA, -0.12 * DELTA, 0.2 * DELTA
    want = quad(lambda u: np.exp(-u * u / 2) / np.sqrt(2 * np.pi) * ndtr(-(DELTA + a * u + b * u * u) / s),
                -12, 12, limit=400, points=[-3, 0, 3])[0]
    p = ser.code_pmf_jitter(DELTA, a / JIT, 2 * b / JIT ** 2, s, JIT, th, 0.0)
    assert p[:4].sum() == pytest.approx(want, rel=1e-4)
    # with comparator noise too, against the no-noise answer of the same total: the comparator noise is
    # independent a comparator, so only its size is checked here (a factor of 2 in the tail)
    pc = ser.code_pmf_jitter(DELTA, a / JIT, 2 * b / JIT ** 2, s, JIT, th, 0.1 * DELTA)
    assert want < pc[:4].sum() < 2 * want


@pytest.mark.parametrize("sign", [-1, 1])
def test_count_agrees_with_the_estimate_under_curvature(sign):
    # Levels on the +-2 and +-6 delta comparators, the reset taps: the data decisions are at 0 and +-4 delta,
    # 2 delta from each level. b = sign * 2 delta / 9: an error needs u^2 > 9 (2 Q(3) = 2.7e-3) toward the
    # curvature's side, so the level at that end never errs: the known answer, the estimate and the count.
    b = sign * 2 * DELTA / 9
    est = ser.statistical_ser(MU, ZERO, curv_for(b), LEV, 0.0, JIT, THETA, 0.0, *RESET)["ser"]
    end = -3 if sign < 0 else 3
    want = np.count_nonzero(S != end) / S.size * 2 * Q(3)
    assert est == pytest.approx(want, rel=1e-6)
    cnt = ser.count_ser((MU, ZERO, curv_for(b)), LEV, 200000, 0.0, JIT, THETA, 0.0, *RESET,
                        np.random.default_rng(8))
    assert cnt["ser_count"] == pytest.approx(est, rel=0.15)


def test_count_agrees_with_the_estimate_late_in_the_eye():
    # The short channel's case at phase_code +22 in small: slope and curvature of the size found there
    # (10 mV and -1.4 mV a jitter sigma against a 3.4 mV hold noise and 1.8 mV comparator noise), the
    # levels 52 mV from their decision thresholds. The linearised jitter put the error near 5 sigma
    # (about 1e-6); the lane's own samples err about 300 times as often.
    d = 0.052 / 2                                   # 2 delta = 52 mV
    theta = np.tile(2 * d * np.arange(-3, 4), (4, 1))
    mu = S * 2 * d
    slope = np.full(127, -0.0102 / JIT)
    curv = curv_for(-0.00144)
    args = (theta, 0.0018, *RESET)
    est = ser.statistical_ser(mu, slope, curv, LEV, 0.0034, JIT, *args)["ser"]
    assert 1e-4 < est < 1e-3
    cnt = ser.count_ser((mu, slope, curv), LEV, 400000, 0.0034, JIT, *args, np.random.default_rng(9))
    assert cnt["ser_count"] == pytest.approx(est, rel=0.2)
    # the linearised jitter (curvature only in the mean) is the closed form with curv = 0 and the mean
    # moved: it is more than 100 times below the count
    lin = ser.statistical_ser(mu + 0.5 * JIT ** 2 * curv, slope, ZERO, LEV, 0.0034, JIT, *args)["ser"]
    assert cnt["ser_count"] > 100 * lin


def test_offset_in_theta_moves_the_error():
    # every slice's centre comparator 1 delta high: the +1 level errs at 1 delta, the -1 level at 3 delta
    sigma = DELTA / 2
    th = THETA.copy()
    th[:, 3] += DELTA
    out = ser.statistical_ser(MU, ZERO, ZERO, LEV, sigma, 0.0, th, 0.0, *RESET)
    n_p1, n_m1 = np.count_nonzero(S == 1), np.count_nonzero(S == -1)
    n_out = np.count_nonzero(np.abs(S) == 3)
    q2, q1, q3 = Q(2 * DELTA / sigma), Q(DELTA / sigma), Q(3 * DELTA / sigma)
    want = (n_p1 * (q1 + q2) + n_m1 * (q3 + q2) + n_out * q2) / 127
    assert out["ser"] == pytest.approx(want, rel=1e-6)
    # one slice only: a quarter of that change
    th1 = THETA.copy()
    th1[2, 3] += DELTA
    one = ser.statistical_ser(MU, ZERO, ZERO, LEV, sigma, 0.0, th1, 0.0, *RESET)
    base = expected_no_isi(sigma)
    assert one["ser"] - base == pytest.approx((out["ser"] - base) / 4, rel=1e-6)


def test_code_pmf_deterministic_and_strict():
    th = 2 * DELTA * np.arange(-3, 4)
    assert np.argmax(ser.code_pmf(0.01, 0.0, th, 0.0)) == 4
    assert np.argmax(ser.code_pmf(-0.01, 0.0, th, 0.0)) == 3
    assert np.argmax(ser.code_pmf(0.0, 0.0, th, 0.0)) == 3        # on a threshold: x > theta is false
    assert np.argmax(ser.code_pmf(0.7, 0.0, th, 0.0)) == 7
    p = ser.code_pmf(0.0, DELTA, th, 0.0)
    assert p.sum() == pytest.approx(1.0)
    assert p[4] == pytest.approx(ndtr(2) - 0.5, rel=1e-9)
    # a bubble: comparator 5 below comparator 4 (a large offset) is corrected by the majority
    thb = th.copy()
    thb[5] = 0.05
    # x = 0.07: bits 1 1 1 1 0 1 0 -> the majority keeps bit 4 (between two ones) and drops bit 5: code 5
    assert np.argmax(ser.code_pmf(0.07, 0.0, thb, 0.0)) == 5


def test_ffe_pmf_convolution():
    d = np.zeros((5, 8))
    d[:, 4] = 1.0                                     # every code 4: v = 1
    y0, p = ser.ffe_pmf(d, [2, 64, -3, 0, 1])
    assert p.sum() == pytest.approx(1.0) and y0 + np.argmax(p) == 2 + 64 - 3 + 1
    d[1] = 0
    d[1, 6], d[1, 2] = 0.25, 0.75                     # main symbol: v = 5 (1/4) or -3 (3/4)
    y0, p = ser.ffe_pmf(d, [2, 64, -3, 0, 1])
    assert p[2 + 64 * 5 - 3 + 1 - y0] == pytest.approx(0.25)
    assert p[2 - 64 * 3 - 3 + 1 - y0] == pytest.approx(0.75)


def test_dfe_previous_decision_sign():
    # post-cursor ISI of +1 delta a level unit: d1 = +32 (delta/64 a level) cancels it, d1 = -32 doubles it
    sigma = DELTA / 2
    mu = MU + DELTA * np.roll(S, 1)
    good = ser.statistical_ser(mu, ZERO, ZERO, LEV, sigma, 0.0, THETA, 0.0, [0, 64, 0, 0, 0], 32)
    none = ser.statistical_ser(mu, ZERO, ZERO, LEV, sigma, 0.0, THETA, 0.0, [0, 64, 0, 0, 0], 0)
    bad = ser.statistical_ser(mu, ZERO, ZERO, LEV, sigma, 0.0, THETA, 0.0, [0, 64, 0, 0, 0], -32)
    assert good["ser"] < none["ser"] < bad["ser"]
    assert good["ser_bound"] >= good["ser"] and 0 < good["q_propagation"] < 1


def test_count_agrees_with_the_estimate():
    sigma = DELTA / 1.5                               # Q(3): about 2e-3, 400 errors in 200 000
    est = ser.statistical_ser(MU, ZERO, ZERO, LEV, sigma, 0.0, THETA, 0.0, *RESET)["ser"]
    cnt = ser.count_ser((MU, ZERO, ZERO), LEV, 200000, sigma, 0.0, THETA, 0.0, *RESET,
                        np.random.default_rng(7))
    assert cnt["symbols_checked"] == 200000 - 64
    assert cnt["ser_count"] == pytest.approx(est, rel=0.1)


def test_bad_input_raises():
    args = [MU, ZERO, ZERO, LEV, DELTA, 0.0, THETA, 0.0, *RESET]
    for i, bad in ((0, np.full(127, np.nan)), (3, LEV + 1), (4, -1.0), (6, THETA[:, :6]), (1, ZERO[:5]),
                   (7, np.inf)):
        a = list(args)
        a[i] = bad
        with pytest.raises(ValueError):
            ser.statistical_ser(*a)
    with pytest.raises(ValueError):
        ser.statistical_ser(*args[:8], [0, 64, 0, 0], 0)
    with pytest.raises(ValueError):
        ser.code_pmf(0.0, DELTA, np.zeros(6), 0.0)
    th = THETA[0]
    good = (0.0, 1e9, 1e21, DELTA, JIT, th, 0.0)
    for i, bad in ((0, np.nan), (1, np.inf), (2, np.nan), (3, -1.0), (4, -JIT), (5, th[:6]), (6, np.nan)):
        a = list(good)
        a[i] = bad
        with pytest.raises(ValueError):
            ser.code_pmf_jitter(*a)
    with pytest.raises(ValueError):             # a sample with almost no noise of its own: the grid is refused
        ser.code_pmf_jitter(0.0, 1e9, 1e21, 1e-9, JIT, th, 0.0)
    with pytest.raises(ValueError):
        ser.count_ser((MU, ZERO, ZERO), LEV, 10, DELTA, 0.0, THETA, 0.0, *RESET, np.random.default_rng(1))

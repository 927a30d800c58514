# SPDX-License-Identifier: Apache-2.0
"""Tests of model/study.py: the crossing of the SER target, the study's flash of B bits against the built
flash, its exact code probabilities, and the design-point SER against model.link.evaluate's."""
import json
import os

import numpy as np
import pytest
from scipy.special import ndtr

from model import equaliser, link, measure, offsets, study
from model import ser as ser_mod
from model.frontend import comparator_thresholds, flash_therm

CASE = os.path.join(os.path.dirname(__file__), "cases", "blocks_tt")
PARAMS = {"noise_rms": 0.002, "jitter_ui": 0.02}


# ------------------------------------------------------------------ crossing

def test_crossing_known_answer():
    # log10 SER -8 at 10, -2 at 20: -4 is two thirds of the way, 16.667
    assert study.crossing([0, 10, 20, 30], [1e-12, 1e-8, 1e-2, 1e-1]) == pytest.approx(10 + 10 * 4 / 6)
    # a factor of 2 in the SER moves it: log-linear, not linear in SER
    assert study.crossing([0, 1], [1e-6, 1e-2]) == pytest.approx(0.5)
    assert study.crossing([0, 1], [1e-6, 1e-3]) == pytest.approx(2 / 3)
    # walking down (a sweep given in decreasing order, the design at x[0])
    assert study.crossing([0, -10], [1e-8, 1e-2]) == pytest.approx(-10 * 4 / 6)
    # an SER of 0 counts as the floor, not as an error
    assert study.crossing([0, 1, 2], [0.0, 1e-5, 1e-3]) == pytest.approx(1.5)


def test_crossing_not_reached_and_at_start():
    assert study.crossing([0, 1, 2, 3], [1e-12, 1e-9, 1e-6, 9.9e-5]) is None
    assert study.crossing([0, 1, 2], [0.0, 0.0, 0.0]) is None
    assert study.crossing([5, 6], [2e-4, 1e-2]) == 5.0                  # above at the design point
    # the first crossing counts, walking from the design end
    assert study.crossing([0, 1, 2, 3], [1e-9, 1e-3, 1e-9, 1e-3]) == pytest.approx(5 / 6)


@pytest.mark.parametrize("x, s", [
    ([], []),
    ([1.0], [1e-3]),
    ([0, 1, 2], [1e-5, 1e-3]),
    ([0, 1, 1], [1e-5, 1e-4, 1e-3]),
    ([0, 2, 1], [1e-5, 1e-4, 1e-3]),
    ([0, 1], [1e-5, float("nan")]),
    ([0, 1], [1e-5, -1e-3]),
    ([0, float("inf")], [1e-5, 1e-3]),
    ("ab", "cd"),
])
def test_crossing_garbled_input_raises(x, s):
    with pytest.raises((ValueError, TypeError)):
        study.crossing(x, s)


# ------------------------------------------------------------------ the flash

def test_majority_of_any_length_is_the_built_flash_for_seven():
    pats = ((np.arange(128)[:, None] >> np.arange(7)[None, :]) & 1).astype(np.int64)
    np.testing.assert_array_equal(study.therm_to_code_n(pats), measure.therm_to_code(pats))
    # a bubble in a 15-comparator thermometer: 1 1 1 0 1 0 ... -> the majority fills the isolated 0 (m_3 = 1)
    # and drops the isolated 1 (m_4 = 0): code 4
    b = np.zeros(15, np.int64)
    b[[0, 1, 2, 4]] = 1
    assert int(study.therm_to_code_n(b)) == 4
    b[3] = 1
    assert int(study.therm_to_code_n(b)) == 5


def test_three_bit_study_flash_gives_the_built_flash_codes():
    """The study's quantiser with B = 3 on the ladder as built, with offsets and trims, against the link
    model's flash (model.frontend.flash_therm, model.measure.therm_to_code), noise-free."""
    with open(os.path.join(CASE, "figures.json")) as fh:
        fig = json.load(fh)
    from model import blocks
    thr = blocks.ladder_thresholds(fig)
    curve = offsets.trim_curve(fig)
    off = offsets.draw_offsets()
    trims = offsets.calibrate(off, curve)
    lad = study.flash_ladder(thr[2], 3)
    np.testing.assert_array_equal(lad, thr[2])
    theta = comparator_thresholds(lad, off, trims, curve)
    x = np.random.default_rng(11).uniform(-0.3, 0.3, 4000)
    x = np.concatenate([x, theta.ravel(), theta.ravel() + 1e-9])      # on and just above each threshold
    sl = np.arange(x.size) % 4
    want = measure.therm_to_code(flash_therm(x, sl, theta, 0.0, None))
    got = np.array([int(study.quantise(x[i], theta[sl[i]])[0]) for i in range(x.size)])
    np.testing.assert_array_equal(got, want)
    assert set(np.unique(got)) == set(range(8))
    # and the values the equaliser gets are the RTL's 2c - 7
    np.testing.assert_array_equal(study.code_values(3), equaliser.code_values(np.arange(8)))


def test_finer_flashes_span_the_same_range():
    lad = np.array([-0.24, -0.16, -0.081, 0.0, 0.079, 0.16, 0.24])
    for bits, n in ((4, 15), (5, 31)):
        t = study.flash_ladder(lad, bits)
        assert t.size == n and t[0] == lad[0] and t[-1] == lad[-1]
        np.testing.assert_allclose(np.diff(t), 0.48 / (n - 1))
        v = study.code_values(bits)
        # the outermost thresholds at +-6 Delta, codes at the midpoints of their steps
        assert v[-1] - v[-2] == pytest.approx(12 / (n - 1))
        assert (v[1] + v[0]) / 2 == pytest.approx(-6)
    with pytest.raises(ValueError):
        study.flash_ladder(lad, 2)
    with pytest.raises(ValueError):
        study.flash_ladder(lad[::-1], 4)


def test_code_probabilities_match_the_patterns_for_seven():
    th = np.array([-0.24, -0.16, -0.08, 0.0, 0.08, 0.16, 0.24]) + np.array([1, -2, 0.5, 3, -1, 0, 2]) * 1e-3
    for mu, slope, curv in ((0.075, 2e9, -3e20), (0.16, -1e9, 5e20), (0.079, 4e9, 1e21)):
        a = ser_mod.code_pmf_jitter(mu, slope, curv, 5e-3, 2.5e-12, th, 1.8e-3)
        b = study.code_pmf_jitter_n(mu, slope, curv, 5e-3, 2.5e-12, th, 1.8e-3)
        np.testing.assert_allclose(b, a, rtol=1e-6, atol=1e-15)
    # one comparator: P(code 1 | x) is its normal CDF; two bits can't bubble-correct into a wrong count
    xs = np.array([-0.01, 0.0, 0.004])
    pc = study.code_probs(xs, np.array([0.0, 0.1]), 2e-3)
    np.testing.assert_allclose(pc.sum(axis=1), 1.0)
    np.testing.assert_allclose(pc[:, 1], ndtr(xs / 2e-3), rtol=1e-9)


def test_ffe_pmf_of_any_flash_is_the_built_for_seven():
    rng = np.random.default_rng(5)
    p = rng.uniform(0, 1, (5, 8))
    p /= p.sum(axis=1, keepdims=True)
    ffe = [2, 70, -5, 1, 0]
    y0a, a = ser_mod.ffe_pmf(p, ffe)
    y0b, b = study.ffe_pmf_n(p, ffe, 3)
    assert y0a == y0b
    np.testing.assert_array_equal(a, b)


# ------------------------------------------------------------------ the design point against link.evaluate

@pytest.fixture(scope="module")
def point():
    with open(os.path.join(CASE, "figures.json")) as fh:
        fig = json.load(fh)
    off = offsets.draw_offsets()
    trims = [int(t) for t in offsets.calibrate(off, offsets.trim_curve(fig))]
    st = {"span": 3, "ffe": [1, 70, -2, 1, 0], "d1": 3, "phase_code": -10, "trims": trims}
    ev = link.evaluate(CASE, fig, "long", PARAMS, st, off, n_count=0)
    return study.DesignPoint(CASE, fig, "long", PARAMS, st, off), ev


def test_design_point_ser_is_evaluates(point):
    pt, ev = point
    r = study.study_ser(pt)
    assert r["ser"] == ev["ser"]
    assert r["eye_mv"] == pytest.approx(ev["eye_flash_mv"], rel=1e-12)
    # explicit neutral slices are the same point
    r2 = study.study_ser(pt, gain=[1.0] * 4, t_offset=[0.0] * 4, skew=[0.0] * 4)
    assert r2["ser"] == ev["ser"]


def test_mismatch_worsens_and_is_per_slice(point):
    pt, ev = point
    base = study.study_ser(pt)
    skew = study.study_ser(pt, skew=study.mismatch(20e-12))
    gain = study.study_ser(pt, gain=1 + study.mismatch(0.3))
    toff = study.study_ser(pt, t_offset=study.mismatch(0.03))
    for r in (skew, gain, toff):
        assert r["ser"] > 100 * base["ser"]
        assert r["margin_mv"] < base["margin_mv"]
    # an offset of every slice's sample by +30 mV moves the eye not at all (pooled over the same offset)
    # while +-15 mV between slices closes it by the 30 mV spread
    same = study.study_ser(pt, t_offset=[0.015] * 4)
    assert same["eye_mv"] == pytest.approx(base["eye_mv"], abs=1e-9)
    assert toff["eye_mv"] == pytest.approx(base["eye_mv"] - 30.0, abs=0.5)
    # a slice's gain scales its own samples: the same gain on every slice against the 3-bit flash
    # moves the margin by the sample's own scaling
    with pytest.raises(ValueError):
        study.study_ser(pt, gain=[1.0, 0.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        study.study_ser(pt, skew=[0.0, 1e-12])


def test_ideal_quantiser_known_answer():
    """Ideal quantiser, main tap only, no jitter: each symbol's error is its own Gaussian tails through
    the decision boundaries 0 and +-2G referred to the flash input (y = main x / Delta)."""
    with open(os.path.join(CASE, "figures.json")) as fh:
        fig = json.load(fh)
    off = offsets.draw_offsets()
    trims = [int(t) for t in offsets.calibrate(off, offsets.trim_curve(fig))]
    st = {"span": 3, "ffe": [0, 80, 0, 0, 0], "d1": 0, "phase_code": -10, "trims": trims}
    pt = study.DesignPoint(CASE, fig, "long", {"noise_rms": 0.004, "jitter_ui": 0.0}, st, off)
    r = study.study_ser(pt, bits=None)
    mu, _, _ = pt.fe.tables(pt.setting, pt.tau(), pt.levels)
    b = 2 * equaliser.G * pt.delta / 80                       # the boundaries at 0, +-b volts
    s = pt.sigma
    lev = pt.levels
    p = np.where(lev == 0, ndtr((mu + b) / s),
                 np.where(lev == 3, ndtr((b - mu) / s),
                          np.where(lev == 1, ndtr((-b - mu) / s) + ndtr(mu / s),
                                   ndtr(-mu / s) + ndtr((mu - b) / s))))
    assert r["ser"] == pytest.approx(float(p.mean()), rel=1e-9)
    assert r["ser"] > 1e-12
    # the margin is the smallest distance to those boundaries, in mV
    dist = np.where(lev == 0, -b - mu, np.where(lev == 3, mu - b,
                    np.where(lev == 1, np.minimum(mu + b, -mu), np.minimum(mu, b - mu))))
    assert r["margin_mv"] == pytest.approx(dist.min() * 1e3, rel=1e-9)


def test_finer_flash_design_point_runs(point):
    pt, _ = point
    for bits in (4, 5):
        r = study.study_ser(pt, bits=bits)
        assert 0 <= r["ser"] < 1e-6 and r["margin_mv"] > 10
        th = pt.theta(bits)
        assert th.shape == (4, 2 ** bits - 1)


def test_offset_draws_scale_one_unit_draw():
    d33 = study.offset_draws(0.033)
    np.testing.assert_array_equal(d33[0], offsets.draw_offsets())     # the link model's own draw at 33 mV
    d10 = study.offset_draws(0.010)
    np.testing.assert_allclose(d10[1] / 0.010, d33[1] / 0.033)
    assert len(d33) == len(study.OFFSET_DRAW_SEEDS) >= 3


def test_design_point_from_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.DesignPoint.from_run(str(tmp_path), "long")
    (tmp_path / "model_inputs").mkdir()
    (tmp_path / "block_figures.json").write_text("{}")
    (tmp_path / "model_out.json").write_text(json.dumps({"runs": {"long": {"cosim": {}}}}))
    with pytest.raises(ValueError):
        study.DesignPoint.from_run(str(tmp_path), "long")


# ------------------------------------------------------------------ the estimate against a count

def test_float_equaliser_is_the_rtls_on_integer_codes():
    codes = np.random.default_rng(3).integers(0, 8, 3000)
    for ffe, d1 in (([0, 64, 0, 0, 0], 0), ([3, 70, -9, 2, 1], -7)):
        np.testing.assert_array_equal(study.equalise_float(equaliser.code_values(codes), ffe, d1),
                                      equaliser.equalise(codes, ffe, d1))


@pytest.mark.parametrize("noise, kw", [
    (0.002, {"gain": 1 + study.mismatch(0.5)}),
    (0.002, {"skew": study.mismatch(50e-12)}),
    (0.005, {"t_offset": study.mismatch(0.07)}),
    (0.006, {"bits": 4}),
    (0.006, {"bits": 5}),
    (0.006, {"bits": None}),
])
def test_estimate_agrees_with_a_count(noise, kw):
    """The study's estimate against its bit-by-bit count (200 000 symbols, error propagation in) where the
    SER is 1e-4 to 1e-1: within 4 sigma of the count's Poisson spread plus 15 %."""
    with open(os.path.join(CASE, "figures.json")) as fh:
        fig = json.load(fh)
    off = offsets.draw_offsets()
    trims = [int(t) for t in offsets.calibrate(off, offsets.trim_curve(fig))]
    st = {"span": 3, "ffe": [1, 70, -2, 1, 0], "d1": 3, "phase_code": -10, "trims": trims}
    pt = study.DesignPoint(CASE, fig, "long", {"noise_rms": noise, "jitter_ui": 0.02}, st, off)
    est = study.study_ser(pt, **kw)["ser"]
    err, n = study.count_ser(pt, 200000, 7, **kw)
    assert 1e-4 < est < 0.2
    want = est * n
    assert abs(err - want) < 4 * np.sqrt(want) + 0.15 * want

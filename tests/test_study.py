# SPDX-License-Identifier: Apache-2.0
"""Tests of model/study.py: the crossing of the SER target, the study's flash of B bits against the built
flash, its exact code probabilities, the design-point SER against model.link.evaluate's, the comparators'
error at their references and the calibration there, the worst over draws, zero-forcing taps on three bits;
and of records/study.py: it writes docs/ only from a tree without uncommitted changes."""
import importlib.util
import json
import os
import subprocess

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


# ------------------------------------------------------------------ the comparators' error at their references

def test_reference_error_zero_is_the_design_point(point):
    pt, ev = point
    base = study.study_ser(pt)
    left = study.ref_error_point(pt, np.zeros(28), calibrated=False)
    assert left["ser"] == base["ser"] == ev["ser"]
    assert left["margin_mv"] == base["margin_mv"]
    assert left["unreachable"] == 0 and left["trims"] == pt.settings["trims"]
    # the design point whose trims are the calibration's at the references: its calibrated sweep starts there
    trims, res = study.calibrate_at_references(pt, np.zeros(28))
    assert not res["failed"]
    st = dict(pt.settings, trims=[int(t) for t in trims])
    pt2 = study.DesignPoint(CASE, pt.lane.figures, "long", PARAMS, st, pt.offsets_v)
    ev2 = link.evaluate(CASE, pt.lane.figures, "long", PARAMS, st, pt.offsets_v, n_count=0)
    cal = study.ref_error_point(pt2, np.zeros(28), calibrated=True)
    assert cal["trims"] == st["trims"]
    assert cal["ser"] == study.study_ser(pt2)["ser"] == ev2["ser"]


def test_reference_error_left_in_adds_to_the_thresholds(point):
    pt, _ = point
    e = np.zeros(28)
    e[9] = 0.030                                      # slice 1, comparator 2 (k = -1): 30 mV up
    th0 = study.reference_thresholds(pt, np.zeros(28), pt.settings["trims"])
    th = study.reference_thresholds(pt, e, pt.settings["trims"])
    np.testing.assert_array_equal(th0, pt.theta3)
    d = th - th0
    assert d[1, 2] == pytest.approx(0.030, abs=1e-15)
    d[1, 2] = 0.0
    assert np.all(d == 0)


def _ideal_pair_point(point):
    """The fixture's lane with no offsets and the pair exactly at each ladder threshold (pair gain G0)."""
    pt, _ = point
    from model import lanespec
    pt0 = study.DesignPoint(CASE, pt.lane.figures, "long", PARAMS, pt.settings, np.zeros(28))
    pt0.lane.pair_gains = np.full(4, lanespec.CAL_G0)
    return pt0


def test_calibration_at_the_references_known_codes(point):
    """An error of -shift(q) + 0.2 of the local trim step at a comparator's reference: the calibration must
    find code q there (the nearest to the pair), and code 0 for the comparators without an error; the
    error's sign and the trim curve's scale both move the answer."""
    pt0 = _ideal_pair_point(point)
    np.testing.assert_allclose(pt0.lane.pair(3, 1 << 6), pt0.ladder7[6], rtol=1e-12)
    curve = pt0.curve
    want = {0: 5, 9: -7, 17: 20, 27: -30}
    e = np.zeros(28)
    for c, q in want.items():
        step = curve[q + 32] - curve[q + 31]
        e[c] = -curve[q + 32] + 0.2 * step
    trims, res = study.calibrate_at_references(pt0, e)
    assert not res["failed"]
    expect = np.zeros(28, np.int64)
    for c, q in want.items():
        expect[c] = q
    np.testing.assert_array_equal(trims, expect)
    # the opposite error needs codes of the opposite sign: those whose shift is nearest to +e (the trim
    # curve is not odd, so they are not simply -q)
    trims_neg, _ = study.calibrate_at_references(pt0, -e)
    nearest = offsets.calibrate(-e, curve)
    assert np.abs(trims_neg - nearest).max() <= 1          # a near tie in a window of 64 may go either way
    assert np.abs(-e + offsets.trim_shift(curve, trims_neg)).max() <= np.diff(curve).max()
    assert all(np.sign(trims_neg[c]) == -np.sign(q) for c, q in want.items())
    # a comparator out of the trim's reach: above the largest shift -> unreachable, code -32
    e2 = np.zeros(28)
    e2[4] = 0.4
    trims2, res2 = study.calibrate_at_references(pt0, e2)
    assert res2["failed"] and res2["unreach"] == 1 << 4 and trims2[4] == -32
    r = study.ref_error_point(pt0, e2, calibrated=True)
    assert r["unreachable"] == 1


def test_calibration_lands_each_threshold_on_its_pair(point):
    """With the design point's offsets and a 25 mV error at the references, every calibrated threshold lies
    within a trim step of its pair (at the hold node), while the error left in does not."""
    pt, _ = point
    e = study.ref_error_draws(0.025)[1]
    trims, res = study.calibrate_at_references(pt, e)
    assert not res["failed"]
    th = study.reference_thresholds(pt, e, trims)
    pair = np.array([pt.lane.pair(3, 1 << k) for k in range(7)]).T            # (4 slices, 7)
    step = np.diff(pt.curve).max()
    assert np.abs(th - pair).max() <= step
    left = study.reference_thresholds(pt, e, pt.settings["trims"])
    assert np.abs(left - pair).max() > 2 * step


def test_window_balance_known_answers():
    np.testing.assert_array_equal(study.window_balance([0.0, 0.5, 1.0, 0.75], 64), [-64, 0, 64, 32])
    assert int(study.window_balance([0.5], 63)[0]) in (-1, 1)            # the parity of 63 decisions
    assert all((63 - b) % 2 == 0 for b in study.window_balance(np.linspace(0, 1, 17), 63))
    for bad in ([1.2], [-0.1], [float("nan")]):
        with pytest.raises(ValueError):
            study.window_balance(bad, 64)


def test_reference_error_draws_are_fixed_and_independent_of_the_offsets():
    a, b = study.ref_error_draws(0.010), study.ref_error_draws(0.030)
    assert len(a) == len(study.OFFSET_DRAW_SEEDS)
    for x, y in zip(a, b):
        assert x.shape == (28,)
        np.testing.assert_allclose(y, 3 * x, rtol=1e-12)
    np.testing.assert_array_equal(study.ref_error_draws(0.010)[2], a[2])
    # not the offsets' draw (the first seed's first 28 values are the design point's offsets)
    z_off = offsets.draw_offsets() / 0.033
    assert abs(np.corrcoef(z_off, a[0] / 0.010)[0, 1]) < 0.5
    assert np.all(study.ref_error_draws(0.0)[0] == 0)
    for bad in (-0.01, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            study.ref_error_draws(bad)


@pytest.mark.parametrize("bad", [np.zeros(27), np.zeros((4, 7)), np.full(28, np.nan), "garbled", None])
def test_reference_error_garbled_input_fails(point, bad):
    pt, _ = point
    with pytest.raises((ValueError, TypeError)):
        study.ref_error_point(pt, bad, calibrated=False)
    with pytest.raises((ValueError, TypeError)):
        study.calibrate_at_references(pt, bad)


def test_a_larger_error_never_gives_a_smaller_worst_case(point):
    """Left in, over the three draws: the worst SER rises and the worst margin falls with the error; after
    the calibration, 60 mV (codes saturating) leaves a smaller worst margin than 0 mV."""
    pt, _ = point
    prev = None
    for sig in (0.0, 0.010, 0.020, 0.040):
        w = study.worst_over_draws([study.ref_error_point(pt, e, False) for e in study.ref_error_draws(sig)])
        if prev is not None:
            assert w["ser"] >= prev["ser"] and w["margin_mv"] <= prev["margin_mv"]
        prev = w
    c0 = study.worst_over_draws([study.ref_error_point(pt, e, True) for e in study.ref_error_draws(0.0)])
    c60 = study.worst_over_draws([study.ref_error_point(pt, e, True) for e in study.ref_error_draws(0.060)])
    assert c60["margin_mv"] < c0["margin_mv"] - 10 and c60["ser"] > c0["ser"]
    assert c60["unreachable"] >= 1


def test_worst_over_draws_in_both_orders():
    a = {"ser": 1e-6, "eye_mv": 90.0, "margin_mv": 12.0, "residue_worst_mv": 3.0, "unreachable": 0}
    b = {"ser": 1e-9, "eye_mv": 95.0, "margin_mv": 8.0, "residue_worst_mv": 7.5, "unreachable": 2}
    want = {"ser": 1e-6, "eye_mv": 90.0, "margin_mv": 8.0, "residue_worst_mv": 7.5, "unreachable": 2}
    assert study.worst_over_draws([a, b]) == want
    assert study.worst_over_draws([b, a]) == want
    lost = dict(b, margin_mv=-np.inf)
    assert study.worst_over_draws([a, lost])["margin_mv"] == -np.inf
    assert study.worst_over_draws([a]) == a
    for bad in ([], [a, {"ser": 1e-3, "eye_mv": 1.0}], [a, dict(b, ser=float("nan"))], [a, dict(b, ser=1.5)],
                [a, {"ser": 1e-3, "eye_mv": 1.0, "margin_mv": 2.0}], [dict(a, margin_mv="x")]):
        with pytest.raises(ValueError):
            study.worst_over_draws(bad)


# ------------------------------------------------------------------ zero-forcing taps against three bits

def test_zero_forcing_taps_known_answers(point, monkeypatch):
    pt, _ = point
    # cursors j = -2..3: a post-cursor of -1/16 of the main needs +4 on the first post-cursor tap
    monkeypatch.setattr(study.responses, "cursors", lambda p, tau: (-2, np.array([0, 0, 1.0, -1 / 16, 0, 0])))
    taps, cur = study.zero_forcing_taps(pt)
    assert taps == [0, 64, 4, 0, 0]
    np.testing.assert_allclose(cur, [0, 1, -1 / 16, 0, 0])
    # a pre-cursor of +1/16 needs -4 on the pre-cursor tap
    monkeypatch.setattr(study.responses, "cursors", lambda p, tau: (-2, np.array([0, 1 / 16, 1.0, 0, 0, 0])))
    assert study.zero_forcing_taps(pt)[0] == [-4, 64, 0, 0, 0]
    monkeypatch.setattr(study.responses, "cursors", lambda p, tau: (-2, np.array([0, 0, -1.0, 0, 0, 0])))
    with pytest.raises(ValueError):
        study.zero_forcing_taps(pt)


@pytest.fixture(scope="module")
def reset_point(point):
    """The fixture's lane at the reset taps (main 64, the others 0, no DFE), as the RTL leaves them."""
    pt, _ = point
    st = dict(pt.settings, ffe=[0, 64, 0, 0, 0], d1=0)
    return study.DesignPoint(CASE, pt.lane.figures, "long", PARAMS, st, pt.offsets_v)


def test_zero_forcing_opens_the_unquantised_eye_and_changes_no_code_decision(reset_point):
    pt = reset_point
    taps, _ = study.zero_forcing_taps(pt)
    assert 7 * sum(abs(t) for i, t in enumerate(taps) if i != 1) < 64
    ideal_d, ideal_z = study.equalised_eye(pt, pt.ffe, None), study.equalised_eye(pt, taps, None)
    assert ideal_z["eye_mv"] > ideal_d["eye_mv"] + 10
    assert ideal_d["rest_max"] == 0
    c_d, c_z = study.equalised_eye(pt, pt.ffe, 3), study.equalised_eye(pt, taps, 3)
    np.testing.assert_array_equal(c_z["decisions"], c_d["decisions"])
    assert 0 < c_z["rest_max"] < 64
    s_d, s_z = study.study_ser(pt, bits=3), study.study_ser(pt, bits=3, ffe=taps)
    assert s_z["ser"] == pytest.approx(s_d["ser"], rel=1e-9)
    # on unquantised samples the noise-free margin widens (the SER need not fall: at this phase it is set by
    # the symbols on the steepest slopes, whose jitter the taps do not touch)
    assert study.study_ser(pt, bits=None, ffe=taps)["margin_mv"] > study.study_ser(pt, bits=None)["margin_mv"] + 3
    with pytest.raises(ValueError):
        study.equalised_eye(pt, taps, 4)
    with pytest.raises(ValueError):
        study.equalised_eye(pt, [0, 64, 0, 0], 3)


# ------------------------------------------------------------------ records/study.py: docs/ from a clean tree only

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("study_bench", os.path.join(ROOT, "records", "study.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def _git(cwd, *args):
    subprocess.run(["git", *args], cwd=cwd, check=True, capture_output=True, text=True,
                   env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@example.org",
                            GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@example.org"))


@pytest.fixture
def repo(tmp_path):
    root = tmp_path / "tree"
    (root / "docs").mkdir(parents=True)
    (root / "docs" / "study.md").write_text("old page\n")
    (root / ".gitignore").write_text("/build/\n")
    _git(root, "init", "-q")
    _git(root, "add", "-A")
    _git(root, "commit", "-q", "-m", "first")
    return root


def test_clean_commit_of_a_clean_and_a_dirty_tree(repo, tmp_path):
    rev = bench.clean_commit(str(repo))
    assert len(rev) == 7 and int(rev, 16) >= 0
    (repo / "build").mkdir()
    (repo / "build" / "x.json").write_text("{}")           # ignored: still clean
    assert bench.clean_commit(str(repo)) == rev
    (repo / "docs" / "study.md").write_text("edited\n")     # a modified file
    with pytest.raises(bench.DirtyTree):
        bench.clean_commit(str(repo))
    _git(repo, "checkout", "--", "docs/study.md")
    (repo / "new.py").write_text("\n")                     # an untracked file
    with pytest.raises(bench.DirtyTree):
        bench.clean_commit(str(repo))
    (repo / "new.py").unlink()
    _git(repo, "rm", "-q", "--cached", ".gitignore")          # a staged change
    with pytest.raises(bench.DirtyTree):
        bench.clean_commit(str(repo))
    plain = tmp_path / "plain"
    plain.mkdir()
    with pytest.raises(bench.DirtyTree):                     # no repository: can't tell, so not clean
        bench.clean_commit(str(plain))


def test_the_bench_refuses_to_write_docs_from_a_dirty_tree(repo, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "ROOT", str(repo))
    md, png = str(repo / "docs" / "study.md"), str(repo / "docs")
    assert bench.writes_docs(md, png) and bench.writes_docs(str(tmp_path / "a.md"), png)
    assert not bench.writes_docs(str(tmp_path / "a.md"), str(tmp_path))
    saved = tmp_path / "saved.json"
    saved.write_text(json.dumps({"commit": "abc1234", "results": {}}))
    (repo / "model").mkdir()
    (repo / "model" / "x.py").write_text("\n")               # uncommitted
    for argv in (["--render", str(saved), "--md", md, "--png-dir", png],
                 ["--run", f"tt={tmp_path}", "--md", md, "--png-dir", png]):
        with pytest.raises(SystemExit) as exc:
            bench.main(argv)
        assert exc.value.code != 0
        assert "refusing to write" in capsys.readouterr().err
    assert (repo / "docs" / "study.md").read_text() == "old page\n"
    assert not (repo / "docs" / "margin_scan.png").exists()
    # a JSON from a dirty tree is not rendered into docs/ even from a clean one
    (repo / "model" / "x.py").unlink()
    saved.write_text(json.dumps({"commit": "abc1234-dirty", "results": {}}))
    with pytest.raises(SystemExit) as exc:
        bench.main(["--render", str(saved), "--md", md, "--png-dir", png])
    assert exc.value.code != 0
    assert "made from a dirty tree" in capsys.readouterr().err
    assert (repo / "docs" / "study.md").read_text() == "old page\n"

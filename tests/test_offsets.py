# SPDX-License-Identifier: Apache-2.0
"""Tests of model/offsets.py: the trim curve from the comparator bench's figures, the drawn offsets, the
model's calibration and its residues."""
import numpy as np
import pytest

from model import lanespec, offsets


def figures_of(thr_mv):
    """Comparator figures from a function of the code (mV)."""
    return {f"cmp_thr_code_{offsets.trim_label(c)}_mv": thr_mv(c) for c in offsets.TRIM_CODES_MEASURED}


def test_labels_and_names():
    assert [offsets.trim_label(c) for c in (-32, -1, 0, 1, 31)] == ["m32", "m1", "0", "p1", "p31"]
    names = offsets.trim_figure_names()
    assert names[0] == "cmp_thr_code_m32_mv" and "cmp_thr_code_p8_mv" in names and len(names) == 15


def test_linear_curve_is_threshold_minus_code_zero():
    curve = offsets.trim_curve(figures_of(lambda c: 0.5 + 4.0 * c))     # 0.5 mV at code 0 is taken out
    assert curve.shape == (64,)
    np.testing.assert_allclose(curve, 4e-3 * np.arange(-32, 32), atol=1e-12)


def test_curve_interpolates_linearly_between_measured_codes():
    # unequal steps: cubic-ish; code 12 lies between the measured 8 and 16
    thr = lambda c: 3.0 * c + 0.01 * c ** 3
    curve = offsets.trim_curve(figures_of(thr))
    want12 = (thr(8) + thr(16)) / 2
    assert curve[12 + 32] == pytest.approx(want12 * 1e-3, rel=1e-12)
    assert curve[8 + 32] == pytest.approx(thr(8) * 1e-3)
    assert curve[-32 + 32] == pytest.approx(thr(-32) * 1e-3)
    assert np.all(np.diff(curve) > 0)


def test_bad_curve_raises():
    fig = figures_of(lambda c: 4.0 * c)
    del fig["cmp_thr_code_p16_mv"]
    with pytest.raises(KeyError):
        offsets.trim_curve(fig)
    fig = figures_of(lambda c: 4.0 * c)
    fig["cmp_thr_code_p4_mv"], fig["cmp_thr_code_p8_mv"] = fig["cmp_thr_code_p8_mv"], fig["cmp_thr_code_p4_mv"]
    with pytest.raises(ValueError):
        offsets.trim_curve(fig)                     # swapped: not monotonic
    fig = figures_of(lambda c: -4.0 * c)
    with pytest.raises(ValueError):
        offsets.trim_curve(fig)                     # a falling curve (a sign error in the bench)
    fig = figures_of(lambda c: 4.0 * c)
    fig["cmp_thr_code_m2_mv"] = float("nan")
    with pytest.raises(ValueError):
        offsets.trim_curve(fig)


def test_drawn_offsets_fixed_seed_and_sigma():
    a = offsets.draw_offsets()
    b = offsets.draw_offsets()
    assert a.shape == (28,) and np.array_equal(a, b)
    assert not np.array_equal(a, offsets.draw_offsets(seed=lanespec.RNG_CMP_OFFSETS + 1))
    big = offsets.draw_offsets(n=40000)
    assert big.std() == pytest.approx(lanespec.CMP_OFFSET_SIGMA_V, rel=0.02)    # 33 mV, not 16.5 or 66
    assert abs(big.mean()) < 0.001
    with pytest.raises(ValueError):
        offsets.draw_offsets(sigma=-1)


@pytest.mark.parametrize("off_mv,code", [(9.0, -2), (-9.0, 2), (0.4, 0), (-0.4, 0), (200.0, -32), (-200.0, 31)])
def test_calibrate_picks_nearest_code(off_mv, code):
    curve = offsets.trim_curve(figures_of(lambda c: 4.0 * c))
    got = offsets.calibrate([off_mv * 1e-3], curve)
    assert got.tolist() == [code]
    res = offsets.residues([off_mv * 1e-3], curve, got)
    assert res[0] == pytest.approx(off_mv * 1e-3 + 4e-3 * code)


def test_calibrate_tie_goes_to_the_smaller_code():
    curve = offsets.trim_curve(figures_of(lambda c: 4.0 * c))
    assert offsets.calibrate([0.002, -0.002], curve).tolist() == [0, 0]
    assert offsets.calibrate([0.010, -0.010], curve).tolist() == [-2, 2]


def test_drawn_offsets_trimmed_within_half_a_step():
    curve = offsets.trim_curve(figures_of(lambda c: 4.0 * c))
    off = offsets.draw_offsets()
    res = offsets.residues(off, curve, offsets.calibrate(off, curve))
    inside = np.abs(off) < 0.124
    assert np.all(np.abs(res[inside]) <= 0.002 + 1e-12)


def test_bad_trims_raise():
    curve = offsets.trim_curve(figures_of(lambda c: 4.0 * c))
    with pytest.raises(ValueError):
        offsets.trim_shift(curve, [32])
    with pytest.raises(ValueError):
        offsets.trim_shift(curve, [1.5])
    with pytest.raises(ValueError):
        offsets.residues(np.zeros(3), curve, [0, 0])
    with pytest.raises(ValueError):
        offsets.calibrate([np.nan], curve)
    with pytest.raises(ValueError):
        offsets.check_curve(curve[:-1])

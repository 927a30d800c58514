# SPDX-License-Identifier: Apache-2.0
"""Tests of model/measure.py: flash codes, PAM4 eye heights, bit counting, wrdata files."""
import numpy as np
import pytest

from model import measure


# ------------------------------------------------------------------ therm_to_code

def test_clean_thermometer_codes():
    for c in range(8):
        assert measure.therm_to_code([1] * c + [0] * (7 - c)) == c


def test_bubble_zero_inside_the_ones():
    # a plain count of ones would give 4; the majority fills the hole
    assert measure.therm_to_code([1, 1, 0, 1, 1, 0, 0]) == 5


def test_bubble_one_above_the_ones():
    # a plain count would give 3; the majority removes the stray 1
    assert measure.therm_to_code([1, 1, 0, 0, 1, 0, 0]) == 2


def test_bubble_at_the_ends():
    assert measure.therm_to_code([0, 1, 1, 0, 0, 0, 0]) == 3   # a 1 is assumed below bit 0
    assert measure.therm_to_code([1, 1, 1, 1, 0, 0, 1]) == 4   # a 0 is assumed above bit 6


def test_batch_shape():
    therm = np.array([[[1] * c + [0] * (7 - c) for c in range(8)]] * 2)
    np.testing.assert_array_equal(measure.therm_to_code(therm), np.tile(np.arange(8), (2, 1)))


@pytest.mark.parametrize("bad", [[1, 1, 0, 0, 0, 0], [1, 1, 2, 0, 0, 0, 0], [1, -1, 0, 0, 0, 0, 0],
                                 [1, 0.5, 0, 0, 0, 0, 0], []])
def test_garbled_thermometer_raises(bad):
    with pytest.raises(ValueError):
        measure.therm_to_code(bad)


def test_code_value():
    np.testing.assert_array_equal(measure.code_value([0, 3, 4, 7]), [-7, -1, 1, 7])
    with pytest.raises(ValueError):
        measure.code_value([8])


# ------------------------------------------------------------------ eye heights

def _eye_case():
    """Four levels with spreads chosen so that the eyes are 0.17, 0.16 and 0.15 V (bottom to top)."""
    rng = np.random.default_rng(3)
    centre = {0: (-0.30, 0.02), 1: (-0.10, 0.01), 2: (0.10, 0.03), 3: (0.30, 0.02)}
    samples, levels = [], []
    for lv, (c, s) in centre.items():
        x = c + rng.uniform(-s, s, 50)
        x[0], x[1] = c - s, c + s            # the extremes are in the set
        samples += list(x)
        levels += [lv] * 50
    order = rng.permutation(len(samples))
    return np.array(samples)[order], np.array(levels)[order]


def test_eye_heights_known_answer():
    s, lv = _eye_case()
    np.testing.assert_allclose(measure.pam4_eye_heights(s, lv), [0.17, 0.16, 0.15], atol=1e-12)
    assert measure.smallest_eye_height(s, lv) == pytest.approx(0.15, abs=1e-12)


def test_smallest_eye_in_either_position():
    s, lv = _eye_case()
    # mirrored: the smallest eye moves from the top to the bottom
    np.testing.assert_allclose(measure.pam4_eye_heights(-s, 3 - lv), [0.15, 0.16, 0.17], atol=1e-12)
    assert measure.smallest_eye_height(-s, 3 - lv) == pytest.approx(0.15, abs=1e-12)
    # the middle eye the smallest
    s2 = s.copy()
    s2[lv >= 2] -= 0.02                  # eyes 0.17, 0.14, 0.15
    np.testing.assert_allclose(measure.pam4_eye_heights(s2, lv), [0.17, 0.14, 0.15], atol=1e-12)
    assert measure.smallest_eye_height(s2, lv) == pytest.approx(0.14, abs=1e-12)


def test_scale_and_swapped_levels_change_the_answer():
    s, lv = _eye_case()
    assert measure.smallest_eye_height(2 * s, lv) == pytest.approx(0.30, abs=1e-12)
    swapped = lv.copy()
    swapped[lv == 1], swapped[lv == 2] = 2, 1
    assert measure.smallest_eye_height(s, swapped) < 0


def test_eye_bad_input_raises():
    s, lv = _eye_case()
    with pytest.raises(ValueError):
        measure.pam4_eye_heights(s[lv != 2], lv[lv != 2])        # an empty level
    s_nan = s.copy()
    s_nan[5] = np.nan
    with pytest.raises(ValueError):
        measure.pam4_eye_heights(s_nan, lv)
    with pytest.raises(ValueError):
        measure.pam4_eye_heights(s[:-1], lv)                     # lengths differ
    with pytest.raises(ValueError):
        measure.pam4_eye_heights(s, lv + 1)                      # a level index 4


# ------------------------------------------------------------------ count_bits (a fixed latency)

def _sequences(lag, n=300, seed=5):
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 4, n)
    recv = np.concatenate([rng.integers(0, 4, lag), sent])
    return sent, recv


def test_clean_count_at_the_right_latency():
    sent, recv = _sequences(3)
    lag, errs, bits = measure.count_bits(sent, recv, lag=3, skip=10)
    assert (lag, errs) == (3, 0)
    assert bits == 2 * (min(len(sent), len(recv) - 3) - 10)


def test_errors_at_both_ends_of_the_window_are_counted():
    sent, recv = _sequences(3)
    skip, lag = 10, 3
    n_cmp = min(len(sent), len(recv) - lag)
    sent[skip], sent[n_cmp - 1] = 0, 1
    recv[lag + skip] = 1               # 00 -> 01: one bit
    recv[lag + n_cmp - 1] = 3          # 01 -> 10: two bits
    recv[lag + skip - 1] = (sent[skip - 1] + 1) % 4      # before the window: not counted
    assert measure.count_bits(sent, recv, lag=lag, skip=skip).bit_errors == 3


def test_one_bit_error_counts_one():
    sent, recv = _sequences(0)
    sent[50] = 1
    recv[50] = 2                       # 01 -> 11: one symbol error, one bit error
    assert measure.count_bits(sent, recv, lag=0, skip=0).bit_errors == 1


@pytest.mark.parametrize("slip", [-1, 1])
def test_a_one_symbol_slip_of_prbs7_gives_errors(slip):
    """PRBS7 decided one symbol early or late, counted at the design's latency: many errors, never a pass."""
    from model.prbs import prbs7_symbols

    sent = np.asarray(prbs7_symbols(300, 0x7F))
    recv = np.roll(sent, slip)
    lag, errs, bits = measure.count_bits(sent, recv, lag=0, skip=10)
    assert errs > bits / 4
    assert measure.count_bits(sent, sent, lag=0, skip=10).bit_errors == 0


def test_too_few_symbols_or_bad_input_raises():
    sent, recv = _sequences(0, n=20)
    with pytest.raises(ValueError):
        measure.count_bits(sent, recv, lag=8, skip=10)
    with pytest.raises(ValueError):
        measure.count_bits(sent, np.array([0, 5, 1]), lag=0, skip=0, min_symbols=1)
    with pytest.raises(ValueError):
        measure.count_bits(sent, recv, lag=-1, skip=0)


# ------------------------------------------------------------------ read_wrdata

def _write(path, rows, header=None):
    with open(path, "w") as fh:
        if header:
            fh.write(header + "\n")
        for r in rows:
            fh.write(" ".join(f"{x:.6e}" for x in r) + "\n")
    return str(path)


def test_wrdata_one_complex_vector(tmp_path):
    f = np.array([1e7, 1e8, 1e9])
    p = _write(tmp_path / "a.txt", [[fi, 0.5 * i, -0.1 * i] for i, fi in enumerate(f)])
    scale, data = measure.read_wrdata(p, 2)
    np.testing.assert_allclose(scale, f)
    np.testing.assert_allclose(data[:, 0], [0, 0.5, 1.0])
    np.testing.assert_allclose(data[:, 1], [0, -0.1, -0.2])


def test_wrdata_repeated_scale(tmp_path):
    t = np.array([0.0, 1e-12, 2e-12])
    p = _write(tmp_path / "b.txt", [[ti, 1 + i, ti, 10 + i, ti, 20 + i] for i, ti in enumerate(t)])
    scale, data = measure.read_wrdata(p, 3)
    np.testing.assert_allclose(data, [[1, 10, 20], [2, 11, 21], [3, 12, 22]])
    # two complex vectors
    p2 = _write(tmp_path / "c.txt", [[ti, 1, 2, ti, 3, 4] for ti in t])
    _, d2 = measure.read_wrdata(p2, 4)
    np.testing.assert_allclose(d2[0], [1, 2, 3, 4])


def test_wrdata_single_scale_with_names(tmp_path):
    p = _write(tmp_path / "d.txt", [[0, 1, 2], [1e-12, 3, 4]], header="time v(a) v(b)")
    _, data = measure.read_wrdata(p, 2)
    np.testing.assert_allclose(data, [[1, 2], [3, 4]])


def test_wrdata_bad_input_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(str(tmp_path / "none.txt"), 2)
    p = _write(tmp_path / "e.txt", [[0, 1, 2], [1, 3, 4]])
    with pytest.raises(ValueError):
        measure.read_wrdata(p, 3)                        # wrong column count
    with pytest.raises(ValueError):
        measure.read_wrdata(p, 1)                        # column 2 is no repeated scale
    with open(p, "a") as fh:
        fh.write("2 oops 5\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(p, 2)                        # an unparsed line
    p3 = _write(tmp_path / "f.txt", [[0, 1, 2], [1, 3]])
    with pytest.raises(ValueError):
        measure.read_wrdata(p3, 2)                       # a short line
    p4 = tmp_path / "g.txt"
    p4.write_text("")
    with pytest.raises(ValueError):
        measure.read_wrdata(str(p4), 2)                  # no data


def test_slice_eyes_leave_out_the_other_slices_offsets():
    s, lv = _eye_case()
    n = len(s)
    sl = np.arange(n) % 4
    # four slices with the same eyes, slice 1 shifted by +40 mV and slice 3 scaled by 1.5: the pooled eye
    # closes by the shift, each slice's own eye does not
    x = np.concatenate([s, s + 0.04, s, 1.5 * s])
    lvx = np.concatenate([lv, lv, lv, lv])
    slx = np.repeat(np.arange(4), n)
    e = measure.slice_eye_heights(x, lvx, slx)
    np.testing.assert_allclose(e, [0.15, 0.15, 0.15, 0.225], atol=1e-12)
    assert measure.smallest_eye_height(x, lvx) < 0.15 - 0.03
    # the slices in the other order: the answers follow their slices
    e2 = measure.slice_eye_heights(x, lvx, 3 - slx)
    np.testing.assert_allclose(e2, [0.225, 0.15, 0.15, 0.15], atol=1e-12)
    with pytest.raises(ValueError):
        measure.slice_eye_heights(x, lvx, slx[:-1])              # lengths differ
    with pytest.raises(ValueError):
        measure.slice_eye_heights(x, lvx, np.where(slx == 3, 4, slx))   # a slice index out of range
    with pytest.raises(ValueError):
        measure.slice_eye_heights(s, lv, sl * 0)                # slices 1..3 without samples

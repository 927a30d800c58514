# SPDX-License-Identifier: Apache-2.0
"""Tests of model/measure.py: flash codes, PAM4 eye heights, centres and RLM, bit counting, wrdata files."""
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


# ------------------------------------------------------------------ level linearity (RLM) and eye centres

def _levels_case(v, n=40, spread=0.01, seed=11):
    """Samples of four levels whose means are exactly v (each level's spread symmetric about its mean)."""
    rng = np.random.default_rng(seed)
    samples, levels = [], []
    for j, c in enumerate(v):
        d = rng.uniform(-spread, spread, n // 2)
        samples += list(c + d) + list(c - d)
        levels += [j] * n
    order = rng.permutation(len(samples))
    return np.array(samples)[order], np.array(levels)[order]


def test_level_means_known_answer():
    s, lv = _levels_case([-0.3, -0.1, 0.12, 0.29])
    np.testing.assert_allclose(measure.pam4_level_means(s, lv), [-0.3, -0.1, 0.12, 0.29], atol=1e-12)


def test_equally_spaced_levels_give_one():
    for scale in (0.1, 0.037):
        s, lv = _levels_case(scale * np.array([-3, -1, 1, 3]))
        assert measure.pam4_rlm(s, lv) == pytest.approx(1.0, abs=1e-12)


def test_outer_spacing_0_8_of_the_inner_by_hand():
    # levels -2.6, -1, +1, +2.6 (outer steps 1.6, inner 2): Vmid 0, ES = 1/2.6, 3 ES = 1.1538 > 1: the outer
    # levels compressed, RLM = 2 - 3/2.6 = 0.846154
    s, lv = _levels_case(0.1 * np.array([-2.6, -1, 1, 2.6]))
    assert measure.pam4_rlm(s, lv) == pytest.approx(2 - 3 / 2.6, abs=1e-9)
    assert measure.pam4_rlm(s, lv) == pytest.approx(0.846154, abs=1e-6)


def test_inner_spacing_0_8_of_the_outer_by_hand():
    # levels -1.4, -0.4, +0.4, +1.4 (outer steps 1, inner 0.8): ES = 0.4/1.4, RLM = 3 ES = 0.857143 (inner
    # levels compressed: the 3 ES side, not the 2 - 3 ES one, which would give 1.142857)
    s, lv = _levels_case(0.1 * np.array([-1.4, -0.4, 0.4, 1.4]))
    assert measure.pam4_rlm(s, lv) == pytest.approx(1.2 / 1.4, abs=1e-9)


def test_the_worse_side_is_picked_in_either_order():
    # lower side worse: V = -2.6, -1, 1.2, 3: Vmid 0.2, ES1 = 1.2/2.8 (2 - 3 ES1 = 0.714286), ES2 = 1.0/2.8
    # (2 - 3 ES2 = 0.928571)
    v = np.array([-2.6, -1.0, 1.2, 3.0])
    s, lv = _levels_case(0.1 * v)
    assert measure.pam4_rlm(s, lv) == pytest.approx(2 - 3 * 1.2 / 2.8, abs=1e-9)
    # mirrored (upper side worse): the same figure, from ES2
    s2, lv2 = _levels_case(-0.1 * v[::-1])
    assert measure.pam4_rlm(s2, lv2) == pytest.approx(2 - 3 * 1.2 / 2.8, abs=1e-9)
    # one side inner-compressed, the other outer-compressed, unequal: V = -3, -0.8, 1.2, 2.6: Vmid -0.2,
    # ES1 = 0.6/2.8 (3 ES1 = 0.642857), ES2 = 1.4/2.8 (2 - 3 ES2 = 0.5): the upper side sets it
    s3, lv3 = _levels_case(0.1 * np.array([-3.0, -0.8, 1.2, 2.6]))
    assert measure.pam4_rlm(s3, lv3) == pytest.approx(0.5, abs=1e-9)
    # and with the sides exchanged (mirrored) the same 0.5, from ES1's side
    s4, lv4 = _levels_case(0.1 * np.array([-2.6, -1.2, 0.8, 3.0]))
    assert measure.pam4_rlm(s4, lv4) == pytest.approx(0.5, abs=1e-9)


def test_rlm_ignores_offset_gain_and_polarity():
    s, lv = _levels_case(0.1 * np.array([-2.6, -1.0, 1.2, 3.0]))
    want = measure.pam4_rlm(s, lv)
    assert measure.pam4_rlm(2 * s + 0.05, lv) == pytest.approx(want, abs=1e-9)
    # inverted polarity: every sample negated, so V0 lies above V3; the RLM, a ratio of differences, is the same
    assert measure.pam4_rlm(-s, lv) == pytest.approx(want, abs=1e-9)
    assert measure.rlm_from_means([0.3, 0.1, -0.1, -0.3]) == pytest.approx(1.0, abs=1e-12)


def test_a_factor_of_two_or_a_swapped_level_shows():
    # an inner level at twice its place: -3, -2, 1, 3: ES1 = 2/3, RLM = 2 - 2 = 0
    assert measure.rlm_from_means([-3, -2, 1, 3]) == pytest.approx(0.0, abs=1e-12)
    # the inner levels swapped: -3, +1, -1, +3: ES1 = ES2 = -1/3, RLM = -1
    assert measure.rlm_from_means([-3, 1, -1, 3]) == pytest.approx(-1.0, abs=1e-12)
    # levels 0 and 1 swapped: V = -1, -3, 1, 3: Vmid 1, ES1 = (-4)/(-2) = 2, ES2 = 0: RLM = 2 - 6 = -4
    assert measure.rlm_from_means([-1, -3, 1, 3]) == pytest.approx(-4.0, abs=1e-12)
    # the labels swapped on the samples
    s, lv = _levels_case(0.1 * np.array([-3, -1, 1, 3]))
    assert measure.pam4_rlm(s, np.choose(lv, [0, 2, 1, 3])) == pytest.approx(-1.0, abs=1e-9)


def test_rlm_bad_input_raises():
    s, lv = _levels_case(0.1 * np.array([-3, -1, 1, 3]))
    with pytest.raises(ValueError):
        measure.pam4_rlm(s[lv != 1], lv[lv != 1])                # a level with no sample
    with pytest.raises(ValueError):
        measure.pam4_rlm(s[:-1], lv)                             # lengths differ
    s_nan = s.copy()
    s_nan[4] = np.nan
    with pytest.raises(ValueError):
        measure.pam4_rlm(s_nan, lv)                              # NaN
    with pytest.raises(ValueError):
        measure.pam4_rlm(s, np.where(lv == 3, 4, lv))            # a level index 4
    with pytest.raises(ValueError):
        measure.pam4_rlm(s, np.where(lv == 0, -1, lv))           # a level index -1
    with pytest.raises(ValueError):
        measure.pam4_rlm([], [])                                 # nothing
    for bad in ([0.1, -0.1, 0.1, 0.1], [0.0, 0.0, 0.0, 0.0], [-0.3, -0.1, 0.1], [-0.3, -0.1, 0.1, np.inf],
                [-0.3, -0.1, np.nan, 0.3]):
        with pytest.raises(ValueError):
            measure.rlm_from_means(bad)                          # V0 == V3, too few, not finite
    x, lvx = _levels_case([0.1, 0.0, 0.05, 0.1])
    with pytest.raises(ValueError):
        measure.pam4_rlm(x, lvx)                                 # V0 == V3 from samples


def test_slice_rlm_follows_each_slice():
    # slice 0 equally spaced, slice 1 with an offset and a gain (still 1), slice 2 outer-compressed (0.846),
    # slice 3 inner-compressed on one side (0.5): the answers follow their slices, in both orders
    cases = [[-3, -1, 1, 3], [-2.5, -0.5, 1.5, 3.5], [-2.6, -1, 1, 2.6], [-3.0, -0.8, 1.2, 2.6]]
    want = [1.0, 1.0, 2 - 3 / 2.6, 0.5]
    parts = [_levels_case(0.1 * np.array(v), seed=20 + i) for i, v in enumerate(cases)]
    x = np.concatenate([p[0] for p in parts])
    lvx = np.concatenate([p[1] for p in parts])
    slx = np.repeat(np.arange(4), [p[0].size for p in parts])
    np.testing.assert_allclose(measure.slice_rlm(x, lvx, slx), want, atol=1e-9)
    np.testing.assert_allclose(measure.slice_rlm(x, lvx, 3 - slx), want[::-1], atol=1e-9)
    # the pooled RLM is none of them
    assert min(abs(measure.pam4_rlm(x, lvx) - w) for w in want) > 1e-3
    with pytest.raises(ValueError):
        measure.slice_rlm(x, lvx, slx[:-1])                      # lengths differ
    with pytest.raises(ValueError):
        measure.slice_rlm(x, lvx, np.where(slx == 3, 4, slx))    # a slice index out of range
    with pytest.raises(ValueError):
        measure.slice_rlm(x, lvx, np.where((slx == 2) & (lvx == 1), 1, slx))   # slice 2 without level 1


def test_eye_centres_from_the_edges_and_from_the_means():
    s, lv = _eye_case()            # levels -0.30 +-0.02, -0.10 +-0.01, +0.10 +-0.03, +0.30 +-0.02
    edges, means = measure.pam4_eye_centres(s, lv)
    # edges: (max of level j + min of level j+1) / 2: (-0.28 - 0.11)/2, (-0.09 + 0.07)/2, (0.13 + 0.28)/2
    np.testing.assert_allclose(edges, [-0.195, -0.01, 0.205], atol=1e-12)
    m = measure.pam4_level_means(s, lv)
    np.testing.assert_allclose(means, [(m[0] + m[1]) / 2, (m[1] + m[2]) / 2, (m[2] + m[3]) / 2], atol=1e-12)
    # mirrored: the centres mirror and reverse
    e2, m2 = measure.pam4_eye_centres(-s, 3 - lv)
    np.testing.assert_allclose(e2, -edges[::-1], atol=1e-12)
    np.testing.assert_allclose(m2, -means[::-1], atol=1e-12)
    # a closed eye keeps the middle of its overlap: level 1 pushed up over level 2's lowest (0.07)
    s3 = np.where(lv == 1, s + 0.2, s)
    e3, _ = measure.pam4_eye_centres(s3, lv)
    assert e3[1] == pytest.approx((0.11 + 0.07) / 2, abs=1e-12)
    with pytest.raises(ValueError):
        measure.pam4_eye_centres(s[lv != 3], lv[lv != 3])       # a level with no sample
    with pytest.raises(ValueError):
        measure.pam4_eye_centres(s, lv[:-1])                    # lengths differ


def test_slice_eye_centres_follow_each_slice():
    s, lv = _eye_case()
    n = len(s)
    x = np.concatenate([s, s + 0.04, s, 1.5 * s])
    lvx = np.tile(lv, 4)
    slx = np.repeat(np.arange(4), n)
    edges, means = measure.slice_eye_centres(x, lvx, slx)
    e0, m0 = measure.pam4_eye_centres(s, lv)
    np.testing.assert_allclose(edges, [e0, e0 + 0.04, e0, 1.5 * e0], atol=1e-12)
    np.testing.assert_allclose(means, [m0, m0 + 0.04, m0, 1.5 * m0], atol=1e-12)
    edges2, _ = measure.slice_eye_centres(x, lvx, 3 - slx)
    np.testing.assert_allclose(edges2, [1.5 * e0, e0, e0 + 0.04, e0], atol=1e-12)
    with pytest.raises(ValueError):
        measure.slice_eye_centres(x, lvx, np.where(slx == 0, 5, slx))   # a slice index out of range


# ---------------------------------------------------------------- the ISI-free level fit (pam4_level_fit)

def _isi_run(levels_v, pre_taps, post_taps, n=400, seed=0x55):
    from model import prbs
    sym = np.asarray(prbs.prbs7_symbols(n, seed=seed))
    big = 2 * sym.astype(float) - 3
    idx = np.arange(len(post_taps), n - len(pre_taps))
    x = np.asarray(levels_v)[sym[idx]]
    for k, a in enumerate(pre_taps, start=1):
        x = x + a * big[idx + k]
    for k, b in enumerate(post_taps, start=1):
        x = x + b * big[idx - k]
    return sym, idx, x


@pytest.mark.parametrize("levels_v", [(-0.30, -0.09, 0.10, 0.28), (-0.28, -0.10, 0.09, 0.30)])
@pytest.mark.parametrize("sign", [1, -1])
def test_level_fit_recovers_levels_under_isi(levels_v, sign):
    sym, idx, x = _isi_run(levels_v, [sign * 0.02], [sign * 0.06, -sign * 0.02, sign * 0.01])
    v = measure.pam4_level_fit(x, sym, idx)
    assert np.allclose(v, levels_v, atol=1e-9)
    assert measure.rlm_from_means(v) == pytest.approx(measure.rlm_from_means(levels_v), abs=1e-9)


def test_level_fit_beats_plain_means_on_a_short_count():
    # a short count (48 symbols): the plain means carry the neighbours' ISI, the fit does not
    levels_v = (-0.27, -0.09, 0.09, 0.27)     # equally spaced: RLM 1
    sym, idx, x = _isi_run(levels_v, [0.03], [0.10, -0.04, 0.02], n=60)
    fit = measure.rlm_from_means(measure.pam4_level_fit(x, sym, idx))
    plain = measure.pam4_rlm(x, sym[idx])
    assert fit == pytest.approx(1.0, abs=1e-9)
    assert abs(plain - 1.0) > 1e-3


def test_level_fit_a_factor_of_two():
    levels_v = np.array((-0.3, -0.1, 0.1, 0.3))
    sym, idx, x = _isi_run(levels_v, [0.01], [0.05, 0.0, 0.0])
    assert np.allclose(measure.pam4_level_fit(2 * x, sym, idx), 2 * levels_v, atol=1e-9)


def test_slice_rlm_fit_per_slice():
    sym, idx, x = _isi_run((-0.3, -0.1, 0.1, 0.3), [0.01], [0.05, -0.01, 0.0], n=500)
    sl = idx % 4
    x = x.copy()
    # slice 2 alone: its outer levels compressed to 0.8 of the inner spacing
    m = sl == 2
    x[m & (sym[idx] == 0)] += 0.04
    x[m & (sym[idx] == 3)] -= 0.04
    r = measure.slice_rlm_fit(x, sym, idx, sl)
    assert r[[0, 1, 3]] == pytest.approx([1.0, 1.0, 1.0], abs=1e-9)
    # levels -0.26, -0.1, 0.1, 0.26: Vmid 0, ES2 = 0.1 / 0.26, RLM = 2 - 3 * 0.1 / 0.26
    assert r[2] == pytest.approx(2 - 3 * 0.1 / 0.26, abs=1e-9)


def test_level_fit_bad_input():
    sym, idx, x = _isi_run((-0.3, -0.1, 0.1, 0.3), [0.01], [0.05, 0.0, 0.0])
    with pytest.raises(ValueError):
        measure.pam4_level_fit(x, sym, idx - 3)            # the first samples have no post-cursor neighbours
    with pytest.raises(ValueError):
        measure.pam4_level_fit(x[:10], sym, idx[:10])      # too few samples
    bad = x.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.pam4_level_fit(bad, sym, idx)
    keep = sym[idx] != 1
    with pytest.raises(ValueError):
        measure.pam4_level_fit(x[keep], sym, idx[keep])    # level 1 has no sample
    with pytest.raises(ValueError):
        measure.pam4_level_fit(x, sym, idx[:-1])           # lengths differ
    with pytest.raises(ValueError):
        measure.slice_rlm_fit(x, sym, idx, np.full(idx.size, 4))

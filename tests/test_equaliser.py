"""Tests of model/equaliser.py: the FFE, look-ahead DFE and sign-sign LMS in the RTL's integers."""
import numpy as np
import pytest

from model import equaliser as eq

IDENTITY = [0, 64, 0, 0, 0]


def flash_codes(x_levels, rng=None, dither=0.0):
    """An ideal flash on samples in level units (inner level at 1 = 2 delta): code = #{k: 2x > 2k}."""
    x = np.asarray(x_levels, dtype=float)
    if dither:
        x = x + rng.normal(0, dither, x.size)
    xd = 2 * x                                   # in ladder steps delta
    return np.sum(xd[:, None] > 2 * np.arange(-3, 4)[None, :], axis=1)


def test_identity_taps_on_clean_codes():
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 4, 2000)
    # each level may read as either of its two codes (it sits on an error-sign threshold)
    codes = 2 * sent + rng.integers(0, 2, sent.size)
    np.testing.assert_array_equal(eq.equalise(codes, IDENTITY, 0), sent)


def test_ffe_indexing_and_units():
    v = np.array([1, -3, 5, 7, -7, 1])
    codes = (v + 7) // 2
    taps = [3, 64, -5, 2, -1]
    y = eq.ffe_output(eq.code_values(codes), taps)
    vp = np.concatenate([[0, 0, 0], v, [0]])
    want = [sum(taps[i] * vp[3 + n + 1 - i] for i in range(5)) for n in range(len(v))]
    np.testing.assert_array_equal(y, want)
    assert y[2] == 3 * 7 + 64 * 5 - 5 * (-3) + 2 * 1 - 1 * 0


def _isi_codes(h1, n, seed, dither=0.15):
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 4, n)
    lv = eq.LEVELS[sent].astype(float)
    x = lv + h1 * np.concatenate([[0.0], lv[:-1]])
    return sent, flash_codes(x, rng, dither=dither)


def _errors(codes, sent, ffe, d1):
    return np.count_nonzero(eq.equalise(codes, ffe, d1)[8:] != sent[8:])


@pytest.mark.parametrize("h1", [0.2, -0.2])
def test_one_tap_isi_is_learned_with_its_sign(h1):
    sent, codes = _isi_codes(h1, 40000, seed=7)
    ffe, d1, trace, _ = eq.train(codes, IDENTITY, 0, len(codes))
    # the first post-cursor is cancelled by d1 and by the FFE's first post tap together:
    # residual (2*tap1*h1 + 2*tap2 - d1) * s_{n-1} -> 0, so d1 - 2*tap2 ~ 2*64*h1 = +-25.6
    cancel = d1 - 2 * ffe[2]
    assert np.sign(cancel) == np.sign(h1)
    assert 0.5 * abs(2 * 64 * h1) < abs(cancel) < 1.5 * abs(2 * 64 * h1)
    assert abs(ffe[1] - 64) <= 4
    # fresh symbols: no worse than the reset taps; with the sign swapped, far worse
    sent2, codes2 = _isi_codes(h1, 20000, seed=8)
    err_ok = _errors(codes2, sent2, ffe, d1)
    assert err_ok <= _errors(codes2, sent2, IDENTITY, 0)
    wrong = [ffe[0], ffe[1], -ffe[2], ffe[3], ffe[4]]
    assert _errors(codes2, sent2, wrong, -d1) > 5 * max(err_ok, 10)


def test_no_isi_keeps_the_reset_taps():
    # without the leak the taps random-walk inside the +-64 dead band and the decisions fail
    for dither in (0.05, 0.3):
        sent, codes = _isi_codes(0.0, 40000, seed=9, dither=dither)
        ffe, d1, trace, _ = eq.train(codes, IDENTITY, 0, len(codes))
        assert max(abs(t - r) for t, r in zip(ffe, IDENTITY)) <= 4 and abs(d1) <= 4
        assert np.abs(trace[:, 1:6] - np.array(IDENTITY)).max() <= 10
        assert _errors(codes, sent, ffe, d1) <= _errors(codes, sent, IDENTITY, 0)


def test_update_every_k_symbols():
    sent, codes = _isi_codes(0.2, 1000, seed=3)
    _, _, trace, _ = eq.train(codes, IDENTITY, 0, 1000, every=16)
    np.testing.assert_array_equal(trace[:, 0], np.arange(0, 1000, 16))
    steps = np.abs(np.diff(trace[:, 1:], axis=0))
    assert steps.max() <= 2                     # one LMS step and at most one leak step an update


def test_saturation_at_plus_and_minus_127():
    up = np.full(400, 4)                        # v = +1 everywhere: y = sum(taps) < g pushes every tap up
    ffe, d1, trace, _ = eq.train(up, [120, -64, 0, 0, 0], 0, len(up), every=1, leak_every=0)
    assert trace[:, 1].max() == 127 and ffe[0] == 127
    ffe, d1, trace, _ = eq.train(up, [-120, 64, 0, 0, 0], 0, len(up), every=1, leak_every=0)
    assert trace[:, 1].min() == -127 and ffe[0] == -127
    # the DFE tap saturates too: a first post-cursor of 1.5 levels asks for d1 = 192 > 127
    sent, codes = _isi_codes(1.5, 20000, seed=4, dither=0.3)
    _, d1, trace, _ = eq.train(codes, IDENTITY, 0, len(codes), every=1, leak_every=0)
    assert d1 == 127 and trace[:, 6].max() == 127 and np.count_nonzero(trace[:, 6] == 127) > 100
    assert np.all(np.abs(trace[:, 1:]) <= 127)
    assert eq.sat(200) == 127 and eq.sat(-200) == -127 and eq.sat(-127) == -127
    with pytest.raises(ValueError):
        eq.equalise(up, [128, 64, 0, 0, 0], 0)


def test_lookahead_equals_direct_dfe():
    rng = np.random.default_rng(11)
    for trial in range(20):
        codes = rng.integers(0, 8, 3000)
        ffe = list(rng.integers(-127, 128, 5))
        d1 = int(rng.integers(-127, 128))
        y = eq.ffe_output(eq.code_values(codes), ffe)
        prev, direct = -3, []
        for yn in y:                              # direct: subtract the actual previous decision
            z = int(yn) - d1 * prev
            s = 3 if z >= 256 else 1 if z >= 0 else -1 if z >= -256 else -3
            direct.append((s + 3) // 2)
            prev = s
        np.testing.assert_array_equal(eq.equalise(codes, ffe, d1), direct)


def test_train_with_zero_step_decides_as_equalise():
    rng = np.random.default_rng(2)
    codes = rng.integers(0, 8, 2000)
    ffe, d1 = [5, 60, -9, 3, 1], 17
    got_ffe, got_d1, _, dec = eq.train(codes, ffe, d1, len(codes), mu=0, leak_every=0)
    assert got_ffe == ffe and got_d1 == d1
    np.testing.assert_array_equal(dec, eq.equalise(codes, ffe, d1))


def test_bad_input_raises():
    with pytest.raises(ValueError):
        eq.equalise([0, 8, 3], IDENTITY, 0)
    with pytest.raises(ValueError):
        eq.equalise([0, 1, 3], [0, 64, 0, 0], 0)
    with pytest.raises(ValueError):
        eq.train([0, 1, 3], IDENTITY, 0, 10)

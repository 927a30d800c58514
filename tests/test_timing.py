# SPDX-License-Identifier: Apache-2.0
"""Tests of model/timing.py: the Mueller-Muller detector and loop in the RTL's integers."""
import numpy as np
import pytest

from model import timing as tm


def test_known_word_sum_by_hand():
    y = [100, -50, 300, 0] + [0] * 12
    s = [1, -1, 3, 1] + [1] * 12
    # m_0 = 100*0 - 0*1 = 0 (reset neighbours); m_1 = -50*1 - 100*(-1) = 50;
    # m_2 = 300*(-1) - (-50)*3 = -150; m_3 = 0*3 - 300*1 = -300; m_4 = 0 - 0 = 0, ...
    m = tm.mm_terms(y, s)
    np.testing.assert_array_equal(m[:5], [0, 50, -150, -300, 0])
    assert tm.word_sum(y, s) == -400
    # with the previous word's last y = 20 and s = -3: m_0 = 100*(-3) - 20*1 = -320
    assert tm.mm_terms(y, s, prev_y=20, prev_s=-3)[0] == -320
    assert tm.word_sum(y, s, 20, -3) == -720
    # the swapped order of the neighbours flips the sign of the term
    assert tm.mm_terms(y, s, prev_y=-20, prev_s=3)[0] == 100 * 3 - (-20) * 1


def _pulse_y(g_pre, g_post, n, seed):
    rng = np.random.default_rng(seed)
    s = rng.choice([-3, -1, 1, 3], n)
    sp = np.concatenate([s[1:], [0]])
    sm = np.concatenate([[0], s[:-1]])
    y = 128 * s + g_pre * sp + g_post * sm        # g in units of delta/64 of one level unit
    return y, s


@pytest.mark.parametrize("pre,post", [(5, 30), (30, 5)])
def test_sign_early_sampling_is_positive(pre, post):
    # E[m] = 5 * (g(+1) - g(-1)): a larger post-cursor (early sampling) gives M > 0, i.e. move later
    y, s = _pulse_y(pre, post, 16 * 400, seed=3)
    loop = tm.MMLoop()
    M, acc, phase = loop.run(y, s)
    mean_m = M[1:].mean() / 16
    assert np.sign(mean_m) == np.sign(post - pre)
    assert 0.7 * 5 * abs(post - pre) < abs(mean_m) < 1.3 * 5 * abs(post - pre)
    # the loop walks one step every K = 8 words, in the direction of the sign
    assert phase[-1] == np.sign(post - pre) * (400 // 8)


def test_loop_threshold_and_reset_of_acc():
    acc, ph = 0, 0
    seq = []
    for w in range(20):
        acc, ph = tm.loop_step(acc, ph, +7, k=8)
        seq.append((acc, ph))
    assert seq[6] == (7, 0) and seq[7] == (0, 1) and seq[15] == (0, 2)
    assert tm.loop_step(0, 0, 0)[0] == 0                     # sign(0) = 0
    assert tm.loop_step(-7, 5, -1, k=8) == (0, 4)           # -K steps down
    assert tm.loop_step(-6, 5, -1, k=8) == (-7, 5)
    assert tm.loop_step(3, 5, +1, k=4) == (0, 6)            # a register's K
    assert tm.loop_step(0, 5, +1, k=1) == (0, 6)
    assert tm.loop_step(14, 0, +1, k=15) == (0, 1)
    assert tm.loop_step(-14, 0, -1, k=15) == (0, -1)
    # disabled: both hold
    assert tm.loop_step(5, -3, +100, k=8, enable=False) == (5, -3)


def test_phase_saturates_at_the_8_bit_ends():
    assert tm.loop_step(7, 127, 1) == (0, 127)
    assert tm.loop_step(-7, -128, -1) == (0, -128)
    # alternating decisions on a constant y: m_n = 100 * (s_{n-1} - s_n), +600 on odd n, -600 on even n
    s = np.array([3, -3] * 8)
    y = np.full(16, 100)
    assert tm.word_sum(y, s, 0, 0) == 8 * 600 - 7 * 600           # m_0 = 100*0 - 0*3 = 0
    assert tm.word_sum(y, s, 100, -3) == 0                         # m_0 = -600 with the previous word
    # a post-cursor larger than the pre-cursor drives the code up to its end and holds it there
    loop = tm.MMLoop(k=1)
    yy, ss = _pulse_y(0, 40, 16 * 300, seed=5)
    _, acc, phase = loop.run(yy, ss)
    assert phase.max() == 127 and phase[-1] == 127 and np.all(np.diff(phase) >= 0)
    loop = tm.MMLoop(k=1)
    yy, ss = _pulse_y(40, 0, 16 * 300, seed=5)
    _, acc, phase = loop.run(yy, ss)
    assert phase[-1] == -128 and phase.min() == -128


def test_largest_word_fits_21_bits():
    # constant y at the 14-bit end and alternating decisions: |m_n| = 8191 * 6 on every symbol
    y = np.full(16, 8191)
    s = np.array([-3, 3] * 8)
    m = tm.mm_terms(y, s, prev_y=8191, prev_s=3)
    np.testing.assert_array_equal(np.abs(m), 8191 * 6)
    assert 16 * 8192 * 6 < 2 ** 20                 # the largest |M_w| fits 21 bits signed
    m = tm.mm_terms(np.full(16, -8192), s, prev_y=-8192, prev_s=3)
    np.testing.assert_array_equal(np.abs(m), 8192 * 6)


def test_disabled_loop_still_tracks_neighbours():
    y1 = np.arange(16) * 10
    s1 = np.array([1] * 15 + [-3])
    loop = tm.MMLoop()
    loop.word(y1, s1, enable=False)
    assert (loop.acc, loop.phase_code) == (0, 0)
    assert (loop.prev_y, loop.prev_s) == (150, -3)
    y2 = np.full(16, 40)
    s2 = np.full(16, 1)
    assert loop.word(y2, s2) == tm.word_sum(y2, s2, 150, -3)


def test_bad_input_raises():
    with pytest.raises(ValueError):
        tm.word_sum(np.zeros(15), np.ones(15))
    with pytest.raises(ValueError):
        tm.word_sum(np.zeros(16), np.zeros(16))            # 0 is not a decision
    with pytest.raises(ValueError):
        tm.word_sum(np.full(16, 9000), np.ones(16))        # beyond 14 bits
    with pytest.raises(ValueError):
        tm.loop_step(0, 0, 1, k=0)
    with pytest.raises(ValueError):
        tm.loop_step(0, 0, 1, k=16)
    with pytest.raises(ValueError):
        tm.loop_step(16, 0, 1)
    with pytest.raises(ValueError):
        tm.MMLoop().run(np.zeros(20), np.ones(20))
    with pytest.raises(ValueError):
        tm.levels_from_index([0, 4])

# SPDX-License-Identifier: Apache-2.0
"""Tests of model/timing.py: the sign-sign Mueller-Muller detector and loop in the RTL's integers."""
import numpy as np
import pytest

from model import equaliser as eq
from model import timing as tm

RESET_TAPS = [0, 64, 0, 0, 0]


def y_word_sums(y, s):
    """The first cut's detector on the FFE outputs, word by word from reset: sum of y_n s_(n-1) - y_(n-1) s_n,
    the previous word's last y and s carried (0 and 0 after reset). A reference for the equivalence only."""
    out = []
    py, ps = 0, 0
    for w in range(len(y) // tm.WORD):
        m = 0
        for n in range(tm.WORD * w, tm.WORD * (w + 1)):
            m += int(y[n]) * ps - py * int(s[n])
            py, ps = int(y[n]), int(s[n])
        out.append(m)
    return np.array(out, np.int64)


# The known word: unequal products on both sides of each term, so that a swapped order, a swapped sign or a
# shifted neighbour each gives another answer.
E1 = [1, -1, 0, 1] + [0] * 12
S1 = [3, -1, 1, -3] + [1] * 12
# m_0 = 1*0 - 0*3 = 0 (reset neighbours); m_1 = (-1)*3 - 1*(-1) = -2; m_2 = 0*(-1) - (-1)*1 = 1;
# m_3 = 1*1 - 0*(-3) = 1; m_4 = 0*(-3) - 1*1 = -1; m_5.. = 0
M1_TERMS = [0, -2, 1, 1, -1] + [0] * 11


def test_known_word_sum_by_hand():
    np.testing.assert_array_equal(tm.mm_terms(E1, S1), M1_TERMS)
    assert tm.word_sum(E1, S1) == -1
    # with the previous word's last e = -1 and s = +1: m_0 = 1*1 - (-1)*3 = 4
    assert tm.mm_terms(E1, S1, prev_e=-1, prev_s=1)[0] == 4
    assert tm.word_sum(E1, S1, -1, 1) == 3
    # the other order of unequal neighbours: e = +1, s = -3 before: m_0 = 1*(-3) - 1*3 = -6
    assert tm.mm_terms(E1, S1, prev_e=1, prev_s=-3)[0] == -6
    assert tm.word_sum(E1, S1, 1, -3) == -7
    # e = 0 before a decision: only e_0 * s_(-1) is left
    assert tm.mm_terms(E1, S1, prev_e=0, prev_s=-1)[0] == -1


def test_known_answers_catch_a_swapped_sign_or_order():
    # The usual slips, written out: each gives another answer on the known word, so the known answers
    # above catch it.
    def swapped_sign(e, s, pe, ps):            # e_(n-1) s_n - e_n s_(n-1)
        return [-x for x in tm.mm_terms(e, s, pe, ps)]

    def own_symbol(e, s, pe, ps):              # e_n s_n - e_(n-1) s_(n-1): each sign with its own decision
        out = []
        for n in range(tm.WORD):
            out.append(e[n] * s[n] - pe * ps)
            pe, ps = e[n], s[n]
        return out

    def next_neighbour(e, s, pe, ps):          # e_n s_(n+1) - e_(n+1) s_n inside the word
        return [e[n] * s[n + 1] - e[n + 1] * s[n] if n < tm.WORD - 1 else 0 for n in range(tm.WORD)]

    for prev in ((0, 0), (-1, 1), (1, -3)):
        want = list(tm.mm_terms(E1, S1, *prev))
        for wrong in (swapped_sign, own_symbol, next_neighbour):
            assert list(wrong(E1, S1, *prev)) != want, (wrong.__name__, prev)
    # and the bits' encoding: {nonzero, negative} -> +1, -1, 0; read the other way round it differs
    np.testing.assert_array_equal(tm.errors_from_bits([1, 1, 0], [0, 1, 0]), [1, -1, 0])
    assert list(tm.errors_from_bits([1, 1, 0], [1, 0, 0])) != [1, -1, 0]


def test_reset_taps_y_sum_is_64_times_the_error_sum():
    # At the reset taps (main 64, the others 0, d1 = 0), z = y = 64 v = 128 s + 64 e with e = +-1, so the
    # first cut's y-based word sum is 64 times this detector's, word by word from reset, and the loop takes
    # the same steps.
    rng = np.random.default_rng(20260)
    codes = rng.integers(0, 8, tm.WORD * 600)
    y = eq.ffe_output(eq.code_values(codes), RESET_TAPS)
    s, e = eq.dfe_decide(y, 0)
    np.testing.assert_array_equal(y, 128 * s + 64 * e)
    assert set(np.unique(e)) == {-1, 1}
    old = y_word_sums(y, s)
    loop = tm.MMLoop(k=3)
    new, acc, phase = loop.run(e, s)
    np.testing.assert_array_equal(old, 64 * new)
    assert np.count_nonzero(new) > 500 and new.min() < 0 < new.max()
    # the loop on the old sums, step by step: the same acc and phase code after every word
    a, p = 0, 0
    for w, m in enumerate(old):
        a, p = tm.loop_step(a, p, int(m), k=3)
        assert (a, p) == (acc[w], phase[w]), w
    assert len(set(phase.tolist())) > 3        # the loop moved


def test_other_taps_differ_from_the_y_form():
    # With other taps e is no longer (y - 128 s) / 64: the two forms are different detectors there
    rng = np.random.default_rng(4)
    codes = rng.integers(0, 8, tm.WORD * 100)
    y = eq.ffe_output(eq.code_values(codes), [5, 70, -9, 3, 0])
    s, e = eq.dfe_decide(y, 6)
    new, _, _ = tm.MMLoop().run(e, s)
    assert not np.array_equal(y_word_sums(y, s), 64 * new)


def _pulse(g_pre, g_post, n, seed):
    rng = np.random.default_rng(seed)
    s = rng.choice([-3, -1, 1, 3], n)
    sp = np.concatenate([s[1:], [0]])
    sm = np.concatenate([[0], s[:-1]])
    y = 128 * s + g_pre * sp + g_post * sm        # g in units of delta/64 of one level unit
    return np.sign(y - 128 * s).astype(np.int64), s


@pytest.mark.parametrize("pre,post", [(5, 30), (30, 5)])
def test_sign_early_sampling_is_positive(pre, post):
    # a larger post-cursor (early sampling) gives M > 0, i.e. move later
    e, s = _pulse(pre, post, 16 * 400, seed=3)
    loop = tm.MMLoop()
    M, acc, phase = loop.run(e, s)
    assert np.all(np.sign(M[1:]) == np.sign(post - pre))
    # the loop walks one step every K = 8 words, in the direction of the sign
    assert phase[-1] == np.sign(post - pre) * (400 // 8)


def test_sign_sign_mean_saturates():
    # With the larger cursor's ISI above the smaller one's (|g| > 3 |g'|), e_n is the sign of the larger
    # neighbour alone: E[m] = E|s| = 2 whatever its size, the saturation of the sign-sign form.
    means = []
    for post in (20, 40, 100):
        e, s = _pulse(5, post, 16 * 400, seed=8)
        means.append(tm.MMLoop().run(e, s)[0][1:].mean() / 16)
    assert means[0] == means[1] == means[2]
    assert 1.9 < means[0] < 2.1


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


def _extreme(n_words, sign):
    # s = 3, 3, -3, -3, ...; e_n = sign * sign(s_(n-1) - s_(n+1)) inside the word, e_15 = sign * sign(s_14)
    s = np.tile([3, 3, -3, -3], 4 * n_words)
    sm = np.concatenate([[s[-1]], s[:-1]])
    sp = np.concatenate([s[1:], [s[0]]])
    e = sign * np.sign(sm - sp)
    last = np.arange(tm.WORD - 1, s.size, tm.WORD)
    e[last] = sign * np.sign(s[last - 1])
    return e.astype(np.int64), s


def test_largest_word_fits_8_bits():
    for sign in (+1, -1):
        e, s = _extreme(3, sign)
        M, _, _ = tm.MMLoop().run(e, s)
        # the first word after reset lacks its -e_(-1) s_0 = 3 and its first term is 3, not 6
        np.testing.assert_array_equal(M, [sign * 90, sign * 96, sign * 96])
        assert abs(tm.word_sum(e[16:32], s[16:32], int(e[15]), int(s[15]))) == tm.M_BOUND
    assert tm.M_BOUND <= tm.M_MAX and -tm.M_BOUND >= tm.M_MIN       # 8 bits signed
    assert 15 * 6 + 3 + 3 == tm.M_BOUND


def test_phase_saturates_at_the_8_bit_ends():
    assert tm.loop_step(7, 127, 1) == (0, 127)
    assert tm.loop_step(-7, -128, -1) == (0, -128)
    # a post-cursor larger than the pre-cursor drives the code up to its end and holds it there
    loop = tm.MMLoop(k=1)
    e, s = _pulse(0, 40, 16 * 300, seed=5)
    _, acc, phase = loop.run(e, s)
    assert phase.max() == 127 and phase[-1] == 127 and np.all(np.diff(phase) >= 0)
    loop = tm.MMLoop(k=1)
    e, s = _pulse(40, 0, 16 * 300, seed=5)
    _, acc, phase = loop.run(e, s)
    assert phase[-1] == -128 and phase.min() == -128


def test_disabled_loop_still_tracks_neighbours():
    e1 = np.array([1, -1] * 7 + [0, -1])
    s1 = np.array([1] * 15 + [-3])
    loop = tm.MMLoop()
    loop.word(e1, s1, enable=False)
    assert (loop.acc, loop.phase_code) == (0, 0)
    assert (loop.prev_e, loop.prev_s) == (-1, -3)
    e2 = np.full(16, 1)
    s2 = np.full(16, 1)
    assert loop.word(e2, s2) == tm.word_sum(e2, s2, -1, -3) == -3 + 1


def test_bad_input_raises():
    ok_e, ok_s = np.zeros(16, int), np.ones(16, int)
    for e, s in ((np.zeros(15), np.ones(15)),                  # not a word
                 (ok_e, np.zeros(16)),                         # 0 is not a decision
                 (np.full(16, 2), ok_s),                       # 2 is not an error sign
                 (np.full(16, 0.5), ok_s),                     # nor 0.5
                 (np.full(16, 64), ok_s),                      # a y value where a sign goes
                 (np.zeros(16, bool), ok_s),                   # bits are not signs
                 (ok_e, np.full(16, 2))):                      # 2 is not a level
        with pytest.raises(ValueError):
            tm.word_sum(e, s)
    for pe, ps in ((2, 1), (1, 0), (-1, 0), (0, 2), (0.5, 1), (True, 1)):
        with pytest.raises(ValueError):
            tm.word_sum(ok_e, ok_s, pe, ps)
    with pytest.raises(ValueError):
        tm.errors_from_bits([0], [1])                          # negative without nonzero: no encoding
    with pytest.raises(ValueError):
        tm.errors_from_bits([2], [0])
    with pytest.raises(ValueError):
        tm.errors_from_bits([1, 0], [0])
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
    with pytest.raises(ValueError):
        eq.dfe_decide([0, 1], 0, prev_s=0)                     # a previous decision is a level

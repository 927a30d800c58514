# SPDX-License-Identifier: Apache-2.0
"""Tests of model/prbs.py: PRBS7 LFSR and PAM4 Gray mapping."""
import numpy as np
import pytest

from model import prbs

# Hand derivation from the seed 0x7F, state written s6..s0 (bit 6 oldest), b = s6 XOR s5,
# next state = (state << 1 | b) & 0x7F, output = b:
#   step  state    s6 s5  b   next
#    1    1111111   1  1  0   1111110
#    2    1111110   1  1  0   1111100
#    3    1111100   1  1  0   1111000
#    4    1111000   1  1  0   1110000
#    5    1110000   1  1  0   1100000
#    6    1100000   1  1  0   1000000
#    7    1000000   1  0  1   0000001
#    8    0000001   0  0  0   0000010
#    9    0000010   0  0  0   0000100
#   10    0000100   0  0  0   0001000
#   11    0001000   0  0  0   0010000
#   12    0010000   0  0  0   0100000
#   13    0100000   0  1  1   1000001
#   14    1000001   1  0  1   0000011
FIRST_14_FROM_7F = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_first_bits_by_hand():
    assert list(prbs.prbs7_bits(14, seed=0x7F)) == FIRST_14_FROM_7F
    assert list(prbs.prbs7_bits(14)) == FIRST_14_FROM_7F       # 0x7F is the default
    # another seed gives another phase of the sequence
    assert list(prbs.prbs7_bits(14, seed=0x01)) != FIRST_14_FROM_7F


def test_period_127_and_not_shorter():
    b = prbs.prbs7_bits(3 * 127)
    assert np.array_equal(b[:127], b[127:254])
    assert np.array_equal(b[:127], b[254:381])
    for p in range(1, 127):
        assert not np.array_equal(b[:254 - p], b[p:254]), "period %d" % p
    assert int(b[:127].sum()) == 64          # a maximal-length sequence has 2^(n-1) ones


def test_every_nonzero_state_once():
    s = prbs.prbs7_states(127, seed=0x7F)
    assert sorted(s.tolist()) == list(range(1, 128))
    s2 = prbs.prbs7_states(128, seed=0x7F)
    assert s2[127] == 0x7F


def test_recurrence():
    b = prbs.prbs7_bits(300, seed=0x35)
    assert np.array_equal(b[7:], b[:-7] ^ b[1:-6])


def test_bad_seed_raises():
    with pytest.raises(ValueError):
        prbs.prbs7_bits(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7_bits(10, seed=0x80)
    with pytest.raises(TypeError):
        prbs.prbs7_bits(10, seed=1.5)
    with pytest.raises(ValueError):
        prbs.prbs7_symbols(10, seed=0)


def test_gray_map_both_ways():
    assert list(prbs.gray_encode([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    assert list(prbs.gray_encode([1, 0, 1, 1, 0, 1, 0, 0])) == [3, 2, 1, 0]
    assert list(prbs.gray_decode([0, 1, 2, 3])) == [0, 0, 0, 1, 1, 1, 1, 0]
    assert list(prbs.gray_decode([3, 2, 1, 0])) == [1, 0, 1, 1, 0, 1, 0, 0]
    b = prbs.prbs7_bits(508)
    assert np.array_equal(prbs.gray_decode(prbs.gray_encode(b)), b)


def test_adjacent_levels_differ_by_one_bit():
    for k in range(3):
        a = prbs.gray_decode([k])
        c = prbs.gray_decode([k + 1])
        assert int(np.sum(a != c)) == 1
    # and levels two apart differ by more than one bit somewhere (not a plain binary count)
    assert int(np.sum(prbs.gray_decode([0]) != prbs.gray_decode([2]))) == 2


def test_symbols_and_levels():
    s = prbs.prbs7_symbols(7)
    # bits 00 00 00 10 00 00 11 -> 0 0 0 3 0 0 2
    assert list(s) == [0, 0, 0, 3, 0, 0, 2]
    assert list(prbs.symbol_levels([0, 1, 2, 3])) == [-3, -1, 1, 3]
    assert list(prbs.symbol_levels(s)) == [-3, -3, -3, 3, -3, -3, 1]
    assert len(prbs.prbs7_symbols(127)) == 127


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        prbs.gray_encode([0, 1, 1])            # odd count
    with pytest.raises(ValueError):
        prbs.gray_encode([0, 2])               # not a bit
    with pytest.raises(ValueError):
        prbs.gray_decode([0, 4])
    with pytest.raises(ValueError):
        prbs.gray_decode([-1])
    with pytest.raises(ValueError):
        prbs.symbol_levels([1.5])
    with pytest.raises(ValueError):
        prbs.prbs7_bits(-1)

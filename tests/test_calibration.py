# SPDX-License-Identifier: Apache-2.0
"""model/calibration.py, the logic's offset calibration at each comparator's reference in Python: known answers
for the search, the nearer code in both orders, both ends of the range, the window's words and the time-out,
and refused inputs. (The bit-exact comparison with the RTL runs in the cocotb tests on the block and on
idryx_rx: tests/test_logic.py.)"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import calibration as mcal  # noqa: E402


def crossing(x, window, spread=0.0):
    """balance(k, codes4) of comparators whose threshold crosses the pair at code x[c] (c = 7 s + k): all
    ones below, all zeros above, or, within `spread` codes of x, the balance of ones in proportion."""
    def bal(k, codes4):
        out = []
        for s, code in enumerate(codes4):
            d = code - x[7 * s + k]
            if spread and abs(d) < spread:
                m = int(round(2 - 2 * d / spread))
                out.append(mcal.word_balance(min(4, max(0, m)), window))
            else:
                out.append(window if d < 0 else -window)
        return out
    return bal


def test_window_words_and_balances():
    assert mcal.window_words(64) == (16, 4)
    assert mcal.window_words(13) == (4, 1)
    assert mcal.window_words(0) == (1, 1) == mcal.window_words(1)
    assert mcal.window_words(1023) == (256, 3)
    assert mcal.word_balance(4, 64) == 64 and mcal.word_balance(0, 64) == -64 and mcal.word_balance(2, 64) == 0
    assert mcal.word_balance(3, 13) == 3 * 2 + 1            # three words of +2, the last's first cycle a one
    assert mcal.word_balance(0, 13) == -13
    for bad in (-1, 1024, 2.5, True):
        with pytest.raises(ValueError):
            mcal.window_words(bad)
    with pytest.raises(ValueError):
        mcal.word_balance(5, 64)


def test_longest_calibration_and_the_step_time_out():
    # 7 (10 + 6 * 3 + 1 + 7 N) + 4 = 207 + 49 N
    assert mcal.longest_words(64) == 991 and mcal.longest_words(1023) == 12751 and mcal.longest_words(1) == 256
    assert mcal.derived_timeout_words(64) == 995 and mcal.derived_timeout_words(1023) == 12755
    assert mcal.step_timeout_words(64, 1024) == 1024
    assert mcal.step_timeout_words(64, 300) == 995
    assert mcal.step_timeout_words(1023, 1024) == 12755
    with pytest.raises(ValueError):
        mcal.step_timeout_words(64, 70000)


def test_sar_finds_the_code_below_the_crossing_noise_free():
    # noise-free, both neighbours read |bal| = W: the SAR's code (the one below the crossing) is kept
    x = [12.5, -3.5, 0.5, -0.5, 20.2, -17.7, 5.9] * 4
    r = mcal.calibrate(crossing(x, 64), 64)
    assert r["trims"][:7] == [12, -4, 0, -1, 20, -18, 5]
    assert not r["failed"] and r["unreach"] == 0 and r["first"] == 0
    assert r["ksel_order"] == [1, 2, 4, 8, 16, 32, 64]
    # six trials a comparator index, from the sign bit: 0, then +-16, ...
    assert [k for k, _ in r["trials"]] == [k for k in range(7) for _ in range(6)]
    assert r["trials"][0] == (0, (0, 0, 0, 0)) and r["trials"][1] == (0, (16, 16, 16, 16))
    assert r["trials"][7] == (1, (-16, -16, -16, -16))       # k = 1 (-3.5): 0 cleared, then -16 kept


def test_nearer_code_in_both_orders():
    # the crossing nearer the upper code keeps it, nearer the lower code keeps that one
    x = [12.2, 12.8] + [0.5] * 26
    r = mcal.calibrate(crossing(x, 64, spread=1.0), 64)
    assert r["trims"][0] == 12 and r["trims"][1] == 13
    x2 = [12.8, 12.2] + [0.5] * 26
    r2 = mcal.calibrate(crossing(x2, 64, spread=1.0), 64)
    assert r2["trims"][0] == 13 and r2["trims"][1] == 12


def test_ends_of_the_range():
    x = [0.5] * 28
    x[3] = 40.0          # above +31: unreachable at the top
    x[10] = -40.0        # below -32: unreachable at the bottom (after its extra window)
    x[17] = -31.5        # -32 reachable: its extra window
    x[24] = 30.5         # +31 the code above the crossing
    r = mcal.calibrate(crossing(x, 16), 16)
    assert r["trims"][3] == 31 and r["trims"][10] == -32 and r["trims"][17] == -32 and r["trims"][24] == 30
    assert r["unreach"] == (1 << 3) | (1 << 10) and r["failed"] and r["first"] == 3
    # the extra windows: index 3 (x[10], slice 1, k = 3) and index 3 (x[17], slice 2) are one window
    extra = [t for t in r["trials"] if t[0] == 3]
    assert len(extra) == 7 and extra[-1][1][1] == -32 and extra[-1][1][2] == -32
    # the other order of the two unreachable indices
    y = [0.5] * 28
    y[3], y[10] = -40.0, 40.0
    assert mcal.calibrate(crossing(y, 16), 16)["first"] == 3


def test_every_comparator_asking_for_more_is_unreachable_at_the_top():
    r = mcal.calibrate(lambda k, c: [16] * 4, 16, codes=[-5] * 28)
    assert r["trims"] == [31] * 28 and r["unreach"] == (1 << 28) - 1 and r["first"] == 0 and r["failed"]
    assert len(r["trials"]) == 42                                        # no extra window at the top


def test_garbled_balances_are_refused():
    for bad in ([1, 2, 3], [64, 64, 64, 65], [64, 64, 64, 63], ["a", 0, 0, 0], None):
        with pytest.raises(ValueError):
            mcal.calibrate(lambda k, c, bad=bad: bad, 64)
    with pytest.raises(ValueError):
        mcal.calibrate(lambda k, c: [64] * 4, 64, codes=[40] * 28)

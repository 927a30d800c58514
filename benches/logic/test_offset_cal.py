# SPDX-License-Identifier: Apache-2.0
"""cocotb tests of rtl/idryx_offset_cal.sv alone (Icarus): the search at each comparator's reference against
model/calibration.py, the procedure in Python.

The stand-in lane (class Pair): while ksel is one-hot at line k, comparator k of slice s sees the calibration
pair at its own target; its threshold at trim code c lies d = (c - x) codes from the pair, x its crossing
point (a real number of codes: the threshold is below the pair for codes below x). Each word it gives
m = ones_a_word(d) ones (0..4) in the first m capture cycles of the raw word, the same every word: a
deterministic stand-in for a comparator with noise (m = 4 well below, 0 well above, 1 to 3 near the pair), so
that a window's balance is model.calibration.word_balance(m, W) and the balances of the two codes around the
target differ when x is off the middle (the nearer-code rule in both orders). The raw word is the capture
stage's selection with ksel, comparator k's decision of each slice (raw[4*t + s], capture cycle t, slice s),
0 when ksel is 0. It is driven on the falling edge from the trim bus and ksel in force, so the block's settle
words cover its latency here.
"""
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import calibration as mcal  # noqa: E402
from model.cosim import decode_trims  # noqa: E402,F401  (the one decoder of the trim bus)

NC = 28


def ones_a_word(d):
    """Ones a word (0..4) of a comparator whose threshold sits d codes from the pair (d < 0: below)."""
    p = min(1.0, max(0.0, 0.5 - 0.75 * d))
    return int(4 * p + 0.5)


class Pair:
    """Crossing points x[c] (codes) of the 28 comparators at their references."""

    def __init__(self, x):
        self.x = [float(v) for v in x]

    def m(self, c, code):
        return ones_a_word(code - self.x[c])

    def raw(self, codes, ksel):
        """The raw word as the capture stage selects it with the ksel lines, raw[4*t + s]: comparator k's
        decision of slice s in capture cycle t, for the codes in force (0 unless ksel is one-hot: the
        calibration's ksel is 0 or one line)."""
        v = 0
        if ksel == 0 or ksel & (ksel - 1):
            return 0
        k = ksel.bit_length() - 1
        for s in range(4):
            c = 7 * s + k
            m = self.m(c, codes[c])
            for t in range(m):
                v |= 1 << (4 * t + s)
        return v

    def balance(self, window):
        def bal(k, codes4):
            return [mcal.word_balance(self.m(7 * s + k, codes4[s]), window) for s in range(4)]
        return bal


# crossing points: near both ends (reachable and not), the nearer code on either side, a 50 % balance at an end
X_SET = [12.3, 12.8, -31.7, -31.2, 30.6, 31.4, -40.0,        # slice 0: k = 0..6
         0.5, -0.2, 5.9, -17.35, 22.1, -5.5, 3.0,            # slice 1
         -31.96, 31.0, -12.6, 8.25, -2.9, 17.7, 26.4,        # slice 2 (-31.96: m = 2 at -32, a tie)
         -7.1, 1.45, -25.8, 14.0, 29.9, -30.4, 9.6]          # slice 3


async def start(dut, window):
    Clock(dut.clk, 2000, unit="ps").start()
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.window.value = window
    dut.raw.value = 0
    await Timer(5000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def calibrate(dut, lane, max_words):
    """Run until done or failed; returns (words, trial records [(ksel, codes of comparator k)], codes)."""
    dut.run.value = 1
    trials, last = [], None
    for n in range(max_words):
        await FallingEdge(dut.clk)
        codes = decode_trims(dut.trim.value)
        ksel = int(dut.ksel.value)
        dut.raw.value = lane.raw(codes, ksel)
        if ksel:
            k = ksel.bit_length() - 1
            rec = (ksel, tuple(codes[7 * s + k] for s in range(4)))
            if rec != last:
                trials.append(rec)
                last = rec
        if int(dut.done.value) or int(dut.failed.value):
            return n, trials, codes
    raise AssertionError(f"calibration did not end within {max_words} words")


def expected_records(model):
    """The model's trials as the bus shows them: a record at each change of (ksel, the four codes)."""
    out, last = [], None
    for k, c4 in model["trials"]:
        rec = (1 << k, tuple(c4))
        if rec != last:
            out.append(rec)
            last = rec
    return out


@cocotb.test()
async def sar_matches_the_model(dut):
    """The set X_SET at W = 64: trims, mask, first index and the trials in order as model/calibration.py."""
    w = 64
    lane = Pair(X_SET)
    model = mcal.calibrate(lane.balance(w), w)
    await start(dut, w)
    n, trials, codes = await calibrate(dut, lane, 2 * mcal.longest_words(w))
    assert codes == model["trims"], (codes, model["trims"])
    assert int(dut.unreach.value) == model["unreach"]
    assert int(dut.failed.value) == 1 and int(dut.done.value) == 0
    assert int(dut.unreach_first.value) == model["first"] == 5
    # unreachable: slice 0's k = 5 (+31.4, at the top) and k = 6 (-40, at the bottom)
    assert model["unreach"] == (1 << 5) | (1 << 6)
    # every trial of the model appears on the bus in the same order (the bus shows in addition each
    # search's choice, where it differs from the last trial)
    exp = expected_records(model)
    it = iter(trials)
    assert all(any(r == e for r in it) for e in exp), (trials, exp)
    ks = []
    for ksel, _ in trials:
        if not ks or ks[-1] != ksel:
            ks.append(ksel)
    assert ks == model["ksel_order"] == [1, 2, 4, 8, 16, 32, 64], ks
    assert n <= mcal.longest_words(w)


@cocotb.test()
async def known_codes_and_the_nearer_code_in_both_orders(dut):
    """Known answers (noise-free stand-in, W = 16): 12.3 keeps 12 (its balance nearer 50 %), 12.8 keeps 13;
    -31.7 keeps -32 and -31.2 keeps -31 after the extra window at -32; 30.6 keeps 31; a tie at -32
    (-31.96: m = 2) keeps -32; a positive crossing needs a positive code (the sign).
    Comparator 7 (x = 0.5, the middle of codes 0 and 1) is no tie: the stand-in rounds 4p to ones a word
    half up, so code 0 (p = 0.875, 3.5 ones) gives 4 ones a word and code 1 (p = 0.125, 0.5 ones) gives 1,
    |bal| = 16 and 8 at W = 16, and the nearer code (u + 1 when mag_hi < mag_lo) is code 1, as the model
    says."""
    w = 16
    lane = Pair(X_SET)
    await start(dut, w)
    _, _, codes = await calibrate(dut, lane, 2 * mcal.longest_words(w))
    assert codes[0:5] == [12, 13, -32, -31, 31], codes[0:5]
    assert codes[5] == 31 and codes[6] == -32                          # unreachable, at the ends
    assert codes[14] == -32 and codes[15] == 31
    assert (lane.m(7, 0), lane.m(7, 1)) == (4, 1)
    assert [mcal.word_balance(m, w) for m in (4, 1)] == [16, -8]
    assert mcal.calibrate(lane.balance(w), w)["trims"][7] == 1
    assert codes[7] == 1 and codes[8] == 0 and codes[9] == 6 and codes[10] == -17
    assert int(dut.unreach.value) == (1 << 5) | (1 << 6)


class Table(Pair):
    """A stand-in whose ones a word are given code by code around each comparator's SAR code u[c]: 4 below
    u, m_u[c] at u, m_up[c] at u + 1 and 0 above (so the search ends at u whenever m_u > 2 > m_up)."""

    def __init__(self, u, m_u, m_up):
        super().__init__([0.0] * NC)
        self.u, self.m_u, self.m_up = list(u), list(m_u), list(m_up)

    def m(self, c, code):
        if code < self.u[c]:
            return 4
        if code == self.u[c]:
            return self.m_u[c]
        return self.m_up[c] if code == self.u[c] + 1 else 0


@cocotb.test()
async def the_nearer_code_on_a_tie_is_the_sar_code(dut):
    """The rule that decides between the two codes around the target, u (the SAR's, its last kept trial,
    |bal| = mag_lo) and u + 1 (its last cleared trial, mag_hi): u + 1 only when mag_hi < mag_lo, so a tie
    keeps u. At W = 16, three kinds of comparator, at codes u from -27 to 27: 3 and 1 ones a word at u and
    u + 1 (|bal| 8 and 8, a tie: u), 4 and 1 (16 and 8: u + 1), 3 and 0 (8 and 16: u). The stand-in of the
    other tests (ones_a_word) never gives two neighbouring codes inside the range the same |bal| (from a
    kept code to the next, cleared one its ones a word fall from 3 to 0 or from 4 to 1 or 2), so those tests
    do not reach the tie's side of the rule."""
    w = 16
    u = [-27 + 2 * c for c in range(NC)]
    kind = [c % 3 for c in range(NC)]
    m_u = [(3, 4, 3)[k] for k in kind]
    m_up = [(1, 1, 0)[k] for k in kind]
    expect = [u[c] + (1 if kind[c] == 1 else 0) for c in range(NC)]
    lane = Table(u, m_u, m_up)
    model = mcal.calibrate(lane.balance(w), w)
    assert model["trims"] == expect and not model["failed"]
    await start(dut, w)
    _, _, codes = await calibrate(dut, lane, 2 * mcal.longest_words(w))
    assert int(dut.done.value) == 1 and int(dut.unreach.value) == 0
    assert codes == expect, [(c, codes[c], expect[c]) for c in range(NC) if codes[c] != expect[c]]


@cocotb.test()
async def a_partial_last_word_counts_its_first_cycles(dut):
    """W = 13 (four words, one capture cycle of the last counted): the same as the model."""
    w = 13
    lane = Pair(X_SET)
    model = mcal.calibrate(lane.balance(w), w)
    await start(dut, w)
    _, _, codes = await calibrate(dut, lane, 2 * mcal.longest_words(w))
    assert codes == model["trims"], (codes, model["trims"])
    assert int(dut.unreach.value) == model["unreach"]


@cocotb.test()
async def all_reachable_ends_in_done(dut):
    """Every crossing inside the range, in the other order of the unreachable ones' slices: done, mask 0."""
    w = 8
    x = [v if -31.5 < v < 31 else 0.25 for v in X_SET[::-1]]
    lane = Pair(x)
    model = mcal.calibrate(lane.balance(w), w)
    await start(dut, w)
    _, _, codes = await calibrate(dut, lane, 2 * mcal.longest_words(w))
    assert int(dut.done.value) == 1 and int(dut.failed.value) == 0 and int(dut.unreach.value) == 0
    assert codes == model["trims"] and not model["failed"]


@cocotb.test()
async def unreachable_first_index_in_the_other_order(dut):
    """Unreachable at 22 (bottom) and 9 (top): first = 9; at 3 and 17: first = 3."""
    w = 4
    for pair, first in (((22, 9), 9), ((17, 3), 3)):
        x = [0.25] * NC
        x[pair[0]] = -45.0
        x[pair[1]] = 40.0
        lane = Pair(x)
        dut.run.value = 0
        if first == 9:
            await start(dut, w)
        else:
            for _ in range(3):
                await FallingEdge(dut.clk)
        _, _, codes = await calibrate(dut, lane, 2 * mcal.longest_words(w))
        assert int(dut.failed.value) == 1
        assert int(dut.unreach.value) == (1 << pair[0]) | (1 << pair[1])
        assert int(dut.unreach_first.value) == first
        assert codes[pair[0]] == -32 and codes[pair[1]] == 31


@cocotb.test()
async def idle_holds_the_codes_and_a_new_run_starts_again(dut):
    """run = 0: idle, codes held, flags cleared, ksel 0; run = 1 again: every search from code 0."""
    w = 4
    lane = Pair([-10.4] * NC)
    await start(dut, w)
    _, _, codes = await calibrate(dut, lane, 2 * mcal.longest_words(w))
    assert int(dut.done.value) == 1 and codes == [-10] * NC
    dut.run.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    assert int(dut.done.value) == 0 and int(dut.busy.value) == 0 and int(dut.ksel.value) == 0
    assert decode_trims(dut.trim.value) == codes
    lane2 = Pair([7.3] * NC)
    _, trials, codes2 = await calibrate(dut, lane2, 2 * mcal.longest_words(w))
    assert trials[0] == (1, (0, 0, 0, 0))
    assert int(dut.done.value) == 1 and codes2 == [7] * NC


@cocotb.test()
async def settle_words_between_trials(dut):
    """The words of one trial: 10 settle words after a ksel change, 3 after a trim change, then N counted
    words, the last of which evaluates (W = 64: N = 16): 26 words for the first trial, 19 for the others."""
    w = 64
    lane = Pair([5.5] * NC)
    await start(dut, w)
    dut.run.value = 1
    changes = []
    last = None
    for n in range(400):
        await FallingEdge(dut.clk)
        codes = decode_trims(dut.trim.value)
        ksel = int(dut.ksel.value)
        dut.raw.value = lane.raw(codes, ksel)
        rec = (ksel, codes[0])
        if ksel and rec != last:
            changes.append(n)
            last = rec
    d = [b - a for a, b in zip(changes, changes[1:])]
    assert d[:5] == [10 + 16] + [3 + 16] * 4, d[:8]

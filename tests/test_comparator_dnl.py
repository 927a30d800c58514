# SPDX-License-Identifier: Apache-2.0
"""The comparator bench's trim-DNL arithmetic (benches/comparator.sp, its .control section 4), run in ngspice.

The lines between the deck's markers "---- 4. trim DNL (begin)" and "---- 4. trim DNL (end)" are cut from the
deck as they are and fed with known threshold vectors in a tiny deck of their own (no kit, no circuit of the
product): a linear curve, curves with a step back of known size at a major carry, two step backs of unequal size
in both orders, a step back away from the carries, and a missing, short or falling vector, which must fail.
"""
import os
import re

import numpy as np
import pytest

from benchlib import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "comparator.sp")
CODES = np.arange(-32, 32)


def dnl_block():
    lines = open(DECK).read().splitlines()
    begin = [k for k, ln in enumerate(lines) if ln.startswith("* ---- 4. trim DNL (begin)")]
    end = [k for k, ln in enumerate(lines) if ln.startswith("* ---- 4. trim DNL (end)")]
    assert len(begin) == 1 and len(end) == 1 and begin[0] < end[0], "the deck's DNL markers"
    return "\n".join(lines[begin[0]:end[0] + 1])


def run_dnl(tmp_path, thr_mv, name="r"):
    """Runs the DNL block on `thr_mv` (None: no vector at all); returns the printed figures."""
    define = "" if thr_mv is None else "let thr = vector(%d)\n" % len(thr_mv) + "".join(
        f"let thr[{k}] = {float(v):.12g}\n" for k, v in enumerate(thr_mv))
    deck = ("* trim DNL arithmetic, known thresholds\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nset ok = 1\nsetplot const\n"
            + define + dnl_block() + "\n"
            'echo "ok_flag = $ok"\necho "mstep = $mstep"\necho "dnlmin = $dnlmin"\necho "dnlc = $dnlc"\n'
            'echo "dnlany = $dnlany"\n.endc\n.end\n')
    return spice.run(str(tmp_path / name), deck, ["ok_flag"], kit=False)


def want(thr):
    """The expected figures, computed here from the definition."""
    thr = np.asarray(thr, dtype=float)
    mstep = (thr[-1] - thr[0]) / 63
    dnl = np.diff(thr) / mstep - 1
    odd = np.arange(1, 63, 2)                            # index i = c + 32, c odd <=> i odd
    i = odd[np.argmin(dnl[odd])]
    return mstep, dnl[i], i - 32, dnl.min()


def check(figs, thr):
    mstep, dmin, c, dany = want(thr)
    assert figs["ok_flag"] == 1
    assert figs["mstep"] == pytest.approx(mstep, rel=1e-5)
    assert figs["dnlmin"] == pytest.approx(dmin, abs=1e-4)
    assert figs["dnlc"] == c
    assert figs["dnlany"] == pytest.approx(dany, abs=1e-4)


def test_the_block_is_cut_from_the_deck():
    block = dnl_block()
    assert "dnlmin" in block and "mstep" in block and block.count("\n") > 20


def test_a_linear_curve_has_no_dnl(tmp_path):
    thr = 4.3 * CODES + 0.2
    figs = run_dnl(tmp_path, thr)
    check(figs, thr)
    assert figs["mstep"] == pytest.approx(4.3, rel=1e-5)
    assert abs(figs["dnlmin"]) < 1e-4


def test_a_step_back_at_the_sign_carry(tmp_path):
    # 4 mV a code, codes 0..31 moved down by 6 mV: the step -1 -> 0 is -2 mV; mean step 246 / 63 mV
    thr = 4.0 * CODES - 6.0 * (CODES >= 0)
    figs = run_dnl(tmp_path, thr)
    check(figs, thr)
    assert figs["mstep"] == pytest.approx(246 / 63, rel=1e-6)
    assert figs["dnlmin"] == pytest.approx(-2 / (246 / 63) - 1, abs=1e-4)     # -1.512
    assert figs["dnlc"] == -1


@pytest.mark.parametrize("back_a,back_b,worst", [(3.0, 9.0, 7), (9.0, 3.0, -17)])
def test_two_step_backs_the_worse_in_both_orders(tmp_path, back_a, back_b, worst):
    # steps back at the carries -17 -> -16 (bits 0..3 change) and 7 -> 8, of unequal size, in both orders
    thr = 4.0 * CODES - back_a * (CODES >= -16) - back_b * (CODES >= 8)
    figs = run_dnl(tmp_path, thr, name=f"r{worst}")
    check(figs, thr)
    assert figs["dnlc"] == worst


def test_a_step_back_off_the_carries_is_not_the_row_but_is_seen(tmp_path):
    # the step 4 -> 5 (one bit changes) moves back by 2 mV; the carries are all 4 mV steps
    thr = 4.0 * CODES - 6.0 * (CODES >= 5)
    figs = run_dnl(tmp_path, thr)
    check(figs, thr)
    assert figs["dnlmin"] > -0.1                          # the carries' steps are near the mean
    assert figs["dnlany"] < -1.4                          # the non-carry step back


def test_a_tie_gives_the_first_step(tmp_path):
    thr = 4.0 * CODES - 5.0 * (CODES >= -24) - 5.0 * (CODES >= 16)
    figs = run_dnl(tmp_path, thr)
    assert figs["dnlc"] == -25


@pytest.mark.parametrize("thr", [
    4.0 * np.arange(-32, 31),                             # 63 values, one short
    -4.0 * CODES,                                         # falling: a reversed sign
    0.0 * CODES,                                          # flat: no mean step
], ids=["short", "falling", "flat"])
def test_a_garbled_vector_fails(tmp_path, thr):
    figs = run_dnl(tmp_path, thr)
    assert figs["ok_flag"] == 0


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_dnl(tmp_path, None)


def test_the_bench_prints_no_figure_when_the_dnl_fails():
    text = open(DECK).read()
    tail = text[text.index("* ---- 4. trim DNL (end)"):]
    assert re.search(r'^if \$ok = 1\n', tail, flags=re.M)
    assert tail.index('echo "trim_dnl_min_lsb') > tail.index("if $ok = 1")


# ---- the search's code sequence: the trim lines' PULSE sources give cycle j the code j - 32

PS = 1e-12


def pulse_at(args, t):
    """ngspice PULSE(v1 v2 td tr tf pw per) at time t (linear edges)."""
    v1, v2, td, tr, tf, pw, per = args
    if t < td:
        return v1
    x = (t - td) % per
    if x < tr:
        return v1 + (v2 - v1) * x / tr
    if x < tr + pw:
        return v2
    if x < tr + pw + tf:
        return v2 + (v1 - v2) * (x - tr - pw) / tf
    return v1


def spice_number(text, vdd=0.7):
    text = text.strip("{}").replace("ton*vdd", str(vdd))
    units = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    if text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


def trim_pulses():
    out = {}
    for ln in open(DECK).read().splitlines():
        m = re.match(r"^VT(\d) trim\d 0 PULSE\((.*)\)\s*$", ln)
        if m:
            out[int(m.group(1))] = [spice_number(a) for a in m.group(2).split()]
    assert sorted(out) == list(range(6)), "six trim lines, each a PULSE source"
    return out


def code_at(pulses, t, vdd=0.7):
    bits = []
    for b in range(6):
        v = pulse_at(pulses[b], t)
        assert v in (0.0, vdd), f"trim{b} is between levels at {t / PS:.0f} ps"
        bits.append(int(v == vdd))
    u = sum(bit << b for b, bit in enumerate(bits))
    return u - 64 if u > 31 else u


def test_each_cycle_has_its_code_while_it_is_strobed():
    pulses = trim_pulses()
    assert code_at(pulses, 120 * PS) == -32                              # the warm-up cycle
    for j in range(64):
        strobe = (600 + 500 * j) * PS                                    # ck starts to rise
        for t in (strobe - 150 * PS, strobe, strobe + 230 * PS):        # settled before, through the high phase
            assert code_at(pulses, t) == j - 32, f"cycle {j}"


def test_the_codes_change_only_while_ck_is_low():
    pulses = trim_pulses()
    for j in range(1, 64):
        lo_start, lo_end = (370 + 500 * j) * PS, (600 + 500 * j) * PS    # ck falls by 370 ps, rises at 600 ps
        assert code_at(pulses, lo_start - 1 * PS) == j - 33
        assert code_at(pulses, lo_end) == j - 32


def test_a_swapped_trim_line_is_caught_by_this_decoding():
    pulses = trim_pulses()
    pulses[0], pulses[1] = pulses[1], pulses[0]
    assert code_at(pulses, (600 + 500 * 1) * PS) != -31

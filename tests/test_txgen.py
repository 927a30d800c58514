# SPDX-License-Identifier: Apache-2.0
"""Tests of benches/txgen.py: the bench transmitter's PWL levels, edges and timing, and its swing in ngspice."""
import os

import numpy as np
import pytest

from benchlib import spice
from benches import txgen

# a known sequence that has every level and every kind of step (up, down, by one, two and three levels,
# and repeats)
SEQ = [3, -1, 1, -3, 3, 3, -3, -3, 1, 1, -1, 3, -1, -3, 1, 3]
UI, T0, EDGE, SWING = 125e-12, 100e-12, 15e-12, 0.8


def check_tx_pwl(text, symbols, ui=UI, t0=T0, edge=EDGE, swing_ppd=SWING, name="tx"):
    """Raise AssertionError unless the PWL legs in text carry symbols with these levels and timing."""
    src = txgen.parse_pwl(text)
    vp_name, vn_name = "V%sp" % name, "V%sn" % name
    assert set(src) == {vp_name, vn_name}, "sources %s" % sorted(src)
    assert src[vp_name][:2] == ("%s_ep" % name, "0"), "p leg nodes %s" % (src[vp_name][:2],)
    assert src[vn_name][:2] == ("%s_en" % name, "0"), "n leg nodes %s" % (src[vn_name][:2],)
    tp, vp = src[vp_name][2], src[vp_name][3]
    tn, vn = src[vn_name][2], src[vn_name][3]
    lv = np.asarray(symbols, float)
    want = lv / 3 * swing_ppd / 2                       # each leg's EMF
    starts = t0 + ui * np.arange(len(lv))
    prev = np.concatenate([[0.0], want[:-1]])

    def at(t, v, x):
        return np.interp(x, t, v)

    for tt, vv, sign, leg in ((tp, vp, 1, "p"), (tn, vn, -1, "n")):
        # flat level in each symbol, from the end of its edge to the next start
        for x in (starts + edge + 1e-13, starts + (edge + ui) / 2, starts + ui - 1e-13):
            got = at(tt, vv, x)
            assert np.allclose(got, sign * want, atol=1e-6), "leg %s level" % leg
        # the edge: previous level at its start, halfway at its middle, new level at its end
        assert np.allclose(at(tt, vv, starts), sign * prev, atol=1e-6), "leg %s edge start" % leg
        assert np.allclose(at(tt, vv, starts + edge / 2), sign * (prev + want) / 2, atol=1e-6), \
            "leg %s edge middle" % leg
        # idle at 0 before t0
        assert np.allclose(at(tt, vv, np.linspace(0, t0, 5)), 0, atol=1e-9), "leg %s idle" % leg
    # differential EMF: the full swing is twice swing_ppd (levels -3 and +3)
    d = at(tp, vp, starts + ui / 2) - at(tn, vn, starts + ui / 2)
    assert np.isclose(d.max() - d.min(), 2 * swing_ppd, atol=1e-6), "EMF swing %g" % (d.max() - d.min())


def test_levels_edges_and_timing():
    text = txgen.tx_netlist(SEQ)
    check_tx_pwl(text, SEQ)
    src = txgen.parse_pwl(text)
    t, v = src["Vtxp"][2], src["Vtxp"][3]
    # each edge lasts exactly EDGE (0-100 %), starting on the symbol grid
    i = np.where(np.abs(np.diff(v)) > 1e-9)[0]
    assert np.allclose(np.diff(t)[i], EDGE, rtol=1e-9)
    assert np.allclose((t[i] - T0) / UI, np.round((t[i] - T0) / UI), atol=1e-6)
    assert np.isclose(t[i[0]], T0)
    # the levels are +-0.4 and +-0.4/3 V a leg
    assert np.allclose(sorted(set(np.round(v[t > T0], 9))), [-0.4, -0.4 / 3, 0.4 / 3, 0.4], atol=1e-8)


def test_swapped_leg_fails():
    text = txgen.tx_netlist(SEQ)
    swapped = text.replace("Vtxp tx_ep", "Vtmp tx_XX").replace("Vtxn tx_en", "Vtxp tx_ep") \
        .replace("Vtmp tx_XX", "Vtxn tx_en")
    assert swapped != text
    with pytest.raises(AssertionError):
        check_tx_pwl(swapped, SEQ)


def test_doubled_swing_fails():
    with pytest.raises(AssertionError):
        check_tx_pwl(txgen.tx_netlist(SEQ, swing_ppd=1.6), SEQ)
    with pytest.raises(AssertionError):
        check_tx_pwl(txgen.tx_netlist(SEQ, swing_ppd=0.4), SEQ)


def test_wrong_timing_fails():
    with pytest.raises(AssertionError):
        check_tx_pwl(txgen.tx_netlist(SEQ, t0=T0 + UI), SEQ)          # one UI late
    with pytest.raises(AssertionError):
        check_tx_pwl(txgen.tx_netlist(SEQ, edge=30e-12), SEQ)         # slow edges
    with pytest.raises(AssertionError):
        check_tx_pwl(txgen.tx_netlist(SEQ, ui=130e-12), SEQ)          # wrong UI
    with pytest.raises(AssertionError):
        check_tx_pwl(txgen.tx_netlist(SEQ[1:] + SEQ[:1]), SEQ)        # wrong sequence


def test_symbol_times():
    assert np.allclose(txgen.symbol_times(4, 125e-12, 1e-9), [1e-9, 1.125e-9, 1.25e-9, 1.375e-9])
    assert len(txgen.symbol_times(0)) == 0


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        txgen.tx_netlist([0, 1, 2, 3])             # level indices, not levels
    with pytest.raises(ValueError):
        txgen.tx_netlist([])
    with pytest.raises(ValueError):
        txgen.tx_netlist(SEQ, edge=125e-12)        # edge not shorter than the UI
    with pytest.raises(ValueError):
        txgen.tx_netlist(SEQ, name="1bad")
    with pytest.raises(ValueError):
        txgen.parse_pwl("V1 a 0 PWL(0 0 1e-9)")   # odd count
    with pytest.raises(ValueError):
        txgen.parse_pwl("V1 a 0 PWL(0 0 0 1)")    # times not increasing
    with pytest.raises(ValueError):
        txgen.parse_pwl("V1 a 0 PWL(0 0 x 1)")


def test_passives_in_the_netlist():
    lines = {ln.split()[0]: ln.split()[1:] for ln in txgen.tx_netlist(SEQ).splitlines()
             if ln and ln[0] in "RC"}
    assert lines["Rtxp"] == ["tx_ep", "tx_op", "50"] and lines["Rtxn"] == ["tx_en", "tx_on", "50"]
    assert lines["Ctxp"][:2] == ["tx_op", "0"] and float(lines["Ctxp"][2]) == pytest.approx(150e-15)
    assert lines["Ctxn"][:2] == ["tx_on", "0"] and float(lines["Ctxn"][2]) == pytest.approx(150e-15)
    assert lines["Ctxacp"][:2] == ["tx_op", "txp"] and float(lines["Ctxacp"][2]) == pytest.approx(10e-9)
    assert lines["Ctxacn"][:2] == ["tx_on", "txn"] and float(lines["Ctxacn"][2]) == pytest.approx(10e-9)


def test_swing_into_matched_load_ngspice(tmp_path):
    """ngspice: long runs of +3 and -3 into 50 ohm a leg give 0.8 Vppd differential at the load."""
    seq = [3] * 12 + [-3] * 12 + [1] * 12 + [-1] * 12
    deck = "txgen swing check\n" + txgen.tx_netlist(seq) + (
        "RLP txp 0 50\nRLN txn 0 50\n"
        ".control\ntran 1p 6.2n 0 1p\nlinearize v(txp) v(txn)\nlet vd = v(txp) - v(txn)\n"
        "set wr_singlescale\nwrdata out.txt vd\n.endc\n.end\n")
    spice.run(str(tmp_path), deck, kit=False, timeout=300)
    assert os.path.exists(tmp_path / "out.txt")
    d = np.loadtxt(tmp_path / "out.txt")
    assert d[-1, 0] >= 6.19e-9
    t, vd = d[:, 0], d[:, 1]
    starts = txgen.symbol_times(len(seq))
    mid = lambda k: np.interp(starts[k] + UI / 2, t, vd)     # noqa: E731
    # end of each 12-symbol run: settled (150 fF with 25 ohm is a 3.75 ps time constant)
    assert mid(11) == pytest.approx(0.4, abs=0.004)
    assert mid(23) == pytest.approx(-0.4, abs=0.004)
    assert mid(35) == pytest.approx(0.4 / 3, abs=0.004)
    assert mid(47) == pytest.approx(-0.4 / 3, abs=0.004)
    # the edge at the load: 10-90 % of the +3 -> -3 step within the 15 ps ramp plus the pad RC
    seg = (t > starts[12] - 5e-12) & (t < starts[12] + 60e-12)
    ts, vs = t[seg], vd[seg]
    t90 = ts[np.argmax(vs < 0.4 - 0.08)]
    t10 = ts[np.argmax(vs < -0.4 + 0.08)]
    assert 10e-12 < t10 - t90 < 20e-12

# SPDX-License-Identifier: Apache-2.0
"""benches/power.py's own parts: the split-supply parents, the split lane deck, the operating-point sum and
the printed figures. The product parents and leaf cells are read; no ngspice."""
import os

import pytest

from benches import lane, power
from benchlib import netlist as reader

CIRCUITS = os.path.join(power.ROOT, "circuits")
LEAVES = ("rx_pad", "rx_term", "ctle", "bias_gen", "th_slice", "ref_ladder", "strongarm", "sr_latch", "cal_ref",
          "clk_buf")


@pytest.fixture
def netlist(tmp_path):
    """The leaf cells as the sign-off netlist holds them (each product file, one after the other)."""
    path = os.path.join(tmp_path, "cells.spice")
    with open(path, "w") as fh:
        for c in LEAVES:
            fh.write(open(os.path.join(CIRCUITS, c + ".sp")).read() + "\n")
    return path


def instance_names(text, sub):
    return sorted(reader.instance(ln)[0].lower() for ln in reader.subcircuits(text)[sub][1]
                  if ln.split()[0].lower().startswith("x"))


def test_product_parents_split_every_leaf(tmp_path, netlist):
    paths, leaves = power.write_split(os.path.join(tmp_path, "split"), netlist)
    counts = {g: sum(1 for v in leaves.values() if v == g) for g in power.GROUP_NAMES}
    assert counts == {"ctle": 1, "th": 4, "cmp": 56, "ladder": 2, "clk": 8, "bias": 1, "pad": 2}
    assert leaves["xlane.xafe.xctle"] == "ctle"
    assert leaves["xlane.xafe.xbias"] == "bias"
    assert leaves["xlane.xafe.xpad"] == leaves["xlane.xafe.xterm"] == "pad"
    assert leaves["xlane.xlad"] == leaves["xlane.xcal"] == "ladder"
    assert leaves["xlane.xs3.xc6"] == leaves["xlane.xs0.xl0"] == "cmp"
    assert leaves["xlane.xs1.xckb"] == leaves["xlane.xs2.xstb"] == "clk"
    assert leaves["xlane.xs3.xth"] == "th"
    ports = power.leaf_port_lists(open(netlist).read())
    for p in power.PARENTS:
        orig = open(os.path.join(CIRCUITS, p + ".sp")).read()
        new = open(paths[p]).read()
        assert new.startswith(f"* {p}_pw: a split-supply copy")
        sub = reader.subcircuits(new)[p + "_pw"]
        # the same instance names, and the parent's ports first, then one net a group
        assert instance_names(orig, p) == instance_names(new, p + "_pw")
        assert sub[0] == reader.subcircuits(orig)[p][0] + [power.net(g) for g in power.GROUP_NAMES]
        for ln in sub[1]:
            if not ln.lower().startswith("x"):
                continue
            inst, nodes, cell, _ = reader.instance(ln)
            if cell in power.CELL_GROUP:
                # no leaf left on the plain vdd; its vdd pin on its group's net
                assert "vdd" not in [n.lower() for n in nodes], f"{p}.{inst} is still on vdd"
                assert nodes[ports[cell].index("vdd")] == power.net(power.CELL_GROUP[cell])
            else:
                assert cell.endswith("_pw") and nodes[-7:] == [power.net(g) for g in power.GROUP_NAMES]


LEAF_PORTS = {"ctle": ["inp", "inn", "outp", "outn", "long", "nbias", "vdd", "vss"],
              "bias_gen": ["nb_ctle", "nb_th", "vdd", "vss"], "rx_pad": ["padp", "padn", "vdd", "vss"],
              "rx_term": ["padp", "padn", "vcm", "vdd", "vss", "tapp", "tapn"]}


def parent(*body, ports="a b c d long nb vdd vss"):
    return f".subckt rx_afe {ports}\n" + "\n".join(body) + "\n.ends rx_afe\n"


def test_synthetic_parent_splits():
    text, where = power.split_parent("rx_afe", parent("Xctle a b c d long nbc vdd vss ctle",
                                                      "Xbias nbc nb vdd vss bias_gen",
                                                      "Cw nbc vss {cwire}"), LEAF_PORTS)
    assert where == {"xctle": "ctle", "xbias": "bias"}
    assert "Xctle a b c d long nbc pw_ctle vss ctle" in text
    assert "Xbias nbc nb pw_bias vss bias_gen" in text
    assert "Cw nbc vss {cwire}" in text


@pytest.mark.parametrize("body,ports", [
    (("Xctle a b c d long nbc vss vdd ctle",), None),                  # vdd pin on vss, vdd on the vss pin
    (("Xctle a b c d vdd nbc vdd vss ctle",), None),                   # plain vdd also drives a control pin
    (("Xctle a b c d long nbc other vss ctle",), None),                # vdd pin not on the parent's vdd
    (("Xctle a b c d long nbc vdd ctle",), None),                      # a port missing
    (("Xfoo a b vdd vss mystery",), None),                             # a cell of no group
    (("Xctle a b c d long nbc vdd vss ctle", "Cbad nbc vdd 1f"),  None),  # an element on the plain vdd
    (("Xbias nbc nb vdd vss bias_gen",), "a b c d long nb vss"),       # a parent with no vdd port
    (("Xctle a b c d long nbc vdd vss ctle", ".param x=1"), None),     # a control line inside
])
def test_bad_parents_raise(body, ports):
    text = parent(*body) if ports is None else parent(*body, ports=ports)
    with pytest.raises(power.BenchError):
        power.split_parent("rx_afe", text, LEAF_PORTS)


def test_no_subckt_raises():
    with pytest.raises(power.BenchError):
        power.split_parent("rx_afe", "* nothing\n", LEAF_PORTS)
    with pytest.raises(reader.NetlistError):
        reader.subcircuits(".subckt rx_afe a vdd vss\nXpad a b vdd vss rx_pad\n")     # no .ends
    with pytest.raises(power.BenchError):                                # the same, read by the bench
        power.split_parent("rx_afe", ".subckt rx_afe a vdd vss\nXpad a b vdd vss rx_pad\n", LEAF_PORTS)


def test_missing_leaf_in_hierarchy_raises(tmp_path, netlist):
    paths, _ = power.write_split(os.path.join(tmp_path, "split"), netlist)
    maps = {}
    for p in power.PARENTS:
        maps[p] = power.split_parent(p, open(os.path.join(CIRCUITS, p + ".sp")).read(),
                                     power.leaf_port_lists(open(netlist).read()))[1]
    assert len(power.check_coverage(maps)) == 74
    del maps["adc_slice"]["xc4"]
    with pytest.raises(power.BenchError):
        power.check_coverage(maps)
    maps["adc_slice"]["xc4"] = "cmp"
    del maps["rx_lane"]["xcal"]                                          # cal_ref left out of the ladder group
    with pytest.raises(power.BenchError):
        power.check_coverage(maps)


def test_leaf_missing_from_netlist_raises(tmp_path):
    path = os.path.join(tmp_path, "cells.spice")
    with open(path, "w") as fh:
        for c in LEAVES[:-1]:                                            # no clk_buf
            fh.write(open(os.path.join(CIRCUITS, c + ".sp")).read() + "\n")
    with pytest.raises(power.BenchError):
        power.write_split(os.path.join(tmp_path, "split"), path)


@pytest.fixture
def lane_text(tmp_path, monkeypatch, netlist):
    header = os.path.join(tmp_path, "header.spice")
    with open(header, "w") as fh:
        fh.write("* tt\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", header)
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    model_out = {"phase_s": 3.5e-9, "span_code": 3, "trims": [0] * 27 + [5]}
    figures = {"clk_delay_fall_ps": 10.0, "th_aperture_ps": 5.0, "th_track_delay_ps": 15.0}
    text, _, _ = lane.lane_deck([0, 1, 2, 3] * 4, model_out, figures, 0.7)
    return power.mission_ksel(text, power.lane_ports())


def test_split_deck(tmp_path, netlist, lane_text):
    paths, _ = power.write_split(os.path.join(tmp_path, "split"), netlist)
    deck = power.split_deck(lane_text, paths)
    for p in power.PARENTS:
        assert f".include {paths[p]}" in deck
        assert f"circuits/{p}.sp" not in deck
    lines = reader.logical_lines(deck)
    x = [ln for ln in lines if ln.lower().startswith("xlane ")]
    assert len(x) == 1
    toks = x[0].split()
    assert toks[-1] == "rx_lane_pw" and toks[-8:-1] == [power.net(g) for g in power.GROUP_NAMES]
    assert toks[-16:-9] == ["0"] * 7                                  # ksel0..ksel6: the pair idle
    assert toks[-9] == "0"                                            # pchg: the precharge off
    assert toks[-18:-16] == ["vsup", "0"]                             # the lane's own vdd and vss ports
    # the trim code 5 of the last comparator: bits 0 and 2 on vsup (the ctl group), as in the lane deck
    assert toks[-24:-18] == ["vsup", "0", "vsup", "0", "0", "0"]
    for g in power.GROUP_NAMES:
        assert f"Vpw_{g} pw_{g} 0 {{vdd}}" in deck
    save = [ln for ln in lines if ln.lower().startswith(".save")]
    assert len(save) == 1
    saved = save[0].split()[1:]
    assert {f"i({power.source(g)})" for g in power.ALL_GROUPS} <= set(saved)
    assert "v(xlane.xafe.vcm)" in saved and "v(q3_6)" in saved and "v(xlane.xs2.hn)" in saved
    ctl = deck[deck.index(".control"):].splitlines()
    k = ctl.index("run")
    assert ctl[k + 1].startswith("wrdata power_i.txt i(vpw_ctle) i(vpw_th)")
    assert ctl.index("linearize") > k + 1


def test_split_deck_refuses_other_decks(tmp_path, netlist, lane_text):
    paths, _ = power.write_split(os.path.join(tmp_path, "split"), netlist)
    for bad in (lane_text.replace("rx_lane\n", "rx_other\n"),
                lane_text.replace("Vsup vsup 0", "Vdd vsup 0"),
                "\n".join(ln for ln in lane_text.splitlines() if "adc_slice.sp" not in ln),
                lane_text.replace(".control", "* no control")):
        with pytest.raises(power.BenchError):
            power.split_deck(bad, paths)


def test_op_deck(tmp_path, netlist, lane_text):
    paths, _ = power.write_split(os.path.join(tmp_path, "split"), netlist)
    single = power.op_deck(lane_text, split=False)
    split = power.op_deck(power.split_netlist(lane_text, paths), split=True)
    for d in (single, split):
        assert ".tran" not in d and "\nop\n" in d and "wrdata" not in d
    assert "let op_i_ctl = i(vsup)" in single and "vpw_" not in single
    for g in power.GROUP_NAMES:
        assert f"let op_i_{g} = i(vpw_{g})" in split


def test_current_tolerance(lane_text):
    out = power.current_tolerance(lane_text)
    opts = [ln for ln in out.splitlines() if ln.lower().startswith(".options")]
    assert len(opts) == 1 and opts[0].endswith(" abstol=1e-10")
    # everything else of the deck is kept, line for line
    assert [ln for ln in out.splitlines() if not ln.lower().startswith(".options")] == \
        [ln for ln in lane_text.splitlines() if not ln.lower().startswith(".options")]
    # the operating-point decks are made from it and keep the tolerance
    assert " abstol=1e-10" in power.op_deck(out, split=False)
    for bad in ("\n".join(ln for ln in lane_text.splitlines() if not ln.lower().startswith(".options")),
                lane_text.replace(".options", ".options abstol=1e-9\n.options"),
                lane_text.replace(".options klu", ".options klu abstol=1e-9")):
        with pytest.raises(power.BenchError):
            power.current_tolerance(bad)


def test_check_sum():
    single = {"op_i_ctl": -10e-3}
    parts = {"ctle": -4e-3, "th": -2e-3, "cmp": -1e-3, "ladder": -1.5e-3, "clk": -0.5e-3, "bias": -0.9e-3,
             "pad": -0.1e-3, "ctl": 0.0}
    split = {f"op_i_{g}": v for g, v in parts.items()}
    tot, s, err = power.check_sum(single, split)
    assert tot == pytest.approx(-10e-3) and s == pytest.approx(-10e-3) and abs(err) < 1e-12
    off = dict(split, op_i_pad=-0.2e-3)                                 # 0.1 mA, 1 %: not the same circuit
    with pytest.raises(power.BenchError):
        power.check_sum(single, off)
    with pytest.raises(power.BenchError):                                # 20 nA in 10 mA: 2e-6
        power.check_sum(single, dict(split, op_i_ctl=-20e-9))
    lost = dict(split)
    del lost["op_i_clk"]
    with pytest.raises(power.BenchError):
        power.check_sum(single, lost)
    with pytest.raises(power.BenchError):
        power.check_sum({}, split)


def test_group_figures_sum_the_row_only():
    """Unequal powers: the row sums ctle, th, cmp, ladder, clk and ctl, not bias or pad."""
    p = {"ctle": 4e-3, "th": 2e-3, "cmp": 1e-3, "ladder": 0.5e-3, "clk": 0.25e-3, "bias": 0.8e-3,
         "pad": 0.016e-3, "ctl": 0.002e-3}
    f = power.group_figures("long", p)
    row = 4e-3 + 2e-3 + 1e-3 + 0.5e-3 + 0.25e-3 + 0.002e-3
    total = row + 0.8e-3 + 0.016e-3
    assert f["energy_long_pj_per_bit"] == pytest.approx(row / 16e9 * 1e12)
    assert f["energy_long_total_pj_per_bit"] == pytest.approx(total / 16e9 * 1e12)
    assert f["power_long_ctle_uw"] == pytest.approx(4000.0)
    assert f["power_long_bias_uw"] == pytest.approx(800.0)
    assert f["share_long_ctle_pct"] == pytest.approx(4e-3 / total * 100)
    assert sum(f[f"share_long_{g}_pct"] for g in power.ALL_GROUPS) == pytest.approx(100.0)
    with pytest.raises(power.BenchError):
        power.group_figures("long", {k: v for k, v in p.items() if k != "th"})
    with pytest.raises(power.BenchError):
        power.group_figures("long", dict(p, cmp=float("nan")))
    with pytest.raises(power.BenchError):
        power.group_figures("long", {k: -v for k, v in p.items()})


def test_check_ctle_group():
    figs = {"ctle_supply_ua": 2995.7}
    got = power.check_ctle_group({"op_i_ctle": -2995.7e-6}, figs)
    assert got["op_ctle_ua"] == pytest.approx(2995.7) and got["ctle_bench_supply_ua"] == pytest.approx(2995.7)
    with pytest.raises(power.BenchError):                                # bias_gen's 20 uA added to the CTLE's
        power.check_ctle_group({"op_i_ctle": -3015.8e-6}, figs)
    with pytest.raises(power.BenchError):                                # the sign lost
        power.check_ctle_group({"op_i_ctle": 2995.7e-6}, figs)
    with pytest.raises(power.BenchError):
        power.check_ctle_group({"op_i_ctle": -2995.7e-6}, {})
    with pytest.raises(power.BenchError):
        power.check_ctle_group({}, figs)


def xlane_nodes(text):
    lines = reader.logical_lines(text)
    x = [ln for ln in lines if ln.lower().startswith("xlane ")]
    assert len(x) == 1
    return x[0].split()[1:-1]


def test_mission_ksel_appends_the_selects_at_0_or_keeps_them(tmp_path, monkeypatch, netlist):
    """A lane deck whose rx_lane instance ends at vdd vss gets ksel0..6 and pchg at 0; one that gives them at 0
    is kept; a select or pchg at vsup (the pair in use, the precharge on), a count of neither kind, or a port list
    without the selects and pchg raises."""
    ports = power.lane_ports()
    assert ports[-8:] == [f"ksel{i}" for i in range(7)] + ["pchg"] and ports[-10:-8] == ["vdd", "vss"]
    header = os.path.join(tmp_path, "header.spice")
    with open(header, "w") as fh:
        fh.write("* tt\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", header)
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    model_out = {"phase_s": 3.5e-9, "span_code": 3, "trims": [0] * 28}
    text, _, _ = lane.lane_deck([0, 1, 2, 3] * 4, model_out, {"clk_delay_fall_ps": 10.0, "th_aperture_ps": 5.0, "th_track_delay_ps": 15.0}, 0.7)
    base = xlane_nodes(text)
    if len(base) == len(ports) - 8:
        full = power.mission_ksel(text, ports)
        assert xlane_nodes(full) == base + ["0"] * 8
    else:
        full = text
    assert len(xlane_nodes(full)) == len(ports) and xlane_nodes(full)[-8:] == ["0"] * 8
    assert power.mission_ksel(full, ports) == full                       # already complete: kept
    # everything but the instance is kept, line for line
    keep = lambda s: [ln for ln in reader.logical_lines(s) if not ln.lower().startswith("xlane ")]  # noqa: E731
    assert keep(power.mission_ksel(full, ports)) == keep(text)
    lines = reader.logical_lines(full)
    k = [i for i, ln in enumerate(lines) if ln.lower().startswith("xlane ")][0]
    toks = lines[k].split()
    for pos in (-9, -3, -2):                                             # ksel0, ksel6 or pchg at vsup
        bad = list(toks)
        bad[pos] = "vsup"
        with pytest.raises(power.BenchError):
            power.mission_ksel("\n".join(lines[:k] + [" ".join(bad)] + lines[k + 1:]), ports)
    short = toks[:-4] + toks[-1:]                                        # three nodes too few
    with pytest.raises(power.BenchError):
        power.mission_ksel("\n".join(lines[:k] + [" ".join(short)] + lines[k + 1:]), ports)
    with pytest.raises(power.BenchError):
        power.mission_ksel(full, ports[:-8])                             # a lane without the selects, pchg
    with pytest.raises(power.BenchError):
        power.mission_ksel(full.replace("rx_lane\n", "rx_other\n"), ports)
    with pytest.raises(power.BenchError):
        power.mission_ksel("\n".join(ln for ln in full.splitlines() if not ln.lower().startswith(("xlane", "+"))), ports)

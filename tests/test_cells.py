# SPDX-License-Identifier: Apache-2.0
"""The IP's circuits hold only kit transistors, R and C, with the block list's ports and the corner
parameters, and every local net carries the estimated wire load.

Reads circuits/*.sp: the ten leaf blocks (the sign-off cells: the specification's nine and cal_ref) and the
three parents."""
import os
import re

import pytest

from benchlib import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits")

# Ports in order, from the specification's block list.
LEAF_PORTS = {
    "rx_pad": "padp padn vdd vss",
    "rx_term": "padp padn vcm vdd vss",
    "ctle": "inp inn outp outn long nbias vdd vss",
    "bias_gen": "nb_ctle nb_th vdd vss",
    "th_slice": "inp inn ck ckb outp outn cal nbias vdd vss",
    "ref_ladder": "t1 t2 t3 t4 t5 t6 t7 span0 span1 zero vdd vss",
    "strongarm": "inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss",
    "sr_latch": "s_n r_n q qb vdd vss",
    "clk_buf": "in out outb vdd vss",
    # beyond the specification's block list: the calibration pair's string (its header says why)
    "cal_ref": "calp caln span0 span1 ksel0 ksel1 ksel2 ksel3 ksel4 ksel5 ksel6 vdd vss",
}
# Extra ports after the specification's, each block's header giving the reason.
EXTRA_PORTS = {"th_slice": "calp caln", "ctle": "vcm pchg", "rx_term": "tapp tapn"}
PARENTS = ["rx_afe", "adc_slice", "rx_lane"]
# Leaf blocks that are resistors and capacitors by design, with the reason; every other leaf must hold at
# least one kit transistor (an empty or placeholder cell fails).
PASSIVE_CELLS = {
    "rx_term": "the specification's 50 ohm termination and the centre tap's bias divider and decoupling",
}
KIT_MODELS = {f"{t}mos_{v}" for t in "np" for v in ("rvt", "lvt", "slvt")}


def parse_subckt(path, name):
    """Returns (ports, elements) of `.subckt name` in path (benchlib/netlist.py's reading); raises when it is
    missing or malformed."""
    subs = netlist.subcircuits(open(path).read())
    if name not in subs:
        raise ValueError(f"{path}: expected one .subckt {name}, found none")
    return subs[name]


def check_elements(name, ports, body, known_subckts):
    """Every element is a kit transistor, an R, a C or an instance of a project cell."""
    nets = set()
    wired = set()
    for ln in body:
        tok = ln.split()
        kind = tok[0][0].upper()
        if tok[0].startswith("."):
            raise AssertionError(f"{name}: control line inside the subcircuit: {ln}")
        if kind == "N":
            assert len(tok) >= 6, f"{name}: short device line {ln}"
            model = tok[5]
            assert model in KIT_MODELS, f"{name}: {tok[0]} uses {model}, not a kit transistor"
            assert re.search(r"\bnfin\s*=\s*\d+", ln), f"{name}: {tok[0]} has no nfin"
            nets.update(tok[1:5])
        elif kind == "R":
            assert "rscale" in ln, f"{name}: {tok[0]} is not written nominal*rscale"
            nets.update(tok[1:3])
        elif kind == "C":
            val = " ".join(tok[3:])
            assert "cscale" in val or "{cwire}" in val, f"{name}: {tok[0]} is neither *cscale nor the wire load"
            nets.update(tok[1:3])
            if "{cwire}" in val:
                wired.update(n for n in tok[1:3] if n not in ("vss", "0"))
        elif kind == "X":
            cell = tok[-1]
            assert cell in known_subckts, f"{name}: {tok[0]} instantiates {cell}, not a project cell"
            nets.update(t for t in tok[1:-1] if "=" not in t)
        else:
            raise AssertionError(f"{name}: element {tok[0]} ({kind}) is not allowed inside the IP")
    return nets, wired


@pytest.mark.parametrize("cell", sorted(LEAF_PORTS))
def test_leaf_cell(cell):
    path = os.path.join(CIRCUITS, cell + ".sp")
    ports, body = parse_subckt(path, cell)
    expected = LEAF_PORTS[cell].split()
    assert ports[: len(expected)] == expected, f"{cell}: ports {ports} do not start with {expected}"
    assert ports[len(expected):] == EXTRA_PORTS.get(cell, "").split(), f"{cell}: extra ports {ports[len(expected):]}"
    if cell in PASSIVE_CELLS:
        assert any(ln.split()[0][0].upper() == "R" for ln in body), f"{cell}: no resistor at all"
    else:
        assert any(ln.split()[0][0].upper() == "N" for ln in body), f"{cell}: no transistor at all"
    nets, wired = check_elements(cell, ports, body, known_subckts=set())
    unwired = sorted(n for n in nets if n not in ("vdd", "vss", "0") and n not in wired)
    assert not unwired, f"{cell}: nets without a {{cwire}} load: {unwired}"


@pytest.mark.parametrize("cell", PARENTS)
def test_parent(cell):
    path = os.path.join(CIRCUITS, cell + ".sp")
    ports, body = parse_subckt(path, cell)
    known = set(LEAF_PORTS) | set(PARENTS)
    nets, wired = check_elements(cell, ports, body, known)
    internal = sorted(n for n in nets if n not in ports and n not in ("vdd", "vss", "0") and n not in wired)
    assert not internal, f"{cell}: local nets without a {{cwire}} load: {internal}"


def test_checker_catches_an_ideal_element():
    with pytest.raises(AssertionError):
        check_elements("x", ["a", "b"], ["E1 a 0 b 0 2"], set())
    with pytest.raises(AssertionError):
        check_elements("x", ["a", "b"], ["V1 a 0 0.3"], set())
    with pytest.raises(AssertionError):
        check_elements("x", ["a", "b"], ["R1 a b 1k"], set())          # no rscale
    with pytest.raises(AssertionError):
        check_elements("x", ["a", "b"], ["N1 a b 0 0 nmos_foo nfin=2"], set())


def test_missing_subckt_raises(tmp_path):
    p = tmp_path / "x.sp"
    p.write_text("* nothing\n")
    with pytest.raises(ValueError):
        parse_subckt(str(p), "ctle")


# ---------------------------------------------------------------- junction areas
# Every kit transistor of a leaf block carries its source and drain junctions in the one form of
# circuits/junctions.inc, with its own fin count, and the block includes that file ahead of its subcircuit.
JUNCTION_FORM = "asej={{jn_area({k})}} adej={{jn_area({k})}} psej={{jn_perim({k})}} pdej={{jn_perim({k})}}"
JUNCTIONS = os.path.join(CIRCUITS, "junctions.inc")


def junction_problems(text):
    """Lines of a leaf block's netlist text whose junctions are missing or not in the one form; and
    whether the rule file is included ahead of the subcircuit. Returns a list of problems (empty: good)."""
    problems = []
    lines = netlist.logical_lines(text)
    devices = [ln for ln in lines if ln.split()[0][0].upper() == "N"]
    starts = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    if devices:
        inc = [i for i, ln in enumerate(lines) if ln.lower().split()[:2] == [".include", "junctions.inc"]]
        if not inc or not starts or inc[0] > starts[0]:
            problems.append("junctions.inc is not included ahead of the subcircuit")
    for ln in devices:
        m = re.search(r"\bnfin=(\d+)\b", ln)
        if not m:
            problems.append(f"no nfin: {ln}")
            continue
        want = JUNCTION_FORM.format(k=m.group(1)).split()
        have = [t for t in ln.split() if t.split("=")[0].lower() in ("asej", "adej", "psej", "pdej")]
        if have != want:
            problems.append(f"junctions not in the rule's form for nfin={m.group(1)}: {ln}")
    return problems


@pytest.mark.parametrize("cell", sorted(LEAF_PORTS))
def test_every_transistor_carries_its_junctions(cell):
    problems = junction_problems(open(os.path.join(CIRCUITS, cell + ".sp")).read())
    assert not problems, f"{cell}: {problems[:3]}"


def test_the_junction_check_catches_a_missing_or_wrong_junction():
    good = (".include junctions.inc\n.subckt a d vss\nN1 d d vss vss nmos_lvt nfin=4 l=20n "
            + JUNCTION_FORM.format(k=4) + "\n.ends a\n")
    assert junction_problems(good) == []
    assert junction_problems(good.replace(" " + JUNCTION_FORM.format(k=4), ""))          # none at all
    assert junction_problems(good.replace("jn_area(4)} adej", "jn_area(2)} adej"))        # another fin count
    assert junction_problems(good.replace("psej={jn_perim(4)} pdej={jn_perim(4)}", "psej={jn_perim(4)}"))
    assert junction_problems(good.replace(".include junctions.inc\n", ""))                # rule not included
    assert junction_problems(good.replace(".include junctions.inc\n.subckt a d vss\n",
                                          ".subckt a d vss\n.include junctions.inc\n"))  # included too late


def _spice_number(s):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    s = s.strip().lower()
    return float(s[:-1]) * scale[s[-1]] if s[-1] in scale else float(s)


def test_the_junction_rule_is_the_design_rule_manuals():
    """jn_area(K) = K x 27 nm x 25 nm and jn_perim(K) = 2 (K x 27 nm + 25 nm), from the rule file's text."""
    funcs = {}
    for ln in netlist.logical_lines(open(JUNCTIONS).read()):
        m = re.match(r"^\.func\s+(\w+)\(n\)\s*\{(.*)\}\s*$", ln)
        if m:
            funcs[m.group(1)] = m.group(2)
    assert set(funcs) == {"jn_area", "jn_perim"}, funcs

    def value(name, k):
        expr = re.sub(r"(\d+(?:\.\d+)?)([fpnum])\b", lambda m: repr(_spice_number(m.group(0))), funcs[name])
        assert re.fullmatch(r"[0-9.e+\-*/() n]*", expr), expr
        return eval(expr, {"__builtins__": {}}, {"n": k})
    for k in (1, 16):
        assert value("jn_area", k) == pytest.approx(k * 27e-9 * 25e-9, rel=1e-9)
        assert value("jn_perim", k) == pytest.approx(2 * (k * 27e-9 + 25e-9), rel=1e-9)


def test_the_junctions_load_a_drain_by_the_kits_junction_capacitance(tmp_path):
    """One 16-fin nmos_slvt (gate, source, bulk at 0 V, drain at 0.35 V) with and without the rule, ac at
    1 GHz: the drain's added capacitance is the kit's default junction (CJD 5e-4 F/m^2, PBD 1 V, MJD 0.5;
    CJSWD 5e-10 F/m, MJSWD 0.33) on the rule's area and perimeter, 0.419 fF, within 5 %."""
    from benchlib import spice
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    card = os.path.join(pdk, "asap7", "models", "ngspice", "7nm_TT.pm")
    assert os.path.isfile(card), card
    deck = f"""* the junction rule on one device
.include {card}
.include {JUNCTIONS}
vd0 d0 0 dc 0.35 ac 1
vd1 d1 0 dc 0.35 ac 1
N0 d0 0 0 0 nmos_slvt nfin=16 l=20n
N1 d1 0 0 0 nmos_slvt nfin=16 l=20n {JUNCTION_FORM.format(k=16)}
.control
ac lin 1 1e9 1e9
let c_bare_ff = -imag(i(vd0))/(2*pi*1e9)*1e15
let c_junc_ff = -imag(i(vd1))/(2*pi*1e9)*1e15
print c_bare_ff
print c_junc_ff
.endc
"""
    figs = spice.run(str(tmp_path / "j"), deck, ["c_bare_ff", "c_junc_ff"])
    area, perim, v = 16 * 27e-9 * 25e-9, 2 * (16 * 27e-9 + 25e-9), 0.35
    want = (5e-4 * area * (1 + v) ** -0.5 + 5e-10 * perim * (1 + v) ** -0.33) * 1e15
    assert 0.1 < figs["c_bare_ff"] < 0.3
    assert figs["c_junc_ff"] - figs["c_bare_ff"] == pytest.approx(want, rel=0.05)


def test_the_calibration_pair_reaches_every_slice():
    """rx_lane holds one cal_ref, Xcal, on the ladder's span bits and its own ksel0..6 (its ports after vdd vss,
    before pchg), and its pair reaches the four adc_slices, each passing it to its th_slice's calp caln."""
    lane_ports, lane_body = parse_subckt(os.path.join(CIRCUITS, "rx_lane.sp"), "rx_lane")
    ksel = [f"ksel{i}" for i in range(7)]
    assert lane_ports[-10:] == ["vdd", "vss"] + ksel + ["pchg"]
    xs = [ln.split() for ln in lane_body if ln.split()[0].lower().startswith("x")]
    cal = [x for x in xs if x[-1] == "cal_ref"]
    assert len(cal) == 1 and cal[0][0] == "Xcal"
    assert cal[0][1:-1] == ["calp", "caln", "span0", "span1"] + ksel + ["vdd", "vss"]
    lad = [x for x in xs if x[-1] == "ref_ladder"][0]
    assert lad[8:10] == ["span0", "span1"]
    slices = [x for x in xs if x[-1] == "adc_slice"]
    assert len(slices) == 4 and all(x[-5:-1] == ["vdd", "vss", "calp", "caln"] for x in slices)
    slice_ports, slice_body = parse_subckt(os.path.join(CIRCUITS, "adc_slice.sp"), "adc_slice")
    assert slice_ports[-4:] == ["vdd", "vss", "calp", "caln"]
    th = [ln.split() for ln in slice_body if ln.split()[-1] == "th_slice"]
    assert len(th) == 1 and th[0][-3:-1] == ["calp", "caln"]


def test_the_precharge_reaches_the_ctle_and_every_switch_of_it_is_off_at_pchg_0():
    """pchg is the last port of rx_lane, rx_afe and ctle, passed down through Xafe and Xctle (after vcm); inside
    the CTLE one inverter makes pchgb from pchg, and every transistor gated by either is an NMOS on pchg or a
    PMOS on pchgb (off while pchg = 0); the precharge's divider reaches vdd and vss only through them."""
    lane_ports, lane_body = parse_subckt(os.path.join(CIRCUITS, "rx_lane.sp"), "rx_lane")
    afe_ports, afe_body = parse_subckt(os.path.join(CIRCUITS, "rx_afe.sp"), "rx_afe")
    ctle_ports, ctle_body = parse_subckt(os.path.join(CIRCUITS, "ctle.sp"), "ctle")
    assert lane_ports[-1] == afe_ports[-1] == ctle_ports[-1] == "pchg"
    (xafe,) = [ln.split() for ln in lane_body if ln.split()[-1] == "rx_afe"]
    assert xafe[-2] == "pchg"
    (xctle,) = [ln.split() for ln in afe_body if ln.split()[-1] == "ctle"]
    assert xctle[-3:-1] == ["vcm", "pchg"]
    devs = [ln.split() for ln in ctle_body if ln.split()[0][0].upper() == "N"]
    inv = [d for d in devs if d[1] == "pchgb"]
    assert sorted((d[5][0], d[2], d[3]) for d in inv) == [("n", "pchg", "vss"), ("p", "pchg", "vdd")]
    gated = [d for d in devs if d[2] in ("pchg", "pchgb") and d[1] != "pchgb"]
    assert gated and all((d[5][0], d[2]) in (("n", "pchg"), ("p", "pchgb")) for d in gated)
    # the divider's resistors end on vdd or vss and on a node that only the gated switches reach
    rs = [ln.split() for ln in ctle_body if ln.split()[0] in ("RPU", "RPD")]
    inner = {n for r in rs for n in r[1:3] if n not in ("vdd", "vss")}
    assert len(rs) == 2 and inner == {"pa", "pc"}
    for n in inner:
        touching = [d for d in devs if n in d[1:4]]
        assert touching and all(d in gated for d in touching)


def test_the_track_and_hold_takes_the_pair_while_cal_is_1():
    """Each follower gate has a TG from the CTLE (on while cal = 0) and one from the pair (on while cal = 1):
    gp from inp and calp, gn from inn and caln; no gate is fed from the other leg's input."""
    _, body = parse_subckt(os.path.join(CIRCUITS, "th_slice.sp"), "th_slice")
    tg = {}
    for ln in body:
        tok = ln.split()
        if tok[0][0].upper() == "N" and tok[1] in ("gp", "gn"):
            tg.setdefault(tok[1], []).append((tok[5][0], tok[2], tok[3]))    # type, gate, source
    assert sorted(tg["gp"]) == sorted([("n", "calb", "inp"), ("p", "cal", "inp"), ("n", "cal", "calp"),
                                       ("p", "calb", "calp")])
    assert sorted(tg["gn"]) == sorted([("n", "calb", "inn"), ("p", "cal", "inn"), ("n", "cal", "caln"),
                                       ("p", "calb", "caln")])

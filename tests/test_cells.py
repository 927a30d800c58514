"""The IP's circuits hold only kit transistors, R and C, with the block list's ports and the corner
parameters, and every local net carries the estimated wire load.

Reads circuits/*.sp: the nine leaf blocks (the sign-off cells) and the three parents."""
import os
import re

import pytest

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
}
PARENTS = ["rx_afe", "adc_slice", "rx_lane"]
# Leaf blocks that are resistors and capacitors by design, with the reason; every other leaf must hold at
# least one kit transistor (an empty or placeholder cell fails).
PASSIVE_CELLS = {
    "rx_term": "the specification's 50 ohm termination and the centre tap's bias divider and decoupling",
}
KIT_MODELS = {f"{t}mos_{v}" for t in "np" for v in ("rvt", "lvt", "slvt")}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def parse_subckt(path, name):
    """Returns (ports, elements) of `.subckt name` in path; raises when it is missing or malformed."""
    lines = logical_lines(open(path).read())
    start = [i for i, ln in enumerate(lines) if ln.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise ValueError(f"{path}: expected one .subckt {name}, found {len(start)}")
    i = start[0]
    ports = lines[i].split()[2:]
    body = []
    for ln in lines[i + 1:]:
        if ln.lower().startswith(".ends"):
            return ports, body
        body.append(ln)
    raise ValueError(f"{path}: .subckt {name} has no .ends")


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

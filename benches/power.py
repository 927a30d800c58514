#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The power bench: the transistor lane's supply energy per bit, block group by block group, at one corner.

Run by signoff as a command bench (`signoff sim signoff/idryx.toml power --corner tt`, in $SIGNOFF_DIR, with
the environment that benches/corner.py reads: SIGNOFF_DIR, _VDD, _CORNER, _HEADER, _NETLIST, _NOISE_RMS,
_JITTER_UI, _CWIRE). The lane is benches/lane.py's, built by its functions:

  1. the block simulations at this corner and the model's inputs (corner.block_simulations, gather_inputs);
  2. the RTL trains itself around the model with the transistor lane's comparators, nominal devices (no
     mismatch: the trims that it finds are those of comparators without offsets), once on the long channel
     in the long CTLE setting and once on the short channel in the short setting
     (backend.lane_settings): the span, trims and sampling phase of each;
  3. split-supply copies of the three parents (rx_afe, adc_slice, rx_lane), written in the run folder
     mechanically from the product files (split_parent): every leaf instance keeps its name, its vdd pin
     goes to its block group's supply net, and the parents pass the group nets down as extra ports. Every
     leaf instance must reach one group and none may stay on the plain vdd (check_coverage). Every unit
     device is simulated (merging parallel units is a record of its own, records/merge_check.py: in this
     bench, with its split-supply copies, one run of a merged copy gave another operating point, untraced: the
     design-failure note on merged parallel units);
  4. the same circuit, shown two ways at one operating point: an .op of lane.lane_deck's single-supply
     lane and one of its split copy (long setting, the long channel's settings); the sum of the group
     currents and the control current must equal the single supply's current (check_sum), and the CTLE
     group's current the ctle block bench's CTLE supply current (check_ctle_group);
  5. two transients side by side, each lane.lane_deck's deck (TX with PAM4 PRBS7, the channel, rx_lane,
     bench clocks starting high) with the split copies and one voltage source at vdd a group, whose
     current is the group's sensor (only the currents and the vectors that the deck's own checks read are
     saved): long channel in the long setting, short channel in the short setting. Each settles for
     SETTLE_SYMBOLS after its first symbol's sampling instant (after the channel's delay: the channel's
     memory and several ns), then the average power of each group is taken over WINDOW_SYMBOLS symbols,
     whole 500 ps clock periods (model/energy.py). The lane's own checks hold in each run (the operating
     point against the ctle bench, in the long setting; the bias of the CTLE and the slices), and the
     window's symbols are decided by the model's equaliser at the RTL's taps and counted (printed).

Block groups, each on its own sensed supply (GROUPS): ctle (the CTLE); th (the four track-and-holds);
cmp (the 28 StrongARMs with their SR latches; their trim varactors are inside the StrongARM); ladder (the
reference ladder with its span decoder, and cal_ref, the calibration pair's string and decoders: the
specification's energy row names the ladder, and cal_ref is the second reference string beside it, drawing
its current in use too); clk (the eight local clock buffers, two a slice); bias (bias_gen); pad (rx_pad and
rx_term, the termination's centre-tap divider). The static control inputs (the CTLE setting, the span code
and the trim bits that are 1) stay on the bench's vsup, sensed too, as the group ctl: the register block's
drive of the settings and of the trim varactors' nets. rx_lane's seven ksel inputs and its pchg (the CTLE's
precharge at power-up) are held at 0, the lane in use (mission_ksel): a lane deck that ends its rx_lane instance
at vdd vss gets them appended at 0, and one that gives them must give 0 on each.

What the energy row sums (ROW_GROUPS): the specification's binding row names "the CTLE, track-and-holds,
comparators, trim, ladder and local clock buffers": ctle + th + cmp + ladder + clk, and ctl (the charge into
the trim nets, with the other static settings). bias (bias_gen) and pad (rx_pad and rx_term) are not named
there and are NOT in the row's sum: they are printed, and the total of every group is printed beside it.
Not counted at all: the bench transmitter, the channel, the bench clock sources and their 100 ohm source
resistors (bench parts, not IP: the charge into the clk_buf inputs comes from them); the clk_buf power
from vdd is counted. The logic (RTL) is not in transistors and not counted.

Energy per bit = average power / 16 Gb/s. Printed figures (name = number), for CH in long, short:
energy_CH_pj_per_bit (the row's sum), energy_CH_total_pj_per_bit (every group), power_CH_G_uw and
share_CH_G_pct for each group G (share of the total of every group), power_CH_row_uw, power_CH_total_uw,
window_CH_symbols, window_CH_start_ns, symbol_errors_CH and symbols_counted_CH (the model's equaliser on the
window's codes, a sign that the lane received data while it was measured; printed, it fails nothing), the
settings used, and the operating-point checks' figures (op_single_supply_ua, op_split_sum_ua,
op_sum_error_ua, each group's op_G_ua, and op_ctle_ua, which must equal the ctle block bench's
ctle_supply_ua: check_ctle_group). Schematic, pre-layout, nominal devices (no mismatch).
"""
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import netlist, provenance, spice  # noqa: E402
from benches import backend, corner, lane  # noqa: E402
from model import energy, equaliser, lanespec, prbs  # noqa: E402

UI = lanespec.UI
SETTLE_SYMBOLS = 24        # after the first symbol's sampling instant, so after the channel's delay (1.5 ns
                           # short, 3.5 ns long) and 3 ns more: 24 UI of data, longer than the lane's five
                           # FFE taps and one DFE tap. Seen at tt: the row's power taken over each 1 ns
                           # from 0.7 ns to the end of the long run lies within 3388 to 3444 uW (no drift),
                           # and the two halves of the window agree within 0.4 %
WINDOW_SYMBOLS = 64        # the counted window: 8 ns, 16 whole 500 ps clock periods, 128 bits
TAIL_SYMBOLS = 4           # sent after the window (the channel and the slices are still busy with data)
PRBS_SEED = lanespec.PRBS_SEED_LANE

# Block groups: (name, what it holds, leaf cells). The order is the printing order.
GROUPS = (
    ("ctle", "the CTLE", ("ctle",)),
    ("th", "the four track-and-holds", ("th_slice",)),
    ("cmp", "the 28 StrongARMs with their trim varactors and SR latches", ("strongarm", "sr_latch")),
    ("ladder", "the reference ladder and its span decoder, and cal_ref", ("ref_ladder", "cal_ref")),
    ("clk", "the eight local clock buffers", ("clk_buf",)),
    ("bias", "bias_gen", ("bias_gen",)),
    ("pad", "rx_pad and rx_term", ("rx_pad", "rx_term")),
)
GROUP_NAMES = tuple(g for g, _, _ in GROUPS)
CELL_GROUP = {cell: g for g, _, cells in GROUPS for cell in cells}
CTL = "ctl"                                  # the bench's vsup: static control inputs only, in the split copy
ROW_GROUPS = ("ctle", "th", "cmp", "ladder", "clk", CTL)
ALL_GROUPS = GROUP_NAMES + (CTL,)
PARENTS = ("rx_afe", "adc_slice", "rx_lane")
SPLIT_SUFFIX = "_pw"
# Expected leaf instances of each group in rx_lane (one CTLE, four track-and-holds, 28 + 28 comparators and
# latches, one ladder and one cal_ref, eight clock buffers, one bias generator, a pad and a termination).
EXPECTED_COUNT = {"ctle": 1, "th": 4, "cmp": 56, "ladder": 2, "clk": 8, "bias": 1, "pad": 2}
KSEL = tuple(f"ksel{i}" for i in range(7))   # rx_lane's calibration-pair selects, after its vdd vss
IN_USE = KSEL + ("pchg",)                     # rx_lane's last ports, each 0 in use: the selects, the precharge
ABSTOL = 1e-10             # A: ngspice's current tolerance in this bench's decks (its default is 1e-12). A group's
                           # supply current is a solved unknown here, and the clock buffers' passes near zero
                           # between edges, where Newton's test on it is this absolute tolerance alone (the pad
                           # group's, 22.6 uA at the operating point and on average, seems not to: why it
                           # stopped there is not traced): at 1e-12 A the long-setting transient with 0.3 fF
                           # wires stopped with "timestep too small" (at 3.11 ns at the pad group's sensor with
                           # the 2.5 ps ceiling; at 0.342 ns at the clock group's with 2 ps, trapezoidal or gear
                           # alike), and with 1e-10 A it ran (the design-failure note on the power bench's
                           # supply sensors). The single-supply lane's one supply carries milliamperes and
                           # never meets this. In the lane deck, abstol 1e-10 (with vntol 1e-5) moved no sample
                           # by more than 0.001 mV (the lane-cost page)
SUM_RTOL = 1e-6            # the split lane's operating-point current against the single supply's: two ops
                           # of the same circuit agree to about 5e-8 (0.24 nA in 4.94 mA, tt); a pin moved to
                           # a wrong net moves the sum by far more (a leaf left on the plain vdd is caught by
                           # check_coverage, not here: vsup senses it as ctl)
SUM_ATOL = 1e-9            # A
CTLE_RTOL = 1e-3           # the CTLE group's operating-point current against the ctle block bench's (the two
                           # agree to about 2e-7 at tt; bias_gen's 20 uA would be 7e-3)


class BenchError(RuntimeError):
    """A step of the power bench failed; the bench exits non-zero."""


def say(msg):
    sys.stderr.write("power: " + msg.replace("=", ":") + "\n")
    sys.stderr.flush()


def net(group):
    """The supply net of a group inside the split parents and at the top of the deck."""
    return "pw_" + group


def source(group):
    """The bench voltage source that powers and senses a group (the ctl group is the deck's own Vsup)."""
    return "vsup" if group == CTL else "vpw_" + group


# ---------------------------------------------------------------- netlist reading

def wrap(tokens, width=100):
    """Tokens -> SPICE lines of at most about `width` characters, continued with `+`."""
    lines, cur = [], ""
    for t in tokens:
        if cur and len(cur) + 1 + len(t) > width:
            lines.append(cur)
            cur = "+ " + t
        else:
            cur = t if not cur else cur + " " + t
    lines.append(cur)
    return "\n".join(lines)


# ---------------------------------------------------------------- the split-supply parents

@netlist.reraise_as(BenchError)
def split_parent(name, text, leaf_ports, parents=PARENTS):
    """The split-supply copy of parent `name` (its product file's text): .subckt NAME_pw with the parent's
    ports and then one supply net a group (net(g) for g in GROUP_NAMES). A leaf instance's vdd pin (found
    by the leaf's own port list in `leaf_ports`) goes to its group's net; a parent instance gets the group
    nets appended and calls the parent's split copy. Instance names, nodes and every other element are
    kept. Raises if an instance's cell is unknown, if a leaf's vdd pin is not on the parent's vdd, if the
    plain vdd reaches any other pin or element, or if the parent has no vdd port.
    Returns (text, {instance: group or parent cell})."""
    all_sub = netlist.subcircuits(text)
    if name not in all_sub:
        raise BenchError(f"the product file of {name} holds no .subckt {name}")
    ports, body = all_sub[name]
    if "vdd" not in ports:
        raise BenchError(f"parent {name} has no vdd port")
    extra = [net(g) for g in GROUP_NAMES]
    out = [f"* {name}{SPLIT_SUFFIX}: a split-supply copy of the parent {name}, generated by benches/power.py",
           f"* from circuits/{name}.sp (do not edit). Every leaf instance's vdd pin is tied to its block",
           "* group's supply net, passed down as extra ports after the parent's own:",
           "* " + " ".join(extra) + ".",
           "* Instance names and every other node are the product file's.",
           wrap([".subckt", name + SPLIT_SUFFIX] + ports + extra)]
    where = {}
    for ln in body:
        head = ln.split()[0]
        if head.lower().startswith("x"):
            inst, nodes, cell, params = netlist.instance(ln)
            if cell in parents:
                new_nodes = nodes + extra
                new_cell = cell + SPLIT_SUFFIX
                where[inst.lower()] = cell
            elif cell in CELL_GROUP:
                if cell not in leaf_ports:
                    raise BenchError(f"{name}.{inst}: no port list for the leaf cell {cell}")
                lp = leaf_ports[cell]
                if len(lp) != len(nodes):
                    raise BenchError(f"{name}.{inst}: {len(nodes)} nodes for {cell}'s {len(lp)} ports")
                k = lp.index("vdd") if "vdd" in lp else -1
                if k < 0:
                    raise BenchError(f"leaf cell {cell} has no vdd port")
                if nodes[k].lower() != "vdd":
                    raise BenchError(f"{name}.{inst}: {cell}'s vdd pin is on {nodes[k]}, not the parent's vdd")
                others = [n for j, n in enumerate(nodes) if j != k and n.lower() == "vdd"]
                if others:
                    raise BenchError(f"{name}.{inst}: the plain vdd reaches another pin of {cell}")
                new_nodes = list(nodes)
                new_nodes[k] = net(CELL_GROUP[cell])
                new_cell = cell
                where[inst.lower()] = CELL_GROUP[cell]
            else:
                raise BenchError(f"{name}.{inst}: cell {cell} is neither a leaf of a group nor a parent")
            out.append(wrap([inst] + new_nodes + [new_cell] + [f"{k}={v}" for k, v in params]))
        elif head.startswith("."):
            raise BenchError(f"{name}: a control line inside the parent: {ln[:60]}")
        else:
            if any(n.lower() == "vdd" for n in netlist.element_nodes(ln)):
                raise BenchError(f"{name}: element {head} is on the plain vdd")
            out.append(ln)
    out.append(f".ends {name}{SPLIT_SUFFIX}")
    return "\n".join(out) + "\n", where


@netlist.reraise_as(BenchError)
def leaf_port_lists(netlist_text):
    """{cell: ports} of every leaf cell of a group, from the sign-off netlist; a missing one raises."""
    sub = netlist.subcircuits(netlist_text)
    missing = [c for c in CELL_GROUP if c not in sub]
    if missing:
        raise BenchError(f"the netlist holds no .subckt for {', '.join(missing)}")
    return {c: sub[c][0] for c in CELL_GROUP}


def write_split(folder, netlist_path, circuits=os.path.join(ROOT, "circuits")):
    """Writes the three split copies into `folder`; returns ({parent: path}, {hierarchical leaf: group})."""
    os.makedirs(folder, exist_ok=True)
    with open(netlist_path) as fh:
        leaf_ports = leaf_port_lists(fh.read())
    paths, maps = {}, {}
    for p in PARENTS:
        src = os.path.join(circuits, p + ".sp")
        if not os.path.isfile(src):
            raise BenchError(f"{src} is missing")
        with open(src) as fh:
            text, where = split_parent(p, fh.read(), leaf_ports)
        paths[p] = os.path.join(folder, p + SPLIT_SUFFIX + ".sp")
        with open(paths[p], "w") as fh:
            fh.write(text)
        maps[p] = where
    return paths, check_coverage(maps)


def check_coverage(maps, top="rx_lane", prefix="xlane"):
    """Walks the split hierarchy from `top`: {hierarchical name of each leaf instance: group}. Raises unless
    every group holds the expected count of leaf instances (EXPECTED_COUNT) and every leaf has a group."""
    leaves = {}

    def walk(cell, path):
        for inst, what in maps[cell].items():
            name = f"{path}.{inst}"
            if what in maps:
                walk(what, name)
            elif what in GROUP_NAMES:
                leaves[name] = what
            else:
                raise BenchError(f"{name}: {what} is neither a group nor a parent")

    walk(top, prefix)
    count = {g: sum(1 for v in leaves.values() if v == g) for g in GROUP_NAMES}
    if count != EXPECTED_COUNT:
        raise BenchError(f"leaf instances by group {count}, expected {EXPECTED_COUNT}")
    return leaves


# ---------------------------------------------------------------- the decks

INCLUDE = re.compile(r"^\.include\s+(\S*/)?circuits/(rx_afe|adc_slice|rx_lane)\.sp\s*$", re.I)
VECTOR = re.compile(r"\bv\(([^()]+)\)", re.I)


def xlane_cards(text):
    """The deck's Xlane instance cards (netlist.Card: first and last physical line, the card's text)."""
    return [c for c in netlist.cards(text, title=True) if c.text.split()[0].lower() == "xlane"]


@netlist.reraise_as(BenchError)
def lane_ports(circuits=os.path.join(ROOT, "circuits")):
    """rx_lane's ports, from its product file."""
    path = os.path.join(circuits, "rx_lane.sp")
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as fh:
        sub = netlist.subcircuits(fh.read())
    if "rx_lane" not in sub:
        raise BenchError("circuits/rx_lane.sp holds no .subckt rx_lane")
    return sub["rx_lane"][0]


@netlist.reraise_as(BenchError)
def mission_ksel(text, ports):
    """The lane deck with rx_lane's ksel inputs and its pchg at 0 (the lane in use: the calibration pair idle,
    the CTLE's precharge off). `ports`: rx_lane's ports, whose last eight must be ksel0..ksel6, pchg (IN_USE).
    An Xlane with one node a port is kept, and each of those eight nodes must be 0; one with eight nodes fewer
    (ending at the lane's vdd vss) gets eight 0s appended. Any other count, or one of them other than 0,
    raises."""
    ports = [p.lower() for p in ports]
    if tuple(ports[-len(IN_USE):]) != IN_USE:
        raise BenchError(f"rx_lane's last ports are {ports[-len(IN_USE):]}, not {list(IN_USE)}")
    lines = text.splitlines()
    at = xlane_cards(text)
    if len(at) != 1:
        raise BenchError(f"the lane deck holds {len(at)} rx_lane instances, not one")
    toks = at[0].text.split()
    nodes = toks[1:-1]
    if toks[-1].lower() != "rx_lane":
        raise BenchError(f"the lane deck's Xlane calls {toks[-1]}, not rx_lane")
    if len(nodes) == len(ports):
        bad = [p for p, n in zip(ports[-len(IN_USE):], nodes[-len(IN_USE):]) if n != "0"]
        if bad:
            raise BenchError(f"the lane deck drives {', '.join(bad)} other than 0: the power bench measures the "
                             "lane in use, the calibration pair idle and the precharge off")
        return text
    if len(nodes) != len(ports) - len(IN_USE):
        raise BenchError(f"the lane deck's Xlane has {len(nodes)} nodes for rx_lane's {len(ports)} ports")
    new = wrap(toks[:-1] + ["0"] * len(IN_USE) + [toks[-1]]).splitlines()
    return "\n".join(lines[:at[0].first] + new + lines[at[0].last + 1:]) + ("\n" if text.endswith("\n") else "")


@netlist.reraise_as(BenchError)
def split_netlist(text, split_paths):
    """lane.lane_deck's single-supply deck -> the same deck with split supplies: the three parents'
    includes point to their split copies, the rx_lane instance gets the group nets and calls rx_lane_pw,
    and one source at {vdd} a group is added after Vsup (which keeps the static control inputs)."""
    lines = text.splitlines()
    xcards = {c.first: c for c in xlane_cards(text)}
    out, seen = [], set()
    i = 0
    xlane = vsup = 0
    while i < len(lines):
        ln = lines[i]
        m = INCLUDE.match(ln.strip())
        if m:
            p = m.group(2).lower()
            if p in seen:
                raise BenchError(f"the lane deck includes {p} twice")
            seen.add(p)
            out.append(f".include {split_paths[p]}")
            i += 1
            continue
        if i in xcards:
            toks = xcards[i].text.split()
            if toks[-1].lower() != "rx_lane":
                raise BenchError(f"the lane deck's Xlane calls {toks[-1]}, not rx_lane")
            out.append(wrap(toks[:-1] + [net(g) for g in GROUP_NAMES] + ["rx_lane" + SPLIT_SUFFIX]))
            xlane += 1
            i = xcards[i].last + 1
            continue
        if ln.strip().lower().startswith("vsup "):
            out.append(ln)
            out.extend(f"V{source(g)[1:]} {net(g)} 0 {{vdd}}" for g in GROUP_NAMES)
            vsup += 1
            i += 1
            continue
        out.append(ln)
        i += 1
    if seen != set(PARENTS):
        raise BenchError(f"the lane deck includes {sorted(seen)} of the parents, not all three")
    if xlane != 1:
        raise BenchError(f"the lane deck holds {xlane} rx_lane instances, not one")
    if vsup != 1:
        raise BenchError(f"the lane deck holds {vsup} Vsup sources, not one")
    return "\n".join(out)


def split_deck(text, split_paths, wr_name="power_i.txt"):
    """split_netlist, and then only the supply currents and the vectors that the deck's .control reads are
    saved, and right after the deck's `run` the currents are written to `wr_name` (every time point,
    before any linearize)."""
    text2 = split_netlist(text, split_paths)
    c0 = text2.lower().find("\n.control")
    if c0 < 0:
        raise BenchError("the lane deck has no .control block")
    ctrl = text2[c0:]
    vecs = sorted(set(VECTOR.findall(ctrl)))
    currents = " ".join(f"i({source(g)})" for g in ALL_GROUPS)
    save = wrap([".save"] + [f"i({source(g)})" for g in ALL_GROUPS] + [f"v({v})" for v in vecs])
    run_at = re.search(r"^run\s*$", ctrl, re.M)
    if not run_at:
        raise BenchError("the lane deck's .control has no run line")
    ctrl = ctrl[:run_at.end()] + f"\nwrdata {wr_name} {currents}" + ctrl[run_at.end():]
    # a `save` command of the deck's own .control (which keeps only what it names) keeps the currents too
    ctrl = re.sub(r"^(save\s.*)$", lambda m: m.group(1) + " " + currents, ctrl, flags=re.M)
    return text2[:c0] + "\n" + save + ctrl


def current_tolerance(text, abstol=ABSTOL):
    """The lane deck's one `.options` line with the current tolerance `abstol` (A) added, for every deck of
    this bench (both operating points and both transients, so that the single-supply and the split lane are
    solved alike). Raises if the deck has no single `.options` line or sets abstol itself."""
    lines = text.splitlines()
    k = [n for n, ln in enumerate(lines) if ln.strip().lower().startswith(".options")]
    if len(k) != 1:
        raise BenchError(f"the lane deck holds {len(k)} .options lines, not one")
    if re.search(r"\babstol\s*=", lines[k[0]], re.I):
        raise BenchError("the lane deck's .options line sets abstol already")
    lines[k[0]] = lines[k[0]].rstrip() + f" abstol={abstol:.0e}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def op_deck(text, split):
    """A lane deck (single-supply or split) -> an operating-point deck: everything before its .tran, then
    an op that prints each supply's current (A) as op_i_NAME."""
    lines = text.splitlines()
    k = [n for n, ln in enumerate(lines) if ln.strip().lower().startswith(".tran")]
    if len(k) != 1:
        raise BenchError("the lane deck holds no single .tran line")
    body = lines[:k[0]]
    names = ALL_GROUPS if split else (CTL,)
    lets = "\n".join(f"let op_i_{g} = i({source(g)})\nprint op_i_{g}" for g in names)
    return "\n".join(body) + f"\n.control\nop\n{lets}\necho \"op_done = 1\"\n.endc\n"


def check_sum(single, split, rtol=SUM_RTOL, atol=SUM_ATOL):
    """The split lane's supply currents at the operating point (op_i_G for every group and ctl) must add up
    to the single-supply lane's (op_i_ctl there, its vsup feeding everything). Returns (single, sum, error),
    A; raises on a missing figure or a difference beyond rtol * |single| + atol."""
    if "op_i_ctl" not in single:
        raise BenchError("the single-supply operating point printed no current")
    missing = [g for g in ALL_GROUPS if f"op_i_{g}" not in split]
    if missing:
        raise BenchError(f"the split operating point printed no current for {missing}")
    tot = float(single["op_i_ctl"])
    s = float(sum(split[f"op_i_{g}"] for g in ALL_GROUPS))
    if not (np.isfinite(tot) and np.isfinite(s)) or abs(s - tot) > rtol * abs(tot) + atol:
        raise BenchError(f"the split lane draws {s * 1e6:.4f} uA at its operating point, the single-supply "
                         f"lane {tot * 1e6:.4f} uA: not the same circuit")
    return tot, s, s - tot


def check_ctle_group(op_split, figures, rtol=CTLE_RTOL):
    """The CTLE group's current at the operating point must be the ctle block bench's `ctle_supply_ua` (the
    same cells under the same bias, bias_gen not included): a group that holds a block too many or too few
    misses it. Returns the two figures (uA); raises on a missing figure or a difference beyond rtol."""
    if "ctle_supply_ua" not in figures or not np.isfinite(figures["ctle_supply_ua"]):
        raise BenchError("the ctle block bench gave no ctle_supply_ua")
    if "op_i_ctle" not in op_split:
        raise BenchError("the split operating point printed no CTLE current")
    got = -float(op_split["op_i_ctle"]) * 1e6
    want = float(figures["ctle_supply_ua"])
    if not abs(got - want) <= rtol * abs(want):
        raise BenchError(f"the CTLE group draws {got:.3f} uA at the operating point, the ctle bench's CTLE "
                         f"{want:.3f} uA: the group does not hold the CTLE alone")
    return {"op_ctle_ua": got, "ctle_bench_supply_ua": want}


# ---------------------------------------------------------------- figures

def group_figures(ch, powers_w):
    """Printed figures of one channel from each group's average power (W)."""
    for g in ALL_GROUPS:
        if g not in powers_w or not np.isfinite(powers_w[g]):
            raise BenchError(f"no power for group {g} on the {ch} channel")
    total = sum(powers_w[g] for g in ALL_GROUPS)
    row = sum(powers_w[g] for g in ROW_GROUPS)
    if not total > 0:
        raise BenchError(f"the lane's total power on the {ch} channel is {total:.3e} W, not positive")
    out = {f"energy_{ch}_pj_per_bit": energy.energy_per_bit_pj(row),
           f"energy_{ch}_total_pj_per_bit": energy.energy_per_bit_pj(total),
           f"power_{ch}_row_uw": row * 1e6,
           f"power_{ch}_total_uw": total * 1e6}
    for g in ALL_GROUPS:
        out[f"power_{ch}_{g}_uw"] = powers_w[g] * 1e6
        out[f"share_{ch}_{g}_pct"] = powers_w[g] / total * 100
    return out


def env(name):
    return corner.env(name)


def main():
    work = env("SIGNOFF_DIR")
    provenance.record(work)
    vdd = float(env("SIGNOFF_VDD"))
    corner_name = env("SIGNOFF_CORNER")
    netlist = env("SIGNOFF_NETLIST")
    params = {k: float(env("SIGNOFF_" + k.upper())) for k in ("noise_rms", "jitter_ui", "cwire")}

    split_paths, leaves = write_split(os.path.join(work, "split"), netlist)
    say(f"split-supply parents written: {len(leaves)} leaf instances in {len(GROUP_NAMES)} groups, none on "
        f"the plain vdd")

    say(f"block simulations at {corner_name}")
    figures, folders = corner.block_simulations(work)
    inputs = corner.gather_inputs(work, folders)

    def settings_for(ch):
        st, ev, res = backend.lane_settings(work, inputs, figures, params, say=say, channel=ch)
        return ch, {"phase_s": float(ev["phase_s"]), "span_code": int(st["span"]), "trims": st["trims"],
                    "ffe": st["ffe"], "d1": int(st["d1"]), "phase_code": int(st["phase_code"]),
                    "training_symbols": int(res["training_symbols"])}

    with ThreadPoolExecutor(max_workers=2) as pool:
        model_out = dict(pool.map(settings_for, ("long", "short")))
    with open(os.path.join(work, "power_settings.json"), "w") as fh:
        json.dump(model_out, fh, indent=1, default=float)

    n_sym = SETTLE_SYMBOLS + WINDOW_SYMBOLS + TAIL_SYMBOLS
    seq = np.asarray(prbs.prbs7_symbols(n_sym, seed=PRBS_SEED))

    ports = lane_ports()

    def decks(ch):
        text, t_sample0, tstop = lane.lane_deck(seq, model_out[ch], figures, vdd, channel=ch,
                                                long_setting=(ch == "long"))
        return current_tolerance(mission_ksel(text, ports)), t_sample0, tstop

    # 4. the same circuit at one operating point (long setting)
    single_text = decks("long")[0]
    say("operating points of the single-supply and the split lane side by side")

    def op_run(which):
        text = op_deck(split_netlist(single_text, split_paths) if which == "split" else single_text,
                       split=(which == "split"))
        expect = ["op_done"] + [f"op_i_{g}" for g in (ALL_GROUPS if which == "split" else (CTL,))]
        return corner.run_ngspice(os.path.join(work, f"op_{which}"), text, expect)

    with ThreadPoolExecutor(max_workers=2) as pool:
        op_single, op_split = pool.map(op_run, ("single", "split"))
    tot, s, err = check_sum(op_single, op_split)
    op_figs = {"op_single_supply_ua": -tot * 1e6, "op_split_sum_ua": -s * 1e6, "op_sum_error_ua": -err * 1e6}
    op_figs.update(check_ctle_group(op_split, figures))
    for g in ALL_GROUPS:
        op_figs[f"op_{g}_ua"] = -op_split[f"op_i_{g}"] * 1e6
    say(f"operating point: single supply {-tot * 1e6:.3f} uA, sum of the groups {-s * 1e6:.3f} uA")

    # 5. the transients
    def one(ch):
        text, t_sample0, tstop = decks(ch)
        folder = os.path.join(work, f"power_{ch}")
        op = corner.run_ngspice(folder, split_deck(text, split_paths), ["lane_tran_done", *lane.OP_FIGURES])
        if ch == "long":
            lane.check_operating_point(op, figures)
        n_idx, therm, codes, vin, vhold, _ = lane.capture(folder, seq, t_sample0, tstop, vdd)
        t0, t1 = energy.window(t_sample0 + SETTLE_SYMBOLS * UI, WINDOW_SYMBOLS // lanespec.N_SLICES)
        if t1 > tstop:
            raise BenchError(f"the window ends at {t1:.4e} s, after the transient's {tstop:.4e} s")
        try:
            pw = energy.supply_powers(os.path.join(folder, "power_i.txt"), [source(g) for g in ALL_GROUPS],
                                      vdd, t0, t1)
        except (ValueError, FileNotFoundError) as exc:
            raise BenchError(str(exc)) from exc
        powers = {g: pw[source(g)] for g in ALL_GROUPS}
        # the window's symbols, decided by the model's equaliser (the RTL's arithmetic) at the RTL's taps
        first = SETTLE_SYMBOLS
        win = [k for k, n in enumerate(n_idx) if first <= n < first + WINDOW_SYMBOLS]
        if len(win) != WINDOW_SYMBOLS:
            raise BenchError(f"{len(win)} of the window's {WINDOW_SYMBOLS} symbols were captured")
        dec = equaliser.equalise(codes, model_out[ch]["ffe"], model_out[ch]["d1"])
        sent = seq[n_idx[win]]
        got = np.asarray(dec)[win]
        errs = int(np.sum(sent != got))
        say(f"{ch}: window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns, " +
            ", ".join(f"{g} {powers[g] * 1e6:.1f} uW" for g in ALL_GROUPS) +
            f"; {errs} symbol errors in {len(win)}")
        return ch, powers, t0, errs, len(win), op

    say(f"two transients side by side (long channel, long setting; short channel, short setting), {n_sym} "
        f"symbols each, window of {WINDOW_SYMBOLS} symbols after {SETTLE_SYMBOLS} of settling")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, ("long", "short")))

    out = {}
    for ch, powers, t0, errs, n_win, op in results:
        out.update(group_figures(ch, powers))
        out[f"window_{ch}_symbols"] = WINDOW_SYMBOLS
        out[f"window_{ch}_periods"] = WINDOW_SYMBOLS // lanespec.N_SLICES
        out[f"window_{ch}_start_ns"] = t0 * 1e9
        out[f"symbol_errors_{ch}"] = errs
        out[f"symbols_counted_{ch}"] = n_win
        out[f"span_code_{ch}"] = model_out[ch]["span_code"]
        out[f"phase_code_{ch}"] = model_out[ch]["phase_code"]
        out[f"sample_phase_ps_{ch}"] = model_out[ch]["phase_s"] * 1e12
        out[f"trim_abs_max_{ch}"] = max(abs(int(t)) for t in model_out[ch]["trims"])
        out[f"op_term_vcm_v_{ch}"] = float(op["op_term_vcm_v"])
        out[f"op_out_cm_v_{ch}"] = float(op["op_out_cm_v"])
    out.update(op_figs)
    out["symbols_simulated"] = 2 * n_sym
    with open(os.path.join(work, "power_figures.json"), "w") as fh:
        json.dump(out, fh, indent=1, sort_keys=True)
    for name, val in out.items():
        print(f"{name} = {val}")
    print(f"cpu_s = {spice.process_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failed step fails the bench
        sys.stderr.write(f"power: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

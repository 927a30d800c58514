# SPDX-License-Identifier: Apache-2.0
"""Parallel unit devices merged into one instance each, for the transistor benches with mismatch.

Where matching matters, a cell draws a device as N unit instances in parallel (the CTLE's tails, input pair,
error amplifier and mirror; the track-and-hold's followers and tails; bias_gen's diodes), each with its own
threshold draw (benches/mismatch.py). Their drain current is the sum of N currents, each linear in its own
threshold shift to first order, so to first order they act as one instance of N times the size at the mean of
their draws. A bench deck may therefore simulate each group of parallel units as one instance:

    group    the N devices of one subcircuit with the same model, the same four nets in the same order and
             the same instance parameters (any parameter, compared by name and value with blanks taken out),
             whatever their names; N >= 2
    merged   the group's first unit in netlist order, its name kept (its hierarchical name is the merged
             device's), with the instance multiplier m = N (N times the unit's own m when it has one); every
             other instance parameter is carried through unchanged, and the other units' lines are dropped.
             ngspice 45's OSDI BSIM-CMG honours m: N units against one unit with m = N, no mismatch, gave the
             same drain current (within 2e-9 relative) and the same gate and drain capacitance (ac, 1 GHz,
             within 1e-9), NMOS and PMOS, with the junction areas and perimeters given (the lane-cost page,
             "Merged parallel units")
    offset   the merged device's delvtrand is the mean of its units' own draws, each unit still drawn by its
             own hierarchical name (mismatch.draw), so that no other device's draw moves; no alter line is
             written for the dropped units (their instances are gone)

The product netlists in circuits/ stay as units (the design); `merged_cells` writes a merged copy of a deck's
cells in the bench's run folder, and `alter_lines` / `mapped_alter_lines` give that copy's devices their
offsets. MERGED is the one switch by which the lane, offset and power benches would use merged copies; it is
off (below).

A device line that can't be read (benches/netlist.py's device: fewer or more than four nets and a model, a
parameter with no value, an unclosed brace or quote, a positional word among the parameters, a parameter
given twice) or a garbled netlist raises MergeError: a deck that can't be merged is never simulated
half-merged.
"""
import os
import re

from benches import mismatch, netlist

# The switch: True makes the mismatch benches (lane, power) simulate each group of parallel units as one
# merged instance at the mean of its units' draws; False (as set) simulates every unit, as the product netlists
# draw them. Off because the merge did not hold within its tolerance on one lane piece at tt (the lane-cost
# page, "Merged parallel units"; the design-failure note on merged parallel units): the CTLE output moved by up
# to 2.7 mV and the held value by up to 3.5 mV against 1 mV.
MERGED = False


class MergeError(mismatch.MismatchError):
    """A netlist could not be merged, or an input is invalid."""


def _group_key(nodes, model, params):
    return (model.lower(), tuple(n.lower() for n in nodes), tuple(sorted((k, v.lower()) for k, v in params)))


def _multiplier(params, n):
    """The merged instance's parameters: the unit's, with m = n (times the unit's own m)."""
    out, done = [], False
    for key, val in params:
        if key == "m":
            try:
                out.append(("m", f"{n * float(val):g}"))
            except ValueError:
                inner = val[1:-1] if val.startswith("{") else val
                out.append(("m", f"{{{n}*({inner})}}"))
            done = True
        else:
            out.append((key, val))
    if not done:
        out.append(("m", str(n)))
    return out


@netlist.reraise_as(MergeError)
def find_groups(text):
    """{subckt: {kept device name (lower case): [unit names in netlist order, the kept one first]}} for every
    group of two or more parallel units (module docstring). Device names are lower case."""
    groups = {}
    for name, sub in netlist.subcircuits(text).items():
        keys = {}
        for card in sub.body:
            if card[0].lower() == "n":
                dev = netlist.device(card)
                keys.setdefault(_group_key(dev.nodes, dev.model, dev.params), []).append(dev.name.lower())
        found = {members[0]: members for members in keys.values() if len(members) > 1}
        if found:
            groups[name] = found
    return groups


@netlist.reraise_as(MergeError)
def merge_netlist(text, source="the cells"):
    """(merged text, groups): the netlist with each group of parallel units written as its first unit with
    m = N, the other units' lines dropped, every other line as it was. `groups` is find_groups(text)."""
    groups = find_groups(text)
    raw = text.splitlines()
    out = [f"* Generated by benches/merged.py from {source}: each group of parallel unit devices (same model,",
           "* nets and instance parameters in one subcircuit) is its first unit with m = N. Do not edit."]
    cur, done = None, 0                                        # done: raw lines copied or dropped so far
    for first, last, card in netlist.cards(text):
        out.extend(raw[done:first])                            # comment and blank lines as they are
        done = last + 1
        tok = card.split()
        head = tok[0].lower()
        if head == ".subckt":
            cur = tok[1].lower()
        elif head == ".ends":
            cur = None
        elif cur is not None and head[0] == "n" and cur in groups:
            kept = {u: k for k, members in groups[cur].items() for u in members}
            if head in kept:
                if kept[head] != head:
                    continue                                   # a unit merged into its group's first
                dev = netlist.device(card)
                n = len(groups[cur][head])
                merged = _multiplier(dev.params, n)
                out.append(" ".join([dev.name] + dev.nodes + [dev.model] + [f"{k}={v}" for k, v in merged]))
                out.append(f"* {dev.name}: {n} parallel units merged ({', '.join(groups[cur][head][1:4])}"
                           f"{', ...' if n > 4 else ''})")
                continue
        out.extend(raw[first:last + 1])
    out.extend(raw[done:])
    return "\n".join(out) + "\n", groups


def merged_cells(folder, cells_text, name="cells_merged.spice", source="the sign-off netlist"):
    """Writes the merged copy of a deck's cells into `folder`; returns (path, merged text, groups)."""
    text, groups = merge_netlist(cells_text, source=source)
    if not groups:
        raise MergeError("the cells hold no group of parallel units to merge")
    os.makedirs(folder, exist_ok=True)
    path = os.path.abspath(os.path.join(folder, name))
    with open(path, "w") as fh:
        fh.write(text)
    return path, text, groups


def _walk(subs, groups, sub, bench_path, draw_path, seed, sigma, out, depth=0):
    if depth > 20:
        raise MergeError(f"subcircuit nesting deeper than 20 at {bench_path}")
    if sub not in subs:
        raise MergeError(f"subcircuit {sub} is used at {bench_path} but not defined")
    devs, insts = subs[sub]
    sub_groups = groups.get(sub, {})
    for name, _ in devs:
        units = sub_groups.get(name, [name])
        val = sum(mismatch.draw(seed, f"{draw_path}.{u}", sigma) for u in units) / len(units)
        out.append((f"{bench_path}.{name}", val, len(units)))
    for name, child in insts:
        _walk(subs, groups, child, f"{bench_path}.{name}", f"{draw_path}.{name}", seed, sigma, out, depth + 1)


def offsets(subs, groups, top_subckt, top_instance, seed, sigma, draw_instance=None):
    """[(hierarchical name in the deck, delvtrand (V), units it stands for)] for every device of the merged
    netlist under `top_instance`: a merged device takes the mean of its units' draws, each unit drawn by its
    hierarchical name under `draw_instance` (default the same instance path: the lane's own names)."""
    out = []
    top = top_instance.lower()
    _walk(subs, groups, top_subckt.lower(), top, (draw_instance or top).lower(), seed, sigma, out)
    return out


def _alter(name, val):
    if not re.match(r"^[a-z0-9_.]+$", name):
        raise MergeError(f"device name {name!r} can't be altered")
    return f"alter @n.{name}[delvtrand]={val:.6e}"


def alter_lines(subs, groups, top_subckt, top_instance, seed, sigma):
    """The .control lines that give each device of the merged netlist under `top_instance` its offset (a
    merged device the mean of its units' draws). `subs`: mismatch.subcircuits of the merged texts."""
    lines = [_alter(n, v) for n, v, _ in offsets(subs, groups, top_subckt, top_instance, seed, sigma)]
    if not lines:
        raise MergeError(f"no device under {top_instance} ({top_subckt})")
    return lines


def mapped_alter_lines(subs, groups, instances, seed, sigma):
    """mismatch.mapped_alter_lines for a merged netlist: `instances` [(bench instance path, subcircuit, the
    lane's instance path of the same block)]; each merged device takes the mean of the draws of its units
    under the lane's path."""
    lines = []
    for bench_path, sub, lane_path in instances:
        for n, v, _ in offsets(subs, groups, sub, bench_path, seed, sigma, draw_instance=lane_path):
            lines.append(_alter(n, v))
    if not lines:
        raise MergeError("no device in any of the bench's blocks")
    return lines


def unit_count(subs, groups, top_subckt, top_instance):
    """(instances in the merged netlist, units they stand for) under `top_instance`."""
    got = offsets(subs, groups, top_subckt, top_instance, 0, 0.0)
    return len(got), sum(k for _, _, k in got)

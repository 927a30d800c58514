# SPDX-License-Identifier: Apache-2.0
"""Device mismatch for the transistor benches: each device's threshold offset, drawn by its hierarchical name.

The specification's receiver has a threshold mismatch of `vtsigma` (15 mV) a device, one sigma. ASAP7's
BSIM-CMG takes it as the instance parameter delvtrand (a positive value lowers |Vth|, in NMOS and PMOS alike).
The product netlists stay as they are: a bench applies the offsets from its .control block before the
analysis, one line a device:

    alter @n.xlane.xs0.xc3.np1[delvtrand]=1.234000e-02

Draw: the offset of the device with hierarchical name H (lower case, instance names from the top of the
deck down, e.g. xlane.xs0.xc3.np1) under the named seed S is

    u = (the first 8 bytes of SHA-256 of "S/H", big-endian, as an integer + 0.5) / 2**64      (0 < u < 1)
    delvtrand(H) = sigma * Phi^-1(u)                                                       (Phi: the unit normal)

so a device gets the same offset in every bench whose deck gives it the same hierarchical name, whatever
else the netlist holds or in which order; a change of seed gives a fresh, independent draw.

Hierarchical names come from the netlists themselves (`devices`): the subcircuit definitions of the cells
and parents are read (benchlib/netlist.py), and every N device reached from a top instance is listed with its
path. A line that
can't be read as a device or instance, a subcircuit that is used but not defined, or a top with no device
raises MismatchError (a check that can't run fails).

The lane, offset and power benches simulate a merged copy of the cells, each group of parallel unit devices
as one instance at the mean of its units' draws (records/merged.py); every unit is still drawn here by its own
hierarchical name.
"""
import hashlib
import re
from statistics import NormalDist

from benchlib import netlist

_UNIT = NormalDist(0.0, 1.0)


class MismatchError(RuntimeError):
    """The netlists could not be read into hierarchical device names, or an input is invalid."""


def draw(seed, name, sigma):
    """The threshold offset (V) of the device with hierarchical name `name` under `seed` (module docstring)."""
    if not (isinstance(sigma, (int, float)) and sigma >= 0):
        raise MismatchError(f"sigma must be a number >= 0, not {sigma!r}")
    name = str(name).strip().lower()
    if not name:
        raise MismatchError("a device needs a hierarchical name")
    h = hashlib.sha256(f"{seed}/{name}".encode()).digest()
    u = (int.from_bytes(h[:8], "big") + 0.5) / 2.0 ** 64
    return sigma * _UNIT.inv_cdf(u)


@netlist.reraise_as(MismatchError)
def subcircuits(*texts):
    """{subckt name: (devices [(name, model)], instances [(name, subckt)])} from netlist texts (read by
    benchlib/netlist.py; names in lower case). Every N card of a subcircuit is a device and every X card an
    instance; other elements and dot cards are left out."""
    subs = {}
    for name, sub in netlist.subcircuits(*texts).items():
        devs, insts = [], []
        for card in sub.body:
            head = card.split()[0].lower()
            if head[0] == "n":
                d = netlist.device(card)
                devs.append((d.name.lower(), d.model.lower()))
            elif head[0] == "x":
                x = netlist.instance(card)
                insts.append((x.name.lower(), x.cell))
        subs[name] = (devs, insts)
    return subs


def devices(subs, top_subckt, top_instance, allow_empty=False):
    """Every N device under instance `top_instance` of subcircuit `top_subckt`: [(hierarchical name, model)].
    A top with no device raises unless `allow_empty` (a block of passives alone)."""
    out = []

    def walk(sub, path, depth):
        if depth > 20:
            raise MismatchError(f"subcircuit nesting deeper than 20 at {path}")
        if sub not in subs:
            raise MismatchError(f"subcircuit {sub} is used at {path} but not defined")
        devs, insts = subs[sub]
        for name, model in devs:
            out.append((f"{path}.{name}", model))
        for name, child in insts:
            walk(child, f"{path}.{name}", depth + 1)

    walk(top_subckt.lower(), top_instance.lower(), 0)
    if not out and not allow_empty:
        raise MismatchError(f"no device under {top_instance} ({top_subckt})")
    return out


_SAFE = re.compile(r"^[a-z0-9_.]+$")


def offsets(names, seed, sigma):
    """{hierarchical name: delvtrand (V)} for the names given."""
    return {n: draw(seed, n, sigma) for n in names}


def alter_lines(names, seed, sigma):
    """The .control lines that give each named device its offset (ngspice's flattened name is n.PATH)."""
    lines = []
    for name, val in offsets(names, seed, sigma).items():
        if not _SAFE.match(name):
            raise MismatchError(f"device name {name!r} can't be altered")
        lines.append(f"alter @n.{name}[delvtrand]={val:.6e}")
    return lines


def mapped_alter_lines(subs, instances, seed, sigma):
    """Alter lines for a bench that holds some of the lane's blocks under its own instance names.

    `instances`: [(bench instance path, its subcircuit, the lane's instance path of the same block)], e.g.
    ("xctle_l", "ctle", "xlane.xafe.xctle"): each device under the bench instance gets the offset that the
    device under the lane's path draws (the same device, the same offset), so the bench sees the lane's block
    as the lane holds it."""
    lines = []
    for bench_path, sub, lane_path in instances:
        bench_path, lane_path = bench_path.lower(), lane_path.lower()
        for name, _ in devices(subs, sub, bench_path, allow_empty=True):
            rel = name[len(bench_path):]
            if not _SAFE.match(name):
                raise MismatchError(f"device name {name!r} can't be altered")
            lines.append(f"alter @n.{name}[delvtrand]={draw(seed, lane_path + rel, sigma):.6e}")
    if not lines:
        raise MismatchError("no device in any of the bench's blocks")
    return lines

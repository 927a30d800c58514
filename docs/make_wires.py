#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of the tables of docs/wire_loads.md: every row's figure at the design's wire load and with all
wire loads doubled, and its margin to the specification's limit in both (the section between the lines
`<!-- generated tables: begin -->` and `<!-- generated tables: end -->` is this script's; the rest of the
page is written by hand).

    .venv/bin/python docs/make_wires.py BASE WIRES [WIRES ...] [--doc docs/wire_loads.md]
        [--not-run BENCH=REASON ...]

BASE is a `signoff run signoff/idryx.toml` output folder (build/signoff/idryx: cwire = 0.15 fF, the corners'
own value), WIRES the folders of `make wires` (build/wires and build/wires-power: `signoff sim ...
--at cwire=3e-16`, whose figures are taken together). The commits that they were made from, and whether the
trees had uncommitted changes, come from the folders themselves (benchlib/provenance.py: every command
bench's point holds a provenance.json): BASE's points must name one tree, and all the WIRES folders' points
one tree (a missing or garbled record, or two trees, fails); the page names both, or one where they agree.
It reads each folder's spec/values.csv (the rows' figures a corner) and the
`name = number` lines of the benches' logs (spec/BENCH/CORNER/run.log for a deck, command.log for a command)
for the figures in EXTRA. A row's margin is its figure's distance from the limit, positive when met (for a
`max` row: limit - figure; for a `min` row: figure - limit). A row or figure missing from either run fails
(no table is written), unless its bench is named with --not-run: then its rows and figures are printed as
not run at 0.3 fF, with the reason given.
"""
import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, provenance  # noqa: E402
BEGIN, END = "<!-- generated tables: begin -->", "<!-- generated tables: end -->"
CORNERS = ("tt", "ss", "ff")
# Figures beside the rows: (bench, figure, unit, what it is)
EXTRA = [
    ("lane", "eye_th_in_mv", "mV", "lane: smallest PAM4 eye at the track-and-hold input (transistors)"),
    ("lane", "eye_flash_mv", "mV", "lane: smallest PAM4 eye at the flash (transistors)"),
    ("ctle", "dc_gain_long_db", "dB", "CTLE dc gain, long setting"),
    ("ctle", "peak_freq_long_ghz", "GHz", "CTLE peak frequency, long setting"),
    ("lane", "ctle_pair_headroom_mv", "mV", "CTLE input pair: least Vds less vdssat under the lane's signal (negative: out of saturation)"),
    ("lane", "ctle_pair_vds_min_mv", "mV", "CTLE input pair: least Vds under the lane's signal"),
    ("lane", "ctle_pair_vdsat_mv", "mV", "CTLE input pair: vdssat at that instant"),
    ("lane", "ctle_loop_headroom_mv", "mV", "CTLE common-mode loop: its devices' least Vds less vdssat"),
    ("th", "th_bw_ghz", "GHz", "track-and-hold bandwidth"),
    ("comparator", "cmp_decision_ps", "ps", "comparator decision at 2 mV"),
    ("clk", "clk_delay_fall_ps", "ps", "clock buffer delay, falling edge"),
    ("model", "eye_flash_mv_long", "mV", "model: smallest eye at the flash, long channel"),
]


def read_values(folder):
    """{(row, corner): value} from a run folder's spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing")
    out = {}
    with open(path, newline="") as fh:
        for rec in csv.DictReader(fh):
            try:
                # a run at other parameters names them after the corner ("tt cwire=3e-16"): the corner is the key
                out[(rec["row"], rec["where"].split()[0])] = float(rec["value"])
            except (KeyError, ValueError) as exc:
                raise ValueError(f"{path}: a line can't be read: {rec}") from exc
    if not out:
        raise ValueError(f"{path} holds no figure")
    return out


def log_figures(path):
    """The `name = number` lines of a bench's log (the last value of each name)."""
    with open(path, errors="replace") as fh:
        return figure_lines.read(fh)


def bench_figures(folders, bench, corner):
    folders = [folders] if isinstance(folders, str) else folders
    for folder in folders:
        here = os.path.join(folder, "spec", bench)
        subs = [corner] + (sorted(d for d in os.listdir(here) if d.startswith(corner + "_"))
                           if os.path.isdir(here) else [])
        for sub, name in ((d, n) for d in subs for n in ("command.log", "run.log")):
            path = os.path.join(here, sub, name)
            if not os.path.isfile(path):
                continue
            return log_figures(path)
    # a block bench that no row runs on its own ran inside the model bench (its nominal block simulations)
    for folder in folders:
        mdir = os.path.join(folder, "spec", "model")
        if not os.path.isdir(mdir):
            continue
        for sub in [corner] + sorted(d for d in os.listdir(mdir) if d.startswith(corner + "_")):
            path = os.path.join(mdir, sub, "blocks", bench, "run.log")
            if os.path.isfile(path):
                return log_figures(path)
    raise FileNotFoundError(f"{folders}: no log of bench {bench} at {corner}")


def limits():
    with open(os.path.join(ROOT, "signoff", "idryx.limits.toml"), "rb") as fh:
        spec = tomllib.load(fh)
    return {r["name"]: r for r in spec["spec"]}


def margin(row, value):
    """Distance from the limit, positive when met (a row with both bounds: the nearer one)."""
    m = []
    if "max" in row:
        m.append(row["max"] - value)
    if "min" in row:
        m.append(value - row["min"])
    if not m:
        raise ValueError(f"row {row['name']} has no limit")
    return min(m)


def fmt(x):
    if x == 0:
        return "0"
    return f"{x:.3g}" if abs(x) < 1e-3 or abs(x) >= 1e4 else f"{x:.4g}"


def fails(m):
    """The mark after a margin below zero."""
    return "" if m >= 0 else " **(fails)**"


def row_bench(row):
    return row["figure"].split(".")[0]


def trees(base, wires):
    """(base run's provenance, the doubled-wire runs' one provenance); ProvenanceError when either can't say."""
    pb = provenance.run_of(base)
    try:
        pw = provenance.same_run([provenance.run_of(w) for w in wires])
    except provenance.ProvenanceError as exc:
        raise provenance.ProvenanceError(f"the doubled-wire folders {', '.join(wires)}: {exc}") from None
    return pb, pw


def made(pb, pw):
    if (pb["commit"], pb["dirty"]) == (pw["commit"], pw["dirty"]):
        return f"both at {provenance.describe(pb)}"
    return f"at {provenance.describe(pb)} and at {provenance.describe(pw)}"


def tables(base, wires, not_run=None):
    not_run = not_run or {}
    rows = limits()
    wires = [wires] if isinstance(wires, str) else list(wires)
    pb, pw = trees(base, wires)
    vb, vw = read_values(base), {}
    for w in wires:
        vw.update(read_values(w))
    out = [BEGIN, f"Generated by `docs/make_wires.py` from `signoff run signoff/idryx.toml` (cwire = 0.15 fF) and "
           f"`make wires` (`--at cwire=3e-16`), {made(pb, pw)}, schematic; do not edit by hand. A margin below zero "
           f"is marked **(fails)** in either column.", "",
           "| Row | Corner | Limit | at 0.15 fF | margin | at 0.3 fF | margin | change |", "|---|---|---|---|---|---|---|---|"]
    for (name, corner), b in sorted(vb.items(), key=lambda kv: (kv[0][0], CORNERS.index(kv[0][1])
                                                                  if kv[0][1] in CORNERS else 9)):
        if name not in rows:
            continue
        r = rows[name]
        lim = (f"<= {fmt(r['max'])}" if "max" in r else "") + (" " if "max" in r and "min" in r else "") + \
              (f">= {fmt(r['min'])}" if "min" in r else "")
        if (name, corner) not in vw:
            if name.startswith("flow_") or name.startswith("logic_"):
                continue                    # no analog corner and no wire load: not run at 0.3 fF
            if row_bench(r) in not_run:
                out.append(f"| `{name}` | {corner} | {lim} {r.get('unit', '')} | {fmt(b)} | "
                           f"{fmt(margin(r, b))}{fails(margin(r, b))} | not run: {not_run[row_bench(r)]} | | |")
                continue
            bench, fig = r["figure"].split(".", 1)
            figs = bench_figures(wires, bench, corner)          # raises when the bench did not run there
            if fig in figs:
                w = figs[fig]
            else:
                out.append(f"| `{name}` | {corner} | {lim} {r.get('unit', '')} | {fmt(b)} | "
                           f"{fmt(margin(r, b))}{fails(margin(r, b))} | **no figure**: the bench ran and printed "
                           f"no {fig} **(fails)** | | |")
                continue
        else:
            w = vw[(name, corner)]
        mb, mw = margin(r, b), margin(r, w)
        out.append(f"| `{name}` | {corner} | {lim} {r.get('unit', '')} | {fmt(b)} | {fmt(mb)}{fails(mb)} | "
                   f"{fmt(w)} | {fmt(mw)}{fails(mw)} | {fmt(w - b)} |")
    out += ["", "| Figure (not a row) | Corner | at 0.15 fF | at 0.3 fF | change |", "|---|---|---|---|---|"]
    for bench, fig, unit, about in EXTRA:
        for corner in CORNERS:
            if bench in not_run:
                fb = bench_figures(base, bench, corner)
                if fig not in fb:
                    raise KeyError(f"bench {bench} at {corner} printed no {fig} in the base run")
                out.append(f"| {about} ({unit}) | {corner} | {fmt(fb[fig])} | not run: {not_run[bench]} | |")
                continue
            fb, fw = bench_figures(base, bench, corner), bench_figures(wires, bench, corner)
            if fig not in fb or fig not in fw:
                raise KeyError(f"bench {bench} at {corner} printed no {fig} in both runs")
            out.append(f"| {about} ({unit}) | {corner} | {fmt(fb[fig])} | {fmt(fw[fig])} | {fmt(fw[fig] - fb[fig])} |")
    out.append(END)
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("base")
    ap.add_argument("wires", nargs="+")
    ap.add_argument("--not-run", action="append", default=[], metavar="BENCH=REASON")
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "wire_loads.md"))
    args = ap.parse_args(argv)
    text = open(args.doc).read()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{args.doc} has no generated section")
    not_run = {}
    for item in args.not_run:
        if "=" not in item:
            raise SystemExit(f"--not-run {item!r}: BENCH=REASON")
        k, v = item.split("=", 1)
        not_run[k.strip()] = v.strip()
    try:
        new = tables(args.base, args.wires, not_run)
    except provenance.ProvenanceError as exc:
        raise SystemExit(f"make_wires: FAILED: {exc}") from None
    a, b = text.index(BEGIN), text.index(END) + len(END)
    with open(args.doc, "w") as fh:
        fh.write(text[:a] + new + text[b:])
    return 0


if __name__ == "__main__":
    sys.exit(main())

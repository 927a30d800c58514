#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The front end's start from power-up: how long after vdd comes up the CTLE's bias, its common-mode loop and its
output coupling take to reach the operating point that every lane run starts from, with and without the CTLE's
precharge (its `pchg` input), and the state at the instant the logic's reset is released (RELEASE_S).

Each point (a corner) runs benches/startup.sp, a plain ngspice deck, with the corner's header and cells from
signoff (records/startup.toml gives the point the ctle bench's cells and the sign-off configuration's library),
twice, one run after the other (RUNS): the ctle bench's long half from vdd = 0 (uic, no operating point) with
pchg high from t = 0 to the deck's t_pchg (pchg_on = 1) and with pchg at 0 throughout (pchg_on = 0, the deck's
one .param line changed), each against its own operating point at full vdd with pchg = 0 (the deck's header says
what it holds and prints; the two runs' operating points must agree). From each transient (startup_tran.txt)
the point measures, for each quantity of QUANTITIES, the time after which it stays within each tolerance of
TOLERANCES of its operating-point value to the end of the run (settle_time: the crossing into the band after
the last sample outside it, interpolated; None where the last sample is still outside), and its deviation at
RELEASE_S (value_at); and in the precharged run how long the precharge itself takes (precharged: the time
after which vcm and the outputs' common mode stay within 0.1 mV of their values at the end of the precharge,
over the precharge). Times are from t = 0, the start of vdd's ramp.

    make startup
    .venv/bin/python records/startup.py page FOLDER [--doc docs/startup.md] [--png docs/startup.png]
    signoff sim records/startup.toml startup --corner tt,ss,ff --out build/startup

`point` (the command that signoff runs at each corner, in $SIGNOFF_DIR) records the tree (provenance.json),
runs the deck twice (in deck_pchg and deck_none; benchlib/spice.py's rules judge each log), writes startup.json
(the point's record: the corner, the operating point, the stimulus, every settling time and the state at
release, the precharge's own time, the CPU seconds) and prints its figures as `name = number` lines:
t_<quantity>_<tolerance>_<run>_us (tolerance coarse or fine, run pchg or none; a quantity still outside the band
at the run's end prints no figure and its record holds null), at_release_<quantity>_<run>_mv (or _pct for the
current) and precharged_<quantity>_us. `page` reads the three corners' points under FOLDER/spec/startup/ (every
corner of CORNERS once, one tree: each point's provenance.json) and writes the page and its plot; its first lines
name the command and the points' commit. A missing or garbled file (a column missing, a number that does not parse, time
not increasing, a figure missing from the log), a deck whose stimulus is not the record's, points of two trees,
or a corner missing fail: nothing is written and the script exits non-zero.
"""
import argparse
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, netlist, provenance, spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BENCH = "startup"                 # the bench of records/startup.toml
CONFIG = os.path.join("records", "startup.toml")
DECK = os.path.join("benches", "startup.sp")
TABLE = "startup_tran.txt"        # the deck's wrdata file
RECORD = "startup.json"           # the point's record in its run folder
OUT = os.path.join("build", "startup")
DOC = os.path.join("docs", "startup.md")
PNG = os.path.join("docs", "startup.png")
MAKE = "make startup"
TITLE = "The front end from power-up"
# The instant at which the logic's reset (rst_n) is released, from the start of vdd's ramp: the start-up wait T2
# of the datasheet's start-up sequence (its section "Start-up").
RELEASE_S = 1.0e-3
# The deck's stimulus, which the record must have run: the precharge's length T1 (t_pchg), the ramp, the end.
T_PCHG_S = 100e-6
T_RAMP_S = 100e-9
T_STOP_S = 2e-3
T_MAX_S = 0.5e-6
# (name, the deck's pchg_on, words)
RUNS = (("pchg", 1, "with the precharge"), ("none", 0, "without"))
PCHG_PARAM = ".param pchg_on = 1"      # the deck's line that the run without the precharge sets to 0
PRECHARGE_TOL_V = 1e-4                # the precharge's own settling, against its end value
# (key, the deck's column, what it is, kind): kind "v" is a voltage (tolerances in V, deviations in mV), "i" the
# CTLE's current (tolerances relative, deviations in %).
QUANTITIES = (
    ("vcm", "x_vcm", "the termination's centre tap vcm", "v"),
    ("scm", "x_scm", "the CTLE's sources' common mode (sp + sn) / 2", "v"),
    ("dcm", "x_dcm", "the CTLE's drains' common mode (dp + dn) / 2", "v"),
    ("ocm", "x_ocm", "the CTLE's outputs' common mode (outp + outn) / 2", "v"),
    ("vb", "x_vb", "the outputs' bias vb", "v"),
    ("supply", "x_supply", "the CTLE's current from vdd", "i"),
)
# (name, voltage tolerance V, current tolerance relative): coarse 1 mV or 1 %, fine 0.1 mV or 0.1 %
TOLERANCES = (("coarse", 1e-3, 1e-2), ("fine", 1e-4, 1e-3))
OP_FIGURES = ("op_vcm_v", "op_scm_v", "op_dcm_v", "op_ocm_v", "op_vb_v", "op_supply_ua")
STIMULUS = ("t_pchg_s", "t_ramp_s", "t_stop_s", "t_max_s")


class RecordError(RuntimeError):
    """The record can't be made: a run failed, or a file is missing or garbled."""


# ---------------------------------------------------------------- the measurements

def _series(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape or len(t) < 2:
        raise RecordError(f"a series needs two or more samples of time and value alike ({t.shape}, {x.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise RecordError("a series holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise RecordError("time does not increase from sample to sample")
    return t, x


def settle_time(t, x, ref, tol):
    """The time after which x stays within tol of ref (|x - ref| <= tol) to the series' end: the linear
    crossing into the band between the last sample outside it and the next; t[0] when no sample lies outside;
    None when the last sample lies outside (it does not settle within the series)."""
    t, x = _series(t, x)
    if not (math.isfinite(ref) and math.isfinite(tol) and tol > 0):
        raise RecordError(f"the reference {ref!r} and tolerance {tol!r} must be finite, the tolerance above 0")
    dev = np.abs(x - ref)
    out = np.nonzero(dev > tol)[0]
    if len(out) == 0:
        return float(t[0])
    k = int(out[-1])
    if k == len(t) - 1:
        return None
    d0, d1 = dev[k], dev[k + 1]
    return float(t[k] + (t[k + 1] - t[k]) * (d0 - tol) / (d0 - d1))


def value_at(t, x, when):
    """x at time `when` (linear between samples); `when` must lie within the series."""
    t, x = _series(t, x)
    if not (math.isfinite(when) and t[0] <= when <= t[-1]):
        raise RecordError(f"{when!r} s lies outside the series ({t[0]} to {t[-1]} s)")
    return float(np.interp(when, t, x))


def columns():
    """The deck's wrdata columns, in its order: time, then each quantity."""
    return ["time"] + [q[1] for q in QUANTITIES]


def read_table(path):
    """The deck's transient (startup_tran.txt): {column: array}; its header must name columns() in order and
    every row hold one number a column."""
    want = columns()
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise RecordError(f"{path}: {exc}") from None
    if not lines or lines[0].split() != want:
        raise RecordError(f"{path}: the header is {lines[:1]}, not {' '.join(want)}")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        toks = ln.split()
        vals = [figure_lines.number(tok) for tok in toks]
        if len(toks) != len(want) or any(v is None for v in vals):
            raise RecordError(f"{path}:{n}: unparsed line {ln[:60]!r}")
        rows.append(vals)
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows, not a transient")
    a = np.array(rows, dtype=float)
    table = {name: a[:, k] for k, name in enumerate(want)}
    _series(table["time"], table["time"])
    return table


def measure(table, op, release_s=RELEASE_S):
    """One run's settling times and state at release of each quantity (the module's docstring). `op`:
    {quantity: operating-point value} in the table's units (V, A). Returns {quantity: {"op", "settle":
    {tolerance: s or None}, "at_release": deviation (mV or %)}}."""
    t = table["time"]
    got = {}
    for key, col, _, kind in QUANTITIES:
        x = table[col]
        ref = float(op[key])
        if not math.isfinite(ref) or (kind == "i" and ref <= 0):
            raise RecordError(f"the operating point's {key} is {ref!r}")
        settle = {}
        for name, tol_v, tol_i in TOLERANCES:
            settle[name] = settle_time(t, x, ref, tol_v if kind == "v" else tol_i * ref)
        dev = value_at(t, x, release_s) - ref
        got[key] = {"op": ref, "settle": settle, "at_release": dev * 1e3 if kind == "v" else dev / ref * 100.0}
    return got


def precharged(table, t_pchg=T_PCHG_S, keys=("vcm", "ocm")):
    """How long the precharge itself takes: for each quantity of `keys`, the time after which it stays within
    PRECHARGE_TOL_V of its value at the end of the precharge (t_pchg), over the samples up to then."""
    t = table["time"]
    upto = t <= t_pchg
    if upto.sum() < 2 or t[-1] < t_pchg:
        raise RecordError(f"the transient does not cover the precharge (to {t_pchg} s)")
    out = {}
    for key, col, _, _ in QUANTITIES:
        if key in keys:
            end = value_at(t, table[col], t_pchg)
            tt, xx = np.append(t[upto], t_pchg), np.append(table[col][upto], end)
            if tt[-2] == tt[-1]:
                tt, xx = tt[:-1], xx[:-1]
            out[key] = settle_time(tt, xx, end, PRECHARGE_TOL_V)
    return out


def op_values(figs):
    """{quantity: operating-point value in V or A} from the deck's printed op figures."""
    missing = [n for n in OP_FIGURES if n not in figs or not math.isfinite(figs[n])]
    if missing:
        raise RecordError(f"the deck printed no finite {', '.join(missing)}")
    return {"vcm": figs["op_vcm_v"], "scm": figs["op_scm_v"], "dcm": figs["op_dcm_v"], "ocm": figs["op_ocm_v"],
            "vb": figs["op_vb_v"], "supply": figs["op_supply_ua"] * 1e-6}


def check_stimulus(figs):
    """The deck's printed stimulus must be the record's (T_PCHG_S, T_RAMP_S, T_STOP_S, T_MAX_S), and the release
    within the run."""
    want = dict(zip(STIMULUS, (T_PCHG_S, T_RAMP_S, T_STOP_S, T_MAX_S)))
    for name, v in want.items():
        if name not in figs or not math.isclose(figs[name], v, rel_tol=1e-9):
            raise RecordError(f"the deck's {name} is {figs.get(name)!r}, not the record's {v!r}")
    if not T_PCHG_S < RELEASE_S < T_STOP_S:
        raise RecordError(f"the release at {RELEASE_S} s must lie after the precharge and within the run")


def run_deck(body, flag):
    """The deck's body with pchg_on set to `flag` (its one PCHG_PARAM line)."""
    lines = body.splitlines()
    at = [k for k, ln in enumerate(lines) if ln.strip() == PCHG_PARAM]
    if len(at) != 1:
        raise RecordError(f"the deck holds {len(at)} lines {PCHG_PARAM!r}, not one")
    lines[at[0]] = f".param pchg_on = {flag}"
    return "\n".join(lines)


# ---------------------------------------------------------------- the point under signoff

def figure_name(key, tol, run):
    return f"t_{key}_{tol}_{run}_us"


def print_point(rec):
    for run, _, _ in RUNS:
        for key, _, _, kind in QUANTITIES:
            q = rec["runs"][run][key]
            for name, _, _ in TOLERANCES:
                s = q["settle"][name]
                if s is not None:
                    print(f"{figure_name(key, name, run)} = {s * 1e6:.2f}")
            unit = "mv" if kind == "v" else "pct"
            print(f"at_release_{key}_{run}_{unit} = {q['at_release']:.4f}")
    for key, s in rec["precharge"].items():
        if s is not None:
            print(f"precharged_{key}_us = {s * 1e6:.2f}")
    print(f"cpu_s = {rec['cpu_s']:.1f}")
    sys.stdout.flush()


def point():
    """One corner under signoff: the deck's two runs with the corner's header and cells, their measurement,
    the record."""
    work = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (work and corner and header and cells):
        raise RecordError("SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                          "(run through signoff)")
    for p in (header, cells):
        if not os.path.isfile(p):
            raise RecordError(f"{p} is missing")
    provenance.record(work)
    with open(os.path.join(ROOT, DECK)) as fh:
        body = netlist.deck_body(fh.read())
    runs, ops, stimulus, pre = {}, [], None, None
    for run, flag, _ in RUNS:
        text = (f"* Idryx start-up at {corner}, pchg_on = {flag}: benches/startup.sp\n.include {header}\n"
                f".include {cells}\n{run_deck(body, flag)}")
        folder = os.path.join(work, f"deck_{run}")
        try:
            figs = spice.run(folder, text, OP_FIGURES + STIMULUS + ("pchg_on_flag", "startup_tran_done"),
                             sourcepath=ROOT)
        except spice.SpiceError as exc:
            raise RecordError(str(exc)) from exc
        check_stimulus(figs)
        if figs["pchg_on_flag"] != flag:
            raise RecordError(f"{folder}: the deck ran with pchg_on = {figs['pchg_on_flag']}, not {flag}")
        op = op_values(figs)
        ops.append(op)
        table = read_table(os.path.join(folder, TABLE))
        runs[run] = measure(table, op)
        if flag:
            pre = precharged(table)
        stimulus = {n: figs[n] for n in STIMULUS}
    for key in ops[0]:
        if not math.isclose(ops[0][key], ops[1][key], rel_tol=1e-6, abs_tol=1e-9):
            raise RecordError(f"the two runs' operating points differ in {key}: {ops[0][key]} and {ops[1][key]}")
    rec = {"corner": corner, "op": ops[0], "stimulus": stimulus, "release_s": RELEASE_S, "runs": runs,
           "precharge": pre, "cpu_s": spice.process_cpu_seconds()}
    with open(os.path.join(work, RECORD), "w") as fh:
        json.dump(rec, fh, indent=1)
        fh.write("\n")
    print_point(rec)
    return rec


# ---------------------------------------------------------------- the page

def point_folder(folder, corner):
    return os.path.join(folder, "spec", BENCH, corner)


def _number(v, what, allow_none=False):
    if v is None and allow_none:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise RecordError(f"{what} is {v!r}, not a finite number")
    return float(v)


def read_point(folder, corner):
    """A corner's record and provenance from FOLDER/spec/startup/<corner>, checked: its corner, the record's
    stimulus and release, every quantity and tolerance of each run. Returns (record, provenance)."""
    here = point_folder(folder, corner)
    path = os.path.join(here, RECORD)
    try:
        with open(path) as fh:
            rec = json.load(fh)
    except FileNotFoundError:
        raise RecordError(f"{path} is missing: no point at {corner}") from None
    except (OSError, ValueError) as exc:
        raise RecordError(f"{path} is garbled: {exc}") from None
    try:
        if rec["corner"] != corner:
            raise RecordError(f"{path}: the record of corner {rec['corner']!r}, not {corner}")
        check_stimulus(rec["stimulus"])
        if not math.isclose(_number(rec["release_s"], "release_s"), RELEASE_S, rel_tol=1e-9):
            raise RecordError(f"{path}: released at {rec['release_s']} s, not the record's {RELEASE_S} s")
        for key, _, _, _ in QUANTITIES:
            _number(rec["op"][key], f"{path}: the op's {key}")
        for run, _, _ in RUNS:
            for key, _, _, _ in QUANTITIES:
                q = rec["runs"][run][key]
                _number(q["at_release"], f"{path}: {run} {key} at release")
                for name, _, _ in TOLERANCES:
                    _number(q["settle"][name], f"{path}: {run} {key} {name}", allow_none=True)
        for key in ("vcm", "ocm"):
            _number(rec["precharge"][key], f"{path}: the precharge's {key}", allow_none=True)
        _number(rec["cpu_s"], f"{path}: cpu_s")
    except (KeyError, TypeError) as exc:
        raise RecordError(f"{path}: a key is missing or garbled ({exc!r})") from None
    try:
        prov = provenance.read(here)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from None
    return rec, prov


def time_text(s):
    if s is None:
        return f"not within by {T_STOP_S * 1e3:g} ms"
    return f"{s * 1e6:.1f} µs" if s < 1e-4 else f"{s * 1e3:.3f} ms"


def tol_text(kind, name):
    tol_v, tol_i = next((v, i) for n, v, i in TOLERANCES if n == name)
    return f"{tol_v * 1e3:g} mV" if kind == "v" else f"{tol_i * 100:g} %"


def worst(recs, run, keys=None):
    """The latest settling time to the finer tolerance over the corners and quantities (None if one never
    settles), with its corner and quantity."""
    fine = TOLERANCES[-1][0]
    best = (-1.0, None, None)
    for r in recs:
        for key, _, _, _ in QUANTITIES:
            if keys and key not in keys:
                continue
            s = r["runs"][run][key]["settle"][fine]
            if s is None:
                return None, r["corner"], key
            if s > best[0]:
                best = (s, r["corner"], key)
    return best


def document(recs, prov, folder, command=MAKE, png=None):
    cs = [r["corner"] for r in recs]
    fine = TOLERANCES[-1][0]
    lines = [f"# {TITLE}", "",
             f"Generated by `{command}`{'' if command.startswith('records/') else ' (records/startup.py)'} from the "
             f"run folder `{folder}` (the points spec/{BENCH}/<corner>), all from {provenance.describe(prov)} (each "
             "point's provenance.json); do not edit by hand.", "",
             f"Each point: `signoff sim {CONFIG} {BENCH} --corner C`, schematic (transistors, pre-layout, nominal "
             "devices: no mismatch), one ngspice thread a run: the plain deck `benches/startup.sp` with the "
             "corner's header and cells, run twice. The ctle bench's long half (rx_pad, rx_term, ctle, bias_gen, "
             "the four track-and-hold inputs in track, the lane's wire loads, the channel's coupling capacitors, "
             "10 nF a leg behind the 50 Ω source at 0 V dc) starts from every node at 0 V (`uic`, no operating "
             f"point): vdd ramps from 0 at t = 0 to the corner's value in {T_RAMP_S * 1e9:g} ns; in one run pchg "
             f"is high (at vdd) for T1 = {T_PCHG_S * 1e6:g} µs, in the other it stays at 0; each run lasts "
             f"{T_STOP_S * 1e3:g} ms with steps of at most {T_MAX_S * 1e6:g} µs (Gear's second order). Every "
             "quantity is compared with the same deck's operating point at full vdd with pchg = 0 (the lane in "
             "use, where every lane run starts; the two runs' operating points agree), and each time below is "
             "the time from the start of the ramp after which it stays within the tolerance to the run's end.", "",
             "## The operating point at full vdd", "",
             "| corner | " + " | ".join(q[2] for q in QUANTITIES) + " |",
             "|---|" + "---|" * len(QUANTITIES)]
    for r in recs:
        vals = [f"{r['op'][k] * 1e3:.2f} mV" if kind == "v" else f"{r['op'][k] * 1e6:.1f} µA"
                for k, _, _, kind in QUANTITIES]
        lines.append(f"| {r['corner']} | " + " | ".join(vals) + " |")
    lines += ["", "## Settling: the time after which each stays within its tolerance", "",
              "| quantity | tolerance | " + " | ".join(f"{c}, with / without the precharge" for c in cs) + " |",
              "|---|---|" + "---|" * len(cs)]
    for key, _, label, kind in QUANTITIES:
        for name, _, _ in TOLERANCES:
            cells = [f"{time_text(r['runs']['pchg'][key]['settle'][name])} / "
                     f"{time_text(r['runs']['none'][key]['settle'][name])}" for r in recs]
            lines.append(f"| {label} | {tol_text(kind, name)} | " + " | ".join(cells) + " |")
    lines += ["", f"The precharge itself (the run with it): the time after which vcm and the outputs' common mode "
              f"stay within {PRECHARGE_TOL_V * 1e3:g} mV of their values at its end (T1): "
              + "; ".join(f"{r['corner']} {time_text(r['precharge']['vcm'])} and {time_text(r['precharge']['ocm'])}"
                          for r in recs) + ".",
              "", f"## The state at the reset's release, T2 = {RELEASE_S * 1e3:g} ms after the start of the ramp", "",
              "The deviation from the operating point (mV; the current in % of its operating point).", "",
              "| quantity | " + " | ".join(f"{c}, with / without the precharge" for c in cs) + " |",
              "|---|" + "---|" * len(cs)]
    for key, _, label, kind in QUANTITIES:
        unit = " mV" if kind == "v" else " %"
        cells = [f"{r['runs']['pchg'][key]['at_release']:+.4f} / {r['runs']['none'][key]['at_release']:+.4f}{unit}"
                 for r in recs]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "## What it says", ""]
    for run, _, words in RUNS:
        s, c, k = worst(recs, run)
        label = next(q[2] for q in QUANTITIES if q[0] == k)
        if s is None:
            lines.append(f"- {words.capitalize()}: {label} at {c} is not within its finer tolerance by the run's "
                         "end.")
        else:
            lines.append(f"- {words.capitalize()}: every quantity is within its finer tolerance (0.1 mV, 0.1 % for "
                         f"the current) at every corner from {time_text(s)}, the latest {label} at {c}.")
    late = [(r["corner"], k) for r in recs for k, _, _, _ in QUANTITIES
            if (r["runs"]["pchg"][k]["settle"][fine] is None or r["runs"]["pchg"][k]["settle"][fine] > RELEASE_S)]
    if late:
        lines.append(f"- At the release (T2 = {RELEASE_S * 1e3:g} ms) with the precharge, not yet within the finer "
                     "tolerance: " + ", ".join(f"{k} at {c}" for c, k in late) + ".")
    else:
        lines.append(f"- At the release (T2 = {RELEASE_S * 1e3:g} ms) with the precharge, every quantity is within "
                     "its finer tolerance at every corner.")
    if png:
        lines += ["", f"![The centre tap and the outputs' common mode against time]({os.path.basename(png)})", "",
                  "The plot: vcm and the outputs' common mode, each against its operating point, from the same "
                  "runs (schematic); solid with the precharge, dashed without; the grey band is ±0.1 mV."]
    lines += ["", "CPU seconds of the points (both runs): " + ", ".join(f"{r['corner']} {r['cpu_s']:.0f}" for r in recs)
              + f"; {sum(r['cpu_s'] for r in recs):.0f} in all, on a machine shared with other jobs."]
    return "\n".join(lines) + "\n"


def plot(folder, recs, path):
    """vcm and the outputs' common mode against their operating points, at each corner, with and without the
    precharge, from each point's two transients."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for r in recs:
        for run, _, words in RUNS:
            table = read_table(os.path.join(point_folder(folder, r["corner"]), f"deck_{run}", TABLE))
            t = table["time"] * 1e3
            for ax, key in zip(axes, ("vcm", "ocm")):
                col = next(q[1] for q in QUANTITIES if q[0] == key)
                ax.plot(t, (table[col] - r["op"][key]) * 1e3, color=colours.get(r["corner"], "k"),
                        ls="-" if run == "pchg" else "--", lw=1, label=f"{r['corner']}, {words}")
    for ax, what in zip(axes, ("vcm − its op (mV)", "outputs' cm − its op (mV)")):
        ax.set_yscale("symlog", linthresh=0.1)
        ax.axhspan(-0.1, 0.1, color="0.9")
        ax.axvline(RELEASE_S * 1e3, color="0.5", lw=0.8)
        ax.set_ylabel(what)
        ax.grid(True, which="major", lw=0.3)
    axes[0].legend(fontsize=7, ncol=3)
    axes[1].set_xlabel("time from the start of vdd's ramp (ms); grey line: the reset's release")
    fig.suptitle("Front end from power-up (schematic, make startup)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def page(folder, doc, png, command=MAKE):
    """Reads every corner's point under FOLDER (one tree) and writes the page and its plot."""
    recs, provs = [], []
    for c in CORNERS:
        rec, prov = read_point(folder, c)
        recs.append(rec)
        provs.append(prov)
    try:
        prov = provenance.same_run(provs)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from None
    text = document(recs, prov, folder, command, png)
    if png:
        os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
        plot(folder, recs, png)
    os.makedirs(os.path.dirname(os.path.abspath(doc)), exist_ok=True)
    with open(doc, "w") as fh:
        fh.write(text)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="mode", required=True)
    p = sub.add_parser("page", help="the page and its plot from a run folder of the three corners")
    p.add_argument("folder")
    p.add_argument("--doc", default=DOC)
    p.add_argument("--png", default=PNG)
    sub.add_parser("point", help="one corner, under signoff (records/startup.toml)")
    a = ap.parse_args(argv)
    if a.mode == "page":
        defaults = os.path.normpath(a.folder) == OUT and a.doc == DOC and a.png == PNG
        cmd = MAKE if defaults else " ".join(["records/startup.py page", a.folder]
                                             + ([] if a.doc == DOC else ["--doc", a.doc])
                                             + ([] if a.png == PNG else ["--png", a.png]))
        page(a.folder, a.doc, a.png, command=cmd)
    else:
        point()


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a record that can't be made fails
        sys.stderr.write(f"startup: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

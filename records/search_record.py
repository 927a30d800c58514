#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The record that the lane bench's threshold searches measure what its first searches measured
(`make search-record`, its page docs/search_record.md).

The lane bench (benches/lane.py) measures the 28 comparators' thresholds in slice decks (benches/slices.py).
Its searches changed in three ways, each a change of the deck or of which comparators a transient reads:
  - the warm-up cycle's first clock edge at T_FIRST = 0.1 ns, where it was 0.3 ns (the circuit sits at its
    operating point until then);
  - a transient holds a cycle only for each comparator that its step searches, in comparator order (a
    widening reads only the comparators that widened);
  - a comparator keeps the second probe's threshold only where its slice's seven trims all equal their
    second-probe codes: the same deck (the check at the logic's trims measures every comparator of any other
    slice).
The third needs no arrangement of its own: where a slice keeps the second probe's thresholds, the second probe's
deck is the deck at the logic's trims, every comparator a cycle, which "warmup" measures. (The record at 280bb3a
measured a fifth arrangement, the slice's comparators at their second-probe codes for those whose trim is that
code, when the bench kept a comparator's second-probe threshold in a slice whose other codes differed; the page
says what it found.)
This script measures all 28 comparators of a lane point (its four slices) at the logic's trims, finely (a
bracket of +-HALF_V about the point's threshold there, STEPS steps: a resolution of 2 * HALF_V / 2**STEPS), in
the deck as the first searches ran it and in each changed arrangement (arrangements), and gives the largest
difference of each from the first (mV), over the 28 and slice by slice. Two steps:

    .venv/bin/python records/search_record.py measure POINT OUT --corner C [--jobs N] [--ceiling S ...]
        [--only-ceilings]
    .venv/bin/python records/search_record.py page OUT... [--doc docs/search_record.md]

measure: POINT is a lane bench point folder: build/signoff/idryx/spec/lane/C after a sign-off run, or the
folder spec/lane/C of the bench's measurement-only mode (`IDRYX_LANE_MEASURE=offsets signoff sim
signoff/idryx.toml lane --corner C --out FOLDER`, which writes every file read here). From it (read_point):
  - model_out.json: the span code in use, the logic's trims, the second probe's codes (offsets[span].c2), the
    thresholds at the logic's trims (trimmed_v), and the channel and CTLE setting that the model ran
    (evaluate.channel, evaluate.ctle_setting);
  - command.log: mismatch_seed, mismatch_sigma_mv and lane_pieces_run (0: the measurement-only mode) among the
    bench's figures, and its line "lane: <channel> channel, <setting> CTLE setting", which must agree with
    model_out.json (a channel is run in its own setting); a log holding "lane: FAILED" fails;
  - block_figures.json: the ctle block bench's output common mode in the point's channel's own setting, the slice
    inputs' common mode (benches/slices.py's channel_vcm, which the lane bench uses too);
  - header.spice (the corner: its first line `* C`, vdd, vtsigma) and cells.spice (the cells, whose devices the
    mismatch draws);
  - provenance.json (benchlib/provenance.py): the point's commit and whether its tree was clean.
Anything missing, garbled or disagreeing fails before any ngspice run (RecordError). OUT gets the record's own
provenance.json at its start (the commit of this tree and whether it was clean), every ngspice run under
OUT/<arrangement>/s<slice> (each slice's decks in its own folder; at most --jobs, at most four, at a time: the
four slices of one arrangement side by side), and OUT/record.json at its end: the point, the record's
command, each arrangement's thresholds, its largest difference over the 28 and slice by slice, its comparators
measured and its CPU seconds. The figures are printed as `name = number` lines, with cpu_s.

The arrangements' comparators (plan): every arrangement measures at least one comparator in every slice, at the
logic's trims; an arrangement with no comparator in a slice fails (RecordError) before any ngspice run, and a
record with a slice's difference missing writes no page. The record exits non-zero when any difference exceeds
TOLERANCE_V (half a millivolt), after writing record.json, or when a search fails.

page: the page docs/search_record.md from the record folders OUT... (one a corner, each with its record.json
and provenance.json; every record from one tree, benchlib/provenance.py's same_run), its first lines saying
that it is generated, by which commands, from which commit and whether that tree was clean, and the same of each
lane point, and each slice's trims and second-probe codes (whether the lane bench's check measures the slice or
keeps it whole). The page is written when every record reads, including one whose arrangement exceeds the tolerance
(the page says so plainly); the step then exits non-zero. A missing or garbled record writes no page.
"""
import argparse
import json
import math
import os
import shlex
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, netlist, provenance, spice  # noqa: E402
from benches import slices  # noqa: E402
from model import lanespec  # noqa: E402

HALF_V = 0.002                # the fine bracket about the point's threshold at the logic's trims
STEPS = 8                     # 15.6 uV
TOLERANCE_V = 0.0005          # the largest difference allowed from the first searches' deck
FIRST_T_FIRST = 0.3e-9        # the first searches' warm-up edge
ODD = np.arange(7) % 2 == 1
N_SLICES, N_COMP = lanespec.N_SLICES, lanespec.N_COMPARATORS
N_ALL = N_SLICES * N_COMP
MAX_JOBS = N_SLICES           # ngspice runs at a time: the four slices of one arrangement side by side
RECORD = "record.json"
DOC = os.path.join(ROOT, "docs", "search_record.md")
TITLE = "The threshold searches' record: each arrangement against the first searches' deck"

Arrangement = namedtuple("Arrangement", "t_first codes measure what ceiling")


class RecordError(RuntimeError):
    """The record can't be made or its inputs are wrong."""


def arrangements(trims7):
    """One slice's arrangements at its logic trims, the first searches' deck first: {name: Arrangement(warm-up
    edge, codes, the comparators measured, what it stands for, the step ceiling)}."""
    trims7 = np.asarray(trims7, int)
    if trims7.shape != (N_COMP,):
        raise RecordError("seven trims a slice are needed")
    every = np.ones(N_COMP, bool)
    return {
        "first": Arrangement(FIRST_T_FIRST, trims7, every, "the first searches' deck: the warm-up edge at 0.3 ns, "
                             "every comparator a cycle", spice.TMAX),
        "warmup": Arrangement(slices.T_FIRST, trims7, every, "the warm-up edge at 0.1 ns (T_FIRST), every "
                              "comparator a cycle", spice.TMAX),
        "even": Arrangement(slices.T_FIRST, trims7, ~ODD, "comparators 0, 2, 4 and 6 alone, a cycle each",
                            spice.TMAX),
        "odd": Arrangement(slices.T_FIRST, trims7, ODD, "comparators 1, 3 and 5 alone, a cycle each", spice.TMAX),
    }


def ceiling_name(c):
    return f"ceiling_{c * 1e12:g}ps"


def plan(trims, ceilings=(), only_ceilings=False):
    """{name: [one Arrangement a slice]} for the 28 comparators (the logic's trims, c = 7*s + i), the first deck
    first, then the arrangements (all but the first with only_ceilings), then one deck a step ceiling (every
    comparator a cycle, the warm-up edge at T_FIRST). The empty-arrangement rule (check_plan) raises
    RecordError."""
    trims = np.asarray(trims, int)
    if trims.shape != (N_ALL,):
        raise RecordError(f"{N_ALL} trims are needed")
    per_slice = [arrangements(trims[7 * s:7 * s + 7]) for s in range(N_SLICES)]
    out = {name: [per_slice[s][name] for s in range(N_SLICES)] for name in per_slice[0]
           if not only_ceilings or name == "first"}
    for c in ceilings:
        out[ceiling_name(c)] = [Arrangement(slices.T_FIRST, np.asarray(trims[7 * s:7 * s + 7]), np.ones(N_COMP, bool),
                                            f"every comparator a cycle at the step ceiling {c * 1e12:g} ps", c)
                                for s in range(N_SLICES)]
    check_plan(out)
    return out


def check_plan(arr):
    """The empty-arrangement rule over {name: [Arrangement a slice]} (plan): an arrangement with no comparator to
    measure in a slice raises RecordError."""
    for name, per in arr.items():
        for s, a in enumerate(per):
            if not np.any(a.measure):
                raise RecordError(f"the arrangement {name} has no comparator to measure in slice {s}")


def largest_differences(thr, names=None):
    """{name: largest |thr[name] - thr['first']| over the comparators that both measured} (V); every array the
    first's shape, NaN where not measured. A name with no comparator measured, or a first arrangement missing
    or not all finite, raises."""
    if "first" not in thr:
        raise RecordError("the first searches' thresholds are missing")
    ref = np.asarray(thr["first"], float)
    if ref.ndim != 1 or ref.size not in (N_COMP, N_ALL) or not np.all(np.isfinite(ref)):
        raise RecordError(f"the first searches' deck must give {N_COMP} or {N_ALL} finite thresholds")
    out = {}
    for name in (names or [n for n in thr if n != "first"]):
        got = np.asarray(thr[name], float)
        if got.shape != ref.shape:
            raise RecordError(f"{name}: {ref.size} thresholds (NaN where not measured) are needed")
        both = np.isfinite(got)
        if not np.any(both):
            raise RecordError(f"{name}: no comparator measured")
        out[name] = float(np.max(np.abs(got[both] - ref[both])))
    return out


def slice_differences(thr, name):
    """The largest difference of arrangement `name` from the first, slice by slice (28 thresholds each): a float
    (V) a slice; a slice where it measured none raises RecordError."""
    out = []
    for s in range(N_SLICES):
        sl = slice(7 * s, 7 * s + 7)
        if not np.any(np.isfinite(np.asarray(thr[name], float)[sl])):
            raise RecordError(f"{name}: no comparator measured in slice {s}")
        out.append(largest_differences({"first": np.asarray(thr["first"], float)[sl],
                                        name: np.asarray(thr[name], float)[sl]})[name])
    return out


def read_text(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as exc:
        raise RecordError(f"{path} can't be read: {exc.strerror or exc}") from None


def header(path, corner=None):
    """The corner's name (the first line `* C`, which must be `corner` when given), vdd and vtsigma from signoff's
    header of the point (benchlib/netlist.py's param_numbers: each there once, and a number)."""
    text = read_text(path)
    lines = text.splitlines()
    first = lines[0].strip() if lines else ""
    if not first.startswith("* ") or len(first.split()) != 2:
        raise RecordError(f"{path}: its first line {first!r} names no corner")
    name = first.split()[1]
    if corner is not None and name != corner:
        raise RecordError(f"{path}: the header of corner {name}, not {corner}")
    try:
        params = netlist.param_numbers(text, ("vdd", "vtsigma"))
    except netlist.NetlistError as exc:
        raise RecordError(f"{path}: {exc}") from exc
    return name, params["vdd"], params["vtsigma"]


def log_channel(text, where):
    """(channel, CTLE setting) of the lane bench's line "lane: <channel> channel, <setting> CTLE setting"; none,
    or two that disagree, raise."""
    said = set()
    for line in text.splitlines():
        words = line.strip().replace(";", " ;").replace(",", " ,").split()
        if len(words) >= 7 and words[0] == "lane:" and words[2:4] == ["channel", ","] and \
                words[5:7] == ["CTLE", "setting"]:
            said.add((words[1], words[4]))
    if len(said) != 1:
        raise RecordError(f"{where}: {'no' if not said else 'more than one'} line says the channel and CTLE setting "
                          f"({sorted(said)})")
    return said.pop()


def point_channel(mo, log_text, where):
    """The point's channel: the model's (model_out.json's evaluate.channel, run in evaluate.ctle_setting) and the
    bench's log line (log_channel) must name the same one, in its own setting, and a channel that
    benches/slices.py's channel_vcm knows."""
    try:
        ev = mo["evaluate"]
        channel, setting = ev["channel"], ev["ctle_setting"]
    except (KeyError, TypeError) as exc:
        raise RecordError(f"{where}: model_out.json gives no evaluate {exc!r}: the point's channel is not said") from None
    logged = log_channel(log_text, where)
    if (channel, setting) != logged:
        raise RecordError(f"{where}: model_out.json says the {channel} channel in the {setting} setting, its "
                          f"command.log the {logged[0]} channel in the {logged[1]} setting")
    if channel not in slices.CM_FIGURES or setting != channel:
        raise RecordError(f"{where}: the {channel!r} channel in the {setting!r} setting is no point that the record "
                          f"takes ({', '.join(f'{c} in {c}' for c in slices.CM_FIGURES)}: a channel in its own "
                          "setting)")
    return channel


@dataclass(frozen=True)
class Point:
    """A lane point as the record reads it (read_point)."""
    folder: str
    corner: str
    span: int
    trims: np.ndarray = field(repr=False)
    c2: np.ndarray = field(repr=False)
    thr_t: np.ndarray = field(repr=False)
    channel: str
    vcm: float
    vdd: float
    sigma: float
    seed: int
    pieces_run: int
    provenance: dict = field(repr=False)


def read_point(run, corner=None):
    """The Point of a lane point's folder (the module's docstring says what it reads); a file missing or
    garbled, or two files that disagree, raise RecordError."""
    where = run
    if not os.path.isdir(run):
        raise RecordError(f"{run}: no lane point there")
    try:
        mo = json.loads(read_text(os.path.join(run, "model_out.json")))
        bf = json.loads(read_text(os.path.join(run, "block_figures.json")))
        span = int(mo["lane"]["span_code"])
        trims = np.asarray(mo["lane"]["trims"], int)
        c2 = np.asarray(mo["offsets"][str(span)]["c2"], int)
        thr_t = np.asarray(mo["trimmed_v"], float)
    except (KeyError, TypeError, ValueError) as exc:
        raise RecordError(f"{run}: {exc!r}") from exc
    if trims.shape != (N_ALL,) or c2.shape != (N_ALL,) or thr_t.shape != (N_ALL,) or not np.all(np.isfinite(thr_t)):
        raise RecordError(f"{run}: {N_ALL} trims, second-probe codes and thresholds are needed")
    name, vdd, sigma = header(os.path.join(run, "header.spice"), corner)
    if not os.path.isfile(os.path.join(run, "cells.spice")):
        raise RecordError(f"{run} holds no cells.spice")
    log = read_text(os.path.join(run, "command.log"))
    if "lane: FAILED" in log:
        raise RecordError(f"{run}/command.log: the lane bench failed")
    figs = figure_lines.read(log, ("mismatch_seed", "mismatch_sigma_mv", "lane_pieces_run"))
    for key in ("mismatch_seed", "mismatch_sigma_mv", "lane_pieces_run"):
        if key not in figs or not math.isfinite(figs[key]):
            raise RecordError(f"{run}/command.log: the lane bench printed no {key}")
    seed, pieces = figs["mismatch_seed"], figs["lane_pieces_run"]
    if seed != int(seed) or seed < 0 or pieces != int(pieces) or pieces < 0:
        raise RecordError(f"{run}/command.log: mismatch_seed {seed} or lane_pieces_run {pieces} is no whole number")
    if abs(figs["mismatch_sigma_mv"] - sigma * 1e3) > 1e-6:
        raise RecordError(f"{run}: the bench's mismatch sigma {figs['mismatch_sigma_mv']} mV is not the header's "
                          f"vtsigma {sigma}")
    channel = point_channel(mo, log, where)
    try:
        vcm = slices.channel_vcm(bf, channel)
    except slices.SliceError as exc:
        raise RecordError(f"{run}/block_figures.json: {exc}") from exc
    try:
        prov = provenance.read(run)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from exc
    return Point(folder=run, corner=name, span=span, trims=trims, c2=c2, thr_t=thr_t, channel=channel, vcm=vcm,
                 vdd=vdd, sigma=sigma, seed=int(seed), pieces_run=int(pieces), provenance=prov)


def shown(path):
    """A path as a page may show it: relative to the project's root when under it, else its last part only (no
    path of this machine goes into a committed page)."""
    full = os.path.abspath(path)
    if os.path.commonpath([full, ROOT]) == ROOT:
        return os.path.relpath(full, ROOT)
    return "(outside the project)/" + os.path.basename(full)


def nan_list(a):
    return [None if not np.isfinite(v) else float(v) for v in np.asarray(a, float)]


def say(msg):
    sys.stderr.write("search_record: " + msg.replace("=", ":") + "\n")
    sys.stderr.flush()


def measure(point_folder, out, corner, jobs=MAX_JOBS, ceilings=(), only_ceilings=False, argv=()):
    """The record at one corner (the module's docstring, `measure`): returns the record written to
    OUT/record.json."""
    if not 1 <= int(jobs) <= MAX_JOBS:
        raise RecordError(f"1 to {MAX_JOBS} ngspice runs at a time, not {jobs}")
    if any(not 0.5e-12 <= c <= 20e-12 for c in ceilings) or (only_ceilings and not ceilings):
        raise RecordError("a step ceiling from 0.5 to 20 ps is needed")
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    if os.path.exists(os.path.join(out, RECORD)):
        os.remove(os.path.join(out, RECORD))
    prov = provenance.record(out)
    point = read_point(point_folder, corner)
    arr = plan(point.trims, ceilings, only_ceilings)
    say(f"{corner}: the point {shown(point_folder)} ({provenance.describe(point.provenance)}), the {point.channel} "
        f"channel, span code {point.span}, slice inputs at {point.vcm:.5f} V; the record from "
        f"{provenance.describe(prov)}")
    cells = read_text(os.path.join(point_folder, "cells.spice"))
    here = os.path.abspath(point_folder)
    pre = f".include {os.path.join(here, 'header.spice')}\n.include {os.path.join(here, 'cells.spice')}\n"
    run = slices.SliceRun(seed=point.seed, sigma=point.sigma, cells_text=cells, vcm=point.vcm, vdd=point.vdd,
                          prelude=pre, root=ROOT)
    alters = [slices.slice_alters(s, run) for s in range(N_SLICES)]
    thr, failed, cpu = {}, [], {}
    keep = slices.T_FIRST, spice.TMAX
    try:
        for name, per in arr.items():
            # the module's globals hold one arrangement's warm-up edge and ceiling: its four slices side by side
            slices.T_FIRST, spice.TMAX = per[0].t_first, per[0].ceiling
            folder = os.path.join(out, name)

            def one(s, per=per, folder=folder):
                a = per[s]
                lo = 7 * s
                got, _, _, n = slices.bisect_slice(os.path.join(folder, f"s{s}"), s, a.codes.tolist(), point.span,
                                                   point.thr_t[lo:lo + 7], HALF_V, STEPS, run, alters[s],
                                                   measure=a.measure)
                say(f"{corner}: {name}, slice {s}: {int(np.sum(a.measure))} comparators, {n} transients")
                return got

            try:
                with ThreadPoolExecutor(max_workers=int(jobs)) as pool:
                    got = np.concatenate(list(pool.map(one, range(N_SLICES))))
            except slices.SliceError as exc:
                if not name.startswith("ceiling_"):
                    raise
                failed.append(name)
                print(f"{name}: the search failed: {exc}")
                continue
            finally:
                cpu[name] = spice.cpu_seconds(folder)
            thr[name] = got
            print(f"thresholds, {name} (mV): " + " ".join("-" if np.isnan(v) else f"{v * 1e3:.3f}" for v in got))
    finally:
        slices.T_FIRST, spice.TMAX = keep
    diffs = largest_differences(thr)
    rows = {}
    for name in thr:
        per = arr[name]
        rows[name] = {"what": per[0].what, "measured": [int(np.sum(a.measure)) for a in per], "thresholds_v": nan_list(thr[name]),
                      "largest_v": diffs.get(name), "cpu_s": cpu[name],
                      "slices_v": slice_differences(thr, name) if name != "first" else None}
    for name in failed:
        rows[name] = {"what": arr[name][0].what, "failed": True, "cpu_s": cpu[name]}
    worst = max(diffs.values())
    total = spice.cpu_seconds(out)
    record = {
        "corner": corner, "command": "records/search_record.py " + " ".join(shlex.quote(shown(x) if os.sep in x
                                                                                        else x) for x in argv),
        "point": {"folder": shown(point_folder), "commit": point.provenance["commit"],
                  "dirty": point.provenance["dirty"], "channel": point.channel,
                  "cm_figure": slices.CM_FIGURES[point.channel], "vcm_v": point.vcm, "span_code": point.span,
                  "seed": point.seed, "sigma_v": point.sigma, "vdd_v": point.vdd, "lane_pieces_run": point.pieces_run,
                  "trims": point.trims.tolist(), "c2": point.c2.tolist(), "trimmed_v": point.thr_t.tolist()},
        "provenance": {"commit": prov["commit"], "dirty": prov["dirty"]},
        "half_v": HALF_V, "steps": STEPS, "resolution_v": 2 * HALF_V / 2 ** STEPS, "tolerance_v": TOLERANCE_V,
        "jobs": int(jobs), "arrangements": rows, "largest_v": worst, "within": bool(worst <= TOLERANCE_V),
        "failed": failed, "cpu_s": total,
    }
    for name, d in diffs.items():
        print(f"largest_difference_{name}_mv = {d * 1e3:.3f}")
        for s, v in enumerate(rows[name]["slices_v"]):
            print(f"largest_difference_{name}_slice{s}_mv = {v * 1e3:.3f}")
    print(f"largest_difference_mv = {worst * 1e3:.3f}")
    print(f"arrangements_run = {len(thr)}")
    print(f"resolution_mv = {2 * HALF_V / 2 ** STEPS * 1e3:.4f}")
    for name in cpu:
        print(f"cpu_s_{name} = {cpu[name]:.1f}")
    print(f"cpu_s = {total:.1f}")
    print(f"arrangements_failed = {len(failed)}")
    print(f"the point: {shown(point_folder)}, {provenance.describe(point.provenance)}")
    print(f"the record: {provenance.describe(prov)}")
    with open(os.path.join(out, RECORD), "w") as fh:
        json.dump(record, fh, indent=1)
        fh.write("\n")
    if failed:
        raise RecordError(f"the searches of {', '.join(failed)} failed")
    if worst > TOLERANCE_V:
        raise RecordError(f"an arrangement differs from the first searches' deck by {worst * 1e3:.3f} mV, more than "
                          f"{TOLERANCE_V * 1e3:.1f} mV")
    return record


# ---- the page ----

def read_record(folder):
    """(record.json, the record's provenance.json) of one record folder, checked: a file missing or garbled, or a
    record that does not agree with its provenance, raises RecordError."""
    try:
        rec = json.loads(read_text(os.path.join(folder, RECORD)))
    except ValueError as exc:
        raise RecordError(f"{folder}/{RECORD} is garbled: {exc}") from None
    try:
        prov = provenance.read(folder)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from exc
    need = ("corner", "command", "point", "provenance", "arrangements", "largest_v", "within", "cpu_s", "failed",
            "resolution_v", "tolerance_v")
    if not isinstance(rec, dict) or any(k not in rec for k in need):
        raise RecordError(f"{folder}/{RECORD} lacks one of {', '.join(need)}")
    if (rec["provenance"]["commit"], rec["provenance"]["dirty"]) != (prov["commit"], prov["dirty"]):
        raise RecordError(f"{folder}: {RECORD} and provenance.json name different trees")
    arr = rec["arrangements"]
    if list(arr)[:1] != ["first"] or any(n.startswith("ceiling_") for n in arr) or rec["failed"]:
        raise RecordError(f"{folder}: not a record of the arrangements (the first deck, then each; no ceiling)")
    expected = list(arrangements(np.zeros(N_COMP, int)))
    if list(arr) != expected:
        raise RecordError(f"{folder}: the arrangements {list(arr)}, not {expected}")
    for name, row in arr.items():
        if name == "first":
            continue
        if not isinstance(row.get("slices_v"), list) or len(row["slices_v"]) != N_SLICES or \
                not isinstance(row.get("largest_v"), (int, float)):
            raise RecordError(f"{folder}: {name}'s differences are garbled")
        for s, v in enumerate(row["slices_v"]):
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
                raise RecordError(f"{folder}: {name}'s difference in slice {s} is {v!r}, no number (an arrangement "
                                  "measures every slice)")
    return rec, prov


def mv(v, digits=3):
    return f"{v * 1e3:.{digits}f}"


def point_words(p):
    """The lane point's tree in words; a dirty one said plainly."""
    prov = {"commit": p["commit"], "dirty": p["dirty"]}
    if p["dirty"]:
        return (f"commit {p['commit']}, **from a tree with uncommitted changes**: this point's thresholds are not "
                "those of any commit")
    return provenance.describe(prov)


def page_text(folders, recs, provs):
    """The page (markdown) from the record folders, their records and provenances (read_record), one a corner."""
    corners = [r["corner"] for r in recs]
    if len(set(corners)) != len(corners):
        raise RecordError(f"a corner twice among the records: {corners}")
    try:
        prov = provenance.same_run(provs)
    except provenance.ProvenanceError as exc:
        raise RecordError(f"the records come from different trees: {exc}") from exc
    names = [n for n in recs[0]["arrangements"] if n != "first"]
    tol = recs[0]["tolerance_v"]
    res = recs[0]["resolution_v"]
    lines = [f"# {TITLE}", "",
             "Generated by `records/search_record.py page` (`make search-record`) from the record folders "
             + ", ".join(f"`{shown(f)}`" for f in folders) + f", made at {provenance.describe(prov)} (each folder's "
             "provenance.json, which the record writes at its start); do not edit by hand. Each corner's record: "
             + "; ".join(f"`{r['command']}`" for r in recs) + " (in turn, at most "
             f"{max(r.get('jobs', MAX_JOBS) for r in recs)} ngspice runs at a time).", ""]
    lines += ["## The lane points", "",
              "| Corner | Lane point | Its tree (its provenance.json) | The lane bench's run | Channel; CTLE setting; "
              "slice inputs' common mode | Span code | Mismatch seed; sigma |",
              "|---|---|---|---|---|---|---|"]
    for r in recs:
        p = r["point"]
        mode = ("the measurement-only mode (`IDRYX_LANE_MEASURE=offsets`: `lane_pieces_run = 0`, no transient "
                "pieces)" if p["lane_pieces_run"] == 0 else f"the whole lane ({p['lane_pieces_run']} pieces)")
        lines.append(f"| {r['corner']} | `{p['folder']}` | {point_words(p)} | {mode} | {p['channel']}; "
                     f"{p['channel']}; {p['vcm_v']:.5f} V (`{p['cm_figure']}`) | {p['span_code']} | {p['seed']}; "
                     f"{p['sigma_v'] * 1e3:g} mV |")
    dirty = [r["corner"] for r in recs if r["point"]["dirty"]]
    lines.append("")
    if dirty:
        lines += [f"The lane point at {', '.join(dirty)} comes from a tree with uncommitted changes: its trims, "
                  "second-probe codes and thresholds are not those of any commit.", ""]
    lines += ["## What is measured", "",
              "Each lane point's 28 comparators (its four slices, each slice's decks in its own folder) at the span "
              "code in use and the logic's trims, in the slice decks of `benches/slices.py` with the point's "
              "mismatch draw, supply and cells, the slice inputs at the ctle block bench's output common mode in "
              "the point's channel's own setting. Each threshold is bisected in "
              f"{recs[0].get('steps', STEPS)} steps of a bracket of ±{recs[0].get('half_v', HALF_V) * 1e3:g} mV "
              f"about the point's threshold at the logic's trims (a resolution of {mv(res, 4)} mV), first in the "
              "first searches' deck (the warm-up edge at 0.3 ns, every comparator a cycle), then in each "
              "arrangement that the lane bench now uses. A difference is the largest |threshold − the first deck's| "
              "over the comparators that both measured. Schematic (pre-layout, nothing extracted).", "",
              "The record at 280bb3a measured a fifth arrangement, the second-probe codes: the slice's comparators "
              "at their second-probe codes, measured for those whose trim is that code, the threshold that the lane "
              "bench's check at the logic's trims then kept for such a comparator whatever its slice's other codes. "
              "It differed from the first deck by 0.328 / 0.062 / 0.766 mV at tt / ss / ff, over the tolerance at "
              "ff (the page \"The transistor lane's cost: where the CPU time goes, and the simulation control it "
              "runs with\", section \"The threshold searches\"). The bench's check since measures every "
              "comparator of a slice whose codes differ from the second probe's, and keeps the second probe's "
              "thresholds only for a slice whose seven trims all equal their second-probe codes: there the second "
              "probe's deck is the deck at the logic's trims (the same codes, every comparator a cycle), which the "
              "warm-up arrangement measures, so the record measures no second-probe arrangement.", ""]
    lines += ["## The largest difference from the first searches' deck", "",
              "Over the 28 comparators, mV:", "",
              "| Arrangement | " + " | ".join(corners) + " |", "|---|" + "---|" * len(recs)]
    for n in names:
        what = recs[0]["arrangements"][n]["what"]
        lines.append(f"| {what} (`{n}`) | " + " | ".join(mv(r["arrangements"][n]["largest_v"]) for r in recs) + " |")
    lines.append("| **largest** | " + " | ".join(f"**{mv(r['largest_v'])}**" for r in recs) + " |")
    lines.append(f"| within {tol * 1e3:g} mV | " + " | ".join("yes" if r["within"] else "**no**" for r in recs) + " |")
    lines += ["", "CPU seconds of the record's ngspice runs (each run's own, as benchlib/spice.py counts them):", "",
              "| Arrangement | " + " | ".join(corners) + " |", "|---|" + "---|" * len(recs)]
    for n in ["first"] + names:
        lines.append(f"| `{n}` | " + " | ".join(f"{r['arrangements'][n]['cpu_s']:.1f}" for r in recs) + " |")
    lines.append("| **all** | " + " | ".join(f"**{r['cpu_s']:.1f}**" for r in recs) + " |")
    lines += ["", "## Slice by slice", "",
              "The largest difference over each slice's comparators, mV:", ""]
    for r in recs:
        lines += [f"{r['corner']}:", "", "| Arrangement | " + " | ".join(f"slice {s}" for s in range(N_SLICES)) + " |",
                  "|---|" + "---|" * N_SLICES]
        for n in names:
            lines.append(f"| `{n}` | " + " | ".join(mv(v) for v in r["arrangements"][n]["slices_v"]) + " |")
        lines.append("")
    lines += ["## The points' codes", "",
              "Each slice's logic trims and second-probe codes (comparators 0 to 6), how many are equal, and what "
              "the lane bench's check at the logic's trims does with the slice by its rule (read from these codes, "
              "not from the bench's run): it keeps the second probe's thresholds of a slice whose seven are equal "
              "(the same deck) and measures every comparator of any other:", ""]
    for r in recs:
        p = r["point"]
        lines += [f"{r['corner']} (span code {p['span_code']}):", "",
                  "| Slice | The logic's trims | The second probe's codes | Equal | The check at the logic's trims |",
                  "|---|---|---|---|---|"]
        whole = 0
        for s in range(N_SLICES):
            t, c = p["trims"][7 * s:7 * s + 7], p["c2"][7 * s:7 * s + 7]
            equal = sum(a == b for a, b in zip(t, c))
            whole += equal == N_COMP
            lines.append(f"| {s} | {' '.join(map(str, t))} | {' '.join(map(str, c))} | {equal} of 7 | "
                         + ("keeps the second probe's 7" if equal == N_COMP else "measures all 7") + " |")
        lines += ["", f"{whole} of {N_SLICES} slices kept whole at {r['corner']}.", ""]
    over = [r for r in recs if not r["within"]]
    lines += ["## The verdict", ""]
    if over:
        lines.append("**The record fails**: " + "; ".join(
            f"at {r['corner']} " + ", ".join(f"`{n}` differs by {mv(r['arrangements'][n]['largest_v'])} mV"
                                              for n in names if r["arrangements"][n]["largest_v"] > tol)
            for r in over) + f", more than the {tol * 1e3:g} mV allowed (TOLERANCE_V): the changed measurement does "
            "not agree with the first there.")
    else:
        lines.append(f"Every arrangement lies within {tol * 1e3:g} mV (TOLERANCE_V) of the first searches' deck at "
                     + ", ".join(corners) + f": the largest difference is {mv(max(r['largest_v'] for r in recs))} mV.")
    lines.append("")
    return "\n".join(lines)


def page(folders, doc=DOC):
    """Writes the page from the record folders (page_text); returns whether every record lies within the
    tolerance. A missing or garbled record raises before anything is written."""
    if not folders:
        raise RecordError("no record folder given")
    got = [read_record(f) for f in folders]
    text = page_text(folders, [g[0] for g in got], [g[1] for g in got])
    tmp = doc + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, doc)
    return all(g[0]["within"] for g in got)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="step", required=True)
    m = sub.add_parser("measure", help="the record at one corner")
    m.add_argument("point")
    m.add_argument("out")
    m.add_argument("--corner", required=True)
    m.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    m.add_argument("--ceiling", type=float, action="append", default=[],
                   help="also the deck at this transient step ceiling (s; the trapezoidal rule, as the benches run "
                        "it), every comparator a cycle, the warm-up edge at T_FIRST; repeatable")
    m.add_argument("--only-ceilings", action="store_true", help="the first deck and the --ceiling decks only")
    p = sub.add_parser("page", help="the page from the record folders, one a corner")
    p.add_argument("folders", nargs="+")
    p.add_argument("--doc", default=DOC)
    a = ap.parse_args(argv)
    if a.step == "measure":
        measure(a.point, a.out, a.corner, a.jobs, a.ceiling, a.only_ceilings, argv=argv)
        return
    if not page(a.folders, a.doc):
        raise RecordError(f"an arrangement differs from the first searches' deck by more than "
                          f"{TOLERANCE_V * 1e3:.1f} mV at some corner (the page {shown(a.doc)} says where)")
    print(f"wrote {shown(a.doc)}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a record that can't be made fails
        sys.stderr.write(f"search_record: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

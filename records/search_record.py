#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The record that the lane bench's threshold searches measure what its first searches measured.

The lane bench (benches/lane.py) measures the 28 comparators' thresholds in slice decks (benches/slices.py).
Its searches changed in three ways, each a change of the deck or of which comparators a transient reads:
  - the warm-up cycle's first clock edge at T_FIRST = 0.1 ns, where it was 0.3 ns (the circuit sits at its
    operating point until then);
  - a transient holds a cycle only for each comparator that its step searches, in comparator order (a
    widening reads only the comparators that widened; the check at the logic's trims only those whose trim
    differs from the second probe's code);
  - a comparator whose logic trim is its second probe's code keeps the second probe's threshold, measured
    with the slice's other comparators at their second-probe codes, not at the logic's trims.
This script measures one slice of a lane point's run folder at the logic's trims, finely (a bracket of
+-HALF_V about the run's threshold there, STEPS steps: a resolution of 2 * HALF_V / 2**STEPS), in the deck as
the first searches ran it and in each changed arrangement, and prints the largest difference of each from the
first (mV). It exits non-zero when any difference exceeds TOLERANCE_V (half a millivolt) or a run fails.

    .venv/bin/python records/search_record.py RUN_FOLDER OUT_FOLDER [--slice S]

RUN_FOLDER: a lane bench point (for example build/signoff/idryx/spec/lane/tt after a sign-off run): its
model_out.json (the logic's trims, the second probe's codes and thresholds, the span), block_figures.json
(the CTLE's output common mode), header.spice and cells.spice (the corner), provenance.json. Every ngspice run
goes into OUT_FOLDER/<arrangement>; the figures are printed as `name = number` lines, with cpu_s.
"""
import argparse
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, netlist, spice  # noqa: E402
from benches import slices  # noqa: E402
from model import lanespec  # noqa: E402

HALF_V = 0.002                # the fine bracket about the run's threshold at the logic's trims
STEPS = 8                     # 15.6 uV
TOLERANCE_V = 0.0005          # the largest difference allowed from the first searches' deck
FIRST_T_FIRST = 0.3e-9        # the first searches' warm-up edge
ODD = np.arange(7) % 2 == 1


class RecordError(RuntimeError):
    """The record can't be made or its inputs are wrong."""


def arrangements(trims7, c2_7):
    """The arrangements measured (name: (warm-up edge, codes, comparators measured, what it stands for)), the
    first searches' deck first."""
    trims7, c2_7 = np.asarray(trims7, int), np.asarray(c2_7, int)
    same = trims7 == c2_7
    return {
        "first": (FIRST_T_FIRST, trims7, np.ones(7, bool), "the first searches' deck: every comparator a cycle"),
        "warmup": (slices.T_FIRST, trims7, np.ones(7, bool), "the warm-up edge at T_FIRST"),
        "even": (slices.T_FIRST, trims7, ~ODD, "comparators 0, 2, 4, 6 alone, a cycle each"),
        "odd": (slices.T_FIRST, trims7, ODD, "comparators 1, 3, 5 alone, a cycle each"),
        "probe2": (slices.T_FIRST, c2_7, same, "the second probe's codes, for the comparators whose trim is it"),
    }


def largest_differences(thr, names=None):
    """{name: largest |thr[name] - thr['first']| over the comparators that both measured} (V). A name with no
    comparator in common with the first, or a first arrangement missing, raises."""
    if "first" not in thr:
        raise RecordError("the first searches' thresholds are missing")
    ref = np.asarray(thr["first"], float)
    if ref.shape != (7,) or not np.all(np.isfinite(ref)):
        raise RecordError("the first searches' deck must give seven finite thresholds")
    out = {}
    for name in (names or [n for n in thr if n != "first"]):
        got = np.asarray(thr[name], float)
        if got.shape != (7,):
            raise RecordError(f"{name}: seven thresholds (NaN where not measured) are needed")
        both = np.isfinite(got)
        if not np.any(both):
            raise RecordError(f"{name}: no comparator measured")
        out[name] = float(np.max(np.abs(got[both] - ref[both])))
    return out


def header_params(path, names):
    """{name: value} of the corner header's .param cards for `names` (benchlib/netlist.py's param_numbers); each
    must be there, and a number."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path) as fh:
        try:
            return netlist.param_numbers(fh.read(), names)
        except netlist.NetlistError as exc:
            raise RecordError(f"{path}: {exc}") from exc


def read_point(run):
    """(span, the logic's trims (28), the second probe's codes (28), the thresholds at the trims (28), vcm,
    vdd, the mismatch sigma, the mismatch seed) from a lane point's folder."""
    try:
        with open(os.path.join(run, "model_out.json")) as fh:
            mo = json.load(fh)
        with open(os.path.join(run, "block_figures.json")) as fh:
            bf = json.load(fh)
        span = int(mo["lane"]["span_code"])
        trims = np.asarray(mo["lane"]["trims"], int)
        c2 = np.asarray(mo["offsets"][str(span)]["c2"], int)
        thr_t = np.asarray(mo["trimmed_v"], float)
        vcm = float(bf["out_cm_v"])
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise RecordError(f"{run}: {exc!r}") from exc
    if trims.shape != (28,) or c2.shape != (28,) or thr_t.shape != (28,) or not np.all(np.isfinite(thr_t)):
        raise RecordError(f"{run}: 28 trims, second-probe codes and thresholds are needed")
    header = os.path.join(run, "header.spice")
    params = header_params(header, ("vdd", "vtsigma"))
    log = os.path.join(run, "command.log")
    if not os.path.isfile(log):
        raise RecordError(f"{run} holds no command.log")
    with open(log) as fh:
        seed = figure_lines.read(fh, ("mismatch_seed",)).get("mismatch_seed")
    if seed is None or seed != int(seed):
        raise RecordError(f"{log}: the lane bench printed no mismatch_seed")
    return span, trims, c2, thr_t, vcm, params["vdd"], params["vtsigma"], int(seed)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("out")
    ap.add_argument("--slice", type=int, default=0, choices=range(lanespec.N_SLICES))
    ap.add_argument("--ceiling", type=float, action="append", default=[],
                    help="also the deck at this transient step ceiling (s; the trapezoidal rule, as the benches run "
                         "it), every comparator a cycle, the warm-up edge at T_FIRST; repeatable")
    ap.add_argument("--only-ceilings", action="store_true", help="the first deck and the --ceiling decks only")
    a = ap.parse_args(argv)
    if any(not 0.5e-12 <= c <= 20e-12 for c in a.ceiling) or (a.only_ceilings and not a.ceiling):
        raise RecordError("a step ceiling from 0.5 to 20 ps is needed")
    span, trims, c2, thr_t, vcm, vdd, sigma, seed = read_point(a.run)
    for f in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(a.run, f)):
            raise RecordError(f"{a.run} holds no {f}")
    cells = open(os.path.join(a.run, "cells.spice")).read()
    pre = f".include {os.path.join(a.run, 'header.spice')}\n.include {os.path.join(a.run, 'cells.spice')}\n"
    s = a.slice
    sl = slice(7 * s, 7 * s + 7)
    run = slices.SliceRun(seed=seed, sigma=sigma, cells_text=cells, vcm=vcm, vdd=vdd, prelude=pre, root=ROOT)
    alters = slices.slice_alters(s, run)
    thr, failed = {}, []
    keep = slices.T_FIRST, spice.TMAX
    todo = {name: arr + (spice.TMAX,) for name, arr in arrangements(trims[sl], c2[sl]).items()
            if not a.only_ceilings or name == "first"}
    for c in a.ceiling:
        todo[f"ceiling_{c * 1e12:g}ps"] = (slices.T_FIRST, trims[sl], np.ones(7, bool), "a step ceiling", c)
    try:
        for name, (t_first, codes, measure, _, ceiling) in todo.items():
            if not np.any(measure):
                continue
            slices.T_FIRST, spice.TMAX = t_first, ceiling
            folder = os.path.join(os.path.abspath(a.out), name)
            try:
                got, _, _, _ = slices.bisect_slice(folder, s, codes.tolist(), span, thr_t[sl], HALF_V, STEPS, run,
                                                   alters, measure=measure)
            except slices.SliceError as exc:
                if not name.startswith("ceiling_"):
                    raise
                failed.append(name)
                print(f"{name}: the search failed: {exc}")
                continue
            thr[name] = got
            print(f"thresholds, {name} (mV): " + " ".join("-" if np.isnan(v) else f"{v * 1e3:.3f}" for v in got))
    finally:
        slices.T_FIRST, spice.TMAX = keep
    diffs = largest_differences(thr)
    for name, d in diffs.items():
        print(f"largest_difference_{name}_mv = {d * 1e3:.3f}")
    worst = max(diffs.values())
    print(f"largest_difference_mv = {worst * 1e3:.3f}")
    print(f"arrangements_run = {len(thr)}")
    print(f"resolution_mv = {2 * HALF_V / 2 ** STEPS * 1e3:.4f}")
    print(f"cpu_s = {spice.cpu_seconds(os.path.abspath(a.out)):.1f}")
    print(f"arrangements_failed = {len(failed)}")
    if failed:
        raise RecordError(f"the searches of {', '.join(failed)} failed")
    if worst > TOLERANCE_V:
        raise RecordError(f"an arrangement differs from the first searches' deck by {worst * 1e3:.3f} mV, more than "
                          f"{TOLERANCE_V * 1e3:.1f} mV")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a record that can't be made fails
        sys.stderr.write(f"search_record: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The logic's flow bench (command bench `flow`): rtl/ through the kit's stock OpenROAD flow (asap7) by
flow/run.sh, then the figures read from the flow's own reports.

Figures (name = number, on stdout; progress on stderr):
  route_violations          the detailed router's violations after its last iteration (the route step's
                            metrics, detailedroute__route__drc_errors)
  route_runs, route_iterations, route_violations_iter_N (N = 1 .. route_iterations)
                            the detailed router's own account in the route step's log (5_2_route.log):
                            how many times the step ran detailed_route (1, or more when the stock flow's
                            antenna repair after the route made it route again), how many iterations
                            those runs made in all, and the violations after each iteration, numbered
                            1, 2, ... in the log's order across the runs (the router itself counts each
                            run's iterations from 0: "Start 0th optimization iteration."). The last
                            iteration's count must equal route_violations. Recorded, no row
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                            the worst slack over every path group at the slow and at the fast corner
                            (flow/final_report.tcl's report in the flow's final step, on the final
                            database with its parasitics), in ns
  ksel_hold_slack_slow_ns, ksel_hold_slack_fast_ns
                            the hold slack, at each corner, of the one word-to-capture crossing alone: the
                            calibration's select register (u_cal.ksel*) into the capture stage's selected
                            bits (u_cap.kbit_q*), the multicycle path of flow/constraint.sdc, checked against
                            the capture edge at the word clock's launch edge (the same report's sections
                            "ksel hold slow" and "ksel hold fast", each one path group, the capture clock's),
                            in ns; recorded, no row
  derate_pct                the on-chip-variation derate that those slacks carry: the smaller of the late
                            derate's excess over 1 and the early derate's shortfall below 1, over cell and
                            net delays of clock and data paths (the final constraints that the same session
                            wrote), in %
  word_clock_period_ns, capture_clock_period_ns
                            the periods of clk_word and clk_cap as the final session constrained them
  cells, cell_area_um2, die_area_um2
                            the placed standard cells without fill and tap cells, their area, the die
                            (the final report's metrics); recorded, no row
  wall_s_STAGE, cpu_s_STAGE the wall and CPU seconds of each of the flow's stages (synth, floorplan, place,
                            cts, grt, route, finish), summed over its steps' logs (each step's one
                            "Elapsed time: ... CPU time: user U sys S" line); wall_s, cpu_s their sums
  route_cpu_s_per_cell      the detailed route's CPU seconds (its step 5_2_route) over `cells`
A report that is missing, a section or clock that is not there, or a line that can't be read fails the bench
(exit 1, no figure printed); so does a route log with no iteration, one whose iteration lines do not pair
(see route_iterations) and a last iteration's count other than route_violations. Run folder: $SIGNOFF_DIR
when set, else build/work/flow (or --out).
Threads for the flow: IDRYX_FLOW_CORES (default 8, the machine's cores).
"""
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import provenance  # noqa: E402

DESIGN = "idryx_rx"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
WORD_CLOCK = "clk_word"
CAPTURE_CLOCK = "clk_cap"
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0, "1fs": 1e-6}
KSEL_HOLD = "ksel hold"     # the sections "ksel hold slow", "ksel hold fast" of flow/final_report.tcl's report


class FlowError(Exception):
    """A report of the flow that is missing or can't be read."""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as f:
        return f.read()


# The OpenSTA report that flow/sta_report.tcl's procs write (flow/final_report.tcl's in the flow, and
# benches/constraints.tcl's): '#' comments, then sections, each a line '== NAME' and one command's report.
# Both reports hold STA_SECTIONS; benches/constraints.py's report ends with an empty '== end' section.
STA_SECTIONS = ("units", "clocks")
END = "end"


def sections(text, names=STA_SECTIONS, ended=False):
    """The report's sections: {"setup slow": [lines], ...}, from '== NAME' headers, each once.

    Before the first header only blank lines and '#' comments; each of `names` must be there; with `ended`,
    the report must also hold an '== end' section, the last, with nothing after it but blank lines. Anything
    else fails.
    """
    out, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in out:
                raise FlowError(f"section {name!r} twice in the report")
            out[name] = []
        elif name is not None:
            out[name].append(line)
        elif line.strip() and not line.startswith("#"):
            raise FlowError(f"unread line before the report's first section: {line!r}")
    for name in tuple(names) + ((END,) if ended else ()):
        if name not in out:
            raise FlowError(f"the report has no section {name!r}")
    if ended and (list(out)[-1] != END or any(line.strip() for line in out[END])):
        raise FlowError("lines after the report's end")
    return out


def time_unit_ns(lines):
    """ns per unit of the report's times, from report_units's 'time 1ps' line."""
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == "time":
            if words[1] not in TIME_UNITS_NS:
                raise FlowError(f"time unit {words[1]!r} not known")
            return TIME_UNITS_NS[words[1]]
    raise FlowError("no time unit in the report's units section")


def group_slacks(lines):
    """report_checks -format slack_only's table: {group: slack} in report units."""
    out, seen_header = {}, False
    for line in lines:
        s = line.strip()
        if not s or set(s) == {"-"}:
            continue
        words = s.split()
        if words == ["Group", "Slack"]:
            seen_header = True
            continue
        if not seen_header or len(words) != 2:
            raise FlowError(f"unread line in a slack table: {line!r}")
        try:
            out[words[0]] = float(words[1])
        except ValueError:
            raise FlowError(f"unread slack in: {line!r}") from None
    if not seen_header or not out:
        raise FlowError("a slack table with no path group")
    return out


def clock_periods(lines):
    """report_clock_properties's table: {clock: period} in report units."""
    out, seen_header = {}, False
    for line in lines:
        s = line.strip()
        if not s or set(s) == {"-"}:
            continue
        words = s.split()
        if words[:3] == ["Clock", "Period", "Waveform"]:
            seen_header = True
            continue
        if not seen_header or len(words) < 4:
            raise FlowError(f"unread line in the clock table: {line!r}")
        try:
            out[words[0]] = float(words[1])
        except ValueError:
            raise FlowError(f"unread period in: {line!r}") from None
    if not out:
        raise FlowError("no clock in the clock table")
    return out


def clock_figures(sec):
    """word_clock_period_ns and capture_clock_period_ns from a report's sections (units and clocks)."""
    unit = time_unit_ns(sec["units"])
    periods = clock_periods(sec["clocks"])
    figs = {}
    for key, clock in (("word_clock_period_ns", WORD_CLOCK), ("capture_clock_period_ns", CAPTURE_CLOCK)):
        if clock not in periods:
            raise FlowError(f"no clock {clock} in the report's clocks")
        figs[key] = periods[clock] * unit
    return figs


def ksel_hold_slack(lines):
    """The slack of a "ksel hold CORNER" section (report units): its table must hold one path group, the
    capture clock's (a hold check is the capture register's)."""
    groups = group_slacks(lines)
    if list(groups) != [CAPTURE_CLOCK]:
        raise FlowError(f"the ksel hold table's groups are {sorted(groups)}, not the capture clock's alone")
    return groups[CAPTURE_CLOCK]


def timing_figures(text):
    """From flow/final_report.tcl's report: the worst slack of each check and corner (ns), the ksel path's
    hold slack at each corner (ns) and the periods."""
    sec = sections(text, STA_SECTIONS + tuple(f"{c} {k}" for c in CHECKS for k in CORNERS)
                   + tuple(f"{KSEL_HOLD} {k}" for k in CORNERS))
    unit = time_unit_ns(sec["units"])
    figs = {}
    for check in CHECKS:
        for corner in CORNERS:
            figs[f"{check}_slack_{corner}_ns"] = min(group_slacks(sec[f"{check} {corner}"]).values()) * unit
    for corner in CORNERS:
        figs[f"ksel_hold_slack_{corner}_ns"] = ksel_hold_slack(sec[f"{KSEL_HOLD} {corner}"]) * unit
    figs.update(clock_figures(sec))
    return figs


DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-clock", "-data"}


def derate_pct(sdc_text):
    """The derate that every path carries, from set_timing_derate lines of an SDC, in %.

    A line with neither -cell_delay nor -net_delay derates both; with neither -clock nor -data, both. Each of
    the eight (early or late, cell or net, clock or data) takes the last line that covers it, 1.0 when none
    does; the figure is min over them of (late - 1) and (1 - early), times 100. Lines that name objects or
    use other options can't be read here and fail.
    """
    factor = {(e, d, p): 1.0 for e in ("early", "late") for d in ("cell", "net") for p in ("clock", "data")}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [w for w in words[1:] if w.startswith("-")]
        values = [w for w in words[1:] if not w.startswith("-")]
        if any(f not in DERATE_FLAGS for f in flags) or len(values) != 1:
            raise FlowError(f"unread derate line: {line.strip()!r}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"unread derate value: {line.strip()!r}") from None
        sides = [s for s in ("early", "late") if f"-{s}" in flags] or ["early", "late"]
        delays = [d for d in ("cell", "net") if f"-{d}_delay" in flags] or ["cell", "net"]
        paths = [p for p in ("clock", "data") if f"-{p}" in flags] or ["clock", "data"]
        for s in sides:
            for d in delays:
                for p in paths:
                    factor[(s, d, p)] = value
    margins = [(v - 1.0) if k[0] == "late" else (1.0 - v) for k, v in factor.items()]
    return 100.0 * min(margins)


def metrics(path):
    try:
        data = json.loads(read(path))
    except ValueError as err:
        raise FlowError(f"{path} is not JSON: {err}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def metric(data, key, path):
    if key not in data:
        raise FlowError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} = {value!r} is not a number")
    return value


def route_violations(route_json, path="route metrics"):
    return int(metric(route_json, "detailedroute__route__drc_errors", path))


def size_figures(final_json, path="final metrics"):
    """The logic's cells and their area: the final report's per-class counts and areas, fill and tap cells
    left out, and the die's area."""
    count_key, area_key = "finish__design__instance__count__class:", "finish__design__instance__area__class:"
    classes = [k[len(count_key):] for k in final_json if k.startswith(count_key)]
    if not classes:
        raise FlowError(f"{path} has no instance counts by class")
    kept = [c for c in classes if c not in ("fill_cell", "tap_cell")]
    count = sum(metric(final_json, count_key + c, path) for c in kept)
    area = sum(metric(final_json, area_key + c, path) for c in kept)
    return {"cells": int(count), "cell_area_um2": float(area),
            "die_area_um2": float(metric(final_json, "finish__design__die__area", path))}


# The flow's stages, each a prefix of its steps' log names (logs/asap7/idryx_rx/base/N_M_name.log).
STAGES = (("synth", ("1_",)), ("floorplan", ("2_",)), ("place", ("3_",)), ("cts", ("4_",)), ("grt", ("5_1_",)),
          ("route", ("5_2_",)), ("finish", ("5_3_", "6_")))
ROUTE_LOG = "5_2_route.log"
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                     r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")


def step_times(text, name="a step's log"):
    """(wall s, CPU s) from a step log's one Elapsed line (OpenROAD's and Yosys's steps alike)."""
    found = [m for m in (ELAPSED.match(line) for line in text.splitlines()) if m]
    if len(found) != 1:
        raise FlowError(f"{name}: {len(found)} 'Elapsed time' lines, not one")
    h, m, sec, user, sys_ = found[0].groups()
    return (int(h or 0) * 3600 + int(m) * 60 + float(sec), float(user) + float(sys_))


def stage_times(logs):
    """{stage: (wall s, CPU s)} over the step logs of a finished flow's log folder; a stage with no log, a
    step log that belongs to no stage or a log that can't be read fails."""
    if not os.path.isdir(logs):
        raise FlowError(f"{logs} is missing")
    out = {name: [0.0, 0.0, 0] for name, _ in STAGES}
    for fn in sorted(os.listdir(logs)):
        if not fn.endswith(".log") or fn.endswith(".tmp.log"):
            continue
        stage = [name for name, prefixes in STAGES if fn.startswith(prefixes)]
        if len(stage) != 1:
            raise FlowError(f"{fn}: a step log of no stage of the flow")
        wall, cpu = step_times(read(os.path.join(logs, fn)), fn)
        out[stage[0]][0] += wall
        out[stage[0]][1] += cpu
        out[stage[0]][2] += 1
    missing = [name for name, v in out.items() if v[2] == 0]
    if missing:
        raise FlowError(f"no step log of the stages {missing}")
    return {name: (v[0], v[1]) for name, v in out.items()}


# The detailed router's lines in the route step's log (OpenROAD's TritonRoute at -verbose 1, as the stock flow's
# scripts/detail_route.tcl runs it; its messages DRT-0194, DRT-0195 and DRT-0199):
#   [INFO DRT-0194] Start detail routing.                 one run of detailed_route begins
#   [INFO DRT-0195] Start 0th optimization iteration.     an iteration begins (0th, 1st, 2nd, ...; the word
#                                                         before "iteration" names the router's flow)
#   [INFO DRT-0199]   Number of violations = 10489.       the violations after that iteration
# Its progress lines ("    Completing 40% with 31 violations.") count part of an iteration and are not read.
ROUTE_TAGS = ("DRT-0194", "DRT-0195", "DRT-0199")
ROUTE_RUN = re.compile(r"^\[INFO DRT-0194\] Start detail routing\.$")
ROUTE_ITER = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z][a-z ]* iteration\.$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.$")


def route_iterations(text, name="the route log"):
    """(the violations after each iteration in the log's order, the number of detailed_route runs), from the
    route step's log. Every line that carries one of ROUTE_TAGS must read as its message; each run must begin
    before its iterations and make at least one; each iteration's start must be followed by its one count
    before the next start or run; within a run the router's iteration numbers must rise. Anything else, or a
    log with no iteration, fails."""
    counts, runs, open_iter, last_iter, in_run = [], 0, None, None, 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        tag = [t for t in ROUTE_TAGS if t in line]
        if not tag:
            continue
        where = f"{name}:{n}"
        if tag == ["DRT-0194"] and ROUTE_RUN.match(line):
            if open_iter is not None:
                raise FlowError(f"{where}: a run of the router begins before iteration {open_iter}'s count")
            if runs and not in_run:
                raise FlowError(f"{where}: a run of the router before this one made no iteration")
            runs, last_iter, in_run = runs + 1, None, 0
        elif tag == ["DRT-0195"] and ROUTE_ITER.match(line):
            k = int(ROUTE_ITER.match(line).group(1))
            if not runs:
                raise FlowError(f"{where}: an iteration before any 'Start detail routing.'")
            if open_iter is not None:
                raise FlowError(f"{where}: iteration {k} begins before iteration {open_iter}'s count")
            if last_iter is not None and k <= last_iter:
                raise FlowError(f"{where}: iteration {k} after iteration {last_iter} in one run")
            open_iter = k
        elif tag == ["DRT-0199"] and ROUTE_COUNT.match(line):
            if open_iter is None:
                raise FlowError(f"{where}: a count of violations with no iteration begun")
            counts.append(int(ROUTE_COUNT.match(line).group(1)))
            last_iter, open_iter, in_run = open_iter, None, in_run + 1
        else:
            raise FlowError(f"{where}: unread line of the detailed router: {line.strip()!r}")
    if open_iter is not None:
        raise FlowError(f"{name}: iteration {open_iter} has no count (the log ends)")
    if not counts:
        raise FlowError(f"{name}: no iteration of the detailed router")
    if not in_run:
        raise FlowError(f"{name}: the last run of the router made no iteration")
    return counts, runs


def route_figures(text, violations, name="the route log"):
    """route_runs, route_iterations and route_violations_iter_N from the route log (route_iterations), checked
    against `violations`, the metrics' count after the last iteration."""
    counts, runs = route_iterations(text, name)
    if counts[-1] != violations:
        raise FlowError(f"{name}: {counts[-1]} violations after the last iteration, the metrics {violations}")
    figs = {"route_runs": runs, "route_iterations": len(counts)}
    figs.update({f"route_violations_iter_{i}": c for i, c in enumerate(counts, 1)})
    return figs


def figures(work):
    """Every figure from a finished flow's WORK_HOME."""
    base = os.path.join(PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", base)
    logs = os.path.join(work, "logs", base)
    figs = {"route_violations": route_violations(metrics(os.path.join(logs, "5_2_route.json")),
                                                 os.path.join(logs, "5_2_route.json"))}
    route_log = read(os.path.join(logs, ROUTE_LOG))
    figs.update(route_figures(route_log, figs["route_violations"], ROUTE_LOG))
    figs.update(timing_figures(read(os.path.join(reports, "idryx_timing.rpt"))))
    figs["derate_pct"] = derate_pct(read(os.path.join(reports, "idryx_final.sdc")))
    figs.update(size_figures(metrics(os.path.join(logs, "6_report.json")), os.path.join(logs, "6_report.json")))
    stages = stage_times(logs)
    for name, _ in STAGES:
        figs[f"wall_s_{name}"], figs[f"cpu_s_{name}"] = stages[name]
    figs["wall_s"] = sum(w for w, _ in stages.values())
    figs["cpu_s"] = sum(c for _, c in stages.values())
    _, route_cpu = step_times(route_log, ROUTE_LOG)
    if figs["cells"] <= 0:
        raise FlowError("the final report counts no cell")
    figs["route_cpu_s_per_cell"] = route_cpu / figs["cells"]
    return figs


ORDER = ("route_violations", "route_runs", "route_iterations", "setup_slack_slow_ns", "hold_slack_slow_ns",
         "setup_slack_fast_ns", "hold_slack_fast_ns", "ksel_hold_slack_slow_ns", "ksel_hold_slack_fast_ns",
         "derate_pct", "word_clock_period_ns", "capture_clock_period_ns", "cells", "cell_area_um2",
         "die_area_um2") + tuple(
             f"{kind}_s_{name}" for name, _ in STAGES for kind in ("wall", "cpu")) + (
             "wall_s", "cpu_s", "route_cpu_s_per_cell")


def printed_order(figs):
    """ORDER with the iterations' figures after route_iterations."""
    at = ORDER.index("route_iterations") + 1
    iters = tuple(f"route_violations_iter_{i}" for i in range(1, figs["route_iterations"] + 1))
    return ORDER[:at] + iters + ORDER[at:]


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow, and its figures")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "work", "flow"))
    ap.add_argument("--read-only", action="store_true", help="read a finished flow in OUT/orfs, run nothing")
    args = ap.parse_args(argv)
    work = os.path.join(os.path.abspath(args.out), "orfs")
    if not args.read_only:
        provenance.record(args.out)
        cores = os.environ.get("IDRYX_FLOW_CORES", "8")
        if not cores.isdigit() or int(cores) < 1:
            log(f"flow: IDRYX_FLOW_CORES = {cores!r} is not a whole number of threads")
            return 1
        os.makedirs(args.out, exist_ok=True)
        flow_log = os.path.join(args.out, "flow.log")
        log(f"flow: flow/run.sh {work} {cores} (log: {flow_log})")
        with open(flow_log, "w") as f:
            rc = subprocess.call(["bash", os.path.join(ROOT, "flow", "run.sh"), work, cores], cwd=ROOT,
                                 stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if rc != 0:
            log(f"flow: the stock flow stopped with exit {rc}; its last lines are in {flow_log}")
            return 1
    try:
        figs = figures(work)
    except FlowError as err:
        log(f"flow: {err}")
        return 1
    for key in printed_order(figs):
        value = figs[key]
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of docs/ci_time.md: where one CI run's time went (`make ci-time`).

    .venv/bin/python docs/make_ci_time.py RUN CI_TIMES [--config signoff/idryx.toml] [--doc docs/ci_time.md]

RUN is the folder that `signoff run signoff/idryx.toml` left (build/signoff/idryx), CI_TIMES the phase times
that .ci/run writes (build/ci_time.txt). It reads:
  - RUN/report.json: the verdict and each check's status and seconds, the faults' items, and whether the run
    had the release bars (signoff's `release`, true for `signoff run --release`; a report without it is said
    not to say); a missing or garbled file (not JSON, no verdict, no checks, a check without its seconds, a
    `release` neither true nor false) fails;
  - RUN/spec/BENCH/POINT/: one point (a corner, or a corner with its `at` values) of one bench. Its wall
    seconds run from the command file that signoff writes as the point starts (run.log.cmd for a deck,
    command.log.cmd for a command bench) to the last write of its log (run.log, command.log): the files'
    modification times. A log without its command file, or one older than it, fails; a command file without
    a log is printed as "no log". The CPU seconds are what the log prints as `cpu_s = N`, and its phases as
    `cpu_s_<phase> = N` (`cpu_s_per_*`, a rate such as cpu_s_per_bit, is no phase); a command bench that
    printed none is "not printed", a deck that printed none "not known" (ngspice's log gives no CPU time:
    its `rusage` prints wall-clock times only, and the decks do not call it); a cpu_s line that does not
    parse as a finite number at least 0, or a name printed twice, fails;
  - RUN/faults/NAME/run/report.json: each fault's own run (its check seconds, summed, are the fault's wall
    seconds) and RUN/faults/NAME/run/spec/BENCH/POINT/ (its points' wall seconds, as above); a fault whose own
    report is missing is printed as "no report". Folders under RUN/faults/ that are no item of the faults
    check (signoff's clean run of the spec part, where the run left that part out) are listed after them;
  - RUN's provenance (benchlib/provenance.py: every command bench's point holds a provenance.json, all of one
    tree): the commit and whether its tree had uncommitted changes, which the page names; a missing or
    garbled record, or points of two trees, fail;
  - CI_TIMES: `name = value` lines: commit, dirty (0 or 1), cores, exit (the script's exit code), start_epoch
    (when it started, in Unix seconds), and the wall seconds of the phases installs_s, channels_s, rtl_s,
    unit_s, signoff_s and of the whole, total_s; a missing key or a value that does not parse fails, and so
    do phases whose sum exceeds the total, a report.json not written within that run, and a commit or dirty
    flag other than the run's provenance (another run);
  - the configuration's [[bench]] tables (deck or command, minutes): a bench folder that the configuration
    does not name fails; a configured bench with no folder is listed as not run (no row read it);
  - the flow bench's log (RUN/spec/flow/POINT/command.log), when it ran: its stages' `wall_s_<stage>` and
    `cpu_s_<stage>`, `cells` and `route_cpu_s_per_cell` lines (benches/flow.py's). A log with none of them is
    printed as "printed no stage times"; one with some of them but not all, a value that does not parse or a
    name printed twice, fails. From the same log, the detailed router's iterations: `route_runs`,
    `route_iterations` and `route_violations_iter_N` (N = 1 .. route_iterations; the violations after each
    iteration, numbered across the runs of the router), printed in the flow section as a table. A log with
    none of them (a run of a tree before these figures, or a bench that failed) is printed as "printed no
    iterations of the detailed router"; one without route_runs or route_iterations, with iteration lines
    other than 1 .. route_iterations, with more runs than iterations, a value that is not a whole number or
    a name printed twice, fails.
The page's section "The make targets" gives each target of the Makefile that CI runs its time in this run
from the records above (CI_TARGETS): .ci/run's phases from CI_TIMES (venv in the installs, channels, rtl,
unit, signoff, and make test as its phases together), and for the targets that run one bench point (lane
and model at tt, logic, constraints and flow), with the power bench, which no target runs alone (CI_BENCHES),
that point's wall and CPU seconds in the sign-off run ("not in this run" where it has no such point); the
targets that CI does not run (NOT_IN_CI) are listed with the page that records their last run, if any, and
no time.
The page also sets this run's .ci/run total and its flow, lane and power points' figures beside those of the
design review's clean-clone run at 8c8f04d (REVIEW_LEDGER, typed in from the review), "not in this run" where
this run has no such point or figure.
The page also says, in its section "Who gets a core", at which niceness the benches start their ngspice runs
(benchlib/spice.py's NGSPICE_NICENESS, read from the generator's own tree) and why; it does not read that from
the run.
Nothing is written when any of this fails; the generator then exits non-zero.
"""
import argparse
import json
import math
import os
import re
import sys
import tomllib
from datetime import datetime, timezone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, provenance, spice  # noqa: E402

COMMIT = re.compile(r"[0-9a-f]{7,40}")
PHASES = ("installs", "channels", "rtl", "unit", "signoff")
CORNERS = ("tt", "ss", "ff")
CI_LIMIT_S = 7200.0          # CI's time for one run of .ci/run
MAKE_RUN, MAKE_CI_TIMES = os.path.join("build", "signoff", "idryx"), os.path.join("build", "ci_time.txt")


FLOW_BENCH = "flow"
FLOW_STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
FLOW_KEYS = tuple(f"{k}_s_{st}" for st in FLOW_STAGES for k in ("wall", "cpu")) + ("cells", "route_cpu_s_per_cell")
ROUTE_ITER = "route_violations_iter_"


def cpu_name(name):
    """cpu_s, or a phase's cpu_s_<phase>: the names of the CPU lines of a bench's log."""
    return name == "cpu_s" or (name.startswith("cpu_s_") and len(name) > len("cpu_s_"))


def route_name(name):
    """route_runs, route_iterations and route_violations_iter_N: the detailed router's lines."""
    return name in ("route_runs", "route_iterations") or (name.startswith(ROUTE_ITER)
                                                          and name[len(ROUTE_ITER):].isdigit())


class CiTimeError(RuntimeError):
    """An input can't give the page: missing, garbled or contradictory."""


def read_report(path):
    """report.json: {'verdict', 'checks': {name: {'status', 'seconds', 'items'}}}, checked."""
    if not os.path.isfile(path):
        raise CiTimeError(f"{path} is missing: no sign-off run to read")
    try:
        with open(path) as fh:
            rep = json.load(fh)
    except (OSError, ValueError) as exc:
        raise CiTimeError(f"{path} does not parse as JSON: {exc}") from None
    if not isinstance(rep, dict) or not isinstance(rep.get("verdict"), str) or not isinstance(rep.get("checks"),
                                                                                              dict):
        raise CiTimeError(f"{path} holds no verdict or no checks")
    for name, chk in rep["checks"].items():
        sec = chk.get("seconds") if isinstance(chk, dict) else None
        if not isinstance(sec, (int, float)) or isinstance(sec, bool) or not math.isfinite(sec) or sec < 0:
            raise CiTimeError(f"{path}: check {name} has no seconds")
        if not isinstance(chk.get("status"), str) or not isinstance(chk.get("items", []), list):
            raise CiTimeError(f"{path}: check {name} has no status or a garbled item list")
    if "release" in rep and not isinstance(rep["release"], bool):
        raise CiTimeError(f"{path}: release = {json.dumps(rep['release'])} is neither true nor false")
    return rep


def _log_number(log, n, name, text, seen, what):
    """Line n's value of name: a finite number >= 0, not printed before (seen: names so far; a set is added to)."""
    value = figure_lines.number(text)
    if value is None:
        raise CiTimeError(f"{log}:{n}: {name} = {text} is not a number")
    if not math.isfinite(value) or value < 0:
        raise CiTimeError(f"{log}:{n}: {name} = {text} is not {what}")
    if name in seen:
        raise CiTimeError(f"{log}:{n}: {name} printed twice")
    if isinstance(seen, set):
        seen.add(name)
    return value


def _named_lines(log, names):
    """(line number, name, value text) of each `name = value` line of `log` (benchlib/figure_lines.py's
    assignments, whatever the value: a value that is not a number is the caller's error) of the `names`."""
    with open(log, errors="replace") as fh:
        yield from figure_lines.assignments(fh, names)


def read_cpu(log):
    """The log's cpu_s and phases: (total or None, {phase: seconds}); a garbled or repeated line fails."""
    total, phases, seen = None, {}, set()
    for n, name, text in _named_lines(log, cpu_name):
        if name.startswith("cpu_s_per_"):
            continue                                        # a rate (cpu_s_per_bit), not seconds of a phase
        value = _log_number(log, n, name, text, seen, "a CPU time")
        if name == "cpu_s":
            total = value
        else:
            phases[name[len("cpu_s_"):]] = value
    return total, phases


def read_flow(log):
    """The flow bench's stage times from its log: {key: value} of FLOW_KEYS, or None when it printed none."""
    vals = {}
    for n, name, text in _named_lines(log, FLOW_KEYS):
        vals[name] = _log_number(log, n, name, text, vals, "a time or a count")
    if not vals:
        return None
    missing = [k for k in FLOW_KEYS if k not in vals]
    if missing:
        raise CiTimeError(f"{log}: the flow bench's stage times without {', '.join(missing)}")
    return vals


def read_route(log):
    """The detailed router's iterations from the flow bench's log: {'runs': R, 'counts': [after iteration 1,
    ...]}, or None when it printed none of them."""
    vals = {}
    for n, name, text in _named_lines(log, route_name):
        _log_number(log, n, name, text, vals, "a count")
        if not re.fullmatch(r"\d+", text):
            raise CiTimeError(f"{log}:{n}: {name} = {text} is not a whole number")
        vals[name] = int(text)
    if not vals:
        return None
    for key in ("route_runs", "route_iterations"):
        if key not in vals:
            raise CiTimeError(f"{log}: the detailed router's iterations without {key}")
    n = vals["route_iterations"]
    want = [f"route_violations_iter_{i}" for i in range(1, n + 1)]
    got = sorted(k for k in vals if k.startswith("route_violations_iter_"))
    if n < 1 or sorted(want) != got:
        raise CiTimeError(f"{log}: route_iterations = {n}, and the iterations printed are {got}")
    if not 1 <= vals["route_runs"] <= n:
        raise CiTimeError(f"{log}: route_runs = {vals['route_runs']} for {n} iterations")
    return {"runs": vals["route_runs"], "counts": [vals[k] for k in want]}


def read_point(folder):
    """One point's folder: {'wall': seconds or None, 'cpu': seconds or None, 'phases': {...}, 'log': name}."""
    for log in ("command.log", "run.log"):
        path, cmd = os.path.join(folder, log), os.path.join(folder, log + ".cmd")
        if os.path.isfile(path):
            if not os.path.isfile(cmd):
                raise CiTimeError(f"{path} has no command file {log}.cmd: the point's start is not known")
            wall = os.path.getmtime(path) - os.path.getmtime(cmd)
            if wall < 0:
                raise CiTimeError(f"{path} is older than its command file ({wall:.1f} s)")
            cpu, phases = read_cpu(path)
            return {"wall": wall, "cpu": cpu, "phases": phases, "log": log, "path": path}
        if os.path.isfile(cmd):
            return {"wall": None, "cpu": None, "phases": {}, "log": None}
    return None


def point_order(name):
    base = name.split("_", 1)[0]
    return (CORNERS.index(base) if base in CORNERS else len(CORNERS), name)


def read_points(spec):
    """{bench: {point: record}} of a run's spec folder (an empty dict where it has none)."""
    out = {}
    if not os.path.isdir(spec):
        return out
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        pts = {}
        for point in sorted(os.listdir(bdir), key=point_order):
            rec = read_point(os.path.join(bdir, point)) if os.path.isdir(os.path.join(bdir, point)) else None
            if rec is not None:
                pts[point] = rec
        if pts:
            out[bench] = pts
    return out


def read_benches(config):
    """The configuration's [[bench]] tables: [(name, 'deck' or 'command', minutes or None)]."""
    try:
        with open(config, "rb") as fh:
            cfg = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CiTimeError(f"{config} can't be read: {exc}") from None
    out = []
    for b in cfg.get("bench", []):
        if "name" not in b or ("deck" in b) == ("command" in b):
            raise CiTimeError(f"{config}: a [[bench]] without a name, or with neither or both of deck and command")
        out.append((b["name"], "deck" if "deck" in b else "command", b.get("minutes")))
    if not out:
        raise CiTimeError(f"{config} names no [[bench]]")
    return out


def read_ci_times(path):
    """build/ci_time.txt: {'commit', 'dirty', 'cores', 'exit', '<phase>_s', 'total_s'}, checked."""
    if not os.path.isfile(path):
        raise CiTimeError(f"{path} is missing: .ci/run writes it")
    vals = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            m = re.fullmatch(r"([a-z_]+)\s*=\s*(\S+)", line)
            if not m:
                raise CiTimeError(f"{path}:{n}: not a `name = value` line: {line!r}")
            if m.group(1) in vals:
                raise CiTimeError(f"{path}:{n}: {m.group(1)} given twice")
            vals[m.group(1)] = m.group(2)
    out = {}
    for key in ("commit", "dirty", "cores", "exit", "start_epoch") + tuple(p + "_s" for p in PHASES) + ("total_s",):
        if key not in vals:
            where = f" (the run failed in phase {vals['failed']})" if "failed" in vals else ""
            raise CiTimeError(f"{path} has no {key}{where}")
        v = vals[key]
        if key == "commit":
            if not COMMIT.fullmatch(v):
                raise CiTimeError(f"{path}: commit {v!r} is not a commit")
            out[key] = v
        elif key in ("dirty", "cores", "exit"):
            if not re.fullmatch(r"\d+", v) or (key == "dirty" and v not in ("0", "1")) or (key == "cores"
                                                                                          and int(v) < 1):
                raise CiTimeError(f"{path}: {key} = {v} is not valid")
            out[key] = int(v)
        else:
            try:
                out[key] = float(v)
            except ValueError:
                raise CiTimeError(f"{path}: {key} = {v} is not a number") from None
            if not math.isfinite(out[key]) or out[key] < 0:
                raise CiTimeError(f"{path}: {key} = {v} is not a time")
    phase_sum = sum(out[p + "_s"] for p in PHASES)
    if phase_sum > out["total_s"] + 1.0:
        raise CiTimeError(f"{path}: the phases add up to {phase_sum:.1f} s, more than the total {out['total_s']:.1f} s")
    return out


def gather(run, ci_times, config):
    rep = read_report(os.path.join(run, "report.json"))
    try:
        prov = provenance.run_of(run)
    except provenance.ProvenanceError as exc:
        raise CiTimeError(str(exc)) from None
    ci = read_ci_times(ci_times)
    c, d = prov["commit"], prov["dirty"]
    if c is None or not (c.startswith(ci["commit"]) or ci["commit"].startswith(c)) or d != bool(ci["dirty"]):
        raise CiTimeError(f"{ci_times} names commit {ci['commit']} (dirty {ci['dirty']}), the run's provenance "
                          f"{c} (dirty {d}): another run")
    ended = os.path.getmtime(os.path.join(run, "report.json"))
    if not ci["start_epoch"] <= ended <= ci["start_epoch"] + ci["total_s"] + 1.0:
        raise CiTimeError(f"{run}/report.json was written at {ended:.0f}, outside the .ci/run of {ci_times} "
                          f"({ci['start_epoch']:.0f} to {ci['start_epoch'] + ci['total_s']:.0f}): another run")
    benches = read_benches(config)
    points = read_points(os.path.join(run, "spec"))
    known = {b for b, _, _ in benches}
    unknown = sorted(set(points) - known)
    if unknown:
        raise CiTimeError(f"{run}/spec holds benches that {config} does not name: {', '.join(unknown)}")
    faults = []
    fchk = rep["checks"].get("faults")
    items = []
    for item in (fchk or {}).get("items", []):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"),
                                                                                                 str):
            raise CiTimeError(f"{run}/report.json: a garbled item in the faults check")
        items.append((item["name"], item["status"]))
    fdir = os.path.join(run, "faults")
    others = sorted(d for d in (os.listdir(fdir) if os.path.isdir(fdir) else [])
                    if os.path.isdir(os.path.join(fdir, d)) and d not in {n for n, _ in items})
    for name, status in items + [(d, None) for d in others]:
        own = os.path.join(fdir, name, "run", "report.json")
        wall = None
        if os.path.isfile(own):
            wall = sum(c["seconds"] for c in read_report(own)["checks"].values())
        faults.append({"name": name, "status": status, "wall": wall,
                       "points": read_points(os.path.join(fdir, name, "run", "spec"))})
    return {"report": rep, "prov": prov, "ci": ci, "benches": benches, "points": points, "faults": faults,
            "ended": datetime.fromtimestamp(ended, timezone.utc)}


def fmt(s):
    return "no log" if s is None else f"{s:.1f}"


def fmt_cpu(rec, kind):
    if rec["log"] is None:
        return "no log"
    if rec["cpu"] is None:
        return "not printed" if kind == "command" else "not known"
    return f"{rec['cpu']:.1f}"


def fmt_phases(rec):
    return ", ".join(f"{k} {v:.1f}" for k, v in rec["phases"].items()) or "-"


def longest(points):
    """(bench, point, wall) of the longest point with a log, or None."""
    best = None
    for bench, pts in points.items():
        for point, rec in pts.items():
            if rec["wall"] is not None and (best is None or rec["wall"] > best[2]):
                best = (bench, point, rec["wall"])
    return best


# The design review's clean-clone run at commit 8c8f04d (the review "Design review at commit 8c8f04d", section
# "CI: where the time goes"), typed in for the comparison: (what, where this run holds it, the review's figure).
# Where: "total" for .ci/run's wall seconds, or (bench, corner or None for the bench's only point, "cpu" or
# "wall").
REVIEW_COMMIT = "8c8f04d"
REVIEW_LEDGER = (
    (".ci/run, wall s", "total", 5968.0),
    ("the flow bench, wall s", ("flow", None, "wall"), 5250.0),
    ("the flow bench, CPU s", ("flow", None, "cpu"), 14953.0),
    ("the lane bench at tt, CPU s", ("lane", "tt", "cpu"), 5552.0),
    ("the lane bench at ss, CPU s", ("lane", "ss", "cpu"), 5693.0),
    ("the lane bench at ff, CPU s", ("lane", "ff", "cpu"), 8732.0),
    ("the power bench, CPU s", ("power", None, "cpu"), 1860.0),
)


# The Makefile's targets (its .PHONY lists; tests/test_make_ci_time.py holds the two to each other). Those that
# CI runs, each with the record of its time: ("phase", P) for .ci/run's phase P of CI_TIMES (`make test` times
# its own phases), ("test", None) for make test's phases together, ("point", BENCH) for the bench point that
# the target runs alone, at its corner tt, which the sign-off run runs beside the others, ("untimed", None) for
# a step that make test runs without timing it. (target, what CI runs, the record.)
CI_TARGETS = (
    ("venv", ".ci/run's installs phase: the apt packages, the tools' checks, then `make venv`",
     ("phase", "installs")),
    ("channels", "make test's phase `make channels`", ("phase", "channels")),
    ("rtl", "make test's phase `make rtl`", ("phase", "rtl")),
    ("unit", "make test's phase `make unit`", ("phase", "unit")),
    ("signoff", "make test's phase `make signoff`: `signoff run` whole", ("phase", "signoff")),
    ("test", "`make test`: its phases channels, rtl, unit and signoff (.ci/run's whole, with the installs: "
             "the total below)", ("test", None)),
    ("pending", "printed by make test after its phases", ("untimed", None)),
    ("lane", "the sign-off run's lane point at tt", ("point", "lane")),
    ("model", "the sign-off run's model point at tt", ("point", "model")),
    ("logic", "the sign-off run's logic point", ("point", "logic")),
    ("constraints", "the sign-off run's constraints point", ("point", "constraints")),
    ("flow", "the sign-off run's flow point (`make flow` runs benches/flow.py alone, then draws docs/layout.png)",
     ("point", "flow")),
)
# A bench that the sign-off run runs and no target runs alone: (bench, what).
CI_BENCHES = (("power", "the sign-off run's power point at tt (`signoff sim signoff/idryx.toml power --corner tt` "
                        "runs it alone)"),)
TARGET_POINT = "tt"
# The targets that CI does not run, each with the page that records its last run (and what of it), or none.
NOT_IN_CI = (
    ("short", "docs/short_channel.md: its run, with the signoff command's wall time"),
    ("mid-channels", "docs/mid_channels.md: its four runs, each with its signoff command's wall time"),
    ("seeds", "docs/seeds.md: its runs' figures (no time recorded)"),
    ("reset-span", "docs/reset_span.md: its points' settings compared, with each point's CPU seconds"),
    ("startup", "docs/startup.md: the front end from power-up at tt, ss and ff, with each point's CPU seconds"),
    ("study", "docs/study.md: the study, with its own CPU and wall seconds (the two model benches before it not "
              "counted)"),
    ("wires", "docs/wire_loads.md: its runs' figures (no time recorded)"),
    ("search-record", "docs/search_record.md: each corner's record, with its CPU seconds"),
    ("lane-long", "no page records a run of it (it writes build/lane-long and build/lane-long.log)"),
    ("training", "no page records a run of it (its figure: docs/training.png)"),
    ("release", "no page of its own: make test runs its parts, timed above (channels, rtl, and signoff with the "
                "release bars)"),
    ("docs", "no page records a run of it (each page that it writes names the sign-off run it is from)"),
    ("ci-time", "this page is its output"),
    ("regmap", "no page records a run of it (it writes docs/logic.md's register table)"),
)


def release_words(rep):
    """Whether the sign-off run had the release bars, as its report.json's `release` says: "with the release
    bars", "without the release bars", or that the report does not say (read_report fails a garbled one)."""
    if "release" not in rep:
        return "its report.json does not say whether with the release bars"
    return "with the release bars" if rep["release"] else "without the release bars"


def target_times(g):
    """[(label, what, wall text, CPU text)] of CI_TARGETS and CI_BENCHES from this run's records: a phase's
    wall seconds from CI_TIMES (no CPU seconds: "not recorded"), a bench point's wall and CPU seconds from the
    sign-off run's folder ("not in this run" where it has no such point)."""
    ci, rows = g["ci"], []

    def point(bench):
        rec = (g["points"].get(bench) or {}).get(TARGET_POINT)
        if rec is None:
            return "not in this run", "not in this run"
        return fmt(rec["wall"]), fmt_cpu(rec, dict((b, k) for b, k, _ in g["benches"]).get(bench, "command"))

    for target, what, (kind, key) in CI_TARGETS:
        if kind == "phase":
            wall, cpu = f"{ci[key + '_s']:.1f}", "not recorded"
            if key == "signoff":
                what = f"{what}, {release_words(g['report'])} (its report.json)"
            elif key == "unit":
                what = f"{what} on {ci['cores']} cores"
        elif kind == "test":
            wall, cpu = f"{sum(ci[p + '_s'] for p in PHASES if p != 'installs'):.1f}", "not recorded"
        elif kind == "untimed":
            wall, cpu = "not timed", "not recorded"
        else:
            wall, cpu = point(key)
        rows.append((f"`{target}`", what, wall, cpu))
    for bench, what in CI_BENCHES:
        rows.append((f"no target ({bench})", what, *point(bench)))
    return rows


def ledger(g):
    """[(what, the review's figure, this run's or None)] for REVIEW_LEDGER: None where this run has no such
    point or the point printed no such figure."""
    rows = []
    for what, where, theirs in REVIEW_LEDGER:
        if where == "total":
            ours = g["ci"]["total_s"]
        else:
            bench, point, key = where
            pts = g["points"].get(bench) or {}
            if point is None:
                rec = next(iter(pts.values())) if len(pts) == 1 else None
            else:
                rec = pts.get(point)
            ours = None if rec is None else rec[key]
        rows.append((what, theirs, ours))
    return rows


def document(g, run, ci_times, command):
    """The page's text; `command` names what generated it, in Markdown (with its backticks)."""
    rep, ci = g["report"], g["ci"]
    kinds = {b: k for b, k, _ in g["benches"]}
    lines = [
        "<!-- Generated by docs/make_ci_time.py; do not edit by hand. -->",
        "# CI's time",
        "",
        f"Generated by {command} from the sign-off run in `{run}` (verdict {rep['verdict']}, its report ended "
        f"{g['ended']:%Y-%m-%d %H:%M} UTC) and .ci/run's phase times in `{ci_times}`, at "
        f"{provenance.describe(g['prov'])}, on {ci['cores']} cores; .ci/run exited {ci['exit']}. Wall-clock seconds throughout; CPU "
        "seconds where a bench printed them.",
        "",
        "## .ci/run",
        "",
        "| Phase | Wall s |",
        "|---|---|",
    ]
    names = {"installs": "installs (apt, the tools' checks, make venv)", "channels": "make channels",
             "rtl": "make rtl", "unit": "make unit (the own tests)", "signoff": "make signoff"}
    for p in PHASES:
        lines.append(f"| {names[p]} | {ci[p + '_s']:.1f} |")
    lines += [f"| **total** | **{ci['total_s']:.1f}** |", "",
              f"The total is {100 * ci['total_s'] / CI_LIMIT_S:.0f} % of CI's {CI_LIMIT_S:.0f} s for one run.", "",
              "## The make targets", "",
              "Each target of the Makefile that CI runs, with its time in this run: .ci/run's phases (wall seconds, "
              "no CPU seconds recorded), and for a target that runs one bench point (at tt), that point in the "
              "sign-off run, which runs several points at once (its wall seconds beside the others: alone it "
              "may take less), with the CPU seconds that the bench printed.", "",
              "| Target | What CI ran | Wall s | CPU s |", "|---|---|---|---|"]
    lines += [f"| {label} | {what} | {wall} | {cpu} |" for label, what, wall, cpu in target_times(g)]
    lines += ["", "The targets that CI does not run (no time of theirs here):", "",
              "| Target | The record of its run |", "|---|---|"]
    lines += [f"| `{t}` | {where} |" for t, where in NOT_IN_CI]
    lines += ["",
              "## Sign-off checks (report.json)", "", "| Check | Status | Seconds |", "|---|---|---|"]
    for name, chk in rep["checks"].items():
        lines.append(f"| {name} | {chk['status']} | {chk['seconds']:.1f} |")
    lines += ["", "## Benches of the spec part", "",
              "A point's wall seconds run from signoff's command file, written as the point starts, to its log's "
              "last write. Points run side by side, so their sum may exceed the spec check's seconds. CPU seconds are "
              "the bench's own `cpu_s` line: \"not printed\" where a command bench printed none, \"not known\" "
              "for a deck (ngspice's log gives no CPU time).", "",
              "| Bench | Kind | Time-out min | Point | Wall s | CPU s | CPU s by phase |",
              "|---|---|---|---|---|---|---|"]
    absent = "not run (no row read it)" if "spec" in rep["checks"] else "not run (the spec part did not run)"
    for bench, kind, minutes in g["benches"]:
        pts = g["points"].get(bench)
        tmo = "30 (default)" if minutes is None else f"{minutes}"
        if not pts:
            lines.append(f"| {bench} | {kind} | {tmo} | {absent} | | | |")
            continue
        for point, rec in pts.items():
            lines.append(f"| {bench} | {kind} | {tmo} | {point} | {fmt(rec['wall'])} | {fmt_cpu(rec, kind)} | "
                         f"{fmt_phases(rec)} |")
    top = longest(g["points"])
    if top:
        lines += ["", f"Longest point: {top[0]} at {top[1]}, {top[2]:.1f} s."]
    cpu = [r["cpu"] for pts in g["points"].values() for r in pts.values() if r["cpu"] is not None]
    without = sum(1 for pts in g["points"].values() for r in pts.values() if r["cpu"] is None)
    lines += ["", f"CPU seconds printed: {sum(cpu):.1f} over {len(cpu)} points; {without} points without."]
    lines += ["", "## Who gets a core", "",
              "`signoff run` runs up to eight points at once and counts a command bench as one core however many "
              "processes it starts. benchlib/spice.py, in the tree of this generator, starts every ngspice run of "
              f"the benches at niceness {spice.NGSPICE_NICENESS} (its NGSPICE_NICENESS; `nice -n` on the command "
              "line, which execs ngspice in the process whose CPU seconds the bench accounts), and the rest of "
              "the run stays at 0: the lane bench fans each point out to four or more ngspice runs and the model "
              "and power benches simulate too, while the flow bench's one-thread steps (synthesis, floorplan, "
              "global placement, the clock tree, global route) lie on the run's critical path. It changes only who "
              "gets a core first when every core is busy, never a result. The decks that signoff runs itself (the deck "
              "benches) and the Icarus runs start at the run's own niceness. This page does not read the niceness "
              "from the run: a run of a tree before NGSPICE_NICENESS ran its ngspice at 0 like the rest."]
    flow_pts = g["points"].get(FLOW_BENCH, {})
    if flow_pts:
        lines += ["", "## The flow's stages", "",
                  "From the flow bench's own log (the stock flow's step logs, summed by stage; see its figures' "
                  "run for the routed result).", ""]
        for point, rec in flow_pts.items():
            st = read_flow(rec["path"]) if rec["log"] is not None else None
            route = read_route(rec["path"]) if rec["log"] is not None else None
            if st is None:
                lines.append(f"The flow bench at {point} printed no stage times.")
            else:
                lines += [f"At {point}: {st['cells']:.0f} cells; the detailed route's CPU seconds a cell "
                          f"{st['route_cpu_s_per_cell']:.3f}.", "", "| Stage | Wall s | CPU s |", "|---|---|---|"]
                for name in FLOW_STAGES:
                    lines.append(f"| {name} | {st['wall_s_' + name]:.1f} | {st['cpu_s_' + name]:.1f} |")
                lines.append(f"| **sum** | **{sum(st['wall_s_' + n] for n in FLOW_STAGES):.1f}** | "
                             f"**{sum(st['cpu_s_' + n] for n in FLOW_STAGES):.1f}** |")
            lines.append("")
            if route is None:
                lines.append(f"The flow bench at {point} printed no iterations of the detailed router.")
                continue
            n, runs = len(route["counts"]), route["runs"]
            lines += [f"The detailed router at {point}: {n} iteration{'s' * (n != 1)} in {runs} "
                      f"run{'s' * (runs != 1)} of detailed_route (the bench's route_violations_iter_N, numbered "
                      "across the runs; the last is the routed result's count).", "",
                      "| Iteration | Violations after it |", "|---|---|"]
            lines += [f"| {i} | {c} |" for i, c in enumerate(route["counts"], 1)]
    fchk = rep["checks"].get("faults")
    lines += ["", "## Faults", ""]
    if fchk is None:
        lines.append("The faults check did not run.")
    else:
        lines += [f"The faults check took {fchk['seconds']:.1f} s (status {fchk['status']}); each fault's wall "
                  "seconds are its own run's check seconds, its points' as above.", "",
                  "| Fault | Status | Wall s | Points (wall s) |", "|---|---|---|---|"]
        for f in g["faults"]:
            pts = "; ".join(f"{b} {p} {fmt(r['wall'])}" for b, ps in f["points"].items() for p, r in ps.items())
            wall = "no report" if f["wall"] is None else f"{f['wall']:.1f}"
            status = f["status"] if f["status"] is not None else "not a fault of the report (a run of its own)"
            lines.append(f"| {f['name']} | {status} | {wall} | {pts or '-'} |")
    lines += ["", f"## Against the design review's run at {REVIEW_COMMIT}", "",
              f"The design review's clean-clone run of commit {REVIEW_COMMIT} on 8 cores (its figures typed in "
              "from the review, section \"CI: where the time goes\"; its flow bench's wall is the spec part's, "
              "which the flow's point ran from start to end) beside this run's.", "",
              f"| What | {REVIEW_COMMIT} | this run |", "|---|---|---|"]
    for what, theirs, ours in ledger(g):
        lines.append(f"| {what} | {theirs:.0f} | {'not in this run' if ours is None else f'{ours:.0f}'} |")
    lines += ["", "## The own tests", "",
              f"`make unit` took {ci['unit_s']:.1f} s of wall time on {ci['cores']} cores.", "",
              "## Total", "",
              f".ci/run took {ci['total_s']:.1f} s: the sign-off run {ci['signoff_s']:.1f} s of it "
              f"(its checks {sum(c['seconds'] for c in rep['checks'].values()):.1f} s), the rest "
              f"{ci['total_s'] - ci['signoff_s']:.1f} s."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the sign-off run's folder (build/signoff/idryx)")
    ap.add_argument("ci_times", help=".ci/run's phase times (build/ci_time.txt)")
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "idryx.toml"))
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "ci_time.md"))
    a = ap.parse_args(argv)
    g = gather(a.run, a.ci_times, a.config)
    rel = [os.path.relpath(p, ROOT) if os.path.isabs(p) else p for p in (a.run, a.ci_times, a.config)]
    command = f"docs/make_ci_time.py {rel[0]} {rel[1]}" + ("" if rel[2] == os.path.join("signoff", "idryx.toml")
                                                           else f" --config {rel[2]}")
    command = (f"`make ci-time` (`{command}`)" if command == f"docs/make_ci_time.py {MAKE_RUN} {MAKE_CI_TIMES}"
               else f"`{command}`")
    text = document(g, rel[0], rel[1], command)
    with open(a.doc, "w") as fh:
        fh.write(text)
    print(f"make_ci_time: {a.doc}: .ci/run {g['ci']['total_s']:.1f} s, sign-off {g['ci']['signoff_s']:.1f} s, "
          f"{sum(len(p) for p in g['points'].values())} bench points, {len(g['faults'])} faults")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CiTimeError as exc:
        sys.stderr.write(f"make_ci_time: FAILED: {exc}\n")
        sys.exit(1)

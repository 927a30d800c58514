#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The constraints bench (command bench `constraints`): the constraints that the flow times with, as OpenSTA
holds them on the synthesised logic.

Steps:
  1. the stock flow's own synthesis step (make -C $FLOW_HOME ... synth with flow/config.mk, one thread):
     the same Yosys script, libraries and settings as a flow run, ending in the flow's own OpenROAD read of
     the netlist with flow/constraint.sdc (its 1_synth.odb);
  2. OpenSTA (sta, benches/constraints.tcl) reads that netlist (1_2_yosys.v), the slow and fast libraries as
     the flow's corners do (the flow's CORNERS with SLOW_LIB_FILES and FAST_LIB_FILES, asked of the flow's
     make), and flow/constraint.sdc itself, then reports its units and clocks and writes back the
     constraints in force (write_sdc). The report is written by the procs of flow/sta_report.tcl (at the
     flow's IDRYX_STA_REPORT_TCL, asked of its make too), as the flow's final report is, and read by
     benches/flow.py's reader of those reports.

Figures (name = number, on stdout; progress on stderr):
  derate_pct                 the derate in force: over cell and net delays of clock and data paths, the
                             smaller of (late - 1) and (1 - early), in % (the written SDC's set_timing_derate
                             lines, read as benches/flow.py reads the flow's)
  word_clock_period_ns       the period of clk_word as OpenSTA holds it (report_clock_properties), in ns
  capture_clock_period_ns    the period of clk_cap, in ns
  cpu_s                      the CPU seconds of the bench and its processes (synthesis, the flow's make, sta)
A step that stops, a report or section that is missing, a line that can't be read or a clock that is not
found fails the bench (exit 1, no figure printed). Run folder: $SIGNOFF_DIR when set, else
build/work/constraints (or --out).
"""
import argparse
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import provenance  # noqa: E402
from benches import flow  # noqa: E402
DESIGN = "idryx_rx"
PLATFORM = "asap7"
FLOW_VARS = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "DESIGN_NAME", "IDRYX_STA_REPORT_TCL")


class ConstraintsError(Exception):
    """A step that stopped, or a report that is missing or can't be read."""


log = flow.log


def read(path):
    """benches/flow.py's reader of a report, its missing file a ConstraintsError."""
    try:
        return flow.read(path)
    except flow.FlowError as err:
        raise ConstraintsError(str(err)) from None


def flow_vars(text, names=FLOW_VARS):
    """The stock flow's make variables from its print-NAME lines ('NAME: value'): {name: value}.

    Each asked name must stand once with a value that is not empty; any other line fails."""
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition(":")
        if not sep or name not in names:
            raise ConstraintsError(f"unread line from the flow's make: {line!r}")
        if name in out:
            raise ConstraintsError(f"the flow's make printed {name} twice")
        if not value.strip():
            raise ConstraintsError(f"the flow's {name} is empty")
        out[name] = value.strip()
    for name in names:
        if name not in out:
            raise ConstraintsError(f"the flow's make printed no {name}")
    return out


def corner_libs(fvars):
    """{corner: [library files]} for the flow's CORNERS, each from its <CORNER>_LIB_FILES."""
    corners = fvars["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise ConstraintsError(f"the flow's corners are {corners}, not slow and fast")
    return {c: fvars[f"{c.upper()}_LIB_FILES"].split() for c in corners}


def figures(report_text, written_sdc_text):
    """The bench's figures from benches/constraints.tcl's report (read by benches/flow.py's reader of the
    reports of flow/sta_report.tcl, with its '== end') and the SDC that OpenSTA wrote back."""
    try:
        figs = flow.clock_figures(flow.sections(report_text, ended=True))
        # write_sdc continues a long command on the next line after a backslash: one command a line here
        derate = flow.derate_pct(written_sdc_text.replace("\\\n", " "))
    except flow.FlowError as err:
        raise ConstraintsError(str(err)) from None
    return {"derate_pct": derate, **figs}


def children_cpu_s():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def self_cpu_s():
    ru = resource.getrusage(resource.RUSAGE_SELF)
    return ru.ru_utime + ru.ru_stime


def call(cmd, log_path, **kw):
    """A tool's exit code, its output into log_path; a tool that can't be started fails the bench."""
    with open(log_path, "w") as f:
        try:
            return subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, **kw)
        except OSError as err:
            raise ConstraintsError(f"{cmd[0]} can't be run: {err}") from None


def flow_make(work, targets, log_path):
    """The stock flow's make with the design's settings, one thread; its output into log_path."""
    home = os.environ.get("FLOW_HOME", "")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise ConstraintsError("no stock flow at $FLOW_HOME")
    cmd = ["make", "-C", home, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
           f"IDRYX_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1"] + list(targets)
    rc = call(cmd, log_path, cwd=ROOT)
    if rc != 0:
        raise ConstraintsError(f"make {' '.join(targets)} in the stock flow stopped with exit {rc} ({log_path})")
    return read(log_path)


SDC = os.path.join(ROOT, "flow", "constraint.sdc")


def run(out, synthesise=True, sdc=SDC):
    """The bench's steps in the run folder `out`: its figures but cpu_s."""
    work = os.path.join(out, "orfs")
    os.makedirs(out, exist_ok=True)
    text = flow_make(work, ["--no-print-directory", "-s"] + [f"print-{n}" for n in FLOW_VARS],
                     os.path.join(out, "flow_vars.log"))
    fvars = flow_vars(text)
    if fvars["DESIGN_NAME"] != DESIGN:
        raise ConstraintsError(f"the flow's design is {fvars['DESIGN_NAME']}, not {DESIGN}")
    libs = corner_libs(fvars)
    netlist = os.path.join(fvars["RESULTS_DIR"], "1_2_yosys.v")
    if synthesise:
        log(f"constraints: the stock flow's synthesis (make synth, one thread; log {out}/synth.log)")
        flow_make(work, ["synth"], os.path.join(out, "synth.log"))
    if not os.path.isfile(netlist):
        raise ConstraintsError(f"no synthesised netlist {netlist}")
    report = os.path.join(out, "constraints.rpt")
    written = os.path.join(out, "constraints_in_force.sdc")
    for path in (report, written):
        if os.path.exists(path):
            os.remove(path)
    env = dict(os.environ, IDRYX_CORNERS=" ".join(libs), IDRYX_NETLIST=netlist, IDRYX_TOP=DESIGN,
               IDRYX_SDC=sdc, IDRYX_REPORT=report, IDRYX_WRITTEN_SDC=written,
               IDRYX_STA_REPORT_TCL=fvars["IDRYX_STA_REPORT_TCL"])
    for corner, files in libs.items():
        env[f"IDRYX_LIBS_{corner.upper()}"] = " ".join(files)
    sta_log = os.path.join(out, "sta.log")
    log(f"constraints: OpenSTA on the netlist with flow/constraint.sdc (log {sta_log})")
    rc = call(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
               os.path.join(ROOT, "benches", "constraints.tcl")], sta_log, cwd=out, env=env)
    if rc != 0:
        tail = [l for l in read(sta_log).splitlines() if "constraints.tcl:" in l]
        raise ConstraintsError(f"OpenSTA stopped with exit {rc}: {tail[-1] if tail else sta_log}")
    return figures(read(report), read(written))


ORDER = ("derate_pct", "word_clock_period_ns", "capture_clock_period_ns", "cpu_s")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the flow's constraints as OpenSTA holds them on the synthesised logic")
    ap.add_argument("--out",
                    default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "work", "constraints"))
    ap.add_argument("--no-synth", action="store_true",
                    help="time the netlist already synthesised in OUT/orfs (while working; the bench synthesises)")
    args = ap.parse_args(argv)
    provenance.record(args.out)
    try:
        figs = run(os.path.abspath(args.out), synthesise=not args.no_synth)
    except ConstraintsError as err:
        log(f"constraints: {err}")
        return 1
    figs["cpu_s"] = self_cpu_s() + children_cpu_s()
    for key in ORDER:
        print(f"{key} = {figs[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

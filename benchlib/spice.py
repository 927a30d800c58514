# SPDX-License-Identifier: Apache-2.0
"""One way to run ngspice and judge its log, for every bench script and test of the project.

run(folder, deck_text, expect) writes the deck and a .spiceinit (one thread; the kit's BSIM-CMG through OSDI
when the deck needs the kit) into its own folder, runs `ngspice -b`, and raises SpiceError unless all of these
hold (ngspice with ASAP7 can stop with exit code 0 after an abort, so the log is read, not the exit code alone):
  - the exit code is 0;
  - no log line reports an error, a fatal condition, an aborted analysis or a too-small time step;
  - the operating point converged: no failed source stepping and no fallback to a transient operating point
    ("Transient op started"), whose state is not the circuit's operating point (a failed gmin stepping that
    source stepping then completes is a converged operating point);
  - every figure named in `expect` is printed as `name = number`.
It returns the figures printed as `name = number` lines (benchlib/figure_lines.py; the last value of each name).

Every ngspice run that the benches start goes through ngspice_command (run, and records/merge_check.py's
run_measured) and so runs at niceness NGSPICE_NICENESS (10), below the rest of the sign-off run, which runs
at 0. Why: `signoff run` runs up to eight bench points at once and counts a command bench as one core however
many processes it starts; the lane bench fans each point out to four or more ngspice runs, and the model and
power benches run simulations too, so in the last CI run the load stood at 19 to 23 on 8 cores and the flow
bench's one-thread steps (synthesis, floorplan, global placement, the clock tree, global route), which lie on
the run's critical path, ran slowly: synthesis 261.6 CPU s in 899.9 s of wall, the floorplan 80.1 in 303.3
(the page "CI's time", section "The flow's stages", from the run at 8491fbb).
What it changes: only who gets a core first when every core is busy (the kernel's fair scheduler weighs a
process at niceness 10 at about a tenth of one at 0); an idle core is taken as before, and no simulation's
figures depend on it (tests/test_spice.py runs one deck at both niceness values). The kernel groups processes
by session for its scheduling and nice acts inside a group: every process of one `signoff run` shares its
session, so its ngspice runs yield to its flow steps.
How: `nice -n K ngspice -b deck` on the command line, K raising this process's niceness to NGSPICE_NICENESS
(never lowering it: an unprivileged process can't; a bench already above 10 leaves its ngspice at its own).
nice(1) execs ngspice in the same process, so the child that os.wait4 waits for, and whose CPU seconds it
accounts (CPU_S), is ngspice itself. Not a preexec_fn with os.nice: Python's subprocess documentation
(Popen, preexec_fn) calls it unsafe in a process with threads, and the lane, power and model benches start
their runs from thread pools. The decks that signoff runs itself (the deck benches rl, ctle, comparator and
the others) are not started here and run at signoff's own niceness; the benches' Icarus runs (the logic
bench, the RTL's training through cocotb, benches/replay.py) start one at a time, fan nothing out, and stay at
the bench's niceness. No bench starts Verilator, and no deck runs d_cosim.
"""
import os
import re
import shutil
import subprocess
import threading

from benchlib import figure_lines

FAILURE = re.compile(r"(^|\s)(error|fatal)\b|aborted|timestep too small", re.I)
# A singular-matrix warning followed by completed gmin stepping is a converged operating point (the trim
# varactors' internal nodes give one in every run); a failed source stepping or a transient op is not.
NOT_CONVERGED = re.compile(r"source stepping failed|transient op started|no convergence in", re.I)


# The transient settings of the lane's decks (the lane deck and the slice decks), written once.
TSTEP = 1e-12                 # transient output step (linearize's grid); the ceiling of decks with no TMAX
TMAX = 2.5e-12                # transient step ceiling, with the trapezoidal rule (docs/lane_cost.md)
# The operating point's Newton iterations a step (ngspice's itl1, itl2; defaults 100 and 50): with device
# mismatch the whole lane's op at tt, seed 7001, failed every gmin and source step at the default and fell to a
# transient op; at 1000 dynamic gmin stepping completes (0.5039 V at the CTLE output, the value that the
# sparse solver finds; the design-failure note on the CTLE's bias under mismatch).
OP_OPTIONS = "itl1=1000 itl2=1000"
CLK_RSRC = 100.0              # bench clock source impedance, ohms
# The niceness of every ngspice run that the benches start (see the module's docstring): below the flow
# bench's one-thread steps at 0, which lie on the sign-off run's critical path. It orders who gets a core when
# all are busy and changes no result.
NGSPICE_NICENESS = 10


class SpiceError(RuntimeError):
    """An ngspice run failed or can't be trusted."""


# Every run's CPU seconds (user + system of its ngspice process, from the kernel's accounting of that child),
# by run folder, so that a bench can print what each of its phases cost even when phases run side by side.
_CPU_LOCK = threading.Lock()
CPU_S = {}


def process_cpu_seconds():
    """This process's CPU seconds and those of every child it has waited for (user + system): a bench's
    whole cost when it ends (its ngspice, Icarus and other runs included)."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def cpu_seconds(prefix):
    """The CPU seconds of every run so far whose folder lies under `prefix` (a folder path)."""
    pre = os.path.join(os.path.abspath(prefix), "")
    with _CPU_LOCK:
        return sum(v for k, v in CPU_S.items() if os.path.join(k, "").startswith(pre))


def spiceinit(folder, kit=True, sourcepath=None):
    """Writes the run's .spiceinit: one thread, and the kit's OSDI model when `kit`."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SpiceError("PDK_ROOT is not set")
        osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
        if not os.path.isfile(osdi):
            raise SpiceError(f"the kit's BSIM-CMG model {osdi} is missing")
        lines.append(f"osdi {osdi}")
    if sourcepath:
        lines.append(f"setcs sourcepath = ( $sourcepath '{sourcepath}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def ngspice_command(deck):
    """The command line of one ngspice run of `deck`: `nice -n K ngspice -b deck`, with K the step from this
    process's niceness up to NGSPICE_NICENESS (0 when it is there or above already)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not installed")
    nice = shutil.which("nice")
    if nice is None:
        raise SpiceError("nice (coreutils) is not installed: ngspice can't be started at its niceness")
    step = max(0, NGSPICE_NICENESS - os.nice(0))
    return [nice, "-n", str(step), ngspice, "-b", deck]


def judge(text, expect=(), where="ngspice", returncode=0, converged=True):
    """Judges an ngspice log; returns its figures or raises SpiceError (see the module's rules)."""
    lines = text.splitlines()
    bad = [ln.strip() for ln in lines if FAILURE.search(ln) and "no error" not in ln.lower()]
    if returncode != 0 or bad:
        raise SpiceError(f"{where}: ngspice failed (exit {returncode}): {bad[:3]}")
    if converged:
        nc = [ln.strip() for ln in lines if NOT_CONVERGED.search(ln)]
        if nc:
            raise SpiceError(f"{where}: the operating point did not converge by itself: {nc[:3]}")
    figures = figure_lines.read(lines)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{where}: ngspice printed no {', '.join(missing)}")
    return figures


def run(folder, deck_text, expect=(), log_name="run.log", kit=True, sourcepath=None, converged=True,
        timeout=None):
    """Runs one deck in `folder` (made if needed); returns its figures (see judge)."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder, kit=kit, sourcepath=sourcepath)
    deck = os.path.join(folder, "run.sp")
    body = deck_text.rstrip()
    if not body.lower().endswith(".end"):
        body += "\n.end"
    with open(deck, "w") as fh:
        fh.write(body + "\n")
    log = os.path.join(folder, log_name)
    cmd = ngspice_command(deck)
    try:
        with open(log, "w") as out:
            proc = subprocess.Popen(cmd, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not installed") from exc
    returncode, cpu = wait_child(proc, timeout)
    if returncode is None:
        raise SpiceError(f"{folder}: ngspice did not finish in {timeout} s")
    with open(log, errors="replace") as fh:
        text = fh.read()
    with _CPU_LOCK:
        CPU_S[os.path.abspath(folder)] = cpu
    return judge(text, expect, where=folder, returncode=returncode, converged=converged)


def wait_child(proc, timeout=None):
    """Waits for a Popen child by os.wait4, which also returns the kernel's account of its resources:
    (exit code, CPU seconds user + system). With `timeout` (s) a child still running then is killed and
    (None, its CPU seconds) returned."""
    import time
    end = None if timeout is None else time.monotonic() + timeout
    while True:
        flags = 0 if end is None else os.WNOHANG
        pid, status, usage = os.wait4(proc.pid, flags)
        if pid == proc.pid:
            proc.returncode = os.waitstatus_to_exitcode(status)
            return proc.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > end:
            proc.kill()
            pid, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
            return None, usage.ru_utime + usage.ru_stime
        time.sleep(0.05)

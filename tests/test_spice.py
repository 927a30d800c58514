# SPDX-License-Identifier: Apache-2.0
"""benchlib/spice.py, the project's one ngspice runner: it judges the log, not the exit code alone.

Fake ngspice executables print known logs (one of them its own niceness); one small RC deck runs in the real
ngspice at two niceness values."""
import math
import os
import shutil
import subprocess
import sys

import pytest

from benchlib import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CONVERGED = ("Warning: singular matrix:  check node n.xdut.nv0#t\nNote: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\n")


def _fake(tmp_path, monkeypatch, body, code=0):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    fake.write_text("#!/bin/sh\ncat <<'LOG'\n" + body + "LOG\nexit %d\n" % code)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")


def test_a_clean_log_gives_its_figures(tmp_path, monkeypatch):
    _fake(tmp_path, monkeypatch, CONVERGED + "gain_db = -3.5\nbw_ghz = 1.2e1\ngain_db = -3.25\n")
    figs = spice.run(str(tmp_path / "r"), "* t\nR1 a 0 1\n", ["gain_db", "bw_ghz"], kit=False)
    assert figs == {"gain_db": -3.25, "bw_ghz": 12.0}          # the last value of a name
    assert (tmp_path / "r" / "run.sp").read_text().rstrip().endswith(".end")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "run simulation(s) aborted",
    "Error: no such vector v(x)",
    "Note: Transient op started",
    "Warning: source stepping failed",
])
def test_an_abort_or_a_non_converged_operating_point_fails_with_exit_0(tmp_path, monkeypatch, line):
    _fake(tmp_path, monkeypatch, CONVERGED + line + "\nx_done = 1\n")
    with pytest.raises(spice.SpiceError):
        spice.run(str(tmp_path / "r"), "* t\n", ["x_done"], kit=False)


def test_a_non_zero_exit_or_a_missing_figure_fails(tmp_path, monkeypatch):
    _fake(tmp_path, monkeypatch, "x_done = 1\n", code=1)
    with pytest.raises(spice.SpiceError):
        spice.run(str(tmp_path / "r"), "* t\n", ["x_done"], kit=False)
    _fake(tmp_path, monkeypatch, "other = 2\n")
    with pytest.raises(spice.SpiceError):
        spice.run(str(tmp_path / "r2"), "* t\n", ["x_done"], kit=False)


def test_a_missing_ngspice_or_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError):
        spice.run(str(tmp_path / "r"), "* t\n", [], kit=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError):
        spice.run(str(tmp_path / "r3"), "* t\n", [], kit=True)


def _fake_python(tmp_path, monkeypatch, body):
    """A fake ngspice in Python (this interpreter), on PATH ahead of the real one."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    fake.write_text(f"#!{sys.executable}\nimport os, sys, time\n{body}")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")


def test_ngspice_runs_at_its_niceness_and_its_cpu_is_accounted(tmp_path, monkeypatch):
    """The child prints its own niceness: NGSPICE_NICENESS (or this process's, were it above); it burns about
    0.3 CPU s, which os.wait4 accounts to the run (nice(1) execs ngspice in the process it waits for)."""
    _fake_python(tmp_path, monkeypatch,
                 "t = time.process_time()\nwhile time.process_time() - t < 0.3:\n    pass\n"
                 "print(f'niceness = {os.nice(0)}')\nprint('x_done = 1')\n")
    own = os.nice(0)
    figs = spice.run(str(tmp_path / "r"), "* t\n", ["niceness", "x_done"], kit=False)
    assert spice.NGSPICE_NICENESS == 10
    assert figs["niceness"] == max(spice.NGSPICE_NICENESS, own)
    assert os.nice(0) == own                                    # the bench itself keeps its niceness
    assert 0.25 <= spice.CPU_S[str(tmp_path / "r")] < 5.0


def test_a_bench_above_the_niceness_is_not_lowered(tmp_path):
    """From a process at niceness 12 the step is 0: the run stays at 12 (it could not go lower)."""
    code = ("import os, sys; sys.path.insert(0, sys.argv[1]); os.nice(12 - os.nice(0)) if os.nice(0) < 12 "
            "else None; from benchlib import spice; print(spice.ngspice_command('d.sp')[1:3], os.nice(0))")
    out = subprocess.run([sys.executable, "-c", code, ROOT], capture_output=True, text=True, check=True).stdout
    step, level = out.rsplit(" ", 1)
    assert step == "['-n', '0']" and int(level) >= 12


def test_a_missing_nice_fails(tmp_path, monkeypatch):
    _fake(tmp_path, monkeypatch, "x_done = 1\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))              # the fake ngspice, and no nice
    with pytest.raises(spice.SpiceError, match="nice"):
        spice.run(str(tmp_path / "r"), "* t\n", ["x_done"], kit=False)


RC_DECK = """* an RC step: 1 kohm, 100 fF (tau 100 ps)
V1 in 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 100f
.control
tran 1p 1n
meas tran t_rise TRIG v(out) VAL=0.1 RISE=1 TARG v(out) VAL=0.9 RISE=1
meas tran vout_200p FIND v(out) AT=200p
print t_rise
print vout_200p
.endc
"""


def test_a_simulation_s_figures_do_not_depend_on_its_niceness(tmp_path, monkeypatch):
    """The real ngspice on an RC step, at NGSPICE_NICENESS and at 0: the same figures to the last digit, and the
    known answer (10-90 % rise 2.197 tau = 219.7 ps; at 200 ps 1 - exp(-1.95) = 0.858 of the step, whose
    10 ps edge counts as 5 ps of delay)."""
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    niced = spice.run(str(tmp_path / "niced"), RC_DECK, ["t_rise", "vout_200p"], kit=False)
    monkeypatch.setattr(spice, "NGSPICE_NICENESS", 0)
    plain = spice.run(str(tmp_path / "plain"), RC_DECK, ["t_rise", "vout_200p"], kit=False)
    assert niced == plain
    assert niced["t_rise"] == pytest.approx(219.7e-12, rel=0.01)
    assert niced["vout_200p"] == pytest.approx(1 - math.exp(-1.95), abs=0.005)

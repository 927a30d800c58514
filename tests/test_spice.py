# SPDX-License-Identifier: Apache-2.0
"""benches/spice.py, the project's one ngspice runner: it judges the log, not the exit code alone.

Fake ngspice executables print known logs; no simulation runs here."""
import os

import pytest

from benches import spice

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

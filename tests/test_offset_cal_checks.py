# SPDX-License-Identifier: Apache-2.0
"""The offset calibration's own checks (rtl/idryx_offset_cal.sv), each on a copy of rtl/ with a planted bug of
tests/faults/ applied (the product untouched):

- SETTLE_K >= 2, checked at elaboration: with tests/faults/offset_cal_settle_k_below_2.patch (SETTLE_K = 1)
  Icarus (iverilog -g2012, as the benches build), Verilator (--lint-only -Wall, as `make rtl`) and Yosys
  (read_slang, as `make rtl` and with the stock flow's own read_slang options) each stop with the check's
  message; the unpatched copy passes all of them;
- ksel changes only on entry to a comparator's settle step or to 0 outside the run, checked in simulation
  only: with tests/faults/offset_cal_ksel_off_settle_entry.patch (ksel cleared for one word where a trial's
  settle begins) the calibration's cocotb suite on the top (benches/logic/test_cal_top.py, Icarus) stops
  with the check's message and counts its tests failed; the unpatched copy fails none. The check's source is
  there without SYNTHESIS and gone with it (the stock flow's synthesis defines it).
"""
import os
import shutil
import subprocess

import pytest

from model import cocotb_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")
SETTLE_PATCH = os.path.join(FAULTS, "offset_cal_settle_k_below_2.patch")
KSEL_PATCH = os.path.join(FAULTS, "offset_cal_ksel_off_settle_entry.patch")
SETTLE_MESSAGE = "idryx_offset_cal: SETTLE_K below 2"
KSEL_MESSAGE = "idryx_offset_cal: ksel changed from"
TOP = "idryx_rx"
# the stock flow's read_slang options (its synthesis preamble, scripts/synth_preamble.tcl, with the slang front end)
FLOW_SLANG = f"-D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top {TOP}"


def copy_of_rtl(tmp_path, patch=None):
    """rtl/ copied into tmp_path/tree (with `patch` applied there): its sources in rtl/files.f's order."""
    tree = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "rtl"), tree / "rtl")
    if patch is not None:
        with open(patch) as fh:
            run = subprocess.run(["patch", "-p1", "--batch", "--silent"], cwd=tree, stdin=fh, capture_output=True,
                                 text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    return cocotb_run.rtl_files(str(tree))


def tool(cmd, cwd):
    if shutil.which(cmd[0]) is None:
        pytest.fail(f"{cmd[0]} is not on PATH: the elaboration check can't run")
    run = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return run.returncode, run.stdout + run.stderr


def elaborations(srcs, cwd):
    """{tool: (exit code, output)} of the three elaborations of the top."""
    return {
        "iverilog": tool(["iverilog", "-g2012", "-s", TOP, "-o", os.path.join(cwd, "top.vvp")] + srcs, cwd),
        "verilator": tool(["verilator", "--lint-only", "-Wall", "--top-module", TOP] + srcs, cwd),
        "yosys": tool(["yosys", "-p", f"read_slang {' '.join(srcs)}; hierarchy -check -top {TOP}"], cwd),
        "yosys, the flow's options": tool(["yosys", "-p", f"read_slang {FLOW_SLANG} {' '.join(srcs)}"], cwd),
    }


def test_settle_k_below_2_stops_every_elaboration(tmp_path):
    (tmp_path / "clean").mkdir()
    for name, (rc, out) in elaborations(copy_of_rtl(tmp_path / "clean"), str(tmp_path / "clean")).items():
        assert rc == 0 and SETTLE_MESSAGE not in out, f"{name} on the unpatched copy: exit {rc}\n{out[-2000:]}"
    (tmp_path / "planted").mkdir()
    srcs = copy_of_rtl(tmp_path / "planted", SETTLE_PATCH)
    assert "SETTLE_K = 8'd1;" in open(srcs[[os.path.basename(s) for s in srcs].index("idryx_offset_cal.sv")]).read()
    for name, (rc, out) in elaborations(srcs, str(tmp_path / "planted")).items():
        assert rc != 0, f"{name} elaborated SETTLE_K = 1\n{out[-2000:]}"
        assert SETTLE_MESSAGE in out, f"{name} stopped, but not on the check\n{out[-2000:]}"


def test_a_ksel_change_off_the_settle_entry_fails_the_calibration_suite(tmp_path):
    clean = copy_of_rtl(tmp_path / "clean")
    tests, failed = cocotb_run.run(TOP, clean, "benches.logic.test_cal_top", str(tmp_path / "clean_run"))
    assert tests == 3 and failed == 0, (tests, failed)
    assert KSEL_MESSAGE not in (tmp_path / "clean_run" / "sim.log").read_text()
    planted = copy_of_rtl(tmp_path / "planted", KSEL_PATCH)
    tests, failed = cocotb_run.run(TOP, planted, "benches.logic.test_cal_top", str(tmp_path / "planted_run"))
    assert tests == 3 and failed == 3, (tests, failed)
    log = (tmp_path / "planted_run" / "sim.log").read_text()
    # stopped where the first trial after comparator 0's first ends: ksel 1 -> 0 in the settle, k = 0
    assert f"{KSEL_MESSAGE} 0000001 to 0000000" in log and "(state 1, phase 0, left 2, k 0)" in log, log[-3000:]


def test_the_ksel_check_is_left_out_of_synthesis(tmp_path):
    # the check's source as a front end sees it without and with SYNTHESIS defined (Icarus's preprocessor):
    # its registers are there for simulation, and none is left with SYNTHESIS (the stock flow's read_slang
    # defines it), while the elaboration check of SETTLE_K stays in both
    src = os.path.join(ROOT, "rtl", "idryx_offset_cal.sv")
    seen = {}
    for key, defs in (("sim", []), ("synthesis", ["-DSYNTHESIS"])):
        out = tmp_path / f"{key}.v"
        rc, log = tool(["iverilog", "-E"] + defs + ["-o", str(out), src], str(tmp_path))
        assert rc == 0, log
        text = out.read_text()
        seen[key] = sorted(set(w for w in ("chk_armed", "chk_ksel", "chk_state", "chk_phase") if w in text))
        assert "SETTLE_K < 8'd2" in text and SETTLE_MESSAGE in text, key
    assert seen == {"sim": ["chk_armed", "chk_ksel", "chk_phase", "chk_state"], "synthesis": []}, seen

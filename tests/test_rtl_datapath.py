"""The datapath RTL in Icarus through cocotb (benches/logic/test_datapath.py), one build a top, in
build/work/rtl_datapath/. Fails when cocotb reports any failure, when no test ran, or when a top could not
be built or run."""
import os
import shutil

import pytest

from benches.logic import test_datapath as tdp

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BUILD = os.path.join(ROOT, "build", "work", "rtl_datapath")


@pytest.mark.parametrize("top", list(tdp.TOPS))
def test_rtl_datapath(top):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH: the RTL tests can't run")
    tests, failed = tdp.run_top(top, BUILD)
    assert tests == len(tdp.TOPS[top][1]), f"{top}: {tests} tests ran"
    assert failed == 0, f"{top}: {failed} of {tests} cocotb tests failed (see {BUILD}/{top}/sim.log)"

# SPDX-License-Identifier: Apache-2.0
"""The datapath RTL in Icarus through cocotb (benches/logic/test_datapath.py), one build a top, in the
test's own temporary folder. Fails when cocotb reports any failure, when no test ran, or when a top could not
be built or run."""
import shutil

import pytest

from benches.logic import test_datapath as tdp


@pytest.mark.parametrize("top", list(tdp.TOPS))
def test_rtl_datapath(top, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH: the RTL tests can't run")
    tests, failed = tdp.run_top(top, str(tmp_path))
    assert tests == len(tdp.TOPS[top][1]), f"{top}: {tests} tests ran"
    assert failed == 0, f"{top}: {failed} of {tests} cocotb tests failed (see {tmp_path}/{top}/sim.log)"

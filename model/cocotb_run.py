# SPDX-License-Identifier: Apache-2.0
"""Builds and runs one cocotb test module against one SystemVerilog top in Icarus: the runner of the closed-loop
co-simulation (model/cosim.py) and of the logic bench's suites (benches/logic_bench.py, benches/logic/).

Every source carries `timescale 1ps/1ps; the build is `iverilog -g2012` through
cocotb_tools.runner.get_runner("icarus"), in a build folder that the caller names. The test module is named
by its dotted path from the repository root (model.cosim, benches.logic.test_regs, ...): the root is put on
sys.path, which the runner hands to the simulator's Python as PYTHONPATH. The results file is read back:
no test run, a missing results file or a failed test raises or is counted, never passed. A simulation that
the RTL stops with an error (a $fatal of a simulation-only check: the simulator exits non-zero) counts the
tests that its results file gives as failed; with none failed there, it raises.
"""
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))      # the repository (this file: model/)
RTL = os.path.join(ROOT, "rtl")


def rtl_files(root=ROOT):
    """The rtl sources in the order of rtl/files.f (every module of the logic), as absolute paths; `root`: the
    tree whose rtl/ is read (default the project's; a test gives a patched copy)."""
    rtl = os.path.join(root, "rtl")
    flist = os.path.join(rtl, "files.f")
    if not os.path.isfile(flist):
        raise FileNotFoundError(f"{flist} is missing")
    out = []
    with open(flist) as fh:
        for line in fh:
            line = line.split("//")[0].split("#")[0].strip()
            if not line or line.startswith("-") or line.startswith("+"):
                continue
            path = line if os.path.isabs(line) else os.path.join(root, line)
            if not os.path.isfile(path):
                path = os.path.join(rtl, os.path.basename(line))
            if not os.path.isfile(path):
                raise FileNotFoundError(f"rtl/files.f names {line}, which does not exist")
            out.append(path)
    if not out:
        raise ValueError("rtl/files.f lists no source")
    return out


def run(toplevel, sources, test_module, build_dir, testcase=None, extra_env=None, quiet=True):
    """Build `sources` with top `toplevel` in build_dir and run cocotb module `test_module`.

    Returns (tests, failed). Raises RuntimeError when the simulation ended without a results file or ran
    no test.
    """
    from cocotb_tools.runner import get_runner, get_results

    for s in sources:
        if not os.path.isfile(s):
            raise FileNotFoundError(s)
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    os.makedirs(build_dir, exist_ok=True)
    runner = get_runner("icarus")
    log = os.path.join(build_dir, "build.log") if quiet else None
    runner.build(sources=list(sources), hdl_toplevel=toplevel, build_dir=build_dir,
                 build_args=["-g2012"], always=True, log_file=log)
    env = {"PYTHONDONTWRITEBYTECODE": "1"}
    env.update(extra_env or {})
    xml = os.path.join(build_dir, "results.xml")
    if os.path.exists(xml):
        os.remove(xml)
    try:
        runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build_dir,
                    test_dir=build_dir, testcase=testcase, extra_env=env, results_xml=xml,
                    log_file=os.path.join(build_dir, "sim.log") if quiet else None)
    except SystemExit as e:
        # the runner exits when the simulator failed, or (under pytest) when a test failed: read what it left
        if not os.path.isfile(xml):
            raise RuntimeError(f"{test_module} on {toplevel}: the simulation ended ({e.code}) without results "
                               f"(see {build_dir})") from None
    except RuntimeError as e:
        # the runner raises when the simulator's command exits non-zero (a $fatal in the RTL ends it so): the
        # results file, when there is one, counts the test that was stopped and those not run as failed
        if not os.path.isfile(xml):
            raise RuntimeError(f"{test_module} on {toplevel}: the simulator failed ({e}) without results "
                               f"(see {build_dir})") from None
        from pathlib import Path
        tests, failed = get_results(Path(xml))
        if failed == 0:
            raise RuntimeError(f"{test_module} on {toplevel}: the simulator failed ({e}) with no test failed "
                               f"(see {build_dir})") from None
        return tests, failed
    from pathlib import Path
    tests, failed = get_results(Path(xml))
    if tests == 0:
        raise RuntimeError(f"{test_module} on {toplevel}: no test ran (see {build_dir})")
    return tests, failed

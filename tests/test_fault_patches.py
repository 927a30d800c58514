# SPDX-License-Identifier: Apache-2.0
"""The planted faults' patches still apply to the product's files.

Each [[fault]] of the sign-off configuration names a patch in tests/faults/ that the sign-off run applies to a
copy of the project; a patch whose context no longer matches (a product file edited around it) makes that
fault an error instead of a caught slip. This test applies every patch of tests/faults/ to a copy of the files
it touches (patch --dry-run against a temporary tree, the product untouched) and checks that each patch starts
with the lines that say it is a deliberate test bug. Some patches are known answers of a check applied here,
each to a copy: the trim weights' (the fins it leaves), and three bugs of the logic's reset named by no
[[fault]], each caught by the logic bench's reset test (benches/logic/tb_reset.sv in Icarus and Verilator,
run_reset_test) on its patched copy of rtl/, which passes on an unpatched copy: the offset calibration's
trims without reset (tests/faults/offset_cal_trims_without_reset.patch: unknown outputs), the phase scan's
runs not cleared (train_scan_runs_not_cleared.patch: unknown outputs in Icarus and outputs that differ
between Icarus and Verilator), and the PRBS7 checker locking before its state is loaded
(prbs7_lock_before_priming.patch: no unknown output, but Icarus's training fails and its outputs differ
from every Verilator seed's, which train).
"""
import glob
import os
import re
import shutil
import subprocess

import importlib.util

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def touched(text):
    """The product files a unified diff touches (its +++ b/PATH lines)."""
    return re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.M)


def applies(patch_path, tree):
    """True when `patch -p1 --dry-run` in `tree` accepts the whole patch."""
    with open(patch_path) as fh:
        run = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--silent"], cwd=tree, stdin=fh,
                             capture_output=True, text=True)
    return run.returncode == 0


def test_there_are_patches_and_the_configuration_names_each_fault_patch():
    assert PATCHES, "no patch in tests/faults/"
    cfg = open(os.path.join(ROOT, "signoff", "idryx.toml")).read()
    named = re.findall(r'^patch\s*=\s*"([^"]+)"', cfg, flags=re.M)
    assert named
    for p in named:
        assert os.path.isfile(os.path.join(ROOT, p)), f"{p} is named by a [[fault]] and missing"


@pytest.mark.parametrize("path", PATCHES, ids=[os.path.basename(p) for p in PATCHES])
def test_patch_applies_to_a_copy(path, tmp_path):
    text = open(path).read()
    assert text.lstrip().lower().startswith("deliberate test bug"), "a planted bug says so in its first lines"
    files = touched(text)
    assert files, f"{path} touches no file"
    for f in files:
        src = os.path.join(ROOT, f)
        assert os.path.isfile(src), f"{path} patches {f}, which is missing"
        os.makedirs(os.path.dirname(os.path.join(tmp_path, f)), exist_ok=True)
        shutil.copy(src, os.path.join(tmp_path, f))
    assert applies(path, tmp_path), f"{os.path.basename(path)} no longer applies to {', '.join(files)}"


def test_a_patch_whose_context_moved_is_refused(tmp_path):
    # a known answer: the CTLE patch against a copy whose capacitor line was edited must fail
    path = os.path.join(ROOT, "tests", "faults", "ctle_long_caps_tenth.patch")
    os.makedirs(tmp_path / "circuits")
    text = open(os.path.join(ROOT, "circuits", "ctle.sp")).read().replace("C2 sp xa {1.8p", "C2 sp xa {1.9p")
    (tmp_path / "circuits" / "ctle.sp").write_text(text)
    assert not applies(path, tmp_path)


def test_the_trim_weights_patch_reverses_the_magnitude_bits_only(tmp_path):
    # a known answer: applied to a copy, the patch leaves trim0..trim4 with 16, 8, 4, 2, 1 fins (1, 2, 4, 8, 16
    # in the product) and the sign bit's 32 fins on xa as they are
    path = os.path.join(ROOT, "tests", "faults", "strongarm_trim_weights_reversed.patch")
    os.makedirs(tmp_path / "circuits")
    shutil.copy(os.path.join(ROOT, "circuits", "strongarm.sp"), tmp_path / "circuits" / "strongarm.sp")

    def fins(text):
        return {m.group(1): (m.group(2), int(m.group(3)))
                for m in re.finditer(r"^(NV\d) trim\d (x[ab]) trim\d vdd pmos_slvt nfin=(\d+) ", text, flags=re.M)}

    before = fins((tmp_path / "circuits" / "strongarm.sp").read_text())
    assert before == {"NV0": ("xb", 1), "NV1": ("xb", 2), "NV2": ("xb", 4), "NV3": ("xb", 8), "NV4": ("xb", 16),
                      "NV5": ("xa", 32)}
    with open(path) as fh:
        run = subprocess.run(["patch", "-p1", "--batch", "--silent"], cwd=tmp_path, stdin=fh,
                             capture_output=True, text=True)
    assert run.returncode == 0
    after = fins((tmp_path / "circuits" / "strongarm.sp").read_text())
    assert after == {"NV0": ("xb", 16), "NV1": ("xb", 8), "NV2": ("xb", 4), "NV3": ("xb", 2), "NV4": ("xb", 1),
                     "NV5": ("xa", 32)}


def _logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic_bench.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def _reset_test_on_a_copy(tmp_path, patch_name=None):
    """The logic bench's reset test on a copy of rtl/, with tests/faults/<patch_name> applied to it when named."""
    bench = _logic_bench()
    tree = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "rtl"), tree / "rtl")
    if patch_name:
        with open(os.path.join(ROOT, "tests", "faults", patch_name)) as fh:
            run = subprocess.run(["patch", "-p1", "--batch", "--silent"], cwd=tree, stdin=fh, capture_output=True,
                                 text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    return tree, bench, bench.run_reset_test(str(tmp_path / "work"), root=str(tree))


def test_the_reset_test_passes_on_a_copy_of_rtl(tmp_path):
    _, bench, res = _reset_test_on_a_copy(tmp_path)
    assert res["bad"] == [] and res["unknown"] == 0 and res["differences"] == 0
    assert res["steps_visited"] == 9 and res["passes_done"] == 2 and res["seeds"] == len(bench.VERILATOR_SEEDS)


def test_the_reset_test_counts_the_trims_left_without_reset(tmp_path):
    # the calibration's code registers without their reset: the trim outputs are unknown from the reset's
    # assertion on (in Icarus) until the host's TRIM writes, and the test counts them
    tree, _, res = _reset_test_on_a_copy(tmp_path, "offset_cal_trims_without_reset.patch")
    assert "code[c] <= '0" not in (tree / "rtl" / "idryx_offset_cal.sv").read_text()
    assert res["unknown"] >= 168 and res["bad"]


def test_the_reset_test_catches_the_scan_runs_not_cleared(tmp_path):
    # the scan's runs start from unreset values: Icarus's outputs go unknown (phase_code and SCAN_RUN's reads)
    # while its training still reaches every step and train_done, and Verilator's outputs differ from them
    tree, _, res = _reset_test_on_a_copy(tmp_path, "train_scan_runs_not_cleared.patch")
    assert "best_len <= '0;" not in (tree / "rtl" / "idryx_train.sv").read_text()
    assert res["unknown"] >= 8 and res["differences"] >= 8
    assert res["steps_visited"] == 9 and res["passes_done"] == 2
    assert any("unknown_outputs_after_reset" in b for b in res["bad"])


def test_the_reset_test_catches_the_checker_locking_before_priming(tmp_path):
    # the checker's lock test reads its state before any word has loaded it: no output is unknown in Icarus
    # (its unknown comparison takes the else branch), but its checker never locks and its training fails,
    # while every Verilator seed draws a state, trains and passes its checks: the traces differ
    tree, _, res = _reset_test_on_a_copy(tmp_path, "prbs7_lock_before_priming.patch")
    assert "wire lock_now = (chk_run" in (tree / "rtl" / "idryx_prbs7.sv").read_text()
    assert res["unknown"] == 0 and res["differences"] >= 1 and res["passes_done"] == 0
    assert not [b for b in res["bad"] if b.startswith("Verilator seed")]

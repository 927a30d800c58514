# SPDX-License-Identifier: Apache-2.0
"""The planted faults' patches still apply to the product's files.

Each [[fault]] of the sign-off configuration names a patch in tests/faults/ that the sign-off run applies to a
copy of the project; a patch whose context no longer matches (a product file edited around it) makes that
fault an error instead of a caught slip. This test applies every patch of tests/faults/ to a copy of the files
it touches (patch --dry-run against a temporary tree, the product untouched) and checks that each patch starts
with the lines that say it is a deliberate test bug. Some patches are known answers of a check applied here,
each to a copy: the trim weights' (the fins it leaves), and the offset calibration's trims without reset
(tests/faults/offset_cal_trims_without_reset.patch, named by no [[fault]]): the logic bench's reset test
counts no unknown output on the copy of rtl/ and at least one on the patched copy.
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
    text = open(os.path.join(ROOT, "circuits", "ctle.sp")).read().replace("C2 sp xa {700f", "C2 sp xa {710f")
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


def test_the_reset_test_counts_the_trims_left_without_reset(tmp_path):
    # the logic bench's reset test (benches/logic/tb_reset.sv) on a copy of rtl/: no unknown output; with the
    # planted bug applied to the copy (the calibration's code registers without their reset), the trim outputs
    # are unknown from the reset's assertion on, and the test counts them
    spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic_bench.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    path = os.path.join(ROOT, "tests", "faults", "offset_cal_trims_without_reset.patch")
    tree = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "rtl"), tree / "rtl")
    assert bench.run_reset_test(str(tmp_path / "clean"), root=str(tree)) == 0
    with open(path) as fh:
        run = subprocess.run(["patch", "-p1", "--batch", "--silent"], cwd=tree, stdin=fh, capture_output=True,
                             text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "code[c] <= '0" not in (tree / "rtl" / "idryx_offset_cal.sv").read_text()
    assert bench.run_reset_test(str(tmp_path / "planted"), root=str(tree)) >= 1

# SPDX-License-Identifier: Apache-2.0
"""The model's import graph: model.responses stands alone, model.frontend does not reach model.link (no import
circle), link.py keeps no copy of the responses, and the model imports no bench (the cocotb runner is
model/cocotb_run.py). Each import runs in a fresh Python, whose sys.modules is then read."""
import ast
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The packages above the model: the benches, their shared readers and runners, the records and explorations.
BENCH_PACKAGES = ("benches", "benchlib", "records", "explore")


def modules_after(statement):
    """The names in sys.modules that start with model or benches after `statement` in a fresh Python."""
    code = (f"import json, sys\n{statement}\n"
            "print(json.dumps(sorted(m for m in sys.modules if m.split('.')[0] in ('model', 'benches'))))")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    return set(json.loads(out.stdout.strip().splitlines()[-1]))


def imported_names(path):
    """Every module name that a file imports anywhere (top level or inside a function)."""
    with open(os.path.join(ROOT, path)) as fh:
        tree = ast.parse(fh.read())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(a.name for a in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{a.name}" for a in node.names)
    return names


def test_responses_imports_without_link_or_frontend():
    mods = modules_after("import model.responses")
    assert "model.responses" in mods
    assert "model.link" not in mods and "model.frontend" not in mods


def test_frontend_imports_responses_and_not_link():
    mods = modules_after("import model.frontend")
    assert "model.frontend" in mods and "model.responses" in mods
    assert "model.link" not in mods


@pytest.mark.parametrize("path", ["model/frontend.py", "model/responses.py"])
def test_no_import_of_link_anywhere_in_the_file(path):
    names = imported_names(path)
    assert "model.link" not in names, f"{path} imports model.link"


def test_the_model_imports_no_bench():
    mods = modules_after("import model.link, model.cosim, model.study")
    assert "model.cocotb_run" in mods
    assert not [m for m in mods if m.split(".")[0] in BENCH_PACKAGES]
    for f in sorted(os.listdir(os.path.join(ROOT, "model"))):
        if f.endswith(".py"):
            bad = [n for n in imported_names(os.path.join("model", f)) if n.split(".")[0] in BENCH_PACKAGES]
            assert not bad, f"model/{f} imports {bad}"


def test_link_keeps_no_copy_of_the_responses():
    from model import link, responses

    moved = [n for n, v in vars(responses).items()
             if not n.startswith("_") and (getattr(v, "__module__", None) == "model.responses" or n.isupper())
             and n != "UI"]
    assert {"cursors", "measured_response", "tx_response", "load_s21", "DT", "T_NEG"} <= set(moved)
    assert [n for n in moved if hasattr(link, n)] == []
    assert link.UI == responses.UI


def test_the_runner_finds_the_repository_and_the_rtl_list():
    from model import cocotb_run

    assert os.path.samefile(cocotb_run.ROOT, ROOT)
    with open(os.path.join(ROOT, "rtl", "files.f")) as fh:
        listed = [ln.split("//")[0].split("#")[0].strip() for ln in fh]
    listed = [ln for ln in listed if ln and not ln.startswith(("-", "+"))]
    files = cocotb_run.rtl_files()
    assert len(files) == len(listed) > 0
    assert all(os.path.isfile(f) and os.path.samefile(os.path.dirname(f), os.path.join(ROOT, "rtl")) for f in files)
    assert not os.path.exists(os.path.join(ROOT, "benches", "logic", "cocotb_run.py"))

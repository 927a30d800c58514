# SPDX-License-Identifier: Apache-2.0
"""docs/make_wires.py: the margins, the runs' trees from their provenance, and the inputs that must fail."""
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("make_wires", os.path.join(ROOT, "docs", "make_wires.py"))
mw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mw)


def test_margin_is_positive_when_met_for_max_and_min_rows():
    assert mw.margin({"name": "a", "max": 12}, 4.6) == pytest.approx(7.4)
    assert mw.margin({"name": "a", "max": 12}, 15.0) == pytest.approx(-3.0)
    assert mw.margin({"name": "b", "min": 10}, 16.8) == pytest.approx(6.8)
    assert mw.margin({"name": "b", "min": 10}, 9.0) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        mw.margin({"name": "c"}, 1.0)


def tree(folder, commit="abc1234", dirty=False, point="power/tt"):
    """A command point in the run folder (its command file) with a provenance.json of that tree."""
    d = os.path.join(folder, "spec", point)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "command.log.cmd"), "w") as fh:
        fh.write(".venv/bin/python benches/power.py\n")
    with open(os.path.join(d, "provenance.json"), "w") as fh:
        json.dump({"commit": commit, "dirty": dirty, "ngspice": "ngspice-45", "kit": None, "python": {}}, fh)


def write(folder, text, commit="abc1234", dirty=False):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as fh:
        fh.write(text)
    tree(folder, commit, dirty)


def test_values_are_read_and_garbled_or_missing_ones_fail(tmp_path):
    write(tmp_path / "a", "row,where,value,unit,netlist\nreturn_loss,ss,16.8,dB,schematic\n")
    assert mw.read_values(str(tmp_path / "a")) == {("return_loss", "ss"): 16.8}
    write(tmp_path / "b", "row,where,value,unit,netlist\nreturn_loss,ss,sixteen,dB,schematic\n")
    with pytest.raises(ValueError):
        mw.read_values(str(tmp_path / "b"))
    write(tmp_path / "c", "row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        mw.read_values(str(tmp_path / "c"))
    with pytest.raises(FileNotFoundError):
        mw.read_values(str(tmp_path / "none"))


def test_a_row_missing_from_the_doubled_run_fails(tmp_path):
    write(tmp_path / "base", "row,where,value,unit,netlist\nreturn_loss,ss,16.8,dB,schematic\n")
    write(tmp_path / "wires", "row,where,value,unit,netlist\nreturn_loss,tt,17.0,dB,schematic\n")
    with pytest.raises((KeyError, FileNotFoundError)):
        mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"))


def test_a_bench_named_not_run_is_printed_so(tmp_path):
    write(tmp_path / "base", "row,where,value,unit,netlist\nreturn_loss,ss,16.8,dB,schematic\n"
                             "offset_trimmed,tt,3.2,mV,schematic\n")
    write(tmp_path / "wires", "row,where,value,unit,netlist\nreturn_loss,ss,16.7,dB,schematic\n")
    mw.EXTRA_SAVED = mw.EXTRA
    mw.EXTRA = []
    try:
        text = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), {"lane": "no CPU time left"})
    finally:
        mw.EXTRA = mw.EXTRA_SAVED
    assert "| `offset_trimmed` | tt | <= 12 mV | 3.2 | 8.8 | not run: no CPU time left | | |" in text
    assert "| `return_loss` | ss | >= 10 dB | 16.8 | 6.8 | 16.7 | 6.7 | -0.1 |" in text


def test_a_row_whose_bench_ran_and_printed_nothing_is_shown_failing(tmp_path):
    write(tmp_path / "base", "row,where,value,unit,netlist\ntraining,ss,53856,symbols,schematic\n")
    write(tmp_path / "wires", "row,where,value,unit,netlist\nreturn_loss,ss cwire=3e-16,16.7,dB,schematic\n")
    log = tmp_path / "wires" / "spec" / "model" / "ss_cwire_3e-16"
    os.makedirs(log)
    (log / "command.log").write_text("ser_long = 1e-14\ntraining_done_long = 0\n")
    tree(str(tmp_path / "wires"), point="model/ss_cwire_3e-16")
    saved, mw.EXTRA = mw.EXTRA, []
    try:
        text = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"))
    finally:
        mw.EXTRA = saved
    assert "| `training` | ss | <= 1e+05 symbols | 5.39e+04 | 4.61e+04 | **no figure**" in text
    # a bench that did not run at that corner at all fails the generator
    for name in ("command.log", "command.log.cmd", "provenance.json"):
        os.remove(log / name)
    saved, mw.EXTRA = mw.EXTRA, []
    try:
        with pytest.raises(FileNotFoundError):
            mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"))
    finally:
        mw.EXTRA = saved


def test_a_failing_margin_is_marked_in_both_columns_and_both_commits_are_named(tmp_path):
    write(tmp_path / "base", "row,where,value,unit,netlist\nprbs_long,tt,3,errors,schematic\n"
                             "return_loss,tt,16.8,dB,schematic\n")
    write(tmp_path / "wires", "row,where,value,unit,netlist\nprbs_long,tt cwire=3e-16,0,errors,schematic\n"
                              "return_loss,tt cwire=3e-16,9.0,dB,schematic\n")
    saved, mw.EXTRA = mw.EXTRA, []
    try:
        same = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"))
        tree(str(tmp_path / "wires"), commit="def5678", dirty=True)
        text = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"))
    finally:
        mw.EXTRA = saved
    assert "| `prbs_long` | tt | <= 0 bits | 3 | -3 **(fails)** | 0 | 0 | -3 |" in text
    assert "| `return_loss` | tt | >= 10 dB | 16.8 | 6.8 | 9 | -1 **(fails)** | -7.8 |" in text
    assert ("at commit abc1234, the tree with no uncommitted changes and at commit def5678, with changes not yet "
            "committed, schematic") in text
    assert "both at commit abc1234, the tree with no uncommitted changes, schematic" in same


def test_a_missing_provenance_or_two_trees_fail(tmp_path):
    write(tmp_path / "base", "row,where,value,unit,netlist\nreturn_loss,tt,16.8,dB,schematic\n")
    write(tmp_path / "wires", "row,where,value,unit,netlist\nreturn_loss,tt cwire=3e-16,16.7,dB,schematic\n")
    write(tmp_path / "power", "row,where,value,unit,netlist\nenergy_long,tt cwire=3e-16,0.22,pJ/b,schematic\n",
          commit="def5678")
    folders = [str(tmp_path / "wires"), str(tmp_path / "power")]
    with pytest.raises(mw.provenance.ProvenanceError, match="different trees"):   # the wires folders disagree
        mw.tables(str(tmp_path / "base"), folders)
    tree(str(tmp_path / "base"), commit="fedcba9", point="lane/tt")               # two trees in one run
    with pytest.raises(mw.provenance.ProvenanceError, match="different trees"):
        mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"))
    os.remove(tmp_path / "base" / "spec" / "lane" / "tt" / "provenance.json")     # a point without its record
    with pytest.raises(mw.provenance.ProvenanceError, match="missing"):
        mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"))
    with pytest.raises(SystemExit):                                               # the commit is no argument
        mw.main([str(tmp_path / "base"), "abc1234", str(tmp_path / "wires"), "--wires-commit", "abc1234"])

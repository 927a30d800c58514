# SPDX-License-Identifier: Apache-2.0
"""docs/make_wires.py: the margins, and the inputs that must fail."""
import importlib.util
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


def write(folder, text):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as fh:
        fh.write(text)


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
        mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), "abc")


def test_a_bench_named_not_run_is_printed_so(tmp_path):
    write(tmp_path / "base", "row,where,value,unit,netlist\nreturn_loss,ss,16.8,dB,schematic\n"
                             "offset_trimmed,tt,3.2,mV,schematic\n")
    write(tmp_path / "wires", "row,where,value,unit,netlist\nreturn_loss,ss,16.7,dB,schematic\n")
    mw.EXTRA_SAVED = mw.EXTRA
    mw.EXTRA = []
    try:
        text = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), "abc", {"lane": "no CPU time left"})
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
    saved, mw.EXTRA = mw.EXTRA, []
    try:
        text = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), "abc")
    finally:
        mw.EXTRA = saved
    assert "| `training` | ss | <= 1e+05 symbols | 5.39e+04 | 4.61e+04 | **no figure**" in text
    # a bench that did not run at that corner at all fails the generator
    os.remove(log / "command.log")
    saved, mw.EXTRA = mw.EXTRA, []
    try:
        with pytest.raises(FileNotFoundError):
            mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), "abc")
    finally:
        mw.EXTRA = saved


def test_a_failing_margin_is_marked_in_both_columns_and_both_commits_are_named(tmp_path):
    write(tmp_path / "base", "row,where,value,unit,netlist\nprbs_long,tt,3,errors,schematic\n"
                             "return_loss,tt,16.8,dB,schematic\n")
    write(tmp_path / "wires", "row,where,value,unit,netlist\nprbs_long,tt cwire=3e-16,0,errors,schematic\n"
                              "return_loss,tt cwire=3e-16,9.0,dB,schematic\n")
    saved, mw.EXTRA = mw.EXTRA, []
    try:
        text = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), "abc", wires_commit="def")
        same = mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), "abc")
    finally:
        mw.EXTRA = saved
    assert "| `prbs_long` | tt | <= 0 bits | 3 | -3 **(fails)** | 0 | 0 | -3 |" in text
    assert "| `return_loss` | tt | >= 10 dB | 16.8 | 6.8 | 9 | -1 **(fails)** | -7.8 |" in text
    assert "at commits abc and def" in text and "both at commit abc" in same

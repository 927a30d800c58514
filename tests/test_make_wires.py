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
    with pytest.raises(KeyError):
        mw.tables(str(tmp_path / "base"), str(tmp_path / "wires"), "abc")

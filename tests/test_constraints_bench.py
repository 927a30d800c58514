# SPDX-License-Identifier: Apache-2.0
"""benches/constraints.py: its readers on one run's report and written SDC (tests/cases/constraints/, known
answers in its README) and on edited copies, and the bench's OpenSTA session end to end on a small netlist
with flow/constraint.sdc, an edited copy of it, and the derate fault's patch applied."""
import os
import shutil
import subprocess

import pytest

from benches import constraints

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "constraints")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")


def case_text(name):
    with open(os.path.join(CASE, name)) as f:
        return f.read()


REPORT = case_text("constraints.rpt")
WRITTEN = case_text("constraints_in_force.sdc")


# ---------------------------------------------------------------- the readers

def test_known_answers():
    figs = constraints.figures(REPORT, WRITTEN)
    assert figs["derate_pct"] == pytest.approx(5.0)
    assert figs["word_clock_period_ns"] == pytest.approx(2.0)
    assert figs["capture_clock_period_ns"] == pytest.approx(0.5)


def test_ps_are_scaled_to_ns():
    # the report's time unit is applied: the same table in ns gives periods 1000 times larger
    figs = constraints.figures(REPORT.replace(" time 1ps", " time 1ns"), WRITTEN)
    assert figs["word_clock_period_ns"] == pytest.approx(2000.0)
    assert figs["capture_clock_period_ns"] == pytest.approx(500.0)


def test_clocks_are_not_swapped():
    text = REPORT.replace("clk_cap                 500.00", "clk_cap                 400.00")
    figs = constraints.figures(text, WRITTEN)
    assert figs["capture_clock_period_ns"] == pytest.approx(0.4)
    assert figs["word_clock_period_ns"] == pytest.approx(2.0)


def derate(lines):
    return constraints.figures(REPORT, "\n".join(lines) + "\n")["derate_pct"]


def test_late_and_early_swapped_give_a_negative_derate():
    assert derate(["set_timing_derate -early 1.0500", "set_timing_derate -late 0.9500"]) == pytest.approx(-5.0)


@pytest.mark.parametrize("lines,pct", [
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -late 1.0500", "set_timing_derate -early 0.9700"], 3.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0300"], 3.0),
    (["set_timing_derate -late 1.0300", "set_timing_derate -early 0.9500"], 3.0),
    (["set_timing_derate -early 0.9000", "set_timing_derate -late 1.1000"], 10.0),
])
def test_the_smaller_side_is_taken_in_either_order(lines, pct):
    assert derate(lines) == pytest.approx(pct)


@pytest.mark.parametrize("lines", [
    [],                                                                    # no derate in force
    ["set_timing_derate -late 1.0500"],                                    # no early derate
    ["set_timing_derate -early 0.9500"],                                   # no late derate
])
def test_a_derate_left_out_reads_zero(lines):
    assert derate(lines) == pytest.approx(0.0)


def test_a_derate_on_cells_only_leaves_the_nets_underated():
    assert derate(["set_timing_derate -early -cell_delay 0.9500",
                   "set_timing_derate -late -cell_delay 1.0500"]) == pytest.approx(0.0)


def test_a_derate_line_continued_after_a_backslash_is_read():
    assert derate(["set_timing_derate -early 0.9500", "set_timing_derate -late\\", "    1.0300"]) == pytest.approx(3.0)


@pytest.mark.parametrize("line", [
    "set_timing_derate -early 0.9x00",                                     # garbled value
    "set_timing_derate -early -rise 0.9500",                               # an option the reader does not know
    "set_timing_derate -early 0.9500 [get_cells {u_cal/x}]",               # a derate on objects
])
def test_an_unread_derate_line_fails(line):
    with pytest.raises(constraints.ConstraintsError):
        derate([line, "set_timing_derate -late 1.0500"])


@pytest.mark.parametrize("clock", ["clk_word", "clk_cap"])
def test_a_missing_clock_fails(clock):
    text = REPORT.replace(f"{clock}  ", "clk_other  ", 1)
    assert "clk_other" in text
    with pytest.raises(constraints.ConstraintsError, match="no clock"):
        constraints.figures(text, WRITTEN)


@pytest.mark.parametrize("old,new", [
    ("2000.00", "2000.x0"),                                                # garbled period
    ("clk_cap                 500.00        0.00    250.00", "clk_cap"),   # a clock line cut short
    (" time 1ps", " time 1furlong"),                                       # an unknown unit
    (" time 1ps", " times 1ps"),                                           # no time unit
    ("== end\n", "== end\nclk_word 2000\n"),                                # lines after the end
    ("== end\n", "== end\n== later\n"),                                     # a section after the end
    ("# written by", "written by"),                                        # a line before the sections
])
def test_garbled_input_fails(old, new):
    assert old in REPORT
    with pytest.raises(constraints.ConstraintsError):
        constraints.figures(REPORT.replace(old, new), WRITTEN)


@pytest.mark.parametrize("cut", ["== units", "== clocks", "== end"])
def test_a_missing_section_fails(cut):
    with pytest.raises(constraints.ConstraintsError, match="no section"):
        constraints.figures(REPORT.replace(cut, "== something else"), WRITTEN)


def test_a_section_twice_fails():
    with pytest.raises(constraints.ConstraintsError, match="twice"):
        constraints.figures(REPORT.replace("== end", "== units\n time 1ps\n== end"), WRITTEN)


@pytest.mark.parametrize("text", ["", "== end\n"])
def test_an_empty_report_fails(text):
    with pytest.raises(constraints.ConstraintsError):
        constraints.figures(text, WRITTEN)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(constraints.ConstraintsError, match="missing"):
        constraints.read(str(tmp_path / "constraints.rpt"))


# ---------------------------------------------------------------- the flow's variables

VARS = ("CORNERS: slow fast\nSLOW_LIB_FILES: a_SS.lib b_SS.lib.gz\nFAST_LIB_FILES: a_FF.lib b_FF.lib.gz\n"
        "RESULTS_DIR: /w/results\nDESIGN_NAME: idryx_rx\nIDRYX_STA_REPORT_TCL: /r/flow/sta_report.tcl\n")


def test_flow_vars_known_answer():
    fvars = constraints.flow_vars(VARS)
    libs = constraints.corner_libs(fvars)
    assert libs == {"slow": ["a_SS.lib", "b_SS.lib.gz"], "fast": ["a_FF.lib", "b_FF.lib.gz"]}
    assert fvars["RESULTS_DIR"] == "/w/results"
    assert fvars["IDRYX_STA_REPORT_TCL"] == "/r/flow/sta_report.tcl"


@pytest.mark.parametrize("text", [
    VARS.replace("FAST_LIB_FILES: a_FF.lib b_FF.lib.gz\n", ""),            # a variable missing
    VARS.replace("IDRYX_STA_REPORT_TCL: /r/flow/sta_report.tcl\n", ""),   # the report's procs not given
    VARS.replace("a_FF.lib b_FF.lib.gz", ""),                              # an empty list
    VARS + "DESIGN_NAME: other\n",                                         # a variable twice
    VARS + "make: *** No rule to make target\n",                           # an unread line
])
def test_flow_vars_missing_or_garbled_fail(text):
    with pytest.raises(constraints.ConstraintsError):
        constraints.flow_vars(text)


def test_corners_other_than_slow_and_fast_fail():
    fvars = constraints.flow_vars(VARS.replace("CORNERS: slow fast", "CORNERS: slow"))
    with pytest.raises(constraints.ConstraintsError, match="corners"):
        constraints.corner_libs(fvars)


# ---------------------------------------------------------------- the bench end to end (OpenSTA, small netlist)

def small_run(tmp_path, sdc=SDC):
    """The bench's steps but synthesis, on tests/cases/constraints/idryx_rx_small.v put where the flow's
    synthesis leaves its netlist."""
    out = tmp_path / "run"
    results = out / "orfs" / "results" / "asap7" / "idryx_rx" / "base"
    results.mkdir(parents=True)
    shutil.copy(os.path.join(CASE, "idryx_rx_small.v"), results / "1_2_yosys.v")
    return constraints.run(str(out), synthesise=False, sdc=str(sdc))


def edited_sdc(tmp_path, old, new):
    text = open(SDC).read()
    assert old in text
    path = tmp_path / "constraint.sdc"
    path.write_text(text.replace(old, new))
    return path


def test_the_design_sdc_on_a_small_netlist(tmp_path):
    figs = small_run(tmp_path)
    assert figs == {"derate_pct": pytest.approx(5.0), "word_clock_period_ns": pytest.approx(2.0),
                    "capture_clock_period_ns": pytest.approx(0.5)}


@pytest.mark.parametrize("old,new", [
    ("{u_cap.word_q* u_cap.full_q* u_cap.raw*}", "{u_cap.word_q* u_cap.fill_q* u_cap.raw*}"),   # one of a list
    ("{u_cap.kbit_q*}]", "{u_cap.kbit*_q}]"),                             # the select's capture register
    ("reg_addr[*] reg_wdata[*]", "reg_addr[*] reg_data[*]"),               # a bus port that is not there
    ("nets clk_word", "nets clk_wrd"),                                     # the word clock's net
])
def test_a_pattern_that_matches_nothing_stops_the_bench(tmp_path, old, new):
    with pytest.raises(constraints.ConstraintsError, match="OpenSTA stopped"):
        small_run(tmp_path, edited_sdc(tmp_path, old, new))


def test_no_report_procs_stop_the_bench(tmp_path, monkeypatch):
    """flow/sta_report.tcl not where the flow's make says: OpenSTA stops, and the bench with it."""
    real = constraints.flow_vars
    monkeypatch.setattr(constraints, "flow_vars",
                        lambda text: dict(real(text), IDRYX_STA_REPORT_TCL=str(tmp_path / "no_procs.tcl")))
    with pytest.raises(constraints.ConstraintsError, match="OpenSTA stopped.*IDRYX_STA_REPORT_TCL"):
        small_run(tmp_path)


def test_the_derate_fault_reads_zero(tmp_path):
    tree = tmp_path / "tree"
    (tree / "flow").mkdir(parents=True)
    shutil.copy(SDC, tree / "flow" / "constraint.sdc")
    with open(os.path.join(ROOT, "tests", "faults", "sdc_derate_left_out.patch")) as fh:
        subprocess.run(["patch", "-p1", "--batch", "--silent"], cwd=tree, stdin=fh, check=True)
    figs = small_run(tmp_path, tree / "flow" / "constraint.sdc")
    assert figs["derate_pct"] == pytest.approx(0.0)
    assert figs["word_clock_period_ns"] == pytest.approx(2.0)


def test_no_stock_flow_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert constraints.main(["--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_no_sta_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    out = tmp_path / "run"
    results = out / "orfs" / "results" / "asap7" / "idryx_rx" / "base"
    results.mkdir(parents=True)
    shutil.copy(os.path.join(CASE, "idryx_rx_small.v"), results / "1_2_yosys.v")
    # the search path without the folders that hold sta: make and the shell's tools stay
    path = os.pathsep.join(d for d in os.environ["PATH"].split(os.pathsep)
                           if not os.path.isfile(os.path.join(d, "sta")))
    assert shutil.which("make", path=path) and not shutil.which("sta", path=path)
    monkeypatch.setenv("PATH", path)
    assert constraints.main(["--out", str(out), "--no-synth"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sta can't be run" in captured.err

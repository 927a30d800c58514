# SPDX-License-Identifier: Apache-2.0
"""The training trace: docs/make_training.py's reader and checks on the hand-written case tests/cases/training
(known values), the inputs that must fail (missing, garbled, a symbol axis that does not increase, a trace
that disagrees with its run), and model/cosim.py's trace of a short closed loop (RTL in Icarus): read back,
and the loop's results the same with and without it."""
import importlib.util
import json
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASE = os.path.join(ROOT, "tests", "cases", "training")

from model import cosim  # noqa: E402

spec = importlib.util.spec_from_file_location("make_training", os.path.join(ROOT, "docs", "make_training.py"))
mt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mt)


@pytest.fixture
def run(tmp_path):
    dest = tmp_path / "run"
    shutil.copytree(CASE, dest)
    return dest


def trace_path(run):
    return run / "training_long.csv"


def lines(run):
    return trace_path(run).read_text().splitlines()


def write_lines(run, ls):
    trace_path(run).write_text("\n".join(ls) + "\n")


def data_index(ls, n):
    """The index in ls of data row n (0 = the first row after the header)."""
    head = next(i for i, line in enumerate(ls) if line.startswith("symbols,"))
    return head + 1 + n


def set_field(run, row, column, value):
    ls = lines(run)
    i = data_index(ls, row)
    fields = ls[i].split(",")
    fields[cosim.TRACE_COLUMNS.index(column)] = str(value)
    ls[i] = ",".join(fields)
    write_lines(run, ls)


# ---------------------------------------------------------------- the reader on the case

def test_the_case_reads_with_its_known_values(run):
    t = mt.read_trace(str(trace_path(run)))
    c = t["columns"]
    assert t["rows"] == 8
    assert t["meta"]["channel"] == "long" and t["meta"]["interval_words"] == 8
    assert c["symbols"].tolist() == [16, 144, 272, 400, 528, 656, 784, 912]
    assert c["words"].tolist() == [1, 9, 17, 25, 33, 41, 49, 57]
    assert c["step"].tolist() == [0, 1, 1, 2, 3, 8, 5, 7]
    assert c["cal_state"].tolist()[:3] == [0, 1, 1] and c["cal_k"][2] == 3 and c["cal_bit"][2] == 2
    assert c["th_cal"].tolist() == [0, 1, 1, 0, 0, 0, 0, 0]
    # comparator 1 (slice 0, index 1) searched at -16, then settled at +3; comparator 27 at +31 from row 4 on
    assert c["trim1"].tolist() == [0, 0, -16, 3, 3, 3, 3, 3]
    assert c["trim27"].tolist() == [0, 0, 0, 31, 31, 31, 31, 31]
    assert c["trim21"][2] == -7 and c["trim7"][2] == 5
    assert c["span"].tolist() == [3, 3, 3, 3, 1, 2, 2, 2]
    assert c["phase_code"].tolist() == [0, 0, 0, 4, 6, -1, -3, -3]
    assert c["loop_phase"][5] == -5 and c["scan_offset"][5] == 4
    assert [int(c[f"tap{i}"][-1]) for i in range(5)] == [-2, 61, 3, -1, 0] and c["d1"][-1] == 5
    assert c["tap1"][0] == 64
    assert c["err_count"].tolist() == [0, 0, 0, 0, 0, 9, 2, 0] and c["bit_count"][5] == 640
    assert c["lost_count"][6] == 1 and c["prbs_lock"].tolist() == [0, 0, 0, 0, 0, 1, 1, 1]


def test_the_writer_and_the_reader_agree(tmp_path):
    rows = []
    for n in range(3):
        w = 1 + 4 * n
        rows.append([16 * w, w, n, 1, n, 5 - n, 1] + [n - c for c in range(28)] + [n, -n, -2 * n, n]
                    + [n, 64 - n, -n, 0, 2] + [-n, 1, 7 * n, 32 * n, 0])
    path = tmp_path / "t.csv"
    cosim.write_trace(str(path), rows, "long", 4)
    t = mt.read_trace(str(path))
    assert t["meta"]["interval_words"] == 4
    for i, name in enumerate(cosim.TRACE_COLUMNS):
        assert t["columns"][name].tolist() == [r[i] for r in rows], name
    with pytest.raises(ValueError):
        cosim.write_trace(str(path), [rows[0][:-1]], "long", 4)


# ---------------------------------------------------------------- inputs that must fail

def test_a_missing_trace_fails(run):
    os.remove(trace_path(run))
    with pytest.raises(mt.TrainingError, match="missing"):
        mt.read_trace(str(trace_path(run)))


@pytest.mark.parametrize("row, column, value", [
    (3, "span", "x"),          # not a number
    (3, "span", "2.5"),        # not an integer
    (3, "span", ""),           # empty
    (3, "span", "4"),          # outside the span codes
    (2, "trim5", "32"),        # outside the trim codes
    (1, "step", "9"),          # no such step
    (4, "err_count", "-1"),    # a negative count
])
def test_a_garbled_field_fails(run, row, column, value):
    set_field(run, row, column, value)
    with pytest.raises(mt.TrainingError):
        mt.read_trace(str(trace_path(run)))


def test_a_short_row_a_bad_header_or_missing_lines_fail(run):
    original = lines(run)
    ls = list(original)
    i = data_index(ls, 2)
    ls[i] = ls[i].rsplit(",", 1)[0]
    write_lines(run, ls)
    with pytest.raises(mt.TrainingError, match="fields"):
        mt.read_trace(str(trace_path(run)))
    # two columns swapped in the header
    ls = list(original)
    h = data_index(ls, 0) - 1
    ls[h] = ls[h].replace("span,phase_code", "phase_code,span")
    write_lines(run, ls)
    with pytest.raises(mt.TrainingError, match="header"):
        mt.read_trace(str(trace_path(run)))
    # no interval line
    write_lines(run, [line for line in original if not line.startswith("# interval_words")])
    with pytest.raises(mt.TrainingError, match="interval_words"):
        mt.read_trace(str(trace_path(run)))
    # the header alone, and one row
    write_lines(run, original[:h + 1])
    with pytest.raises(mt.TrainingError, match="rows"):
        mt.read_trace(str(trace_path(run)))
    write_lines(run, original[:h + 2])
    with pytest.raises(mt.TrainingError, match="rows"):
        mt.read_trace(str(trace_path(run)))
    # not text at all
    trace_path(run).write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00")
    with pytest.raises(mt.TrainingError):
        mt.read_trace(str(trace_path(run)))


def test_a_symbol_axis_that_does_not_increase_fails(run):
    original = lines(run)
    # two rows swapped
    ls = list(original)
    a, b = data_index(ls, 3), data_index(ls, 4)
    ls[a], ls[b] = ls[b], ls[a]
    write_lines(run, ls)
    with pytest.raises(mt.TrainingError, match="does not increase"):
        mt.read_trace(str(trace_path(run)))
    # a row repeated
    ls = list(original)
    ls.insert(data_index(ls, 5), ls[data_index(ls, 5)])
    write_lines(run, ls)
    with pytest.raises(mt.TrainingError, match="does not increase"):
        mt.read_trace(str(trace_path(run)))
    # the last row's symbols fall back (its words unchanged)
    write_lines(run, original)
    set_field(run, 7, "symbols", 700)
    with pytest.raises(mt.TrainingError, match="does not increase"):
        mt.read_trace(str(trace_path(run)))
    # increasing, but not 16 symbols a word, or not at the interval
    write_lines(run, original)
    set_field(run, 7, "symbols", 1000)
    with pytest.raises(mt.TrainingError, match="a word"):
        mt.read_trace(str(trace_path(run)))
    write_lines(run, original)
    set_field(run, 7, "symbols", 16 * 65)
    set_field(run, 7, "words", 65)
    with pytest.raises(mt.TrainingError, match="words 1"):
        mt.read_trace(str(trace_path(run)))


# ---------------------------------------------------------------- the figure from the case run folder

def test_the_case_draws_the_figure_naming_its_commit(run, tmp_path, capsys):
    png = tmp_path / "training.png"
    mt.main([str(run), "--png", str(png)])
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size > 10000
    assert "8 rows" in capsys.readouterr().out
    from PIL import Image
    caption = Image.open(png).text["Description"]
    assert caption.startswith("Generated by docs/make_training.py (make training) from the model bench's run")
    assert "commit abc1234, the tree with no uncommitted changes" in caption
    assert "one row every 8 words (128 symbols)" in caption
    assert "outside the project" in caption and str(tmp_path) not in caption


def test_the_run_named_in_the_caption():
    folder = os.path.join(mt.ROOT, "build", "model_tt", "spec", "model", "tt")
    assert "`signoff sim signoff/idryx.toml model --corner tt --out build/model_tt`" in mt.run_named(folder, "tt")
    other = os.path.join(mt.ROOT, "build", "signoff", "idryx", "spec", "model", "tt")
    assert mt.run_named(other, "tt") == "the model bench's run at tt in build/signoff/idryx/spec/model/tt"


def draw_fails(run, tmp_path, match):
    png = tmp_path / "training.png"
    with pytest.raises(mt.TrainingError, match=match):
        mt.main([str(run), "--png", str(png)])
    assert not png.exists()


@pytest.mark.parametrize("column, value", [("span", 1), ("phase_code", 3), ("tap0", 2), ("tap1", 62),
                                           ("d1", -5)])
def test_a_last_row_other_than_the_benchs_settings_fails(run, tmp_path, column, value):
    set_field(run, 7, column, value)
    draw_fails(run, tmp_path, "ends with " + ("ffe" if column.startswith("tap") else column))


def test_taps_in_the_wrong_order_fail(run, tmp_path):
    # the bench's FFE taps reversed: the trace's -2, 61, 3, -1, 0 no longer agree
    path = run / "model_out.json"
    data = json.loads(path.read_text())
    for i, v in enumerate([0, -1, 3, 61, -2]):
        data["figures"][f"ffe_tap{i}_long"] = v
    path.write_text(json.dumps(data))
    draw_fails(run, tmp_path, "ends with ffe")


def test_a_step_other_than_the_runs_record_fails(run, tmp_path):
    set_field(run, 4, "step", 2)           # the record has span (3) from symbol 528 on
    draw_fails(run, tmp_path, "step at symbol 528")
    set_field(run, 4, "step", 3)
    path = run / "model_out.json"
    data = json.loads(path.read_text())
    data["runs"]["long"]["cosim"]["steps"][1] = [160, 1]      # the record's cal begins after row 144
    path.write_text(json.dumps(data))
    draw_fails(run, tmp_path, "step at symbol 144")


def test_missing_or_wrong_run_files_fail(run, tmp_path):
    os.remove(run / "provenance.json")
    draw_fails(run, tmp_path, "provenance")
    shutil.copy(os.path.join(CASE, "provenance.json"), run / "provenance.json")
    (run / "header.spice").write_text("* ss\n")
    draw_fails(run, tmp_path, "corner tt")
    shutil.copy(os.path.join(CASE, "header.spice"), run / "header.spice")
    (run / "model_out.json").write_text('{"figures": {}}')
    draw_fails(run, tmp_path, "model_out.json")
    os.remove(run / "model_out.json")
    draw_fails(run, tmp_path, "missing")
    shutil.copy(os.path.join(CASE, "model_out.json"), run / "model_out.json")
    ls = lines(run)
    write_lines(run, [line.replace("# channel = long", "# channel = short") for line in ls])
    draw_fails(run, tmp_path, "short channel")
    write_lines(run, ls)
    os.remove(trace_path(run))
    draw_fails(run, tmp_path, "no training trace")


# ---------------------------------------------------------------- the trace of a closed loop in the RTL

def test_a_closed_loops_trace_reads_back_and_changes_nothing(tmp_path):
    _spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic_bench.py"))
    bench = importlib.util.module_from_spec(_spec)
    _spec.loader.exec_module(bench)
    figures = bench.load_blocks()
    off, curve = bench.lane_inputs(figures)
    args = (bench.BLOCKS, figures, bench.corner_params_tt(), "long", off, curve, 7)
    plain = cosim.run_closed_loop(*args, max_words=160, out_json=str(tmp_path / "plain.json"),
                                  build_dir=str(tmp_path / "plain"))
    csv = tmp_path / "trace.csv"
    traced = cosim.run_closed_loop(*args, max_words=160, out_json=str(tmp_path / "traced.json"),
                                   build_dir=str(tmp_path / "traced"), trace_csv=str(csv), trace_every=4)
    assert traced == plain
    t = mt.read_trace(str(csv))
    c = t["columns"]
    assert t["meta"]["interval_words"] == 4 and t["meta"]["channel"] == "long"
    assert c["words"][0] == 1 and c["symbols"][0] == 16
    assert t["rows"] >= 160 // 4
    # idle at word 1, then the calibration from word 3 (the steps' record): th_cal on, comparator 0 under
    # search from its sign bit, every code 0 until its first trial has been decided, the reset taps and span 3
    assert c["step"][0] == 0 and c["th_cal"][0] == 0
    assert c["step"][1] == 1 and c["th_cal"][1] == 1 and c["cal_state"][1] == cosim.CAL_STATE_NAMES.index("run")
    assert c["cal_k"][1] == 0 and c["cal_bit"][1] == 5
    assert all(c[f"trim{k}"][1] == 0 for k in range(28))
    assert set(c["span"].tolist()) == {3}
    assert [int(c[f"tap{i}"][-1]) for i in range(5)] == [0, 64, 0, 0, 0] and c["d1"][-1] == 0
    # comparator 0 of the four slices is searched first, a bit a window from the sign bit down: when bit 4
    # is on trial its codes are +-16, when bit 3 is, +-8 or +-24; comparator 1 holds code 0 meanwhile; once
    # index 1 is under search, comparator 0's codes stay where its search left them
    k0, k1 = c["cal_k"] == 0, c["cal_k"] == 1
    at4 = int(np.flatnonzero(k0 & (c["cal_bit"] == 4))[0])
    at3 = int(np.flatnonzero(k0 & (c["cal_bit"] == 3))[0])
    assert all(abs(int(c[f"trim{7 * s}"][at4])) == 16 for s in range(4))
    assert all(abs(int(c[f"trim{7 * s}"][at3])) in (8, 24) for s in range(4))
    assert all(np.all(c[f"trim{7 * s + 1}"][k0] == 0) for s in range(4))
    assert k1.sum() >= 2
    for s in range(4):
        held = c[f"trim{7 * s}"][k1]
        assert np.all(held == held[0]) and held[0] != 0
    assert np.all(c["err_count"] == 0)
    # the step column agrees with the loop's record of step changes
    changes = plain["steps"]
    for sym, st in zip(c["symbols"], c["step"]):
        want = [s for at, s in changes if at <= sym][-1]
        assert st == want

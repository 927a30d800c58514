# SPDX-License-Identifier: Apache-2.0
"""records/search_record.py: the arrangements it measures and the empty-arrangement rule, the largest difference
it reports, its reading of a lane point's folder (the channel's own common mode, the provenance), the record at a
corner over the four slices, and the page (no ngspice)."""
import json
import os
import threading
import time

import numpy as np
import pytest

from records import search_record as sr
from benches import slices

FIRST = np.array([-0.2, -0.1, 0.0, 0.05, 0.1, 0.15, 0.2])


def test_the_arrangements_start_with_the_first_searches_deck():
    trims = [-12, 7, 2, -3, 3, -1, -11]
    arr = sr.arrangements(trims)
    assert list(arr) == ["first", "warmup", "even", "odd"]
    assert arr["first"].t_first == pytest.approx(0.3e-9)
    assert arr["warmup"].t_first == slices.T_FIRST and slices.T_FIRST < 0.3e-9
    assert arr["first"].measure.all() and arr["warmup"].measure.all()
    assert arr["even"].measure.tolist() == [True, False, True, False, True, False, True]
    assert (arr["even"].measure ^ arr["odd"].measure).all()
    assert all(a.codes.tolist() == trims for a in arr.values())          # every arrangement at the logic's trims
    for bad in (trims[:6], trims + [0]):
        with pytest.raises(sr.RecordError):
            sr.arrangements(bad)


def codes28(whole):
    """Trims and second-probe codes of 28 comparators: in the slices `whole` all seven codes equal, in the others
    only comparators 0 and 3 (the rest one code off)."""
    trims = np.arange(-14, 14)
    c2 = trims + 1
    for s in range(4):
        c2[7 * s] = trims[7 * s]
        c2[7 * s + 3] = trims[7 * s + 3]
    for s in whole:
        c2[7 * s:7 * s + 7] = trims[7 * s:7 * s + 7]
    return trims, c2


def test_a_plan_has_exactly_the_four_arrangements_in_every_slice_at_the_logics_trims():
    trims, _ = codes28([2])
    arr = sr.plan(trims)
    assert list(arr) == ["first", "warmup", "even", "odd"]
    assert all(len(per) == 4 for per in arr.values())
    assert [[int(np.sum(a.measure)) for a in arr[n]] for n in arr] == [[7] * 4, [7] * 4, [4] * 4, [3] * 4]
    for s in range(4):
        assert all(arr[n][s].codes.tolist() == trims[7 * s:7 * s + 7].tolist() for n in arr)
    ceil = sr.plan(trims, ceilings=(3e-12,))
    assert list(ceil) == ["first", "warmup", "even", "odd", "ceiling_3ps"]
    assert all(a.ceiling == 3e-12 and a.measure.all() and a.t_first == slices.T_FIRST for a in ceil["ceiling_3ps"])
    assert list(sr.plan(trims, ceilings=(3e-12,), only_ceilings=True)) == ["first", "ceiling_3ps"]
    for bad in (trims[:27], np.zeros((4, 7), int)):
        with pytest.raises(sr.RecordError):
            sr.plan(bad)


@pytest.mark.parametrize("name, s", [("odd", 2), ("first", 0), ("even", 3)])
def test_an_arrangement_empty_in_one_slice_fails(name, s):
    arr = sr.plan(codes28([])[0])
    sr.check_plan(arr)
    arr[name][s] = arr[name][s]._replace(measure=np.zeros(7, bool))
    with pytest.raises(sr.RecordError, match=f"{name} has no comparator to measure in slice {s}"):
        sr.check_plan(arr)
    thr = {"first": np.tile(FIRST, 4), "odd": np.tile(FIRST, 4)}
    thr["odd"][16] += 0.0002                      # slice 2, comparator 2: the first above
    thr["odd"][8] -= 0.0004                       # slice 1, comparator 1: below, the larger
    assert sr.slice_differences(thr, "odd") == pytest.approx([0.0, 0.0004, 0.0002, 0.0])
    thr["odd"][7 * s:7 * s + 7] = np.nan
    with pytest.raises(sr.RecordError, match=f"slice {s}"):
        sr.slice_differences(thr, "odd")


def test_the_largest_difference_is_over_the_comparators_both_measured_in_either_order():
    a = FIRST + np.array([0.0001, -0.0003, 0, 0, 0, 0, 0.0002])
    b = np.where(np.arange(7) % 2 == 1, FIRST + 0.0004, np.nan)
    b[1] = FIRST[1] - 0.0009                     # the larger difference, the other sign
    got = sr.largest_differences({"first": FIRST, "a": a, "b": b})
    assert got["a"] == pytest.approx(0.0003) and got["b"] == pytest.approx(0.0009)
    assert sr.largest_differences({"first": FIRST, "b": b, "a": a}) == got
    # unequal values either way round: the first above or below, the larger one first or last in the slice
    for d in (np.array([0.0003, 0, 0, 0, 0, 0, -0.0009]), np.array([-0.0009, 0, 0, 0, 0, 0, 0.0003])):
        up = sr.largest_differences({"first": FIRST, "x": FIRST + d})["x"]
        down = sr.largest_differences({"first": FIRST + d, "x": FIRST})["x"]
        assert up == pytest.approx(0.0009) and down == pytest.approx(0.0009)
    # 28 comparators: a slice left out (NaN) does not count
    t = np.tile(FIRST, 4)
    x = t + 0.0001
    x[7:14] = np.nan
    x[9] = np.nan
    assert sr.largest_differences({"first": t, "x": x})["x"] == pytest.approx(0.0001)
    for bad in ({"a": a}, {"first": FIRST[:6], "a": a}, {"first": FIRST * np.nan, "a": a},
                {"first": FIRST, "a": np.full(7, np.nan)}, {"first": FIRST, "a": a[:5]}, {"first": t, "a": a}):
        with pytest.raises(sr.RecordError):
            sr.largest_differences(bad)


def test_the_slice_inputs_common_mode_is_the_channels_own():
    figs = {"out_cm_v": 0.51, "out_cm_short_v": 0.47}
    assert slices.channel_vcm(figs, "long") == 0.51
    assert slices.channel_vcm(figs, "short") == 0.47
    for channel, f in (("medium", figs), ("short", {"out_cm_v": 0.51}), ("long", {"out_cm_v": float("nan")}),
                       ("long", {"out_cm_v": "0.5"}), ("long", {"out_cm_v": True}), (None, figs)):
        with pytest.raises(slices.SliceError):
            slices.channel_vcm(f, channel)


CLEAN = {"commit": "abc1234", "dirty": False, "ngspice": "ngspice-45", "kit": None, "python": {}}


def write_point(folder, corner="tt", header=None, seed="mismatch_seed = 7001\n", drop=None, channel="long",
                log_channel=None, prov=CLEAN, trims=None, c2=None, extra_log=""):
    folder.mkdir(parents=True, exist_ok=True)
    trims = list(range(-14, 14)) if trims is None else [int(t) for t in trims]
    c2 = list(range(-14, 14)) if c2 is None else [int(c) for c in c2]
    mo = {"lane": {"span_code": 3, "trims": trims}, "offsets": {"3": {"c2": c2}},
          "trimmed_v": [0.001 * k for k in range(28)], "evaluate": {"channel": channel, "ctle_setting": channel}}
    if drop == "trims":
        del mo["lane"]["trims"]
    if drop == "evaluate":
        del mo["evaluate"]
    (folder / "model_out.json").write_text(json.dumps(mo))
    (folder / "block_figures.json").write_text(json.dumps({"out_cm_v": 0.5, "out_cm_short_v": 0.46}))
    header = f"* {corner}\n.param vdd=0.7\n.param vtsigma=0.015\n" if header is None else header
    (folder / "header.spice").write_text(header)
    if drop != "cells":
        (folder / "cells.spice").write_text("* cells\n")
    lc = channel if log_channel is None else log_channel
    (folder / "command.log").write_text(f"lane: block simulations at {corner}\nlane: {lc} channel, {lc} CTLE setting; "
                                        f"mismatch seed 7001, sigma 15.0 mV\n" + seed +
                                        "mismatch_sigma_mv = 15.0\nlane_pieces_run = 0\n" + extra_log)
    if prov is not None:
        (folder / "provenance.json").write_text(json.dumps(prov))


def test_a_lane_point_is_read_with_its_corner_seed_channel_and_provenance(tmp_path):
    write_point(tmp_path)
    p = sr.read_point(str(tmp_path), "tt")
    assert (p.corner, p.span, p.vcm, p.vdd, p.sigma, p.seed, p.channel, p.pieces_run) == \
        ("tt", 3, 0.5, 0.7, 0.015, 7001, "long", 0)
    assert p.trims[0] == -14 and p.c2[-1] == 13 and p.thr_t[27] == pytest.approx(0.027)
    assert (p.provenance["commit"], p.provenance["dirty"]) == ("abc1234", False)
    short = tmp_path / "short"
    write_point(short, channel="short", prov=dict(CLEAN, dirty=True))
    p = sr.read_point(str(short))
    assert (p.channel, p.vcm, p.provenance["dirty"]) == ("short", 0.46, True)


@pytest.mark.parametrize("bad", ["no_vdd", "twice", "garbled", "no_seed", "no_trims", "no_provenance",
                                 "garbled_provenance", "unknown_channel", "channels_disagree", "no_channel",
                                 "no_channel_line", "failed", "other_corner", "no_cells", "sigma"])
def test_a_lane_point_without_what_the_record_needs_fails(tmp_path, bad):
    header = {"no_vdd": "* tt\n.param vtsigma=0.015\n",
              "twice": "* tt\n.param vdd=0.7\n.param vdd=0.7\n.param vtsigma=0.015\n",
              "garbled": "* tt\n.param vdd=0.7V\n.param vtsigma=0.015\n",
              "other_corner": "* ss\n.param vdd=0.7\n.param vtsigma=0.015\n",
              "sigma": "* tt\n.param vdd=0.7\n.param vtsigma=0.02\n"}.get(bad)
    write_point(tmp_path, header=header, seed="" if bad == "no_seed" else "mismatch_seed = 7001\n",
                drop={"no_trims": "trims", "no_channel": "evaluate", "no_cells": "cells"}.get(bad),
                channel="medium" if bad == "unknown_channel" else "long",
                log_channel="short" if bad == "channels_disagree" else None,
                prov=None if bad == "no_provenance" else CLEAN, extra_log="lane: FAILED: x\n" if bad == "failed" else "")
    if bad == "garbled_provenance":
        (tmp_path / "provenance.json").write_text("{\"commit\": 12}")
    if bad == "no_channel_line":
        log = (tmp_path / "command.log").read_text().splitlines()
        (tmp_path / "command.log").write_text("\n".join(x for x in log if "CTLE setting" not in x) + "\n")
    with pytest.raises(sr.RecordError):
        sr.read_point(str(tmp_path), "tt")


def fake_searches(monkeypatch, offset=None, jobs_seen=None):
    """bisect_slice and slice_alters replaced: each searched comparator's threshold is the point's, plus offset(
    arrangement, slice) (V); returns the list of calls."""
    calls = []
    lock = threading.Lock()
    running = [0]
    monkeypatch.setattr(sr.slices, "slice_alters", lambda s, run: [f"alter s{s}"])

    def bisect_slice(folder, s, codes, span, centre, half, steps, run, alters, measure=None):
        with lock:
            running[0] += 1
            if jobs_seen is not None:
                jobs_seen.append(running[0])
        try:
            time.sleep(0.01)
            name = os.path.basename(os.path.dirname(folder))
            with lock:
                calls.append(dict(name=name, folder=folder, s=s, codes=list(codes), span=span, half=half,
                                  steps=steps, run=run, alters=alters, measure=np.array(measure),
                                  t_first=sr.slices.T_FIRST, tmax=sr.spice.TMAX))
            true = np.asarray(centre) + (offset(name, s) if offset else 0.0)
            return np.where(measure, true, np.nan), None, None, 8
        finally:
            with lock:
                running[0] -= 1

    monkeypatch.setattr(sr.slices, "bisect_slice", bisect_slice)
    monkeypatch.setattr(sr.provenance, "collect", lambda root=sr.ROOT: dict(CLEAN, commit="def5678"))
    return calls


def test_the_record_searches_every_slice_of_each_arrangement_in_its_own_folder(tmp_path, monkeypatch, capsys):
    point = tmp_path / "point"
    trims, c2 = codes28([0, 3])
    write_point(point, trims=trims, c2=c2)
    seen = []
    calls = fake_searches(monkeypatch, offset=lambda name, s: 0.0002 if (name, s) == ("odd", 2) else 0.0,
                          jobs_seen=seen)
    t_first, tmax = sr.slices.T_FIRST, sr.spice.TMAX
    out = tmp_path / "out"
    rec = sr.measure(str(point), str(out), "tt", jobs=2, argv=["measure", "x/point", "x/out", "--corner", "tt"])
    assert (sr.slices.T_FIRST, sr.spice.TMAX) == (t_first, tmax)          # the globals put back
    assert max(seen) <= 2                                                 # at most --jobs ngspice runs at a time
    names = ["first", "warmup", "even", "odd"]
    # every slice of every arrangement, once, at the logic's trims, whichever slices' codes equal the second probe's
    got = sorted((c["name"], c["s"]) for c in calls)
    assert got == sorted((n, s) for n in names for s in range(4))
    for c in calls:
        assert c["folder"] == os.path.join(str(out), c["name"], f"s{c['s']}")
        assert c["alters"] == [f"alter s{c['s']}"] and c["span"] == 3
        assert (c["half"], c["steps"]) == (sr.HALF_V, sr.STEPS)
        assert c["t_first"] == (sr.FIRST_T_FIRST if c["name"] == "first" else t_first)
        run = c["run"]
        assert (run.seed, run.sigma, run.vcm, run.vdd, run.cells_text) == (7001, 0.015, 0.5, 0.7, "* cells\n")
        assert run.prelude == f".include {point / 'header.spice'}\n.include {point / 'cells.spice'}\n"
        lo = 7 * c["s"]
        assert c["codes"] == list(trims[lo:lo + 7])
        assert c["measure"].tolist() == sr.arrangements(trims[lo:lo + 7])[c["name"]].measure.tolist()
    text = capsys.readouterr().out
    assert "largest_difference_odd_mv = 0.200" in text and "largest_difference_mv = 0.200" in text
    assert "largest_difference_odd_slice2_mv = 0.200" in text and "largest_difference_odd_slice1_mv = 0.000" in text
    assert "none in this slice" not in text
    saved = json.loads((out / "record.json").read_text())
    assert saved == json.loads(json.dumps(rec))
    assert list(saved["arrangements"]) == names
    assert saved["arrangements"]["odd"]["slices_v"] == pytest.approx([0.0, 0.0, 0.0002, 0.0])
    assert [saved["arrangements"][n]["measured"] for n in names] == [[7] * 4, [7] * 4, [4] * 4, [3] * 4]
    assert saved["point"]["c2"] == c2.tolist() and saved["point"]["trims"] == trims.tolist()
    assert saved["point"]["commit"] == "abc1234" and saved["provenance"] == {"commit": "def5678", "dirty": False}
    assert saved["within"] and saved["command"] == "records/search_record.py measure x/point x/out --corner tt"
    assert json.loads((out / "provenance.json").read_text())["commit"] == "def5678"


def test_a_record_over_the_tolerance_is_written_and_fails(tmp_path, monkeypatch):
    point = tmp_path / "point"
    write_point(point)
    fake_searches(monkeypatch, offset=lambda name, s: 0.0006 if (name, s) == ("even", 1) else 0.0)
    with pytest.raises(sr.RecordError, match="0.600 mV"):
        sr.measure(str(point), str(tmp_path / "out"), "tt")
    saved = json.loads((tmp_path / "out" / "record.json").read_text())
    assert not saved["within"] and saved["largest_v"] == pytest.approx(0.0006)


def test_a_record_fails_before_any_search_on_a_wrong_point(tmp_path, monkeypatch):
    calls = fake_searches(monkeypatch)
    write_point(tmp_path / "p", corner="ss")
    with pytest.raises(sr.RecordError):
        sr.measure(str(tmp_path / "p"), str(tmp_path / "out"), "tt")
    with pytest.raises(sr.RecordError):
        sr.measure(str(tmp_path / "missing"), str(tmp_path / "out2"), "tt")
    trims, c2 = codes28([])
    write_point(tmp_path / "q", trims=trims, c2=c2)
    monkeypatch.setattr(sr, "ODD", np.zeros(7, bool))           # the odd arrangement with no comparator
    with pytest.raises(sr.RecordError, match="odd has no comparator to measure in slice 0"):
        sr.measure(str(tmp_path / "q"), str(tmp_path / "out3"), "tt")
    assert calls == [] and not (tmp_path / "out3" / "record.json").exists()


def make_records(tmp_path, monkeypatch, over=None, dirty_point=None):
    """Three record folders (tt, ss, ff) from fake searches: slice 2's seven trims equal its second probe's
    codes, the other slices' two of seven; `over`: (corner, arrangement) differing by 0.7 mV; `dirty_point`: a
    corner whose point is dirty."""
    folders = []
    for k, corner in enumerate(("tt", "ss", "ff")):
        point = tmp_path / f"point_{corner}"
        trims, c2 = codes28([2])
        write_point(point, corner=corner, trims=trims, c2=c2,
                    prov=dict(CLEAN, dirty=True) if corner == dirty_point else CLEAN)

        def offset(name, s, corner=corner, k=k):
            if (corner, name) == over:
                return 0.0007 if s == 3 else 0.0
            return {"warmup": 1e-5 * (k + 1), "odd": -3e-5 if s == 2 else 0.0}.get(name, 0.0)

        fake_searches(monkeypatch, offset=offset)
        out = tmp_path / "rec" / corner
        try:
            sr.measure(str(point), str(out), corner, argv=["measure", f"build/p/{corner}", f"build/r/{corner}",
                                                          "--corner", corner])
        except sr.RecordError:
            assert over is not None
        folders.append(str(out))
    return folders


def test_the_page_holds_each_corners_rows(tmp_path, monkeypatch):
    folders = make_records(tmp_path, monkeypatch, dirty_point="ss")
    doc = tmp_path / "search_record.md"
    assert sr.page(folders, str(doc))
    text = doc.read_text()
    lines = text.splitlines()
    assert lines[0] == f"# {sr.TITLE}"
    assert lines[2].startswith("Generated by `records/search_record.py page` (`make search-record`)")
    assert "made at commit def5678, the tree with no uncommitted changes" in lines[2] and "do not edit" in lines[2]
    assert "`records/search_record.py measure build/p/tt build/r/tt --corner tt`" in lines[2]
    rows = {ln.split(" | ")[0]: ln for ln in lines if ln.startswith("| ")}
    warm = next(ln for ln in lines if "(`warmup`)" in ln)
    assert warm.endswith("| 0.010 | 0.020 | 0.030 |")
    odd = next(ln for ln in lines if "(`odd`)" in ln)
    assert odd.endswith("| 0.030 | 0.030 | 0.030 |")
    table = [ln for ln in lines if ln.startswith("| ") and ln.endswith(" |") and ln.count(" | ") == 3 and "(`" in ln]
    assert [ln.split("(`")[-1].split("`)")[0] for ln in table] == ["warmup", "even", "odd"]
    assert rows["| **largest**"].endswith("| **0.030** | **0.030** | **0.030** |")
    assert rows["| within 0.5 mV"].endswith("| yes | yes | yes |")
    assert "probe2" not in text and "none in this slice" not in text and " of 28)" not in text
    warm_slices = [ln for ln in lines if ln.startswith("| `warmup` |") and ln.count(" | ") == 4]   # a slice a column
    assert warm_slices == ["| `warmup` | 0.010 | 0.010 | 0.010 | 0.010 |", "| `warmup` | 0.020 | 0.020 | 0.020 | 0.020 |",
                           "| `warmup` | 0.030 | 0.030 | 0.030 | 0.030 |"]
    odd_slices = [ln for ln in lines if ln.startswith("| `odd` |") and ln.count(" | ") == 4]
    cpu = [ln for ln in lines if ln.startswith("| `odd` |") and ln.count(" | ") == 3]
    assert len(cpu) == 1 and cpu[0] == "| `odd` | 0.0 | 0.0 | 0.0 |"            # no ngspice run: no CPU second
    assert odd_slices[0] == "| `odd` | 0.000 | 0.000 | 0.030 | 0.000 |"
    point_rows = [ln for ln in lines if ln.startswith("| tt |") or ln.startswith("| ss |") or ln.startswith("| ff |")]
    assert len(point_rows) == 3
    assert "commit abc1234, the tree with no uncommitted changes" in point_rows[0]
    assert "**from a tree with uncommitted changes**" in point_rows[1]
    assert "measurement-only mode" in point_rows[0] and "`out_cm_v`" in point_rows[0]
    assert "The lane point at ss comes from a tree with uncommitted changes" in text
    assert text.count("| 1 | -7 -6 -5 -4 -3 -2 -1 | -7 -5 -4 -4 -2 -1 0 | 2 of 7 | measures all 7 |") == 3
    assert text.count("| 2 | 0 1 2 3 4 5 6 | 0 1 2 3 4 5 6 | 7 of 7 | keeps the second probe's 7 |") == 3
    assert "1 of 4 slices kept whole at tt." in text and "1 of 4 slices kept whole at ff." in text
    # the fifth arrangement of the record at 280bb3a, and the bench's check since, in the page's words
    said = " ".join(lines)
    assert "The record at 280bb3a measured a fifth arrangement, the second-probe codes" in said
    assert "0.328 / 0.062 / 0.766 mV at tt / ss / ff, over the tolerance at ff" in said
    assert "section \"The threshold searches\"" in said
    assert "measures every comparator of a slice whose codes differ from the second probe's" in said
    assert "Every arrangement lies within 0.5 mV" in text
    assert "/tmp" not in text and str(tmp_path) not in text


def test_the_page_says_a_record_over_the_tolerance_and_fails(tmp_path, monkeypatch):
    folders = make_records(tmp_path, monkeypatch, over=("ss", "even"))
    doc = tmp_path / "search_record.md"
    with pytest.raises(sr.RecordError, match="more than 0.5 mV"):
        sr.main(["page", *folders, "--doc", str(doc)])
    text = doc.read_text()
    assert next(ln for ln in text.splitlines() if ln.startswith("| within")).endswith("| yes | **no** | yes |")
    assert "**The record fails**: at ss `even` differs by 0.700 mV" in text


def test_a_missing_or_garbled_record_writes_no_page(tmp_path, monkeypatch):
    folders = make_records(tmp_path, monkeypatch)
    doc = tmp_path / "search_record.md"
    for bad in ("no_record", "no_provenance", "other_tree", "garbled", "twice", "empty_slice", "probe2", "nan"):
        work = tmp_path / bad
        import shutil
        copies = []
        for f in folders:
            dst = work / os.path.basename(f)
            shutil.copytree(f, dst)
            copies.append(str(dst))
        if bad == "no_record":
            os.remove(os.path.join(copies[1], "record.json"))
        elif bad == "no_provenance":
            os.remove(os.path.join(copies[2], "provenance.json"))
        elif bad == "other_tree":
            p = os.path.join(copies[1], "provenance.json")
            prov = json.loads(open(p).read())
            prov["commit"] = "0123abc"
            open(p, "w").write(json.dumps(prov))
            r = os.path.join(copies[1], "record.json")
            rec = json.loads(open(r).read())
            rec["provenance"]["commit"] = "0123abc"
            open(r, "w").write(json.dumps(rec))
        elif bad == "garbled":
            open(os.path.join(copies[0], "record.json"), "w").write("{")
        elif bad == "twice":
            copies[2] = copies[0]
        elif bad == "empty_slice":
            r = os.path.join(copies[0], "record.json")
            rec = json.loads(open(r).read())
            rec["arrangements"]["odd"]["slices_v"][1] = None
            open(r, "w").write(json.dumps(rec))
        elif bad == "probe2":                       # a record as at 280bb3a: its fifth arrangement, empty in a slice
            r = os.path.join(copies[1], "record.json")
            rec = json.loads(open(r).read())
            rec["arrangements"]["probe2"] = dict(rec["arrangements"]["odd"], may_be_empty=True,
                                                 slices_v=[0.0, None, 0.0, 0.0], measured=[2, 0, 7, 2])
            open(r, "w").write(json.dumps(rec))
        elif bad == "nan":
            r = os.path.join(copies[2], "record.json")
            rec = json.loads(open(r).read())
            rec["arrangements"]["even"]["slices_v"][3] = "0.0"
            open(r, "w").write(json.dumps(rec))
        with pytest.raises(sr.RecordError):
            sr.page(copies, str(doc))
        assert not doc.exists(), bad

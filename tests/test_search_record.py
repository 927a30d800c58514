# SPDX-License-Identifier: Apache-2.0
"""records/search_record.py: the arrangements it measures, the largest difference it reports, and its reading of
a lane point's folder (no ngspice)."""
import json
import os

import numpy as np
import pytest

from records import search_record as sr
from benches import slices


def test_the_arrangements_start_with_the_first_searches_deck():
    trims, c2 = [-12, 7, 2, -3, 3, -1, -11], [-12, 7, 2, -3, 3, -1, -12]
    arr = sr.arrangements(trims, c2)
    assert list(arr)[0] == "first" and arr["first"][0] == pytest.approx(0.3e-9)
    assert arr["warmup"][0] == slices.T_FIRST and slices.T_FIRST < 0.3e-9
    assert arr["even"][2].tolist() == [True, False, True, False, True, False, True]
    assert (arr["even"][2] ^ arr["odd"][2]).all()
    assert arr["probe2"][1].tolist() == c2 and arr["probe2"][2].tolist() == [True] * 6 + [False]


def test_the_largest_difference_is_over_the_comparators_both_measured_in_either_order():
    first = np.array([-0.2, -0.1, 0.0, 0.05, 0.1, 0.15, 0.2])
    a = first + np.array([0.0001, -0.0003, 0, 0, 0, 0, 0.0002])
    b = np.where(np.arange(7) % 2 == 1, first + 0.0004, np.nan)
    b[1] = first[1] - 0.0009                     # the larger difference, the other sign
    got = sr.largest_differences({"first": first, "a": a, "b": b})
    assert got["a"] == pytest.approx(0.0003) and got["b"] == pytest.approx(0.0009)
    got2 = sr.largest_differences({"first": first, "b": b, "a": a})
    assert got2 == got
    for bad in ({"a": a}, {"first": first[:6], "a": a}, {"first": first * np.nan, "a": a},
                {"first": first, "a": np.full(7, np.nan)}, {"first": first, "a": a[:5]}):
        with pytest.raises(sr.RecordError):
            sr.largest_differences(bad)


def write_point(folder, header="* corner\n.param vdd=0.7\n.param vtsigma=0.015\n", seed="mismatch_seed = 7001\n",
                drop=None):
    mo = {"lane": {"span_code": 3, "trims": list(range(-14, 14))},
          "offsets": {"3": {"c2": list(range(-14, 14))}}, "trimmed_v": [0.001 * k for k in range(28)]}
    if drop == "trims":
        del mo["lane"]["trims"]
    (folder / "model_out.json").write_text(json.dumps(mo))
    (folder / "block_figures.json").write_text(json.dumps({"out_cm_v": 0.5}))
    (folder / "header.spice").write_text(header)
    (folder / "command.log").write_text("lane: started\n" + seed)


def test_a_lane_point_is_read_with_its_corner_and_seed(tmp_path):
    write_point(tmp_path)
    span, trims, c2, thr, vcm, vdd, sigma, seed = sr.read_point(str(tmp_path))
    assert (span, vcm, vdd, sigma, seed) == (3, 0.5, 0.7, 0.015, 7001)
    assert trims[0] == -14 and c2[-1] == 13 and thr[27] == pytest.approx(0.027)


@pytest.mark.parametrize("bad", ["no_vdd", "twice", "garbled", "no_seed", "no_trims"])
def test_a_lane_point_without_what_the_record_needs_fails(tmp_path, bad):
    header = {"no_vdd": ".param vtsigma=0.015\n", "twice": ".param vdd=0.7\n.param vdd=0.7\n.param vtsigma=0.015\n",
              "garbled": ".param vdd=0.7V\n.param vtsigma=0.015\n"}.get(bad, ".param vdd=0.7\n.param vtsigma=0.015\n")
    write_point(tmp_path, header=header, seed="" if bad == "no_seed" else "mismatch_seed = 7001\n",
                drop="trims" if bad == "no_trims" else None)
    with pytest.raises(sr.RecordError):
        sr.read_point(str(tmp_path))


def test_the_record_searches_each_arrangement_in_one_slice_run_of_the_point(tmp_path, monkeypatch, capsys):
    point = tmp_path / "point"
    point.mkdir()
    write_point(point)
    (point / "cells.spice").write_text("* cells\n")
    seen = []
    monkeypatch.setattr(sr.slices, "slice_alters", lambda s, run: seen.append(("alters", s, run)) or ["alter x"])

    def bisect_slice(folder, s, codes, span, centre, half, steps, run, alters, measure=None):
        seen.append(("search", s, run, alters, span, half, steps, os.path.basename(folder), sr.slices.T_FIRST))
        true = np.asarray(centre) + (0.0002 if os.path.basename(folder) == "odd" else 0.0)
        return np.where(measure, true, np.nan), None, None, 1

    monkeypatch.setattr(sr.slices, "bisect_slice", bisect_slice)
    t_first = sr.slices.T_FIRST
    sr.main([str(point), str(tmp_path / "out"), "--slice", "2"])
    assert sr.slices.T_FIRST == t_first                        # the warm-up edge put back
    run = seen[0][2]
    assert seen[0][:2] == ("alters", 2) and isinstance(run, sr.slices.SliceRun)
    assert (run.seed, run.sigma, run.vcm, run.vdd, run.cells_text) == (7001, 0.015, 0.5, 0.7, "* cells\n")
    assert run.prelude == (f".include {point / 'header.spice'}\n.include {point / 'cells.spice'}\n")
    searches = [x for x in seen if x[0] == "search"]
    assert [x[7] for x in searches] == ["first", "warmup", "even", "odd", "probe2"]
    assert all(x[1:5] == (2, run, ["alter x"], 3) and x[5:7] == (sr.HALF_V, sr.STEPS) for x in searches)
    assert searches[0][8] == sr.FIRST_T_FIRST and searches[1][8] == t_first
    out = capsys.readouterr().out
    assert "largest_difference_odd_mv = 0.200" in out and "largest_difference_mv = 0.200" in out

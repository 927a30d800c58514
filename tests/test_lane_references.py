# SPDX-License-Identifier: Apache-2.0
"""The lane bench's comparators at their own references (benches/references.py: the model's fit, the probes, the
searches and the check), the sampling instant and the clock's delay as the lane loads it (benches/lane.py), and
the CPU seconds a run (no kit)."""
import os

import numpy as np
import pytest

from benchlib import spice
from benches import lane, references, slices
from model import blocks, lanespec, offsets

G0 = lanespec.CAL_G0


def ladder_figures(unit=0.008):
    """A ladder whose taps sit at t4 + (tap - 4) * n * unit, n = 2, 3, 4, 5 at span codes 0..3."""
    figs = {}
    for c, n in enumerate((2, 3, 4, 5)):
        for t in range(1, 8):
            figs[f"span{c}_t{t}_v"] = 0.245 + (t - 4) * n * unit
    return figs


def linear_curve(step=0.0043):
    return np.arange(-32, 32) * step


def test_pair_targets_are_the_ladder_thresholds_over_the_design_gain():
    figs = ladder_figures()
    tgt = references.pair_targets(figs, 3)
    assert tgt.shape == (28,)
    # comparator k = i - 3 at span code 3: 2 k 5 U_L / G0, the same in every slice
    assert tgt[6] == pytest.approx(2 * 3 * 5 * 0.008 / G0)
    assert tgt[0] == pytest.approx(-tgt[6]) and tgt[3] == pytest.approx(0.0, abs=1e-15)
    assert np.allclose(tgt[:7], tgt[21:])
    assert references.pair_targets(figs, 2)[6] == pytest.approx(2 * 3 * 4 * 0.008 / G0)


def test_held_offsets_put_the_model_comparator_where_the_transistor_one_decides():
    figs = ladder_figures()
    gains = np.array([0.94, 0.95, 0.96, 0.90])
    thr0 = references.pair_targets(figs, 3) + np.linspace(-0.03, 0.04, 28)
    off = references.held_offsets(thr0, gains, figs, 3)
    g = np.repeat(gains, 7)
    T = np.tile(blocks.ladder_thresholds(figs)[3], 4)
    # the model decides 1 when g thr0 > T + off: its threshold at the slice input is thr0 exactly
    assert np.allclose((T + off) / g, thr0)


def test_probe_codes_and_scales_recover_a_comparator_whose_trim_is_stronger():
    figs = ladder_figures()
    curve = linear_curve()
    gains = np.full(4, 0.95)
    tgt = references.pair_targets(figs, 3)
    err = np.linspace(-0.06, 0.06, 28)
    thr0 = tgt + err
    true_scale = np.full(28, 1.3)
    c1 = references.probe_codes(thr0, gains, np.ones(28), curve, tgt)
    # the nominal curve asks for the code that moves each threshold by -err at the held node
    assert np.all(np.abs(0.95 * err + offsets.trim_shift(curve, c1)) <= 0.0043 / 2 + 1e-12)
    thr1 = thr0 + true_scale * offsets.trim_shift(curve, c1) / 0.95
    scale, held = references.fit_scales(thr0, thr1, gains, c1, curve, np.ones(28))
    big = np.abs(offsets.trim_shift(curve, c1)) >= references.SCALE_MIN_SHIFT_V
    assert np.allclose(scale[big], 1.3) and np.all(scale[~big] == 1.0) and held == 0
    c2 = references.probe_codes(thr0, gains, scale, curve, tgt)
    pred = references.predicted(thr0, gains, scale, curve, c2)
    assert np.allclose(pred[big], (thr0 + true_scale * offsets.trim_shift(curve, c2) / 0.95)[big])
    assert np.max(np.abs(pred[big] - tgt[big])) <= 1.3 * 0.0043 / 0.95 / 2 + 1e-9


def test_a_trim_that_pulls_the_wrong_way_is_held_and_counted():
    curve = linear_curve()
    thr0 = np.zeros(28)
    codes = np.full(28, 10)
    thr1 = thr0 - offsets.trim_shift(curve, codes)          # moved the other way
    scale, held = references.fit_scales(thr0, thr1, np.ones(4), codes, curve, np.ones(28))
    assert held == 28 and np.all(scale == references.SCALE_MIN)
    with pytest.raises(references.BenchError):
        references.fit_scales(thr0, thr1 * np.nan, np.ones(4), codes, curve, np.ones(28))


def test_the_model_takes_the_nearest_measured_span_for_the_others():
    figs = ladder_figures()
    # the model's threshold at code 0 (thr0_model, through the second probe) sets the offsets, not the measured
    # thr0 (here 5 mV apart)
    m3 = {"thr0": references.pair_targets(figs, 3) + 0.015, "thr0_model": references.pair_targets(figs, 3) + 0.01,
          "gains": np.ones(4), "scale": np.full(28, 1.1)}
    m2 = {"thr0": references.pair_targets(figs, 2) - 0.025, "thr0_model": references.pair_targets(figs, 2) - 0.02,
          "gains": np.ones(4), "scale": np.full(28, 0.9)}
    off, scale, gains = references.model_comparators({3: m3, 2: m2}, figs, 2)
    assert off.shape == (4, 28) and np.all(scale == 0.9)
    T = blocks.ladder_thresholds(figs)
    assert np.allclose(off[3], 0.01 + np.tile(T[3] / G0 - T[3], 4))
    for n in (0, 1, 2):                       # 0 and 1 take span code 2's, the nearer
        assert np.allclose(off[n], references.held_offsets(m2["thr0_model"], m2["gains"], figs, 2))
    with pytest.raises(references.BenchError):
        references.model_comparators({3: m3}, figs, 2)


def track(f, delay, pole):
    """A track-and-hold: gain 0.94, a first-order pole and a pure delay."""
    return 0.94 / (1 + 1j * f / pole) * np.exp(-2j * np.pi * f * delay)


def test_the_tracking_delay_is_the_low_band_group_delay():
    f = np.logspace(7, 10.5, 200)
    d = blocks.track_delay_s(f, track(f, 5e-12, 12e9))
    assert d == pytest.approx(5e-12 + 1 / (2 * np.pi * 12e9), rel=0.01)
    assert blocks.track_delay_s(f, track(f, 0.0, 6e9)) == pytest.approx(2 * 1 / (2 * np.pi * 12e9), rel=0.01)
    with pytest.raises(ValueError):                          # an advance is no delay (a swapped sign)
        blocks.track_delay_s(f, np.conj(track(f, 5e-12, 12e9)))
    with pytest.raises(ValueError):
        blocks.track_delay_s(f[:2], track(f[:2], 0, 1e10))
    with pytest.raises(ValueError):
        blocks.track_delay_s(np.logspace(9.5, 10, 50), track(np.logspace(9.5, 10, 50), 0, 1e10))


def test_the_bench_edge_leads_the_model_sample_by_buffer_aperture_and_tracking():
    figs = {"clk_delay_fall_ps": 23.0, "th_aperture_ps": -16.0, "th_track_delay_ps": 17.0}
    t = blocks.bench_clock_fall_s(1e-9, figs)
    assert t == pytest.approx(1e-9 - (23.0 - 16.0 + 17.0) * 1e-12)
    # the tracking delay moves the edge earlier: the lane sampled one tracking delay late without it
    later = blocks.bench_clock_fall_s(1e-9, dict(figs, th_track_delay_ps=0.0))
    assert later - t == pytest.approx(17e-12)
    with pytest.raises(KeyError):
        blocks.bench_clock_fall_s(1e-9, {"clk_delay_fall_ps": 23.0, "th_aperture_ps": -16.0})


def test_falling_crossing_interpolates_and_fails_without_one():
    t = np.linspace(0, 100e-12, 101)
    y = np.where(t < 40e-12, 0.7, np.maximum(0.0, 0.7 - (t - 40e-12) * 0.7 / 20e-12))
    assert lane.falling_crossing(t, y, 0.35, 0.0) == pytest.approx(50e-12, abs=1e-15)
    rising = 0.7 - y
    with pytest.raises(lane.BenchError):
        lane.falling_crossing(t, rising, 0.35, 0.0)
    with pytest.raises(lane.BenchError):
        lane.falling_crossing(t, y, 0.35, 60e-12)


def test_clock_delays_read_each_slice_from_its_own_phase(tmp_path):
    ui = lanespec.UI
    t = np.arange(0, 2e-9, 1e-12)
    delays = [20e-12, 22e-12, 24e-12, 26e-12]
    t_fall0 = 0.5e-9 - 4 * ui             # before the transmitter starts: the first edge after T0 counts
    cols = []
    for s in range(4):
        # a square wave whose falling edges lie delays[s] after the bench phase's (t_fall0 + s UI + k 4 UI)
        phase = np.mod(t - (t_fall0 + s * ui + delays[s]), 4 * ui)
        cols.append(np.where(phase < 2 * ui, 0.0, 0.7))
    head = "time " + " ".join(f"ck{s}" for s in range(4))
    rows = "\n".join(" ".join(f"{v:.6e}" for v in (ti, *(c[k] for c in cols))) for k, ti in enumerate(t))
    (tmp_path / "lane_ck.txt").write_text(head + "\n" + rows + "\n")
    got = lane.clock_delays(str(tmp_path), t_fall0, 0.7)
    assert np.allclose(got, delays, atol=1.1e-12)
    os.remove(tmp_path / "lane_ck.txt")
    with pytest.raises(lane.BenchError):
        lane.clock_delays(str(tmp_path), t_fall0, 0.7)


def test_each_run_s_cpu_seconds_are_kept_by_its_folder(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 20000 ]; do i=$((i+1)); done\necho 'x_done = 1'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    spice.run(str(tmp_path / "a" / "one"), "* t\n", ["x_done"], kit=False)
    spice.run(str(tmp_path / "a" / "two"), "* t\n", ["x_done"], kit=False)
    spice.run(str(tmp_path / "b"), "* t\n", ["x_done"], kit=False)
    one = spice.CPU_S[str(tmp_path / "a" / "one")]
    two = spice.CPU_S[str(tmp_path / "a" / "two")]
    assert one > 0 and two > 0
    assert spice.cpu_seconds(str(tmp_path / "a")) == pytest.approx(one + two)
    assert spice.cpu_seconds(str(tmp_path / "a" / "on")) == 0.0          # a prefix of a name is not a folder


def test_a_bench_s_cpu_seconds_hold_its_waited_children(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 30000 ]; do i=$((i+1)); done\necho 'x_done = 1'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    before = spice.process_cpu_seconds()
    spice.run(str(tmp_path / "c"), "* t\n", ["x_done"], kit=False)
    child = spice.CPU_S[str(tmp_path / "c")]
    assert child > 0
    assert spice.process_cpu_seconds() - before >= child - 1e-6


def test_the_model_passes_through_the_second_probe_where_its_scale_was_not_measured():
    # an 8 mV step: codes 0 and 1 shift under SCALE_MIN_SHIFT_V (15 mV), code 2 and -5 over it
    curve = linear_curve(step=0.008)
    gains = np.array([0.95, 0.9, 1.0, 1.0])
    thr0 = np.linspace(-0.03, 0.03, 28)
    c2 = np.zeros(28, int)
    c2[[0, 8]] = [2, -5]
    c2[[1, 9]] = [1, -1]
    scale = np.full(28, 1.2)
    thr2 = thr0 + 0.0007                          # 0.7 mV off the measured thr0 at codes 0 and +-1
    thr2[[0, 8]] = thr0[[0, 8]] + 1.2 * np.array([0.016, -0.040]) / gains[[0, 1]]
    got = references.anchored_thr0(thr0, thr2, gains, scale, curve, c2)
    assert np.allclose(got[[0, 8]], thr0[[0, 8]])           # scale measured there: the measured thr0
    assert np.isclose(got[1], thr2[1] - 1.2 * 0.008 / 0.95)  # through the probe, less its predicted shift
    assert np.isclose(got[9], thr2[9] + 1.2 * 0.008 / 0.9)   # the other sign
    zero = [c for c in range(28) if c2[c] == 0]
    assert np.allclose(got[zero], thr2[zero])                # at code 0 the probe is the threshold
    # the model through it is the probe's threshold at c2
    assert np.allclose(references.predicted(got, gains, scale, curve, c2)[[1, 9] + zero], thr2[[1, 9] + zero])
    with pytest.raises(references.BenchError):
        references.anchored_thr0(thr0, thr2 * np.nan, gains, scale, curve, c2)


def test_the_check_measures_every_comparator_of_a_slice_where_a_trim_differs_from_its_second_probe_s():
    c2 = np.arange(28) % 5 - 2
    assert not np.any(references.slices_to_check(c2, c2))          # every slice the second probe's deck
    trims = c2.copy()
    trims[9] += 1                                                   # slice 1, comparator 2
    trims[27] -= 3                                                  # slice 3, comparator 6
    got = references.slices_to_check(trims, c2)
    assert np.flatnonzero(got).tolist() == list(range(7, 14)) + list(range(21, 28))
    # the same with the codes and the probe's codes swapped: the slices, not which side is larger
    assert np.array_equal(references.slices_to_check(c2, trims), got)
    for bad in ((trims[:27], c2[:27]), (trims, c2[:27])):
        with pytest.raises(references.BenchError):
            references.slices_to_check(*bad)


def test_the_check_measures_only_the_slices_whose_trims_differ_from_the_second_probe_s():
    curve = linear_curve()
    m = {"thr0_model": np.full(28, 0.01), "gains": np.ones(4), "scale": np.full(28, 1.5),
         "c2": np.arange(28) % 5 - 2, "thr2": np.linspace(-0.1, 0.1, 28)}
    trims = m["c2"].copy()
    trims[[3, 17, 27]] += [1, -2, 1]
    seen = {}

    def measure(codes, centre, flags):
        seen.update(codes=np.array(codes), centre=np.array(centre), flags=np.array(flags))
        return {"thr": np.where(flags, 0.5, np.nan)}

    thr, again, _ = references.check_at_trims(m, trims, curve, measure)
    # slices 0, 2 and 3 each hold a trim off its second probe's code: all their comparators; slice 1 none
    assert np.flatnonzero(again).tolist() == list(range(7)) + list(range(14, 28))
    assert seen["flags"].tolist() == again.tolist()
    assert np.array_equal(seen["codes"], trims)
    assert np.allclose(seen["centre"], references.predicted(m["thr0_model"], m["gains"], m["scale"], curve, trims))
    assert np.allclose(thr[again], 0.5) and np.allclose(thr[~again], m["thr2"][~again])
    # a flagged comparator left unmeasured fails
    with pytest.raises(references.BenchError):
        references.check_at_trims(m, trims, curve, lambda codes, centre, flags: {"thr": np.full(28, np.nan)})


def test_the_searches_resolutions_and_the_check_s_count():
    figs = references.search_figures(5)
    assert figs == {"search_resolution_untrimmed_mv": "3.000", "search_resolution_probe1_mv": "8.000",
                    "search_resolution_probe2_mv": "0.750", "search_resolution_check_mv": "1.000",
                    "trimmed_checked": "5"}
    for bad in (-1, 29):
        with pytest.raises(references.BenchError):
            references.search_figures(bad)


def test_the_offset_table_names_the_search_that_measured_each_trimmed_threshold():
    thr1 = np.full(28, 0.004)
    thr1[[2, 20]] = np.nan                        # never probed by the first probe
    m = {"span": 3, "targets": np.zeros(28), "thr0": np.full(28, 0.01), "c1": np.full(28, -3),
         "c2": np.arange(28) % 3, "scale": np.ones(28), "gains": np.ones(4), "thr1": thr1}
    again = np.arange(28) % 2 == 0
    text = references.offset_table(m, m["c2"], np.full(28, 0.002), again, "tt", 7001, 0.015)
    rows = [r for r in text.splitlines() if r.startswith("| ") and r[2].isdigit()]
    assert len(rows) == 28
    assert all(r.endswith("| check |") == bool(a) and r.endswith("| probe 2 |") == (not a) for r, a in zip(rows, again))
    assert all("+2.00 |" in r for r in rows)
    # the probe-1 column: the code where the first probe measured, "not probed" where it did not
    cells = [r.split(" | ")[5] for r in rows]
    assert [c for i, c in enumerate(cells) if i in (2, 20)] == ["not probed", "not probed"]
    assert all(c == "-3" for i, c in enumerate(cells) if i not in (2, 20))


def test_the_final_brackets_are_the_check_s_where_it_measured_and_the_second_probe_s_elsewhere():
    again = np.arange(28) % 4 == 1
    res_check = np.where(again, 0.001, np.nan)
    res2 = np.full(28, 0.00075)
    res2[6] = 0.0015                              # a second probe that widened once
    got = references.final_brackets(again, res_check, res2)
    assert np.allclose(got[again], 0.001) and np.allclose(got[~again & (np.arange(28) != 6)], 0.00075)
    assert got[6] == pytest.approx(0.0015)
    # a threshold the check should have measured but gave no bracket, a short array: fail
    bad = res_check.copy()
    bad[1] = np.nan
    for args in ((again, bad, res2), (again[:27], res_check[:27], res2[:27]), (again, res_check, res2 * 0)):
        with pytest.raises(references.BenchError):
            references.final_brackets(*args)


def test_the_trimmed_bound_adds_half_of_each_threshold_s_own_final_bracket():
    err = np.zeros(28)
    res = np.full(28, 0.001)
    err[3], err[10] = 0.005, -0.0052              # the larger error with the narrower bracket
    res[3], res[10] = 0.004, 0.0002
    # |0.005| + 0.002 beats |-0.0052| + 0.0001, in either order of the two comparators
    assert references.trimmed_bound(err, res) == pytest.approx(0.007)
    assert references.trimmed_bound(err[::-1], res[::-1]) == pytest.approx(0.007)
    # not the largest error plus the largest half bracket, nor the whole bracket
    assert references.trimmed_bound(-err, res) == pytest.approx(0.007)
    for e, r in ((err[:27], res[:27]), (err * np.nan, res), (err, res * 0), (err, -res)):
        with pytest.raises(references.BenchError):
            references.trimmed_bound(e, r)


def test_the_first_probe_measures_only_where_the_curve_may_miss_the_second_probe_s_bracket():
    curve = linear_curve(step=0.0043)            # 24 mV of half-bracket: |code| of 6 and more at a gain of 1
    codes = np.array([0, 1, -5, 5, 6, -6, 31] * 4)
    gains = np.array([1.0, 1.0, 0.5, 2.0])
    got = references.curve_may_miss(gains, curve, codes).reshape(4, 7)
    assert got[0].tolist() == [False, False, False, False, True, True, True]
    assert got[2].tolist() == [False, False, True, True, True, True, True]      # gain 0.5: |code| of 3 and more
    assert got[3].tolist() == [False, False, False, False, False, False, True]  # gain 2: |code| of 12 and more
    with pytest.raises(references.BenchError):
        references.curve_may_miss(np.array([1.0, 0.0, 1.0, 1.0]), curve, codes)


RUN = slices.SliceRun(seed=7001, sigma=0.015, cells_text="* cells\n", vcm=0.5, vdd=0.7, prelude="", root="$ROOT")


def fake_searches(monkeypatch, thr0_true, scale_true, gains, curve):
    """slices.thresholds stubbed by comparators whose threshold at code c is thr0 + a shift(c) / g (a: scale_true);
    each search counts its thresholds and one transient a slice into its progress. Returns the calls seen."""
    calls = []

    def thresholds(work, tag, trims, span, centre, half, steps, run, gain=False, measure=None, progress=None):
        flags = np.ones(28, bool) if measure is None else np.asarray(measure, bool)
        calls.append({"tag": tag, "trims": np.array(trims), "span": span, "centre": np.array(centre), "half": half,
                      "steps": steps, "run": run, "gain": gain, "flags": flags})
        for s in range(4):
            progress.add(transients=1, thresholds=int(np.sum(flags[7 * s:7 * s + 7])))
        g = np.repeat(gains, 7)
        thr = thr0_true + scale_true * offsets.trim_shift(curve, trims) / g
        return {"thr": np.where(flags, thr, np.nan), "res": np.where(flags, 0.001, np.nan),
                "gains": np.array(gains) if gain else None, "transients": 4}

    monkeypatch.setattr(references.slices, "thresholds", thresholds)
    return calls


def test_measure_span_searches_code_0_then_two_probes_and_fits_the_true_scales(tmp_path, monkeypatch, capsys):
    figs = ladder_figures()
    curve = linear_curve()
    gains = np.array([0.95, 0.9, 1.0, 0.92])
    tgt = references.pair_targets(figs, 3)
    thr0_true = tgt + np.linspace(-0.08, 0.08, 28)
    scale_true = np.linspace(0.8, 1.8, 28)
    calls = fake_searches(monkeypatch, thr0_true, scale_true, gains, curve)
    phases = lane.Phases(str(tmp_path))
    m = references.measure_span(str(tmp_path), 3, figs, curve, RUN, phases)
    assert [c["tag"] for c in calls] == ["span3_code0", "span3_probe1", "span3_probe2"]
    assert all(c["run"] is RUN and c["span"] == 3 for c in calls)
    assert [(c["half"], c["steps"], c["gain"]) for c in calls] == [
        (references.UNTRIMMED_HALF_V, references.UNTRIMMED_STEPS, True),
        (references.PROBE1_HALF_V, references.PROBE1_STEPS, False),
        (references.PROBE2_HALF_V, references.PROBE2_STEPS, False)]
    assert np.all(calls[0]["trims"] == 0) and np.allclose(calls[0]["centre"], tgt)
    # the first probe measures only where the curve may miss the second probe's bracket
    assert np.array_equal(calls[1]["flags"], references.curve_may_miss(gains, curve, m["c1"]))
    assert 0 < np.sum(calls[1]["flags"]) < 28 and np.all(calls[2]["flags"])
    assert np.array_equal(calls[2]["trims"], m["c2"])
    # the scales where the second probe's shift measures them are the true ones, and the model passes through
    # the second probe's threshold everywhere
    big = np.abs(offsets.trim_shift(curve, m["c2"])) >= references.SCALE_MIN_SHIFT_V
    assert np.sum(big) > 14 and np.allclose(m["scale"][big], scale_true[big])
    assert np.allclose(references.predicted(m["thr0_model"], gains, m["scale"], curve, m["c2"]), m["thr2"])
    assert np.allclose(m["thr0"], thr0_true) and np.allclose(m["gains"], gains) and m["span"] == 3
    assert set(phases.cpu) == {"untrimmed", "probes"} and m["transients"] == 12
    err = capsys.readouterr().err
    n1 = int(np.sum(calls[1]["flags"]))
    assert "lane: searches: span 3, code 0: 0 of 28 thresholds, 0 transients\n" in err
    assert "lane: searches: span 3, code 0: 28 of 28 thresholds, 4 transients\n" in err
    assert f"lane: searches: span 3, probe 1: {n1} of {n1} thresholds, 4 transients\n" in err
    assert "lane: searches: span 3, probe 2: 28 of 28 thresholds, 4 transients\n" in err


def test_the_check_searches_the_slices_whose_trims_differ_at_its_own_resolution(tmp_path, monkeypatch, capsys):
    curve = linear_curve()
    gains = np.ones(4)
    calls = fake_searches(monkeypatch, np.full(28, 0.01), np.full(28, 1.5), gains, curve)
    m = {"span": 2, "thr0_model": np.full(28, 0.01), "gains": gains, "scale": np.full(28, 1.5),
         "c2": np.arange(28) % 5 - 2, "thr2": np.full(28, -0.3)}
    trims = m["c2"].copy()
    trims[[0, 9]] += [3, -4]
    m["res2"] = np.full(28, 0.00075)
    thr, again, res = references.thresholds_at_trims(str(tmp_path), m, trims, curve, RUN)
    assert len(calls) == 1
    c = calls[0]
    assert (c["tag"], c["span"], c["half"], c["steps"], c["run"]) == ("trimmed", 2, references.CHECK_HALF_V,
                                                                       references.CHECK_STEPS, RUN)
    assert np.flatnonzero(c["flags"]).tolist() == list(range(14)) and np.array_equal(c["trims"], trims)
    assert np.flatnonzero(again).tolist() == list(range(14))
    assert np.allclose(thr[again], 0.01 + 1.5 * offsets.trim_shift(curve, trims[again]))
    assert np.allclose(thr[~again], -0.3)
    # each threshold's final bracket: the check's (1 mV) where it measured, the second probe's elsewhere
    assert np.allclose(res[again], 0.001) and np.allclose(res[~again], 0.00075)
    err = capsys.readouterr().err
    assert "lane: check: span 2, the logic's trims: 14 of 14 thresholds, 4 transients\n" in err

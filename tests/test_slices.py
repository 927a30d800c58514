# SPDX-License-Identifier: Apache-2.0
"""benches/slices.py: the bisection with its brackets and widening, the slice deck's reading, the deck's
span and pair (no ngspice)."""
import numpy as np
import pytest

from benches import corner, slices
from model import blocks, offsets

RUN = slices.SliceRun(seed=1, sigma=0.015, cells_text="", vcm=0.5, vdd=0.7, prelude=".include x\n", root="$ROOT")


def decider(true, calls, flip=False):
    """Comparators that decide 1 when the input lies above their thresholds `true`; `flip` swaps the sense."""
    true = np.asarray(true, float)

    def decide(mid, active=None):
        calls.append(np.array(mid))
        up = np.asarray(mid) > true
        return ~up if flip else up
    return decide


def test_bisection_inside_the_brackets_reaches_the_resolution():
    true = np.array([0.031, -0.052, 0.0004, 0.0104, -0.1207, 0.2, -0.0003])
    calls = []
    thr, res, n = slices.bisect(decider(true, calls), true + 0.05, 0.128, 8)
    assert n == 8 and len(calls) == 8
    assert np.allclose(res, 0.001)
    assert np.all(np.abs(thr - true) <= 0.0005 + 1e-12)


def test_a_threshold_outside_its_bracket_widens_it_on_its_side_only():
    # the third lies 40 mV below its bracket of +-16 mV, the fifth 25 mV above: each is found after widenings
    true = np.array([0.0, 0.1, -0.2, 0.05, 0.3, -0.01, 0.02])
    centre = true.copy()
    centre[2] += 0.056
    centre[4] -= 0.041
    calls = []
    thr, res, n = slices.bisect(decider(true, calls), centre, 0.016, 5)
    assert np.all(np.abs(thr - true) <= res / 2 + 1e-12)
    assert n > 5
    # the comparators inside their brackets kept their first search's estimate and resolution
    assert np.allclose(res[[0, 1, 3, 5, 6]], 0.001)
    # while widening, a comparator that was found holds its input
    held = np.array([c[0] for c in calls[5:]])
    assert np.all(held == held[0])


def test_widening_below_and_above_in_both_orders():
    for true in (np.array([-0.28, 0.27]), np.array([0.27, -0.28])):
        thr, res, _ = slices.bisect(decider(true, []), np.zeros(2), 0.1, 6)
        assert np.all(np.abs(thr - true) <= res / 2 + 1e-12)


def test_a_swapped_latch_sense_never_converges_to_the_threshold():
    true = np.array([0.01, -0.02])
    with pytest.raises(slices.SliceError):
        slices.bisect(decider(true, [], flip=True), np.zeros(2), 0.128, 8)


def test_a_threshold_beyond_the_range_fails_and_one_near_it_is_found():
    with pytest.raises(slices.SliceError, match="beyond"):
        slices.bisect(decider([0.6], []), np.array([0.2]), 0.1, 4)
    with pytest.raises(slices.SliceError, match="beyond"):
        slices.bisect(decider([0.0], []), np.array([0.45]), 0.1, 4)        # the bracket itself
    # a widening is clipped at the range's end: a threshold at 470 mV from a bracket of 251 +- 128 mV
    thr, res, _ = slices.bisect(decider([0.47], []), np.array([0.251]), 0.128, 8)
    assert abs(thr[0] - 0.47) <= res[0] / 2 + 1e-12


def test_a_bisection_needs_brackets_and_steps():
    for centre, half, steps in (([np.nan], 0.1, 4), ([0.0], 0.0, 4), ([0.0], 0.1, 0)):
        with pytest.raises(slices.SliceError):
            slices.bisect(decider([0.0], []), np.array(centre), half, steps)


def test_read_step_reads_held_values_and_latches():
    figs = {"h1": 0.01, "h2": -0.02}
    figs.update({f"q1_{i}": 0.7 for i in range(7)})
    figs.update({f"q2_{i}": 0.0 for i in range(7)})
    held, q = slices.read_step(figs, 2, 0.7, "x")
    assert np.allclose(held, [0.01, -0.02])
    assert q.tolist() == [[1] * 7, [0] * 7]


@pytest.mark.parametrize("bad", ["missing", "undecided", "rail", "nan"])
def test_read_step_fails_on_a_missing_undecided_or_garbled_figure(bad):
    figs = {"h1": 0.01}
    figs.update({f"q1_{i}": 0.7 for i in range(7)})
    if bad == "missing":
        del figs["q1_3"]
    elif bad == "undecided":
        figs["q1_3"] = 0.35
    elif bad == "rail":
        figs["q1_3"] = 1.2
    else:
        figs["h1"] = float("nan")
    with pytest.raises(slices.SliceError):
        slices.read_step(figs, 1, 0.7, "x")


def test_the_slice_deck_sets_the_span_code_and_holds_the_pair():
    for span, s0, s1 in ((0, "0", "0"), (1, "vsup", "0"), (2, "0", "vsup"), (3, "vsup", "vsup")):
        deck = slices.slice_deck(2, [0.0, 0.01, 0.02], [0] * 7, span, [], RUN)
        line = [ln for ln in deck.splitlines() if ln.startswith("Xlane ")][0].split()
        assert line[5:10] == [s0, s1, "0", "calp", "caln"]
        assert "Vpair pairc 0 {0.7157*vdd}" in deck
        assert deck.splitlines()[1] == ".include x" and "$ROOT/circuits/adc_slice.sp" in deck
        assert "Vcckin ckins 0 PULSE(0.7 0 " in deck and "Vinp cps 0 PWL(0.000000e+00 5.000000e-01 " in deck
    # the span codes are the ladder's, 0..N_SPANS - 1: one past the last fails, and so does a negative one
    assert blocks.N_SPANS == 4
    for bad in (blocks.N_SPANS, -1, 1.5, True):
        with pytest.raises(slices.SliceError):
            slices.slice_deck(2, [0.0, 0.01], [0] * 7, bad, [], RUN)


def test_the_trim_code_reaches_its_bits_lsb_first():
    deck = slices.slice_deck(0, [0.0, 0.01], [1, -1, 0, 0, 0, 0, offsets.TRIM_MIN], 3, [], RUN)
    line = [ln for ln in deck.splitlines() if ln.startswith("Xlane ")][0].split()
    bits = line[17:17 + 42]
    assert bits[0:6] == ["vsup", "0", "0", "0", "0", "0"]
    assert bits[6:12] == ["vsup"] * 6
    assert bits[36:42] == ["0", "0", "0", "0", "0", "vsup"]
    top = slices.slice_deck(0, [0.0, 0.01], [offsets.TRIM_MAX] + [0] * 6, 3, [], RUN)
    line = [ln for ln in top.splitlines() if ln.startswith("Xlane ")][0].split()
    assert line[17:23] == ["vsup"] * 5 + ["0"]
    # a code outside the trim's range (model/offsets.py's TRIM_MIN..TRIM_MAX) or a wrong count fails, never wraps
    for bad in ([offsets.TRIM_MAX + 1] + [0] * 6, [offsets.TRIM_MIN - 1] + [0] * 6, [0] * 6, [0.5] + [0] * 6):
        with pytest.raises(slices.SliceError):
            slices.slice_deck(0, [0.0, 0.01], bad, 3, [], RUN)


@pytest.mark.parametrize("field, bad", [("seed", -1), ("seed", 1.5), ("seed", True), ("sigma", -0.001),
                                        ("sigma", float("nan")), ("vcm", float("inf")), ("vdd", 0.0),
                                        ("vdd", "0.7"), ("prelude", None), ("cells_text", None)])
def test_a_slice_run_with_a_garbled_setting_fails(field, bad):
    good = dict(seed=7001, sigma=0.015, cells_text="", vcm=0.5, vdd=0.7, prelude="", root="$ROOT")
    slices.SliceRun(**good)
    with pytest.raises(slices.SliceError):
        slices.SliceRun(**dict(good, **{field: bad}))
    run = slices.SliceRun(**good)
    with pytest.raises(AttributeError):                    # frozen: one run's settings for every deck
        run.seed = 1


def test_worst_abs_takes_the_largest_magnitude_in_both_orders():
    assert slices.worst_abs([0.003, -0.011, 0.01]) == pytest.approx(0.011)
    assert slices.worst_abs([-0.011, 0.003, 0.01][::-1]) == pytest.approx(0.011)
    with pytest.raises(slices.SliceError):
        slices.worst_abs([])
    with pytest.raises(slices.SliceError):
        slices.worst_abs([0.0, np.nan])


def test_only_the_active_comparators_are_searched_and_a_widening_searches_only_the_widened():
    # comparators 1 and 4 are not searched (NaN); the third lies 40 mV below its bracket: the widening's steps
    # read it alone
    true = np.array([0.0, 0.1, -0.2, 0.05, 0.3, -0.01, 0.02])
    centre = true.copy()
    centre[2] += 0.056
    seen = []

    def decide(mid, active):
        seen.append(active.copy())
        return np.asarray(mid) > true

    active = np.array([1, 0, 1, 1, 0, 1, 1], bool)
    thr, res, n = slices.bisect(decide, centre, 0.016, 5, active=active)
    assert np.all(np.isnan(thr[[1, 4]])) and np.all(np.isnan(res[[1, 4]]))
    ok = [0, 2, 3, 5, 6]
    assert np.all(np.abs(thr[ok] - true[ok]) <= res[ok] / 2 + 1e-12)
    assert all(np.array_equal(a, active) for a in seen[:5])
    assert n > 5 and all(a.tolist() == [False, False, True, False, False, False, False] for a in seen[5:])
    # nothing to search: no call, every figure NaN
    calls = []
    thr, res, n = slices.bisect(decider(true, calls), centre, 0.016, 5, active=np.zeros(7, bool))
    assert n == 0 and not calls and np.all(np.isnan(thr))
    with pytest.raises(slices.SliceError):
        slices.bisect(decide, centre, 0.016, 5, active=np.ones(6, bool))


def fake_slice_runs(monkeypatch, true):
    """slice_deck and spice.run stubbed: comparator i's latch reads 1 in a cycle whose held input lies above
    true[i]; returns the list of each transient's cycle values."""
    decks = []

    def deck(s, values, trims7, span, alters, run):
        decks.append(list(values))
        return "deck"

    def run(where, text, expect, sourcepath=None):
        values = decks[-1]
        figs = {"offset_tran_done": 1.0}
        for j in range(1, len(values)):
            figs[f"h{j}"] = values[j]
            for i in range(7):
                figs[f"q{j}_{i}"] = 0.7 if values[j] > true[i] else 0.0
        return figs

    monkeypatch.setattr(slices, "slice_deck", deck)
    monkeypatch.setattr(slices.spice, "run", run)
    return decks


def test_a_slice_transient_holds_one_cycle_for_each_comparator_it_reads(tmp_path, monkeypatch):
    # thresholds 80 mV apart: a comparator read from another's cycle would land on the wrong threshold
    true = np.array([-0.24, -0.16, -0.08, 0.001, 0.083, 0.161, 0.243])
    decks = fake_slice_runs(monkeypatch, true)
    measure = np.array([1, 0, 1, 0, 1, 0, 1], bool)
    thr, res, gain, calls = slices.bisect_slice(str(tmp_path), 0, [0] * 7, 3, true + 0.003, 0.008, 4, RUN, [],
                                                measure=measure)
    assert calls == 4 and all(len(v) == 1 + 4 for v in decks)          # the warm-up and four cycles
    assert np.all(np.abs(thr[measure] - true[measure]) <= 0.0005 + 1e-12)
    assert np.all(np.isnan(thr[~measure]))
    decks.clear()
    thr, res, gain, calls = slices.bisect_slice(str(tmp_path), 0, [0] * 7, 3, true - 0.002, 0.008, 4, RUN, [],
                                                gain=True)
    assert len(decks[0]) == 1 + 2 + 7 and all(len(v) == 8 for v in decks[1:])
    assert gain == pytest.approx(1.0) and np.all(np.abs(thr - true) <= 0.0005 + 1e-12)
    with pytest.raises(slices.SliceError):
        slices.bisect_slice(str(tmp_path), 0, [0] * 7, 3, true, 0.008, 4, RUN, [], gain=True, measure=measure)


def test_a_slice_with_nothing_to_measure_runs_no_transient(tmp_path, monkeypatch):
    true = np.array([-0.24, -0.16, -0.08, 0.001, 0.083, 0.161, 0.243])
    decks = fake_slice_runs(monkeypatch, true)
    seen = []
    monkeypatch.setattr(slices, "slice_alters", lambda s, run: seen.append(run) or [])
    measure = np.zeros(28, bool)
    measure[[3, 10]] = True                      # slice 0's comparator 3 and slice 1's comparator 3
    lines = []
    progress = corner.Progress("searches", {"thresholds": 2, "transients": None}, what="t",
                               write=lambda line, who: lines.append(line))
    r = slices.thresholds(str(tmp_path), "t", [0] * 28, 3, np.tile(true, 4), 0.008, 4, RUN, measure=measure,
                          progress=progress)
    assert r["transients"] == 8 and len(decks) == 8 and seen == [RUN, RUN]
    # the progress: every transient and each slice's searched comparators when its search ends
    assert progress.done == {"thresholds": 2, "transients": 8} and len(lines) == 1 + 8 + 2
    assert lines[0] == "searches: t: 0 of 2 thresholds, 0 transients"
    assert lines[-1] == "searches: t: 2 of 2 thresholds, 8 transients"
    assert np.allclose(r["thr"][[3, 10]], true[3], atol=0.0005) and np.sum(np.isfinite(r["thr"])) == 2
    with pytest.raises(slices.SliceError):
        slices.thresholds(str(tmp_path), "t", [0] * 28, 3, np.tile(true, 4), 0.008, 4, RUN, gain=True,
                          measure=measure)
    for bad in ([offsets.TRIM_MAX + 1] + [0] * 27, [0] * 27):
        with pytest.raises(slices.SliceError):
            slices.thresholds(str(tmp_path), "t", bad, 3, np.tile(true, 4), 0.008, 4, RUN)

# SPDX-License-Identifier: Apache-2.0
"""benches/slices.py: the bisection with its brackets and widening, the slice deck's reading, the deck's
span and pair (no ngspice)."""
import numpy as np
import pytest

from benches import slices


def decider(true, calls, flip=False):
    """Comparators that decide 1 when the input lies above their thresholds `true`; `flip` swaps the sense."""
    true = np.asarray(true, float)

    def decide(mid):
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
        deck = slices.slice_deck(2, [0.0, 0.01, 0.02], [0] * 7, 0.5, 0.7, [], span, ".include x\n", "$ROOT")
        line = [ln for ln in deck.splitlines() if ln.startswith("Xlane ")][0].split()
        assert line[5:10] == [s0, s1, "0", "calp", "caln"]
        assert "Vpair pairc 0 {0.7157*vdd}" in deck
    with pytest.raises(slices.SliceError):
        slices.slice_deck(2, [0.0, 0.01], [0] * 7, 0.5, 0.7, [], 4, "", "$ROOT")


def test_the_trim_code_reaches_its_bits_lsb_first():
    deck = slices.slice_deck(0, [0.0, 0.01], [1, -1, 0, 0, 0, 0, -32], 0.5, 0.7, [], 3, "", "$ROOT")
    line = [ln for ln in deck.splitlines() if ln.startswith("Xlane ")][0].split()
    bits = line[17:17 + 42]
    assert bits[0:6] == ["vsup", "0", "0", "0", "0", "0"]
    assert bits[6:12] == ["vsup"] * 6
    assert bits[36:42] == ["0", "0", "0", "0", "0", "vsup"]


def test_worst_abs_takes_the_largest_magnitude_in_both_orders():
    assert slices.worst_abs([0.003, -0.011, 0.01]) == pytest.approx(0.011)
    assert slices.worst_abs([-0.011, 0.003, 0.01][::-1]) == pytest.approx(0.011)
    with pytest.raises(slices.SliceError):
        slices.worst_abs([])
    with pytest.raises(slices.SliceError):
        slices.worst_abs([0.0, np.nan])

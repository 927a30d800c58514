# SPDX-License-Identifier: Apache-2.0
"""The lane bench's step 3: the 28 comparators at their own references, and the model's comparators fitted there.

Used by the lane bench (benches/lane.py, whose docstring gives the steps). The comparators are measured in the
slice decks of benches/slices.py (four slices side by side, the ladder at the span code in use, the lane's
device mismatch), each search at the resolution that its use needs (the constants below):
  - measure_span: at a span code, the thresholds at trim code 0 with each slice's track-and-hold gain, a first
    probe at the codes that the comparator bench's trim curve predicts (only where the curve may miss the
    second probe's bracket: curve_may_miss), each comparator's trim scale from it (fit_scales), a second probe
    at the codes predicted with those scales (probe_codes, predicted) and the scales again; the model's
    threshold at code 0 through the second probe (anchored_thr0);
  - model_comparators: the model's comparators from the spans measured (held_offsets at the held node, the
    trim scales, the slices' gains for the calibration pair), targets at the calibration pair (pair_targets);
  - thresholds_at_trims: the 28 thresholds at the logic's trims, measured in every slice where a trim differs
    from its second probe's code, and the second probe's in a slice where none does (check_at_trims,
    slices_to_check);
  - the figures and records of the row offset_trimmed: offset_figures (the errors untrimmed and trimmed, the
    scales, the codes wanted and how many lie outside the trim's range: wanted_trim_codes, trims_outside, the
    model at the measured thresholds: measured_theta, model_at_thresholds), search_figures (each search's
    resolution) and offset_table (the run folder's offset_table.md).
Each search says its progress as it goes (benches/corner.py's Progress: "searches: span 3, code 0: 12 of 28
thresholds, 5 transients"; the check: "check: ..."). A step that fails raises BenchError.
"""
import numpy as np

from benches import slices
from benches.corner import BenchError, Progress, say
from model import blocks, lanespec, offsets, study

# Search brackets (half-widths) and steps, each from what the bench already knows at that point; a threshold
# outside its bracket widens it by the bracket's width, with as many steps again, searching only the comparators
# that widened (benches/slices.py's bisect), so each bracket holds the spread that the knowledge before it
# leaves. Each threshold is measured once, at the resolution (2 * half / 2**steps) that its use needs. The
# trim's step at the references is 5 to 11 mV (the comparator bench's 3 to 5.5 mV a code times the trim scales
# of 1 to 1.9 measured there), and a figure is judged to 1 mV (a twelfth of the 12 mV offset row):
UNTRIMMED_HALF_V, UNTRIMMED_STEPS = 0.192, 7    # code 0, about each comparator's target (errors to 160 mV at span
                                                # code 3, tt): 3 mV. It gives the first probe's codes (about a
                                                # step) and the trim scale's fit over the second probe's shift
                                                # (tens of mV); the model passes through the second probe's
                                                # threshold (anchored_thr0), so its error reaches the model only
                                                # as the scale's, scaled by how far the logic's code lies from the
                                                # second probe's
PROBE1_HALF_V, PROBE1_STEPS = 0.128, 5          # the first probe, from the comparator bench's curve alone (the
                                                # scales at the references run from 0.7 to 1.9, up to 100 mV off
                                                # the curve's prediction): 8 mV, since it only aims the second
                                                # probe, whose bracket holds the aim's error (up to 22 mV at tt);
                                                # only where the curve may miss that bracket (curve_may_miss)
PROBE2_HALF_V, PROBE2_STEPS = 0.024, 6          # the second probe, from the first's scale: 0.75 mV; the model's
                                                # scale and threshold there, and the thresholds at the logic's trims
                                                # in a slice whose trims are all this probe's codes (check_at_trims)
CHECK_HALF_V, CHECK_STEPS = 0.008, 4            # the logic's trims in each slice where one differs from its
                                                # second probe's code (slices_to_check), about the fitted model's
                                                # prediction (its error up to 4.5 mV): 1 mV
ANCHOR_AT_PROBE2 = True                         # the model through the second probe's thresholds (anchored_thr0)
SCALE_MIN, SCALE_MAX = 0.33, 3.0     # a measured trim scale is held inside these (and counted when outside):
                                     # at the references they run from 0.7 to 1.9 (tt); a trim that pulls the
                                     # wrong way or barely moves is held, counted and left to the check
SCALE_MIN_SHIFT_V = 0.015            # below this nominal shift a probe does not measure the scale (kept): the
                                     # scale divides the probe's shift by its nominal one, and the shift's error
                                     # is up to half the code-0 search's step plus half the second probe's
                                     # (1.5 + 0.375 mV at 3 and 0.75 mV), at most 12.5 % of a 15 mV shift (at
                                     # 4 mV it was up to 47 %); the model still passes through the second probe's
                                     # threshold there (anchored_thr0), and the scale kept is the first probe's or
                                     # the comparator bench's curve (1)


def pair_targets(figures, span):
    """The 28 comparators' targets at the slice input (V, c = 7 s + i) at span code `span`: comparator i's
    ladder threshold T_i(span) over the track-and-hold's design gain, the calibration pair's voltage there
    (model/frontend.py's pair, cal_ref's ratio)."""
    thr = blocks.ladder_thresholds(figures)
    return np.tile(thr[slices.check_span(span)] / lanespec.CAL_G0, lanespec.N_SLICES)


def held_offsets(thr0, gains, figures, span):
    """The model's comparator offsets at span code `span` (V at the held node, model/frontend.py):
    off_c = g_s * thr0_c - T_i(span), so that the model's comparator decides where the transistor one does."""
    thr = blocks.ladder_thresholds(figures)[slices.check_span(span)]
    return np.asarray(thr0, float) * np.repeat(np.asarray(gains, float), 7) - np.tile(thr, lanespec.N_SLICES)


def predicted(thr0, gains, scale, curve, codes):
    """The fitted model's threshold at the slice input at trim codes `codes`: thr0 + a_c shift(code) / g_s."""
    g = np.repeat(np.asarray(gains, float), 7)
    return np.asarray(thr0, float) + np.asarray(scale, float) * offsets.trim_shift(curve, codes) / g


def probe_codes(thr0, gains, scale, curve, targets):
    """The trim codes that put each comparator's fitted threshold nearest its target (model/offsets.py's
    calibrate on the held-node error g_s (thr0 - target) / a_c)."""
    g = np.repeat(np.asarray(gains, float), 7)
    err = g * (np.asarray(thr0, float) - np.asarray(targets, float)) / np.asarray(scale, float)
    return offsets.calibrate(err, curve)


def fit_scales(thr0, thr_p, gains, codes, curve, scale_before):
    """Each comparator's trim scale at its reference from a probe: a_c = g_s (thr_p - thr0) / shift(code)
    (the comparator bench's shift, no mismatch); a comparator whose probe's nominal shift is under
    SCALE_MIN_SHIFT_V keeps scale_before. Held inside SCALE_MIN..SCALE_MAX; returns (scales, how many held)."""
    nominal = offsets.trim_shift(curve, offsets.check_trims(codes))
    g = np.repeat(np.asarray(gains, float), 7)
    measured = g * (np.asarray(thr_p, float) - np.asarray(thr0, float))
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(scale_before)):
        raise BenchError("a threshold, gain or scale is not finite")
    scale = np.asarray(scale_before, float).copy()
    big = np.abs(nominal) >= SCALE_MIN_SHIFT_V
    scale[big] = measured[big] / nominal[big]
    held = int(np.sum((scale < SCALE_MIN) | (scale > SCALE_MAX)))
    return np.clip(scale, SCALE_MIN, SCALE_MAX), held


def search(work, tag, codes, span, centre, half, steps, run, what, phase="searches", gain=False, measure=None):
    """One search of the 28 thresholds (slices.thresholds in work/<tag>_s<s> with the run's SliceRun), its
    progress said as it goes: "<phase>: <what>: <n> of <searched> thresholds, <m> transients"."""
    n = 28 if measure is None else int(np.sum(np.asarray(measure, dtype=bool)))
    progress = Progress(phase, {"thresholds": n, "transients": None}, what=what)
    return slices.thresholds(work, tag, codes, span, centre, half, steps, run, gain=gain, measure=measure,
                             progress=progress)


def measure_span(work, span, figures, curve, run, phases):
    """The 28 comparators at their references at span code `span` in slice decks of the run (SliceRun), in
    work/span<span>_<search>_s<s> (their CPU seconds in `phases`: untrimmed, probes), untrimmed and at two probe
    codes: the
    thresholds at code 0 (with each slice's gain), a first probe at the codes that the comparator bench's
    trim curve predicts, the trim scales from it, a second probe at the codes predicted with them, the scales
    again (each search at the resolution that its use needs: the constants above). The model's threshold at
    code 0 (thr0_model) is the one measured where the second probe measured the scale, and otherwise the
    second probe's threshold less its predicted shift, so that the model passes through the second probe's
    threshold for every comparator. Returns dict(targets, thr0, thr0_model, gains, c1, thr1, c2, thr2, res2,
    scale, held)."""
    tgt = pair_targets(figures, span)
    tag = f"span{span}"
    say(f"span code {span}: 28 thresholds at their references at trim code 0 (+-{UNTRIMMED_HALF_V * 1e3:.0f} mV, "
        f"{UNTRIMMED_STEPS} steps)")
    r0 = search(work, f"{tag}_code0", [0] * 28, span, tgt, UNTRIMMED_HALF_V, UNTRIMMED_STEPS, run,
                f"span {span}, code 0", gain=True)
    thr0, gains = r0["thr"], r0["gains"]
    scale = np.ones(28)
    c1 = probe_codes(thr0, gains, scale, curve, tgt)
    need1 = curve_may_miss(gains, curve, c1)
    say(f"span code {span}: first probe codes {[int(c) for c in c1]}, probed for {int(np.sum(need1))} comparators "
        "(the others' codes move their thresholds too little for the curve to miss the second probe's bracket)")
    aim1 = predicted(thr0, gains, scale, curve, c1)
    r1 = search(work, f"{tag}_probe1", c1, span, aim1, PROBE1_HALF_V, PROBE1_STEPS, run, f"span {span}, probe 1",
                measure=need1)
    # a comparator not probed keeps the curve's scale (1): its threshold at c1 taken as the curve's prediction
    scale, held1 = fit_scales(thr0, np.where(need1, r1["thr"], aim1), gains, c1, curve, scale)
    c2 = probe_codes(thr0, gains, scale, curve, tgt)
    say(f"span code {span}: second probe codes {[int(c) for c in c2]}")
    r2 = search(work, f"{tag}_probe2", c2, span, predicted(thr0, gains, scale, curve, c2), PROBE2_HALF_V,
                PROBE2_STEPS, run, f"span {span}, probe 2")
    scale, held2 = fit_scales(thr0, r2["thr"], gains, c2, curve, scale)
    thr0_model = anchored_thr0(thr0, r2["thr"], gains, scale, curve, c2) if ANCHOR_AT_PROBE2 else np.array(thr0)
    phases.spice("untrimmed", f"{tag}_code0_s0", f"{tag}_code0_s1", f"{tag}_code0_s2", f"{tag}_code0_s3")
    phases.spice("probes", *[f"{tag}_probe{p}_s{s}" for p in (1, 2) for s in range(4)])
    return {"span": span, "targets": tgt, "thr0": thr0, "thr0_model": thr0_model, "gains": gains, "c1": c1,
            "thr1": r1["thr"], "c2": c2, "thr2": r2["thr"], "res2": r2["res"], "scale": scale,
            "held": held1 + held2, "transients": r0["transients"] + r1["transients"] + r2["transients"]}


def curve_may_miss(gains, curve, codes):
    """The comparators that the first probe measures: those whose code moves their threshold by more than the
    second probe's half-bracket over the comparator bench's curve (|shift(code)| / g_s > PROBE2_HALF_V). For
    the others the curve holds well enough: even a trim scale off by 1 (the scales at the references run from
    0.7 to 1.9) leaves the second probe's aim, at the curve's code, inside its bracket, so they are probed once."""
    g = np.repeat(np.asarray(gains, float), 7)
    shift = offsets.trim_shift(curve, offsets.check_trims(codes))
    if g.shape != (28,) or not np.all(g > 0):
        raise BenchError("4 positive slice gains are needed")
    return np.abs(shift) / g > PROBE2_HALF_V


def anchored_thr0(thr0, thr2, gains, scale, curve, c2):
    """The model's threshold at code 0 through the second probe: thr2 - a_c shift(c2) / g_s, which equals the
    measured thr0 wherever the scale was measured at c2 (fit_scales) and otherwise puts the model's threshold
    at c2 on the one measured there."""
    g = np.repeat(np.asarray(gains, float), 7)
    nominal = offsets.trim_shift(curve, offsets.check_trims(c2))
    through = np.asarray(thr2, float) - np.asarray(scale, float) * nominal / g
    if not np.all(np.isfinite(through)):
        raise BenchError("a threshold, gain or scale is not finite")
    return np.where(np.abs(nominal) >= SCALE_MIN_SHIFT_V, np.asarray(thr0, float), through)


def slices_to_check(trims, c2):
    """Which of the 28 comparators the check measures: every comparator of a slice in which some trim differs
    from its second probe's code. A slice whose seven trims all equal their second-probe codes keeps the second
    probe's thresholds: its deck at the logic's trims is the second probe's deck (the same codes, every
    comparator a cycle). A comparator at its second-probe code in a slice where another's code differs is
    measured again: a neighbour's code moves its threshold (up to 0.766 mV at ff, the threshold searches'
    record, "The threshold searches' record" page)."""
    trims, c2 = np.asarray(trims, int), np.asarray(c2, int)
    if trims.shape != (28,) or c2.shape != (28,):
        raise BenchError("28 trims and 28 second-probe codes are needed")
    return np.repeat((trims != c2).reshape(lanespec.N_SLICES, 7).any(axis=1), 7)


def check_at_trims(m, trims, curve, measure):
    """The 28 thresholds at the logic's trims: the comparators of a slice whose trims are all their second
    probe's codes keep that probe's thresholds (the same deck, measured once: slices_to_check); the others are
    measured by `measure(codes, centres, flags)` (slices.thresholds at CHECK_HALF_V about the fitted model's
    prediction, only the flagged comparators). Returns (thresholds, which were measured here, the
    measurement's dict)."""
    trims = offsets.check_trims(trims)
    again = slices_to_check(trims, m["c2"])
    centre = predicted(m["thr0_model"], m["gains"], m["scale"], curve, trims)
    r = measure(trims, centre, again)
    thr = np.where(again, r["thr"], m["thr2"])
    if not np.all(np.isfinite(thr)):
        raise BenchError("a threshold at the logic's trims is not finite")
    return thr, again, r


def thresholds_at_trims(work, m, trims, curve, run):
    """The 28 thresholds at the logic's trims at m's span code (check_at_trims with the check's search: CHECK_HALF_V
    about the fitted model's prediction, CHECK_STEPS steps, in work/trimmed_s<s>, its progress said as "check:
    ..."). Returns (thresholds, which the check measured, each threshold's final bracket: final_brackets)."""
    def measure(codes, centre, flags):
        return search(work, "trimmed", codes, m["span"], centre, CHECK_HALF_V, CHECK_STEPS, run,
                      f"span {m['span']}, the logic's trims", phase="check", measure=flags)

    thr, again, r = check_at_trims(m, trims, curve, measure)
    return thr, again, final_brackets(again, r["res"], m["res2"])


def final_brackets(again, res_check, res2):
    """Each threshold at the logic's trims: the width of its search's final bracket (V): the check's where the
    check measured it (`again`), else the second probe's (after any widening, unlike search_figures')."""
    again = np.asarray(again, dtype=bool)
    res_check, res2 = np.asarray(res_check, float), np.asarray(res2, float)
    if again.shape != (28,) or res_check.shape != (28,) or res2.shape != (28,):
        raise BenchError("28 flags and 28 bracket widths of each search are needed")
    res = np.where(again, res_check, res2)
    if not np.all(np.isfinite(res)) or np.any(res <= 0):
        raise BenchError("a threshold at the logic's trims has no finite, positive final bracket")
    return res


def trimmed_bound(err_t, res_t):
    """The bound on the trimmed errors that the searches give: the largest |error| plus half of that threshold's
    final bracket (V), over the 28."""
    err_t, res_t = np.asarray(err_t, float), np.asarray(res_t, float)
    if err_t.shape != (28,) or res_t.shape != (28,) or not np.all(np.isfinite(err_t)) \
            or not np.all(np.isfinite(res_t)) or np.any(res_t <= 0):
        raise BenchError("28 finite errors and 28 positive bracket widths are needed")
    return float(np.max(np.abs(err_t) + res_t / 2))


def model_comparators(measured, figures, in_use):
    """The model's comparators from the spans measured ({span code: measure_span's dict}): offsets (N_SPANS span
    codes, 28; a span not measured takes the nearest measured span's offsets, the lower on a tie), and the
    trim scales and pair gains measured at span code `in_use`. The model's one convention (model/frontend.py):
    its comparators decide on the held value in held volts, the signal through the held response, so a voltage
    measured at the slice input enters times the slice's own gain from its input to its held value, the gain g_s
    that the slice decks measure (held_offsets, measured_theta, the pair gains)."""
    spans = sorted(measured)
    if in_use not in measured:
        raise BenchError(f"span code {in_use} was not measured")
    per = {n: held_offsets(measured[n]["thr0_model"], measured[n]["gains"], figures, n) for n in spans}
    off = np.array([per[min(spans, key=lambda m: (abs(m - n), m))] for n in range(blocks.N_SPANS)])
    return off, measured[in_use]["scale"], measured[in_use]["gains"]


def wanted_trim_codes(thr0, targets, gains, scale, curve):
    """The trim code (a real number) that would cancel each comparator's untrimmed error at its measured trim
    scale: a_c shift(code) = -g_s (thr0_c - target_c) (the held-node error, as probe_codes aims), through the
    trim curve, linear between codes and, beyond -32..31, on from the end codes at the end steps."""
    curve = offsets.check_curve(curve)
    vals = [np.asarray(v, float) for v in (thr0, targets, scale)]
    g = np.repeat(np.asarray(gains, float), 7)
    if any(v.shape != (28,) for v in vals) or g.shape != (28,):
        raise BenchError("28 thresholds, targets and scales and 4 slice gains are needed")
    if not all(np.all(np.isfinite(v)) for v in vals + [g]) or np.any(vals[2] <= 0):
        raise BenchError("a threshold, target, gain or scale is not finite, or a scale is not positive")
    need = -g * (vals[0] - vals[1]) / vals[2]
    codes = np.arange(offsets.TRIM_MIN, offsets.TRIM_MAX + 1, dtype=float)
    out = np.interp(need, curve, codes)
    lo, hi = need < curve[0], need > curve[-1]
    out[lo] = codes[0] + (need[lo] - curve[0]) / (curve[1] - curve[0])
    out[hi] = codes[-1] + (need[hi] - curve[-1]) / (curve[-1] - curve[-2])
    return out


def trims_outside(wanted):
    """How many wanted codes (wanted_trim_codes) round to a code outside -32..31."""
    w = np.asarray(wanted, float)
    if w.ndim != 1 or w.size == 0 or not np.all(np.isfinite(w)):
        raise BenchError("the wanted codes must be finite")
    return int(np.sum((w < offsets.TRIM_MIN - 0.5) | (w > offsets.TRIM_MAX + 0.5)))


def measured_theta(thr_t, gains):
    """The 28 measured thresholds at the logic's trims (V at the slice input) as the model's comparators
    (4 slices, 7), V at the held node: g_s thr_c (held_offsets' convention: T_i + g_s thr_c - T_i)."""
    thr = np.asarray(thr_t, float)
    g = np.asarray(gains, float)
    if thr.shape != (28,) or g.shape != (4,) or not np.all(np.isfinite(thr)) or not np.all(g > 0):
        raise BenchError("28 finite thresholds and 4 positive slice gains are needed")
    return (np.repeat(g, 7) * thr).reshape(4, 7)


def model_at_thresholds(inputs, figures, ev, settings, theta, channel):
    """The model's SER estimate and smallest noise-free margin (model/study.py's study_ser, 3-bit flash) on
    `channel` at the RTL's settings, with the comparators at `theta` (measured_theta) in place of the fitted
    model's; the corner's noise and jitter and the CTLE setting as the training's evaluation used them (ev)."""
    try:
        params = {"noise_rms": float(ev["noise_rms_v"]), "jitter_ui": float(ev["jitter_ui"])}
        pt = study.DesignPoint(inputs, figures, channel, params, settings, ev["offsets_v"],
                               setting=ev["ctle_setting"])
        r = study.study_ser(pt, 3, theta=theta)
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"the model at the measured thresholds: {exc!r}") from exc
    if not (np.isfinite(r["ser"]) and r["ser"] >= 0 and np.isfinite(r["margin_mv"])):
        raise BenchError("the model at the measured thresholds gave no finite SER and margin")
    return {"ser": float(r["ser"]), "margin_mv": float(r["margin_mv"])}


def search_figures(n_checked):
    """The searches' resolutions (mV: 2 * half / 2**steps, before any widening) and how many of the 28
    thresholds at the logic's trims were measured in the check (the rest are the second probe's)."""
    if not 0 <= int(n_checked) <= 28:
        raise BenchError(f"{n_checked} thresholds checked of 28")
    out = {}
    for name, half, steps in (("untrimmed", UNTRIMMED_HALF_V, UNTRIMMED_STEPS), ("probe1", PROBE1_HALF_V, PROBE1_STEPS),
                              ("probe2", PROBE2_HALF_V, PROBE2_STEPS), ("check", CHECK_HALF_V, CHECK_STEPS)):
        out[f"search_resolution_{name}_mv"] = f"{2 * half / 2 ** steps * 1e3:.3f}"
    out["trimmed_checked"] = f"{int(n_checked)}"
    return out


def probe1_cell(m, c):
    """The offset table's probe-1 cell of comparator c: its first probe's code, or "not probed" where the first
    probe did not measure it (its threshold there NaN: curve_may_miss)."""
    return "not probed" if np.isnan(float(m["thr1"][c])) else f"{int(m['c1'][c]):+d}"


def offset_table(m, trims, thr_t, again, corner, seed, sigma):
    """The offset table (markdown) of the 28 comparators at span code m['span']: target, untrimmed threshold
    and its error, the probes, the fitted scale, the logic's code and the threshold there with its error and
    the search that measured it (`again`: the check; else the second probe, at the same code)."""
    lines = [f"Comparator thresholds at the slice input, each at its own reference (span code {m['span']}), "
             f"fixed-seed mismatch (seed {seed}, sigma {sigma * 1e3:.1f} mV a device), corner {corner}, "
             f"schematic: `signoff sim signoff/idryx.toml lane --corner {corner}`. Error = threshold - target "
             "(the calibration pair's voltage at the slice input); the code is the logic's, found on the model "
             "fitted at the probes; the threshold at that code is the check's in a slice where any code differs from "
             "its second probe's, else the second probe's. The first probe measures only the comparators whose first code may "
             "miss the second probe's bracket (the others: \"not probed\").", "",
             "| slice | comparator | k | target (mV) | untrimmed error (mV) | probe 1 code | probe 2 code | trim scale "
             "| code | trimmed error (mV) | measured in |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in range(28):
        s, i = divmod(c, 7)
        lines.append(f"| {s} | {i} | {i - 3:+d} | {m['targets'][c] * 1e3:+.2f} | "
                     f"{(m['thr0'][c] - m['targets'][c]) * 1e3:+.2f} | {probe1_cell(m, c)} | {int(m['c2'][c]):+d} | "
                     f"{m['scale'][c]:.3f} | {int(trims[c]):+d} | {(thr_t[c] - m['targets'][c]) * 1e3:+.2f} | "
                     f"{'check' if again[c] else 'probe 2'} |")
    lines += ["", "Track-and-hold gain a slice: " + ", ".join(f"{g:.4f}" for g in m["gains"]) + "."]
    return "\n".join(lines) + "\n"


def offset_figures(m, trims, thr_t, res_t, measured, seed, sigma, curve, ev, at, channel):
    """The offset figures in print order (name: formatted value) at m's span code (m: measured[span]): the
    seed, the errors untrimmed and at the logic's trims, their bound (worst_trimmed_bound_mv: trimmed_bound over
    the thresholds' final brackets res_t, final_brackets), the trim scales and codes, the wanted codes outside the
    trim range, each slice's gain, each comparator's errors, the fitted model's residue and SER, and the model
    at the measured thresholds (`at`, model_at_thresholds)."""
    err0 = m["thr0"] - m["targets"]
    err_t = thr_t - m["targets"]
    wanted = wanted_trim_codes(m["thr0"], m["targets"], m["gains"], m["scale"], curve)
    out = {"mismatch_seed": f"{seed}", "mismatch_sigma_mv": f"{sigma * 1e3:.3f}",
           "worst_untrimmed_mv": f"{slices.worst_abs(err0) * 1e3:.3f}",
           "worst_trimmed_mv": f"{slices.worst_abs(err_t) * 1e3:.3f}",
           "worst_trimmed_bound_mv": f"{trimmed_bound(err_t, res_t) * 1e3:.3f}",
           "trimmed_rms_mv": f"{float(np.sqrt(np.mean(err_t ** 2))) * 1e3:.3f}",
           "offsets_span_code": f"{int(m['span'])}", "spans_measured": f"{len(measured)}",
           "trim_scale_min": f"{float(np.min(m['scale'])):.4f}", "trim_scale_max": f"{float(np.max(m['scale'])):.4f}",
           "trim_scales_held": f"{int(sum(d['held'] for d in measured.values()))}",
           "trim_code_max": f"{int(np.max(trims))}", "trim_code_min": f"{int(np.min(trims))}",
           "trim_abs_max": f"{int(np.max(np.abs(trims)))}",
           "trim_wanted_min": f"{float(np.min(wanted)):.2f}", "trim_wanted_max": f"{float(np.max(wanted)):.2f}",
           "trims_wanted_outside": f"{trims_outside(wanted)}"}
    for s_ in range(4):
        out[f"th_gain_slice{s_}"] = f"{m['gains'][s_]:.4f}"
    for c in range(28):
        s_, i_ = divmod(c, 7)
        out[f"thr_{s_}_{i_}_mv"] = f"{err0[c] * 1e3:.3f}"
        out[f"trimmed_{s_}_{i_}_mv"] = f"{err_t[c] * 1e3:.3f}"
    out["trim_residue_worst_model_mv"] = f"{float(ev['trim_residue_worst_mv']):.3f}"
    out[f"model_ser_fitted_{channel}"] = f"{float(ev['ser']):.4e}"
    out[f"model_ser_measured_{channel}"] = f"{at['ser']:.4e}"
    out[f"model_margin_measured_{channel}_mv"] = f"{at['margin_mv']:.3f}"
    return out

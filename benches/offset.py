#!/usr/bin/env python3
"""The offset bench: the 28 flash comparators' thresholds in transistors with fixed-seed device mismatch,
before and after the trims that the logic's offset calibration finds.

Run by signoff as a command bench (one run a corner, in $SIGNOFF_DIR):

    signoff sim signoff/idryx.toml offset --corner tt

Steps, each of which fails the bench (non-zero exit) when it fails:
  1. block simulations at this corner (model/blocks.py's BLOCK_BENCHES), for the model and the trim curve
     (the comparator bench's thresholds against trim code, no mismatch);
  2. the 28 thresholds at trim code 0 (`thresholds`, below): four slice decks side by side, each one slice of
     the lane under the lane's hierarchical names, every device with its threshold offset drawn by that name
     (benches/mismatch.py, seed lanespec.MISMATCH_SEED, sigma {vtsigma});
  3. the RTL (Icarus, cocotb) trains itself from reset around the model's lane with these offsets and the
     comparator bench's trim curve (benches/backend.py's lane_settings, long channel): its offset calibration
     gives 28 codes, at which the thresholds are measured again, which gives each comparator's own trim scale;
     the RTL trains again with it (trims_for_lane): the 28 trim codes;
  4. the 28 thresholds again in transistors, each comparator at its trim code.

The slice deck (`slice_deck`): the real adc_slice as xlane.xs<s> (its two clk_bufs, its th_slice, seven
strongarms and seven sr_latches), the real ref_ladder as xlane.xlad with zero = 1 (every tap on t4, every
threshold 0 before offsets, as in calibration) and the real bias_gen as xlane.xafe.xbias (the follower
bias), so that every device whose mismatch moves a comparator's threshold is there under its lane name: the
comparator's own, its track-and-hold followers', the ladder's. The CTLE is not: its offset is common to all
28 comparators and is not a comparator's. The slice input is driven by bench sources at the CTLE's output
common mode (the ctle block bench's out_cm_v at this corner, that bench carrying the lane's CTLE and bias with
their drawn mismatch, as in the lane bench, so that both benches measure the same thresholds) through the
CTLE's 133 ohm load resistance (times rscale), with cal = 0. With benches/merged.py's switch MERGED (off) the
deck would include the merged copy of the cells, written in the run folder's merged/ (each group of parallel
units one instance with m = N at the mean of its units' draws, each unit drawn by its lane name).

Threshold of comparator c = 7*s + i: the differential input of its slice (inp - inn, DC) at which its latch
goes from 0 to 1, found by a bisection of BISECT_STEPS steps over +-SEARCH_V (0.49 mV resolution). The
bisections of a slice's seven comparators run side by side in one transient a step: a warm-up cycle, then
seven 500 ps clock cycles, cycle j holding comparator j's midpoint at the slice input; comparator j's latch
is read 450 ps after its cycle's bench clock edge (after its decision, before the next). A threshold within
EDGE_V of the search's ends fails the bench. Step 0 also holds GAIN_V and -GAIN_V for a cycle each: the held
differential value 0.1 ns after the sample, over the input, is the slice's track-and-hold gain g_s.

Figures (name = number): worst_untrimmed_mv and worst_trimmed_mv (the row offset_trimmed: the largest
|threshold| of the 28, at the slice input), mean and sigma of the untrimmed thresholds, the largest and
smallest trim code, each slice's gain, the mismatch seed and sigma, and thr_<s>_<i>_mv / trimmed_<s>_<i>_mv
for each comparator. A table of every comparator is written to offset_table.md in the run folder
(docs/offsets.md is made from it by docs/make_tables.py). The model's offsets are referred to the held
node (the comparator's input): off_c = g_s * threshold_c.
"""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import backend, lane, merged, mismatch  # noqa: E402
from model import lanespec, offsets  # noqa: E402

BISECT_STEPS = 11
SEARCH_V = 0.5                # bisection range +-0.5 V at the slice input: a threshold lies within the
                              # trim's reach (about 174 mV either way at tt) of an offset that a code
                              # cancels, so a wrong code, however wrong, leaves it within about 350 mV; a
                              # trim bus wired in the wrong bit order gave thresholds beyond +-250 mV at ff
EDGE_V = 0.001                # a threshold this close to the range's ends fails the bench
GAIN_V = 0.06                 # the gain cycles' inputs, +-60 mV
PERIOD = lanespec.CLOCK_PERIOD
T_FIRST = 0.3e-9              # the warm-up cycle's bench clock edge (falling: the sample)
READ_HOLD = 0.1e-9            # the held value read this long after a cycle's edge (before its strobe)
READ_Q = 0.45e-9              # a latch read this long after its cycle's edge
EDGE = 20e-12                 # bench clock edges and input steps
INPUT_STEP_AFTER = 60e-12     # the input moves this long after the previous cycle's edge (slice holding)
R_CTLE = 133.0                # the CTLE's load resistor a leg, ohms (circuits/ctle.sp R1, R2)
N_SLICES, N_COMP = lanespec.N_SLICES, lanespec.N_COMPARATORS

WRAPPERS = """* bench wrappers: the lane's hierarchy (xlane.xafe.xbias, xlane.xlad, xlane.xs<s>) around real cells
.subckt offset_afe nb_th vdd vss
Xbias nb_ctle nb_th vdd vss bias_gen
Cw_nb nb_ctle vss {cwire}
.ends offset_afe
"""


class OffsetError(RuntimeError):
    """A step of the offset bench failed."""


def say(msg):
    sys.stderr.write("offset: " + msg.replace("=", ":") + "\n")
    sys.stderr.flush()


def wrapper_lane(s):
    """The bench subcircuit offset_lane<s>: slice s, the ladder and the bias under the lane's names."""
    trims = " ".join(f"tr{i}_{b}" for i in range(N_COMP) for b in range(6))
    qs = " ".join(f"q{i}" for i in range(N_COMP))
    return f""".subckt offset_lane{s} cp cn ckin stbin zero {qs} {trims} vdd vss
Xafe nbth vdd vss offset_afe
Xlad t1 t2 t3 t4 t5 t6 t7 vss vss zero vdd vss ref_ladder
Xs{s} cp cn ckin stbin t1 t2 t3 t4 t5 t6 t7 vss nbth {qs} {trims} vdd vss adc_slice
Cw_cp cp vss {{cwire}}
Cw_cn cn vss {{cwire}}
Cw_nbth nbth vss {{cwire}}
Cw_t1 t1 vss {{cwire}}
Cw_t2 t2 vss {{cwire}}
Cw_t3 t3 vss {{cwire}}
Cw_t4 t4 vss {{cwire}}
Cw_t5 t5 vss {{cwire}}
Cw_t6 t6 vss {{cwire}}
Cw_t7 t7 vss {{cwire}}
.ends offset_lane{s}
"""


def slice_devices(s, cells_text):
    """The hierarchical names of every device in slice s's deck (xlane.xafe.xbias..., xlane.xlad...,
    xlane.xs<s>...), read from the netlists the deck includes."""
    parent = open(os.path.join(ROOT, "circuits", "adc_slice.sp")).read()
    subs = mismatch.subcircuits(cells_text, parent, WRAPPERS, wrapper_lane(s))
    return [n for n, _ in mismatch.devices(subs, f"offset_lane{s}", "xlane")]


def merged_copy(work, cells_text):
    """With merged.MERGED (the benches' switch): the merged copy of the cells (benches/merged.py), written once
    in work/merged before the slice decks run: (path, text, groups). Else None (the units)."""
    if not merged.MERGED:
        return None
    return merged.merged_cells(os.path.join(work, "merged"), cells_text)


def slice_alters(s, cells_text, seed, sigma, cells=None):
    """The alter lines of slice s's deck: one a unit (cells None), or for the merged copy `cells` (merged_copy's
    triple) one a merged device at the mean of its units' draws, each unit drawn by its lane name."""
    if cells is None:
        return mismatch.alter_lines(slice_devices(s, cells_text), seed, sigma)
    parent = open(os.path.join(ROOT, "circuits", "adc_slice.sp")).read()
    subs = mismatch.subcircuits(cells[1], parent, WRAPPERS, wrapper_lane(s))
    return merged.alter_lines(subs, cells[2], f"offset_lane{s}", "xlane", seed, sigma)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def cycle_edges(n_cycles):
    return [T_FIRST + j * PERIOD for j in range(n_cycles)]


def slice_deck(s, values, trims7, vcm, vdd, alters, cells=None):
    """One transient of slice s: cycle j (j = 0 warm-up) holds values[j] (V, differential) at the slice
    input. Returns the deck text and the read times (held value, latch) of each cycle."""
    values = [float(v) for v in values]
    edges = cycle_edges(len(values))
    # input: constant from t = 0 through the first cycle, then each new value from the previous edge on
    pts_p, pts_n = [(0.0, vcm + values[0] / 2)], [(0.0, vcm - values[0] / 2)]
    for j in range(1, len(values)):
        t0 = edges[j - 1] + INPUT_STEP_AFTER
        pts_p += [(t0, vcm + values[j - 1] / 2), (t0 + EDGE, vcm + values[j] / 2)]
        pts_n += [(t0, vcm - values[j - 1] / 2), (t0 + EDGE, vcm - values[j] / 2)]
    tstop = edges[-1] + READ_Q + 20e-12
    # bench clocks: the slice's phase falls at each edge (the sample); the strobe phase, 270 degrees later
    # ((k+3) mod 4 in the lane), falls 125 ps before each edge and rises 125 ps after it. Both start high.
    clocks = []
    for name, fall in (("ckin", T_FIRST), ("stbin", T_FIRST + 3 * lanespec.UI)):
        td = (fall - EDGE / 2) % PERIOD
        pw = PERIOD / 2 - EDGE
        clocks.append(f"Vc{name} {name}s 0 PULSE({vdd} 0 {td:.6e} {EDGE:.3e} {EDGE:.3e} {pw:.6e} {PERIOD:.6e})")
        clocks.append(f"Rc{name} {name}s {name} {lane.CLK_RSRC}")
    trim_nodes = " ".join("vsup" if ((int(c) & 63) >> b) & 1 else "0" for c in trims7 for b in range(6))
    qs = " ".join(f"q{i}" for i in range(N_COMP))
    read_h = [e + READ_HOLD for e in edges]
    read_q = [e + READ_Q for e in edges]
    meas = [f"let hd = v(xlane.xs{s}.hp) - v(xlane.xs{s}.hn)"]
    for j in range(1, len(values)):
        meas.append(f"meas tran h{j} find hd at={read_h[j]:.6e}")
        for i in range(N_COMP):
            meas.append(f"meas tran q{j}_{i} find v(q{i}) at={read_q[j]:.6e}")
    prints = []
    for j in range(1, len(values)):
        prints.append(f"print h{j}")
        prints += [f"print q{j}_{i}" for i in range(N_COMP)]
    alt = "\n".join(alters)
    text = f"""* offset bench: slice {s} of the lane with device mismatch, {len(values) - 1} counted cycles
{lane.header_and(cells)}.include {ROOT}/circuits/adc_slice.sp
{WRAPPERS}{wrapper_lane(s)}
Vsup vsup 0 {{vdd}}
Vinp cps 0 {pwl(pts_p)}
Vinn cns 0 {pwl(pts_n)}
Rinp cps cp {{{R_CTLE}*rscale}}
Rinn cns cn {{{R_CTLE}*rscale}}
{chr(10).join(clocks)}
Xlane cp cn ckin stbin vsup {qs} {trim_nodes} vsup 0 offset_lane{s}
.options klu method=trap {lane.OP_OPTIONS}
.tran {lane.TSTEP:.3e} {tstop:.6e} 0 {lane.TMAX:.3e}
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xlane.xs{s}.hp) v(xlane.xs{s}.hn)
.control
{alt}
run
{chr(10).join(meas)}
{chr(10).join(prints)}
echo "offset_tran_done = 1"
.endc
"""
    return text


def run_slice(folder, s, values, trims7, vcm, vdd, alters, cells=None):
    """Runs one transient; returns (held values (cycles-1,), latch bits (cycles-1, 7)) for cycles 1..."""
    text = slice_deck(s, values, trims7, vcm, vdd, alters, cells=cells)
    n = len(values) - 1
    expect = ["offset_tran_done"] + [f"h{j}" for j in range(1, n + 1)] + \
        [f"q{j}_{i}" for j in range(1, n + 1) for i in range(N_COMP)]
    figs = lane.run_ngspice(folder, text, expect)
    held = np.array([figs[f"h{j}"] for j in range(1, n + 1)])
    q = np.array([[figs[f"q{j}_{i}"] for i in range(N_COMP)] for j in range(1, n + 1)])
    if not np.all(np.isfinite(q)) or np.any(q < -0.1 * vdd) or np.any(q > 1.1 * vdd):
        raise OffsetError(f"{folder}: a latch read outside the rails")
    mid = np.abs(q - vdd / 2) < 0.2 * vdd
    if np.any(mid):
        raise OffsetError(f"{folder}: a latch read between the rails (undecided)")
    return held, (q > vdd / 2).astype(int)


def bisect_slice(work, tag, s, trims7, vcm, vdd, alters, gain=True, cells=None):
    """The seven thresholds of slice s (V at the slice input) and, when `gain`, its track-and-hold gain."""
    lo = np.full(N_COMP, -SEARCH_V)
    hi = np.full(N_COMP, SEARCH_V)
    g = None
    for k in range(BISECT_STEPS):
        mid = (lo + hi) / 2
        extra = [GAIN_V, -GAIN_V] if (gain and k == 0) else []
        values = [0.0] + extra + list(mid)
        held, q = run_slice(os.path.join(work, f"{tag}_s{s}", f"step{k:02d}"), s, values, trims7, vcm, vdd, alters,
                            cells=cells)
        if extra:
            g = (held[0] - held[1]) / (2 * GAIN_V)
            held, q = held[2:], q[2:]
        up = q[np.arange(N_COMP), np.arange(N_COMP)] == 1      # comparator j's latch in its own cycle
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    thr = (lo + hi) / 2
    if np.any(np.abs(thr) > SEARCH_V - EDGE_V):
        raise OffsetError(f"slice {s} ({tag}): a threshold lies at the search's end (+-{SEARCH_V * 1e3:.0f} mV)")
    return thr, g


def thresholds(work, tag, trims, vcm, vdd, cells_text, seed, sigma):
    """The 28 thresholds (V at the slice input, c = 7*s + i) with mismatch and the trims given, four slices
    side by side; returns (thresholds, gains of the four slices or None)."""
    trims = offsets.check_trims(trims)
    cells = merged_copy(work, cells_text)

    def one(s):
        alters = slice_alters(s, cells_text, seed, sigma, cells)
        return bisect_slice(work, tag, s, trims[7 * s: 7 * s + 7], vcm, vdd, alters, gain=True,
                            cells=cells and cells[0])

    with ThreadPoolExecutor(max_workers=N_SLICES) as pool:
        res = list(pool.map(one, range(N_SLICES)))
    thr = np.concatenate([r[0] for r in res])
    gains = np.array([r[1] for r in res])
    if not np.all(np.isfinite(gains)) or np.any(gains < 0.5) or np.any(gains > 1.2):
        raise OffsetError(f"a slice's track-and-hold gain is out of its range: {gains}")
    return thr, gains


def held_offsets(thr, gains):
    """The model's comparator offsets (V at the held node): off_c = g_s * threshold_c."""
    return np.asarray(thr) * np.repeat(np.asarray(gains), N_COMP)


def worst_abs(values):
    """The largest magnitude (sign kept out) of a non-empty finite array."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise OffsetError("no finite thresholds to take the worst of")
    return float(np.max(np.abs(v)))


SCALE_MIN, SCALE_MAX = 0.5, 2.0      # a measured trim scale is held inside these (and counted when outside)
SCALE_MIN_SHIFT_V = 0.004            # below this nominal shift the scale is not measured (taken as 1)


def trim_scales(thr0, thr1, gains, codes, curve):
    """Each comparator's trim scale: its measured threshold shift at its first trim code (held-node volts,
    g_s * (thr1 - thr0)) over the comparator bench's shift at that code (no mismatch). A comparator whose first
    code's nominal shift is under SCALE_MIN_SHIFT_V keeps 1. A scale outside SCALE_MIN..SCALE_MAX (a trim that
    pulls the wrong way, or far more or less than the comparator bench's) is held at the nearer bound, so round
    2 still runs and its residue is measured; returns (scales, how many were held). A non-finite input raises."""
    codes = offsets.check_trims(codes)
    nominal = offsets.trim_shift(curve, codes)
    measured = held_offsets(np.asarray(thr1, float) - np.asarray(thr0, float), gains)
    if not np.all(np.isfinite(measured)):
        raise OffsetError("a threshold or gain is not finite")
    scale = np.ones(len(codes))
    big = np.abs(nominal) >= SCALE_MIN_SHIFT_V
    scale[big] = measured[big] / nominal[big]
    held = int(np.sum((scale < SCALE_MIN) | (scale > SCALE_MAX)))
    return np.clip(scale, SCALE_MIN, SCALE_MAX), held


def trims_for_lane(work, inputs, figures, params, thr0, gains, vcm, vdd, cells_text, seed, sigma, verify=False,
                   must_finish=True, channel="long"):
    """The RTL's trims for the transistor comparators, in two rounds of its offset calibration on the model.

    Round 1: the RTL trains around the model with the measured offsets (held-node volts, g_s * thr0) and the
    comparator bench's trim curve: codes c1. The 28 thresholds are then measured in transistors at c1, which
    gives each comparator's own trim scale (trim_scales): with mismatch a code moves a comparator's threshold
    by 0.75 to 1.3 times the comparator bench's shift (tt, this bench). Round 2: the RTL trains again, each
    comparator of the model carrying offset / scale, so that the model's comparator crosses zero at the code
    where the transistor comparator does (its decision off_c + scale_c * shift(code) > 0 is the decision
    off_c / scale_c + shift(code) > 0; the model's comparator noise is then scaled by 1/scale_c too): codes c2,
    the settings that the lane uses. With `verify` the thresholds are measured a third time, at c2. With
    must_finish=False (the offset bench) a calibration that ends in the sequencer's failure flag (a comparator
    out of the trim's reach) leaves the trims where the RTL left them, and those are measured: the row then
    gives the offsets that such a lane would keep; "calibrated" says whether both rounds finished. `channel`:
    the channel that both rounds train on, in its own CTLE setting (backend.lane_settings; the lane bench's
    short-channel run gives short).
    Returns a dict: settings (round 2's), c1, thr1, scale, c2, thr2 (None unless verify), the two closed
    loops' results."""
    curve = offsets.trim_curve(figures)
    off = held_offsets(thr0, gains)
    say("round 1 of the RTL's offset calibration on the model (the comparator bench's trim curve)")
    set1, _, res1 = backend.lane_settings(work, inputs, figures, params, say=say, offsets_v=list(off),
                                          channel=channel, name="round1", must_finish=must_finish)
    c1 = offsets.check_trims(set1["trims"])
    say("28 thresholds in transistors at round 1's codes")
    thr1, _ = thresholds(work, "round1", c1, vcm, vdd, cells_text, seed, sigma)
    scale, n_held = trim_scales(thr0, thr1, gains, c1, curve)
    if n_held:
        say(f"{n_held} comparators' trim scales lay outside {SCALE_MIN}..{SCALE_MAX} and were held at the bound")
    say("round 2 of the RTL's offset calibration on the model (each comparator's measured trim scale)")
    set2, ev2, res2 = backend.lane_settings(work, inputs, figures, params, say=say,
                                            offsets_v=list(off / scale), channel=channel, name="lane",
                                            must_finish=must_finish)
    c2 = offsets.check_trims(set2["trims"])
    thr2 = None
    if verify:
        say("28 thresholds in transistors at round 2's codes")
        thr2, _ = thresholds(work, "trimmed", c2, vcm, vdd, cells_text, seed, sigma)
    return {"settings": set2, "evaluate": ev2, "cosim": res2, "c1": c1, "thr1": thr1, "scale": scale,
            "c2": c2, "thr2": thr2, "scales_held": n_held,
            "calibrated": bool(res1.get("finished")) and bool(res2.get("finished")), "cosim_round1": res1, "model_offsets_v": off / scale}


def table(thr0, r, gains, seed, sigma, corner):
    lines = [f"Comparator thresholds at the slice input with fixed-seed mismatch (seed {seed}, sigma "
             f"{sigma * 1e3:.1f} mV a device), corner {corner}, schematic: `signoff sim signoff/idryx.toml offset "
             f"--corner {corner}`. Round 1: the RTL's calibration on the model with the comparator bench's trim "
             "curve; round 2: with each comparator's trim scale measured at round 1's code.", "",
             "| slice | comparator | threshold k | untrimmed (mV) | round 1 code | at round 1 (mV) | trim scale "
             "| code | trimmed (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for c in range(len(thr0)):
        s, i = divmod(c, N_COMP)
        lines.append(f"| {s} | {i} | {i - 3:+d} | {thr0[c] * 1e3:+.2f} | {int(r['c1'][c]):+d} | "
                     f"{r['thr1'][c] * 1e3:+.2f} | {r['scale'][c]:.3f} | {int(r['c2'][c]):+d} | "
                     f"{r['thr2'][c] * 1e3:+.2f} |")
    lines.append("")
    lines.append("Track-and-hold gain a slice: " + ", ".join(f"{g:.4f}" for g in gains) + ".")
    return "\n".join(lines) + "\n"


def main():
    work = lane.env("SIGNOFF_DIR")
    vdd = float(lane.env("SIGNOFF_VDD"))
    corner = lane.env("SIGNOFF_CORNER")
    params = {k: float(lane.env("SIGNOFF_" + k.upper())) for k in ("noise_rms", "jitter_ui", "cwire")}
    sigma = float(lane.env("SIGNOFF_VTSIGMA"))
    seed = lanespec.MISMATCH_SEED
    cells_text = open(lane.env("SIGNOFF_NETLIST")).read()

    say(f"block simulations at {corner}, the ctle bench with the lane's mismatch (the slices' input common mode)")
    figures, folders = lane.block_simulations(work, {"ctle": lane.ctle_bench_mismatch(cells_text, seed, sigma)})
    inputs = lane.gather_inputs(work, folders)
    vcm = float(figures["out_cm_v"])

    say(f"28 thresholds at trim code 0, mismatch seed {seed}, sigma {sigma * 1e3:.1f} mV")
    thr0, gains = thresholds(work, "untrimmed", [0] * 28, vcm, vdd, cells_text, seed, sigma)
    r = trims_for_lane(work, inputs, figures, params, thr0, gains, vcm, vdd, cells_text, seed, sigma, verify=True,
                       must_finish=False)
    if not r["calibrated"]:
        say("the RTL's offset calibration ended in its failure flag: the trims it was left with are measured")
    thr1, thr2, trims = r["thr1"], r["thr2"], r["c2"]

    with open(os.path.join(work, "offset_table.md"), "w") as fh:
        fh.write(table(thr0, r, gains, seed, sigma, corner))
    with open(os.path.join(work, "offsets.json"), "w") as fh:
        json.dump({"untrimmed_v": list(thr0), "round1_codes": [int(t) for t in r["c1"]], "round1_v": list(thr1),
                   "trim_scale": list(r["scale"]), "trims": [int(t) for t in trims], "trimmed_v": list(thr2),
                   "gains": list(gains), "held_offsets_v": list(held_offsets(thr0, gains)), "seed": seed,
                   "sigma_v": sigma}, fh, indent=1)
    print(f"mismatch_seed = {seed}")
    print(f"mismatch_sigma_mv = {sigma * 1e3:.3f}")
    print(f"worst_untrimmed_mv = {worst_abs(thr0) * 1e3:.3f}")
    print(f"worst_trimmed_mv = {worst_abs(thr2) * 1e3:.3f}")
    print(f"worst_round1_mv = {worst_abs(thr1) * 1e3:.3f}")
    print(f"untrimmed_mean_mv = {np.mean(thr0) * 1e3:.3f}")
    print(f"untrimmed_sigma_mv = {np.std(thr0, ddof=1) * 1e3:.3f}")
    print(f"trimmed_sigma_mv = {np.std(thr2, ddof=1) * 1e3:.3f}")
    print(f"trim_scale_min = {np.min(r['scale']):.4f}")
    print(f"trim_scale_max = {np.max(r['scale']):.4f}")
    print(f"trim_scales_held = {r['scales_held']}")
    print(f"calibration_done = {int(r['calibrated'])}")
    print(f"trim_code_max = {int(np.max(trims))}")
    print(f"trim_code_min = {int(np.min(trims))}")
    for s in range(N_SLICES):
        print(f"th_gain_slice{s} = {gains[s]:.4f}")
    for c in range(28):
        s, i = divmod(c, N_COMP)
        print(f"thr_{s}_{i}_mv = {thr0[c] * 1e3:.3f}")
        print(f"trimmed_{s}_{i}_mv = {thr2[c] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failed step fails the bench
        sys.stderr.write(f"offset: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

# SPDX-License-Identifier: Apache-2.0
"""The 28 flash comparators' thresholds in transistors, each at its own reference, with fixed-seed mismatch.

Used by the lane bench (benches/lane.py), which reports them (the row offset_trimmed) and fits the model's
comparators to them. One slice deck a slice (`slice_deck`): the real adc_slice as xlane.xs<s> (its two
clk_bufs, its th_slice, seven strongarms and seven sr_latches), the real ref_ladder as xlane.xlad at the span
code in use (zero = 0: every comparator against its own reference pair, as in use) and the real bias_gen as
xlane.xafe.xbias (the follower bias), so that every device whose mismatch moves a comparator's threshold is
there under its lane name: the comparator's own, its track-and-hold followers', the ladder's. Every device
carries its threshold offset drawn by that name (benchlib/mismatch.py). The CTLE is not in the deck: its
offset is common to all 28 comparators; the slice input is driven by bench sources at the CTLE's output
common mode (the ctle block bench's, that bench carrying the lane's CTLE and bias with their draws) through
the CTLE's 90 ohm load resistance (times rscale), with cal = 0. The calibration pair's nets, whose
transmission gates are off while cal = 0, are held by a bench source at the pair's centre through the
string's resistance there (BENCH_PAIR_R), with the pair's decoupling, as cal_ref holds them in use.

Threshold of comparator c = 7*s + i: the differential input of its slice (inp - inn, DC) at which its latch
goes from 0 to 1. The comparators of a slice are bisected side by side, one transient a step: a warm-up
cycle, then one 500 ps clock cycle for each comparator that the step searches, in comparator order, its cycle
holding its midpoint at the slice input; its latch is read 450 ps after its cycle's bench clock edge (after
its decision, before the next). A comparator not searched (a widening searches only the comparators that
widened; a caller may leave out comparators whose threshold it has) adds no cycle.
The first transient of a search with `gain` also holds +GAIN_V and -GAIN_V for a cycle each: the held
differential value 0.1 ns after the sample, over the input, is the slice's track-and-hold gain g_s.

What every slice deck of one run shares (the mismatch draw, the slice input's common mode, the supply, the
corner's .include lines and the project's folder) is one frozen SliceRun, made once by the caller and passed
down to the searches, the decks and the draws.

Each search starts from a bracket that the caller knows (`bisect_slice`: a centre and a half-width a
comparator, e.g. the target +-128 mV before any trim, a predicted threshold +-16 mV at a probe code), runs
a fixed number of steps (resolution = 2 * half-width / 2**steps), and widens a comparator's bracket outward
by its width, with the same number of steps, wherever its threshold lay outside it (every decision of the
search on one side); a threshold that would lie beyond +-SEARCH_V fails the search.
"""
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from benchlib import mismatch, spice
from model import blocks, lanespec, offsets

SEARCH_V = 0.5                # no threshold lies beyond +-0.5 V at the slice input (the trim's reach is about
                              # 140 mV either way at tt; the outer targets are 251 mV at span code 3)
MAX_WIDENINGS = 4             # widenings of one search before it fails (each doubles its reach outward)
GAIN_V = 0.06                 # the gain cycles' inputs, +-60 mV
PERIOD = lanespec.CLOCK_PERIOD
T_FIRST = 0.1e-9              # the warm-up cycle's bench clock edge (falling: the sample); the circuit sits at
                              # its operating point before it (at 0.3 ns slice 0's thresholds at the logic's
                              # trims lay within 0.031 mV of these at tt, ss and ff: records/search_record.py)
READ_HOLD = 0.1e-9            # the held value read this long after a cycle's edge (before its strobe)
READ_Q = 0.45e-9              # a latch read this long after its cycle's edge
EDGE = 20e-12                 # bench clock edges and input steps
INPUT_STEP_AFTER = 60e-12     # the input moves this long after the previous cycle's edge (slice holding)
R_CTLE = 160.0                # the CTLE's load resistor a leg, ohms (circuits/ctle.sp R1, R2)
PAIR_CENTRE = 0.7157          # cal_ref's centre tap c4, a ratio of vdd (circuits/cal_ref.sp)
BENCH_PAIR_R = 7.1e3          # cal_ref's resistance at its centre tap (the string's two halves in parallel)
BENCH_PAIR_C = 1e-12          # cal_ref's decoupling a pair net
N_SLICES, N_COMP = lanespec.N_SLICES, lanespec.N_COMPARATORS

WRAPPERS = """* bench wrappers: the lane's hierarchy (xlane.xafe.xbias, xlane.xlad, xlane.xs<s>) around real cells
.subckt offset_afe nb_th vdd vss
Xbias nb_ctle nb_th vdd vss bias_gen
Cw_nb nb_ctle vss {cwire}
.ends offset_afe
"""


class SliceError(RuntimeError):
    """A threshold search failed or can't be trusted."""


@dataclass(frozen=True)
class SliceRun:
    """What every slice deck of one run shares: the mismatch draw (seed, sigma in V, and the cells whose devices
    it draws, cells_text), the slice input's common mode vcm and the supply vdd (V), the corner's header and
    cells as .include lines (prelude) and the project's folder (root). A garbled value raises SliceError."""
    seed: int
    sigma: float
    cells_text: str = field(repr=False)
    vcm: float
    vdd: float
    prelude: str = field(repr=False)
    root: str

    def __post_init__(self):
        if isinstance(self.seed, bool) or not isinstance(self.seed, (int, np.integer)) or self.seed < 0:
            raise SliceError(f"a mismatch seed is a whole number >= 0, not {self.seed!r}")
        for name in ("sigma", "vcm", "vdd"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)) or not math.isfinite(v):
                raise SliceError(f"{name} must be a finite number, not {v!r}")
        if self.sigma < 0 or self.vdd <= 0:
            raise SliceError(f"sigma must be >= 0 and vdd > 0 (sigma {self.sigma!r}, vdd {self.vdd!r})")
        for name in ("cells_text", "prelude", "root"):
            if not isinstance(getattr(self, name), str):
                raise SliceError(f"{name} must be text")


CM_FIGURES = {"long": "out_cm_v", "short": "out_cm_short_v"}   # the ctle block bench's output common mode
                                                                 # in each CTLE setting (the long and short
                                                                 # channels' own)


def channel_vcm(figures, setting):
    """The slice input's common mode (V) for a run in the CTLE setting `setting` (long or short; on the long and
    short channels their own, on mid6 and mid8 the one that the run names): the ctle block bench's output common
    mode at that setting (CM_FIGURES: out_cm_v for the long setting, out_cm_short_v for the short one), from its
    figures. An unknown setting, or a figure missing or not a finite number, raises SliceError."""
    if setting not in CM_FIGURES:
        raise SliceError(f"no CTLE setting {setting!r}: {' or '.join(CM_FIGURES)}")
    name = CM_FIGURES[setting]
    v = figures.get(name) if isinstance(figures, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)) or not math.isfinite(v):
        raise SliceError(f"the ctle block bench gave no {name} (a finite number) for the {setting} setting")
    return float(v)


def wrapper_lane(s):
    """The bench subcircuit offset_lane<s>: slice s, the ladder (span code on span0/span1, zero) and the bias
    under the lane's names; calp/caln are the slice's calibration pair ports."""
    trims = " ".join(f"tr{i}_{b}" for i in range(N_COMP) for b in range(6))
    qs = " ".join(f"q{i}" for i in range(N_COMP))
    taps = "\n".join(f"Cw_t{k} t{k} vss {{cwire}}" for k in range(1, 8))
    return f""".subckt offset_lane{s} cp cn ckin stbin span0 span1 zero calp caln {qs} {trims} vdd vss
Xafe nbth vdd vss offset_afe
Xlad t1 t2 t3 t4 t5 t6 t7 span0 span1 zero vdd vss ref_ladder
Xs{s} cp cn ckin stbin t1 t2 t3 t4 t5 t6 t7 vss nbth {qs} {trims} vdd vss calp caln adc_slice
Cw_cp cp vss {{cwire}}
Cw_cn cn vss {{cwire}}
Cw_nbth nbth vss {{cwire}}
{taps}
.ends offset_lane{s}
"""


def parent_text():
    return open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "circuits",
                             "adc_slice.sp")).read()


def slice_devices(s, cells_text):
    """The hierarchical names of every device in slice s's deck (xlane.xafe.xbias..., xlane.xlad...,
    xlane.xs<s>...), read from the netlists the deck includes."""
    subs = mismatch.subcircuits(cells_text, parent_text(), WRAPPERS, wrapper_lane(s))
    return [n for n, _ in mismatch.devices(subs, f"offset_lane{s}", "xlane")]


def slice_alters(s, run):
    """The alter lines of slice s's deck: one a device, its threshold offset drawn by its lane name under the
    run's seed and sigma (SliceRun)."""
    return mismatch.alter_lines(slice_devices(s, run.cells_text), run.seed, run.sigma)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def cycle_edges(n_cycles):
    return [T_FIRST + j * PERIOD for j in range(n_cycles)]


def check_span(span):
    """A span code of the ladder, 0..N_SPANS - 1 (model/blocks.py), as an int; anything else raises."""
    if isinstance(span, bool) or int(span) != span or not 0 <= int(span) < blocks.N_SPANS:
        raise SliceError(f"span code {span!r} is not 0..{blocks.N_SPANS - 1}")
    return int(span)


def check_trims(trims, n):
    """n trim codes in the trim's range (model/offsets.py's check_trims: TRIM_MIN..TRIM_MAX) as ints."""
    try:
        return [int(t) for t in offsets.check_trims(trims, n=n)]
    except ValueError as exc:
        raise SliceError(str(exc)) from exc


def slice_deck(s, values, trims7, span, alters, run):
    """One transient of slice s at span code `span` and trims `trims7`: cycle j (j = 0 warm-up) holds values[j]
    (V, differential) at the slice input about run.vcm; `alters`: its mismatch lines (slice_alters). The run
    (SliceRun) gives the supply, the corner's .include lines (prelude) and the project's folder (root).
    Returns the deck text."""
    span = check_span(span)
    values = [float(v) for v in values]
    trims7 = check_trims(trims7, N_COMP)
    vcm, vdd, prelude, root = run.vcm, run.vdd, run.prelude, run.root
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
        clocks.append(f"Rc{name} {name}s {name} {spice.CLK_RSRC}")
    trim_nodes = " ".join("vsup" if ((int(c) & 63) >> b) & 1 else "0" for c in trims7 for b in range(6))
    qs = " ".join(f"q{i}" for i in range(N_COMP))
    s0 = "vsup" if span & 1 else "0"
    s1 = "vsup" if span & 2 else "0"
    read_h = [e + READ_HOLD for e in edges]
    read_q = [e + READ_Q for e in edges]
    meas = [f"let hd = v(xlane.xs{s}.hp) - v(xlane.xs{s}.hn)"]
    prints = []
    for j in range(1, len(values)):
        meas.append(f"meas tran h{j} find hd at={read_h[j]:.6e}")
        prints.append(f"print h{j}")
        for i in range(N_COMP):
            meas.append(f"meas tran q{j}_{i} find v(q{i}) at={read_q[j]:.6e}")
            prints.append(f"print q{j}_{i}")
    alt = "\n".join(alters)
    return f"""* slice deck: slice {s} of the lane with device mismatch at span code {span}, {len(values) - 1} counted cycles
{prelude}.include {root}/circuits/adc_slice.sp
{WRAPPERS}{wrapper_lane(s)}
Vsup vsup 0 {{vdd}}
Vinp cps 0 {pwl(pts_p)}
Vinn cns 0 {pwl(pts_n)}
Rinp cps cp {{{R_CTLE}*rscale}}
Rinn cns cn {{{R_CTLE}*rscale}}
* the calibration pair's nets (its gates off while cal = 0) held at cal_ref's centre through its resistance
Vpair pairc 0 {{{PAIR_CENTRE}*vdd}}
Rpairp pairc calp {{{BENCH_PAIR_R}*rscale}}
Rpairn pairc caln {{{BENCH_PAIR_R}*rscale}}
Cpairp calp 0 {{{BENCH_PAIR_C}*cscale}}
Cpairn caln 0 {{{BENCH_PAIR_C}*cscale}}
{chr(10).join(clocks)}
Xlane cp cn ckin stbin {s0} {s1} 0 calp caln {qs} {trim_nodes} vsup 0 offset_lane{s}
.options klu method=trap {spice.OP_OPTIONS}
.tran {spice.TSTEP:.3e} {tstop:.6e} 0 {spice.TMAX:.3e}
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xlane.xs{s}.hp) v(xlane.xs{s}.hn)
.control
{alt}
run
{chr(10).join(meas)}
{chr(10).join(prints)}
echo "offset_tran_done = 1"
.endc
"""


def read_step(figs, n, vdd, where):
    """(held values (n,), latch bits (n, 7)) of cycles 1..n from a slice deck's printed figures; a missing
    figure, a latch outside the rails or between them (undecided) fails."""
    try:
        held = np.array([figs[f"h{j}"] for j in range(1, n + 1)], dtype=float)
        q = np.array([[figs[f"q{j}_{i}"] for i in range(N_COMP)] for j in range(1, n + 1)], dtype=float)
    except KeyError as exc:
        raise SliceError(f"{where}: the slice deck printed no {exc.args[0]}") from exc
    if not np.all(np.isfinite(held)) or not np.all(np.isfinite(q)):
        raise SliceError(f"{where}: a figure is not finite")
    if np.any(q < -0.1 * vdd) or np.any(q > 1.1 * vdd):
        raise SliceError(f"{where}: a latch read outside the rails")
    if np.any(np.abs(q - vdd / 2) < 0.2 * vdd):
        raise SliceError(f"{where}: a latch read between the rails (undecided)")
    return held, (q > vdd / 2).astype(int)


def bisect(decide, centre, half, steps, limit=SEARCH_V, max_widenings=MAX_WIDENINGS, active=None):
    """Thresholds by bisection from brackets centre +- half (arrays, V), `steps` steps a bracket.

    decide(mid, active) -> the comparators' decisions (1: the input mid lies above the threshold) for an array of
    inputs; `active` (bool, one a comparator) says which comparators' decisions the step reads (the others'
    may be anything). A comparator all of whose decisions in a search fell on one side may have its threshold
    outside its bracket: its bracket grows outward by its width on that side (keeping the last step's interval
    at the old edge) and is searched again with the same steps, the others inactive (their estimates
    unchanged); a widening stops at +-limit, and a threshold beyond it, a starting bracket beyond it, or more
    than max_widenings widenings fail. `active` (default: all): the comparators to search; the others are not
    searched, and their threshold and resolution are NaN. Returns (thresholds, resolution (the final bracket
    widths), the number of decide calls)."""
    centre = np.asarray(centre, dtype=float)
    half = np.broadcast_to(np.asarray(half, dtype=float), centre.shape).copy()
    if centre.ndim != 1 or not np.all(np.isfinite(centre)) or np.any(half <= 0) or int(steps) < 1:
        raise SliceError("a bisection needs finite centres, positive half-widths and at least one step")
    active = np.ones(centre.size, bool) if active is None else np.array(active, dtype=bool)
    if active.shape != centre.shape:
        raise SliceError("one active flag a comparator is needed")
    searched = active.copy()
    lo, hi = centre - half, centre + half
    calls = 0
    if np.any(searched & ((lo < -limit) | (hi > limit))):
        raise SliceError(f"a bracket reaches beyond the search's range of +-{limit * 1e3:.0f} mV")

    def result():
        return np.where(searched, (lo + hi) / 2, np.nan), np.where(searched, hi - lo, np.nan), calls

    if not np.any(active):
        return result()
    for _ in range(max_widenings + 1):
        a_lo, a_hi = lo.copy(), hi.copy()
        any_up = np.zeros(centre.size, bool)
        any_dn = np.zeros(centre.size, bool)
        for _ in range(int(steps)):
            mid = (lo + hi) / 2
            up = np.asarray(decide(mid, active.copy())).astype(bool)
            calls += 1
            if up.shape != mid.shape:
                raise SliceError("a decision a comparator is needed")
            upd = active
            hi = np.where(upd & up, mid, hi)
            lo = np.where(upd & ~up, mid, lo)
            any_up |= upd & up
            any_dn |= upd & ~up
        below = active & ~any_dn          # every input lay above the threshold: it is below the bracket
        above = active & ~any_up
        if not np.any(below | above):
            return result()
        # the new bracket reaches one old width beyond the old edge and keeps the last step's interval
        # inside the old one (where the threshold may still lie)
        width = a_hi - a_lo
        if np.any((below & (a_lo <= -limit)) | (above & (a_hi >= limit))):
            raise SliceError(f"a threshold lies beyond the search's range of +-{limit * 1e3:.0f} mV")
        lo = np.where(below, np.maximum(a_lo - width, -limit), lo)
        hi = np.where(above, np.minimum(a_hi + width, limit), hi)
        active = below | above
    raise SliceError(f"a threshold lay outside its bracket after {max_widenings} widenings")


def bisect_slice(folder, s, trims7, span, centre, half, steps, run, alters, gain=False, measure=None,
                 progress=None):
    """The thresholds of slice s's comparators (V at the slice input) at span code `span` and trims `trims7`,
    from the brackets centre +- half, in decks of the run (SliceRun) with the mismatch lines `alters`
    (slice_alters), and, with `gain`, its track-and-hold gain (the first transient's gain cycles). `measure`
    (seven flags, default all): the comparators searched; the others' thresholds are NaN. A transient holds
    one cycle for each comparator that the step reads (bisect's active ones), in comparator order after the
    warm-up: a widening searches only the comparators that widened, and a comparator not searched adds no
    cycle. `progress` (benches/corner.py's Progress, or None): each transient run is added to its count
    `transients`. Returns (thresholds, resolution, gain or None, transients run)."""
    state = {"k": 0, "gain": None}

    def decide(mid, active):
        k = state["k"]
        extra = [GAIN_V, -GAIN_V] if (gain and k == 0) else []
        which = np.flatnonzero(active)
        values = [0.0] + extra + [float(mid[j]) for j in which]
        where = os.path.join(folder, f"step{k:02d}")
        text = slice_deck(s, values, trims7, span, alters, run)
        n = len(values) - 1
        expect = ["offset_tran_done"] + [f"h{j}" for j in range(1, n + 1)] + \
            [f"q{j}_{i}" for j in range(1, n + 1) for i in range(N_COMP)]
        try:
            figs = spice.run(where, text, expect, sourcepath=run.root)
        except spice.SpiceError as exc:
            raise SliceError(str(exc)) from exc
        if progress is not None:
            progress.add(transients=1)
        held, q = read_step(figs, n, run.vdd, where)
        if extra:
            state["gain"] = (held[0] - held[1]) / (2 * GAIN_V)
            q = q[2:]
        state["k"] = k + 1
        up = np.zeros(N_COMP, bool)
        up[which] = q[np.arange(which.size), which] == 1          # comparator j's latch in its own cycle
        return up

    if gain and measure is not None and not np.all(measure):
        raise SliceError("a slice's gain is measured in a search of all its comparators")
    thr, res, calls = bisect(decide, centre, half, steps, active=measure)
    return thr, res, state["gain"], calls


def thresholds(work, tag, trims, span, centre, half, steps, run, gain=False, measure=None, progress=None):
    """The 28 thresholds (V at the slice input, c = 7*s + i) with the run's mismatch (SliceRun), at span code
    `span` and the trims given, from brackets centre +- half (28 each, or scalars), four slices side by side in
    work/<tag>_s<s>. `measure` (28 flags, default all): the comparators searched; the others' thresholds and
    resolutions are NaN, and a slice with none to search runs no transient. `progress` (benches/corner.py's
    Progress, or None): its count `transients` takes each transient, its count `thresholds` each slice's
    searched comparators when the slice's search ends. Returns dict(thr, res (each bracket's final width),
    gains (4, or None), transients)."""
    trims = check_trims(trims, 28)
    centre = np.broadcast_to(np.asarray(centre, dtype=float), (28,))
    half = np.broadcast_to(np.asarray(half, dtype=float), (28,))
    measure = np.ones(28, bool) if measure is None else np.array(measure, dtype=bool)
    if measure.shape != (28,):
        raise SliceError("28 flags of the comparators to measure are needed")
    if gain and not np.all(measure):
        raise SliceError("the slices' gains are measured in a search of all 28 comparators")

    def one(s):
        sl = slice(7 * s, 7 * s + 7)
        if not np.any(measure[sl]):
            return np.full(7, np.nan), np.full(7, np.nan), None, 0
        got = bisect_slice(os.path.join(work, f"{tag}_s{s}"), s, trims[sl], span, centre[sl], half[sl], steps, run,
                           slice_alters(s, run), gain=gain, measure=measure[sl], progress=progress)
        if progress is not None:
            progress.add(thresholds=int(np.sum(measure[sl])))
        return got

    with ThreadPoolExecutor(max_workers=N_SLICES) as pool:
        res = list(pool.map(one, range(N_SLICES)))
    out = {"thr": np.concatenate([r[0] for r in res]), "res": np.concatenate([r[1] for r in res]),
           "transients": int(sum(r[3] for r in res)), "gains": None}
    if gain:
        g = np.array([r[2] for r in res], dtype=float)
        if not np.all(np.isfinite(g)) or np.any(g < 0.5) or np.any(g > 1.2):
            raise SliceError(f"a slice's track-and-hold gain is out of its range: {g}")
        out["gains"] = g
    return out


def worst_abs(values):
    """The largest magnitude of a non-empty finite array."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise SliceError("no finite values to take the worst of")
    return float(np.max(np.abs(v)))

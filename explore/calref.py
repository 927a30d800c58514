#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Run: .venv/bin/python explore/calref.py --out build/calref/tt_s2_span3 [--slice 2] [--span 3]
        [--strongarm FILE | --balance-fins N] [--range] [--majority 3] [--codes c0,..,c6] [--vcm-offset-mv D]
        [--skip-today] [--skip-step] [--skip-dc] [--workers 3]
     (the sign-off's tt corner; up to --workers ngspice runs side by side, one thread each)

Exploration (not a sign-off bench): each comparator of one slice calibrated at its own reference with a
calibration pair, in transistors at the typical corner, schematic, with the lane's device mismatch.

The deck (`deck`): slice S of the lane as xlane.xs<S> (the product's adc_slice, which passes the pair to its
th_slice; the product's clk_buf, strongarm and sr_latch), the product's ref_ladder as xlane.xlad at span code N
(zero = 0: the references in use), bias_gen as xlane.xafe.xbias, and the product's cal_ref as xlane.xcal at the
same span code, as rx_lane holds them. Every device carries the
threshold offset drawn by its hierarchical name (benchlib/mismatch.py: seed model.lanespec.MISMATCH_SEED, sigma
{vtsigma} = 15 mV at tt), so each device of the product's cells has the draw it has in the offset and lane
benches (checked below: the offset bench's slice deck's device names are all in this deck's). The slice input
is driven as in the offset bench: bench sources at the CTLE's output common mode (the ctle bench with the
lane's mismatch: out_cm_v) through the CTLE's load resistance a leg (benches/slices.py's R_CTLE), as the lane bench's slice decks do.

Steps (any failure stops the script with a non-zero exit):
  0. the sign-off header at tt (`signoff sim signoff/idryx.toml ladder --corner tt`, its deck's first lines),
     the product cells from circuits/ (another strongarm in place of the product's with --strongarm or
     --balance-fins);
  1. the ctle bench with the lane's mismatch: the slice input's common mode out_cm_v;
  2. cal_ref's DC accuracy: operating points of cal_ref loading four th_slices (cal = 1), no mismatch,
     at every span code and k: the pair at the followers' gates against the target V(k, s);
  3. SAR of each comparator's trim code with the pair at its target (cal = 1, ksel(k+3) = 1): one transient a
     comparator a step, two warm-up cycles and MAJORITY counted decisions, the majority decides the bit, as
     the logic would, from the sign bit down (offset binary), six steps;
  4. the comparators' thresholds in use (cal = 0, the slice input from the bench sources) bisected at the
     found codes, at the found codes + 1 (the trim step at the reference) and at today's codes (the offset
     bench's codes of the slice at tt, found with the ladder collapsed: docs/offsets.md), against the targets;
     with --range also at codes -32 and +31 (the margin between each target and the trim's ends).
Options: --codes bisects at given codes in place of the SAR's; --vcm-offset-mv moves the slice input's common
mode in use (the bisections) away from out_cm_v, the pair's staying where cal_ref puts it; --balance-fins N
uses the product's strongarm with N fixed varactor fins on each integration node (balanced_strongarm).
A residue is the threshold in use less its target; "nearer" is the residue of the nearer of the found code
and the next (nearer_residue).
Figures (name = number) on stdout, and calref.json in the run folder (generated: every figure and the SAR steps).
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import mismatch, netlist  # noqa: E402
from benches import corner, lane, slices  # noqa: E402
from model import lanespec  # noqa: E402

CELLS = ["rx_pad", "rx_term", "ctle", "bias_gen", "th_slice", "ref_ladder", "strongarm", "sr_latch", "clk_buf",
         "cal_ref"]
N_COMP = lanespec.N_COMPARATORS
SPAN_N = {0: 2, 1: 3, 2: 4, 3: 5}       # ref_ladder: tap step n units of 8 mV for span codes 0..3
U_LADDER_RATIO = 80.0 / 7000.0           # ref_ladder's unit over vdd (8 mV at 0.7 V)
G0 = lanespec.CAL_G0                     # the design gain that refers the ladder's thresholds to the slice input
U_CAL_RATIO = 420.0 / 35098.0            # cal_ref's unit over vdd (the string's resistor ratio)
WARMUP = 2                               # cycles before the counted decisions of a SAR step
MAJORITY = 3                             # counted decisions a SAR step
BISECT_STEPS = 10
BISECT_HALF_V = 0.096                    # bisection window: target +- 96 mV (0.19 mV resolution)
EDGE_V = 0.001
RANGE_HALF_V = 0.4                       # the trim's ends: target +- 400 mV in 12 steps (0.2 mV)
RANGE_STEPS = 12


class ExploreError(RuntimeError):
    pass


def say(msg):
    sys.stderr.write("calref: " + msg + "\n")
    sys.stderr.flush()


def target_v(k, span, vdd):
    """Comparator k's ideal threshold at the slice input at span code `span`: 2*k*n*U_L/G0 (V)."""
    if span not in SPAN_N or not -3 <= k <= 3:
        raise ExploreError(f"no target for k={k}, span={span}")
    return 2 * k * SPAN_N[span] * U_LADDER_RATIO * vdd / G0


def pair_v(k, span, vdd):
    """cal_ref's pair calp - caln by its resistor ratios (V)."""
    return 2 * k * SPAN_N[span] * U_CAL_RATIO * vdd


def header_text(out):
    """The sign-off's tt header: the first lines of a one-cell bench deck that signoff writes."""
    run = os.path.join(out, "hdr")
    proc = subprocess.run(["signoff", "sim", "signoff/idryx.toml", "ladder", "--corner", "tt", "--out", run],
                          cwd=ROOT, capture_output=True, text=True)
    deck = os.path.join(run, "spec", "ladder", "tt", "run.sp")
    if proc.returncode != 0 or not os.path.isfile(deck):
        raise ExploreError(f"signoff sim ladder failed: {proc.stdout[-400:]} {proc.stderr[-400:]}")
    lines = []
    for ln in open(deck).read().splitlines()[1:]:
        if ln.strip().lower().startswith(".include cells"):
            break
        lines.append(ln)
    text = "\n".join(lines) + "\n"
    if ".include" not in text:
        raise ExploreError("the sign-off header has no model include")
    return text, header_params(text, ("vdd",))["vdd"]


def header_params(text, names):
    """{name: float} of the header's .param cards for `names` (benchlib/netlist.py's param_numbers): a missing
    name, a value that is not a number or a card the reader refuses raises ExploreError."""
    try:
        return netlist.param_numbers(text, names)
    except netlist.NetlistError as exc:
        raise ExploreError(f"the sign-off header: {exc}") from exc


def cells_text(strongarm=None):
    """The cells of the deck: the product's leaf blocks (`strongarm`, a file, in place of the product's
    strongarm), the junction rule included once by its full path ahead of them (each product block includes it
    by a name relative to circuits/, which a deck in a run folder can't resolve)."""
    parts = [f".include {os.path.join(ROOT, 'circuits', 'junctions.inc')}"]
    for c in CELLS:
        path = os.path.join(ROOT, "circuits", c + ".sp")
        if c == "strongarm" and strongarm:
            path = strongarm
        parts.append(_without_junction_include(open(path).read()))
    return "\n".join(parts)


def _without_junction_include(text):
    return "\n".join(ln for ln in text.split("\n") if ln.strip().lower() != ".include junctions.inc")


def wrapper(s):
    trims = " ".join(f"tr{i}_{b}" for i in range(N_COMP) for b in range(6))
    qs = " ".join(f"q{i}" for i in range(N_COMP))
    ks = " ".join(f"ks{i}" for i in range(N_COMP))
    taps = " ".join(f"t{j}" for j in range(1, 8))
    cw = "\n".join(f"Cw_{n} {n} vss {{cwire}}" for n in ["cp", "cn", "nbth", "calp", "caln"] +
                   [f"t{j}" for j in range(1, 8)])
    return f""".subckt calref_lane{s} cp cn ckin stbin cal span0 span1 {ks} {qs} {trims} vdd vss
Xafe nbth vdd vss offset_afe
Xlad {taps} span0 span1 vss vdd vss ref_ladder
Xcal calp caln span0 span1 {ks} vdd vss cal_ref
Xs{s} cp cn ckin stbin {taps} cal nbth {qs} {trims} vdd vss calp caln adc_slice
{cw}
.ends calref_lane{s}
"""


def device_names(s, cells):
    parent = open(os.path.join(ROOT, "circuits", "adc_slice.sp")).read()
    subs = mismatch.subcircuits(cells, parent, slices.WRAPPERS, wrapper(s))
    return [n for n, _ in mismatch.devices(subs, f"calref_lane{s}", "xlane")]


def deck(hdr, cells_path, s, values, trims7, vcm, vdd, alters, cal, k, span):
    """One transient of slice s: cycle j holds values[j] (V, differential) from the bench sources; cal and the
    pair's ksel(k+3) and the span are static. Returns the deck text."""
    edges = slices.cycle_edges(len(values))
    pts_p, pts_n = [(0.0, vcm + values[0] / 2)], [(0.0, vcm - values[0] / 2)]
    for j in range(1, len(values)):
        t0 = edges[j - 1] + slices.INPUT_STEP_AFTER
        pts_p += [(t0, vcm + values[j - 1] / 2), (t0 + slices.EDGE, vcm + values[j] / 2)]
        pts_n += [(t0, vcm - values[j - 1] / 2), (t0 + slices.EDGE, vcm - values[j] / 2)]
    tstop = edges[-1] + slices.READ_Q + 20e-12
    clocks = []
    for name, fall in (("ckin", slices.T_FIRST), ("stbin", slices.T_FIRST + 3 * lanespec.UI)):
        td = (fall - slices.EDGE / 2) % slices.PERIOD
        pw = slices.PERIOD / 2 - slices.EDGE
        clocks.append(f"Vc{name} {name}s 0 PULSE({vdd} 0 {td:.6e} {slices.EDGE:.3e} {slices.EDGE:.3e} "
                      f"{pw:.6e} {slices.PERIOD:.6e})")
        clocks.append(f"Rc{name} {name}s {name} {lane.CLK_RSRC}")
    trim_nodes = " ".join("vsup" if ((int(c) & 63) >> b) & 1 else "0" for c in trims7 for b in range(6))
    ks = " ".join("vsup" if (i == k + 3) else "0" for i in range(N_COMP))
    sp0 = "vsup" if span & 1 else "0"
    sp1 = "vsup" if span & 2 else "0"
    qs = " ".join(f"q{i}" for i in range(N_COMP))
    meas = [f"let hd = v(xlane.xs{s}.hp) - v(xlane.xs{s}.hn)",
            f"let gd = v(xlane.xs{s}.xth.gp) - v(xlane.xs{s}.xth.gn)",
            f"let gc = (v(xlane.xs{s}.xth.gp) + v(xlane.xs{s}.xth.gn)) / 2"]
    prints = []
    for j in range(1, len(values)):
        e = edges[j]
        meas.append(f"meas tran h{j} find hd at={e + slices.READ_HOLD:.6e}")
        meas.append(f"meas tran g{j} find gd at={e - 0.01e-9:.6e}")
        meas.append(f"meas tran c{j} find gc at={e - 0.01e-9:.6e}")
        prints += [f"print h{j}", f"print g{j}", f"print c{j}"]
        for i in range(N_COMP):
            meas.append(f"meas tran q{j}_{i} find v(q{i}) at={e + slices.READ_Q:.6e}")
            prints.append(f"print q{j}_{i}")
    text = f"""* calibration-pair exploration: slice {s}, span code {span}, cal {cal}, k {k}, {len(values) - 1} counted cycles
{hdr}.include {cells_path}
.include {ROOT}/circuits/adc_slice.sp
{slices.WRAPPERS}{wrapper(s)}
Vsup vsup 0 {{vdd}}
Vinp cps 0 {slices.pwl(pts_p)}
Vinn cns 0 {slices.pwl(pts_n)}
Rinp cps cp {{{slices.R_CTLE}*rscale}}
Rinn cns cn {{{slices.R_CTLE}*rscale}}
{chr(10).join(clocks)}
Xlane cp cn ckin stbin {"vsup" if cal else "0"} {sp0} {sp1} {ks} {qs} {trim_nodes} vsup 0 calref_lane{s}
.options klu method=trap {lane.OP_OPTIONS}
.tran {lane.TSTEP:.3e} {tstop:.6e} 0 {lane.TMAX:.3e}
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xlane.xs{s}.hp) v(xlane.xs{s}.hn) v(xlane.xs{s}.xth.gp) v(xlane.xs{s}.xth.gn)
.control
{chr(10).join(alters)}
run
{chr(10).join(meas)}
{chr(10).join(prints)}
echo "calref_tran_done = 1"
.endc
"""
    return text


def majority(decisions):
    """1 when most of the decisions (each 0 or 1, an odd count) are 1."""
    d = list(decisions)
    if not d or len(d) % 2 == 0 or any(x not in (0, 1) for x in d):
        raise ExploreError(f"a majority needs an odd number of 0/1 decisions, not {d!r}")
    return int(2 * sum(d) > len(d))


def sar_search(decide, bits=6):
    """The logic's successive approximation of one comparator's trim code: offset binary from the sign bit
    down; decide(code) gives the comparator's decisions with the pair at its target at that code (1: the pair
    above the threshold, so the threshold is low and the bit stays). Returns (code, [(trial, decisions)]): the
    largest code whose threshold lies below the target when the threshold rises with the code."""
    b, steps = 0, []
    half = 1 << (bits - 1)
    for bit in range(bits - 1, -1, -1):
        trial = b | (1 << bit)
        dec = decide(trial - half)
        if majority(dec):
            b = trial
        steps.append((trial - half, list(dec)))
    return b - half, steps


class Slice:
    def __init__(self, work, hdr, cells_path, s, vcm, vdd, alters, span):
        self.work, self.hdr, self.cells_path, self.s = work, hdr, cells_path, s
        self.vcm, self.vdd, self.alters, self.span = vcm, vdd, alters, span
        self.majority = MAJORITY

    def run(self, folder, values, trims7, cal, k, vcm=None):
        vcm = self.vcm if vcm is None else vcm
        text = deck(self.hdr, self.cells_path, self.s, values, trims7, vcm, self.vdd, self.alters, cal, k,
                    self.span)
        n = len(values) - 1
        expect = ["calref_tran_done"] + [f"{x}{j}" for x in "hgc" for j in range(1, n + 1)] + \
            [f"q{j}_{i}" for j in range(1, n + 1) for i in range(N_COMP)]
        figs = corner.run_ngspice(folder, text, expect)
        q = np.array([[figs[f"q{j}_{i}"] for i in range(N_COMP)] for j in range(1, n + 1)])
        vdd = self.vdd
        if not np.all(np.isfinite(q)) or np.any(np.abs(q - vdd / 2) < 0.2 * vdd):
            raise ExploreError(f"{folder}: a latch read between the rails (undecided)")
        g = np.array([figs[f"g{j}"] for j in range(1, n + 1)])
        c = np.array([figs[f"c{j}"] for j in range(1, n + 1)])
        return (q > vdd / 2).astype(int), g, c

    def sar_one(self, k, trims_start):
        """SAR of comparator k's code with the pair at its target; the other six comparators keep
        trims_start. Returns (code, [(trial code, decisions)], the pair at the followers' gates (V) a step)."""
        i = k + 3
        gd = []

        def decide(code):
            trims = list(trims_start)
            trims[i] = code
            folder = os.path.join(self.work, f"sar_k{k:+d}", f"code{code:+d}")
            q, g, _ = self.run(folder, [0.0] * (WARMUP + self.majority + 1), trims, cal=1, k=k)
            gd.append(float(g[-1]))
            dec = [int(x) for x in q[WARMUP:, i]]
            if len(set(dec)) > 1:
                say(f"k {k:+d}: decisions at code {code:+d} disagree: {dec}")
            return dec

        code, steps = sar_search(decide)
        return code, steps, gd

    def bisect(self, tag, trims7, targets, vcm=None, half=BISECT_HALF_V, n_steps=BISECT_STEPS):
        lo = np.asarray(targets) - half
        hi = np.asarray(targets) + half
        for st in range(n_steps):
            mid = (lo + hi) / 2
            q, _, _ = self.run(os.path.join(self.work, tag, f"step{st:02d}"), [0.0] + list(mid), trims7, cal=0,
                               k=0, vcm=vcm)
            up = q[np.arange(N_COMP), np.arange(N_COMP)] == 1
            hi = np.where(up, mid, hi)
            lo = np.where(up, lo, mid)
        thr = (lo + hi) / 2
        at_edge = np.abs(thr - np.asarray(targets)) > half - EDGE_V
        return thr, at_edge


def dc_accuracy(work, hdr, cells_path, vcm, vdd):
    """Operating points of cal_ref with four th_slices (cal = 1) on its pair, nominal devices."""
    lines, prints = [], []
    for span in range(4):
        for k in range(-3, 4):
            lines.append(f"alterparam sp0 = {span & 1}")
            lines.append(f"alterparam sp1 = {(span >> 1) & 1}")
            for i in range(N_COMP):
                lines.append(f"alterparam k{i} = {int(i == k + 3)}")
            lines.append("reset")
            lines.append("op")
            tag = f"s{span}_k{k + 3}"
            lines.append(f"let pd_{tag} = v(calp) - v(caln)")
            lines.append(f"let pc_{tag} = (v(calp) + v(caln)) / 2")
            lines.append(f"let gd_{tag} = v(xth2.gp) - v(xth2.gn)")
            lines.append(f"let gc_{tag} = (v(xth2.gp) + v(xth2.gn)) / 2")
            lines.append(f"let id_{tag} = -i(vdds)")
            prints += [f"print pd_{tag}", f"print pc_{tag}", f"print gd_{tag}", f"print gc_{tag}", f"print id_{tag}"]
            lines += prints[-5:]
    ths = "\n".join(f"Xth{j} cp cn vdd 0 h{j}p h{j}n vdd nbth vdd 0 calp caln th_slice\nRh{j}p h{j}p 0 1g\n"
                    f"Rh{j}n h{j}n 0 1g" for j in range(4))
    ks = " ".join(f"ks{i}" for i in range(N_COMP))
    ksrc = "\n".join(f"Vk{i} ks{i} 0 {{k{i}*vdd}}" for i in range(N_COMP))
    text = f"""* cal_ref DC accuracy: four th_slices on the pair, cal = 1, nominal devices
{hdr}.include {cells_path}
.param sp0=0 sp1=0 {" ".join(f"k{i}=0" for i in range(N_COMP))}
Vdd vdd 0 {{vdd}}
Vdds vdd vddc 0
Vs0 span0 0 {{sp0*vdd}}
Vs1 span1 0 {{sp1*vdd}}
{ksrc}
Xcal calp caln span0 span1 {ks} vddc 0 cal_ref
Vcp cps 0 {vcm}
Vcn cns 0 {vcm}
Rcp cps cp {{{slices.R_CTLE}*rscale}}
Rcn cns cn {{{slices.R_CTLE}*rscale}}
Xbias nbc nbth vdd 0 bias_gen
{ths}
.control
{chr(10).join(lines)}
echo "calref_dc_done = 1"
.endc
"""
    figs = corner.run_ngspice(os.path.join(work, "dc"), text, ["calref_dc_done"])
    res = {}
    for span in range(4):
        for k in range(-3, 4):
            tag = f"s{span}_k{k + 3}"
            for x in ("pd", "pc", "gd", "gc", "id"):
                if f"{x}_{tag}" not in figs:
                    raise ExploreError(f"the DC deck printed no {x}_{tag}")
            res[(span, k)] = {x: figs[f"{x}_{tag}"] for x in ("pd", "pc", "gd", "gc", "id")}
    return res


def nearer_residue(residue, step):
    """The residue had the nearer of the two codes around the target been kept (the code found, whose
    threshold lies below the target by -residue, or the next, `step` above it): what the logic's
    smaller-|balance| rule would keep with the comparator's noise as dither."""
    r, st = np.asarray(residue, float), np.asarray(step, float)
    if r.shape != st.shape or not np.all(np.isfinite(r)) or not np.all(np.isfinite(st)) or np.any(st <= 0):
        raise ExploreError("the nearer residue needs finite residues and positive steps of one shape")
    return np.where(np.abs(r) <= np.abs(r + st), r, r + st)


def balanced_strongarm(n):
    """The product's strongarm with n fixed varactor fins on each of xa and xb (line at vdd, as a trim bit at 1),
    so that each trim fin counts for less: a finer step and a smaller range, in the same six bits."""
    if not 0 < n <= 256:
        raise ExploreError(f"balance fins must be 1..256, not {n}")
    src = open(os.path.join(ROOT, "circuits", "strongarm.sp")).read()
    m = re.search(r"^NV5 trim5 xa trim5 vdd pmos_slvt nfin=32 l=20n[^\n]*\n", src, flags=re.M)
    if not m:
        raise ExploreError("the product's strongarm has no sign-bit varactor line to add the balance after")
    anchor = m.group(0)
    # the balance varactors carry the junctions as every product device does (the architecture page,
    # "Junction areas")
    jn = f"asej={{jn_area({n})}} adej={{jn_area({n})}} psej={{jn_perim({n})}} pdej={{jn_perim({n})}}"
    add = (f"* balance varactors (exploration): {n} fins on each integration node, line at vdd\n"
           f"NVBA vdd xa vdd vdd pmos_slvt nfin={n} l=20n {jn}\nNVBB vdd xb vdd vdd pmos_slvt nfin={n} l=20n {jn}\n")
    note = ("* generated by explore/calref.py (balanced_strongarm, --balance-fins " + str(n) +
            ") from circuits/strongarm.sp; do not edit by hand.\n"
            "* Run: .venv/bin/python explore/calref.py --out build/calref/RUN --strongarm FILE\n"
            f"* Candidate: the product's StrongARM with {n} fixed varactor fins (pmos_slvt, line at vdd) on each of xa\n"
            "* and xb (NVBA, NVBB), so each trim fin moves the threshold less: a finer step and a smaller range\n"
            "* in the same six bits. The header below is the product's: its trim, decision-time and kickback\n"
            "* figures do not hold for this variant (the design note \"Calibration of each comparator at its own\n"
            "* reference\", \"What it needs from the trim\", gives what was measured).\n")
    return note + src.replace(anchor, anchor + add)


def today_codes(s, path=None):
    """Slice s's codes at tt from docs/offsets.md (the offset bench's round 2, ladder collapsed)."""
    path = path or os.path.join(ROOT, "docs", "offsets.md")
    if not os.path.isfile(path):
        raise ExploreError(f"{path} is missing")
    text = open(path).read()
    sec = text.split("## tt", 1)
    if len(sec) != 2:
        raise ExploreError("docs/offsets.md has no tt section")
    body = sec[1].split("\n## ", 1)[0]
    codes = {}
    for ln in body.splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) == 9 and cols[0] == str(s) and cols[1].isdigit():
            codes[int(cols[1])] = int(cols[7])
    if sorted(codes) != list(range(N_COMP)):
        raise ExploreError(f"docs/offsets.md's tt table does not give slice {s}'s seven codes")
    return [codes[i] for i in range(N_COMP)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--slice", type=int, default=2)
    ap.add_argument("--span", type=int, default=3)
    ap.add_argument("--strongarm", default=None)
    ap.add_argument("--balance-fins", type=int, default=0,
                    help="a strongarm with N fixed varactor fins on each integration node (written to the run folder)")
    ap.add_argument("--skip-today", action="store_true")
    ap.add_argument("--skip-dc", action="store_true")
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--vcm-offset-mv", type=float, default=0.0,
                    help="the slice input's common mode in use (the bisections) moved by this much from out_cm_v")
    ap.add_argument("--codes", default=None, help="seven codes to bisect at in place of the SAR's")
    ap.add_argument("--skip-step", action="store_true", help="no bisection at the codes + 1")
    ap.add_argument("--majority", type=int, default=MAJORITY, help="counted decisions a SAR step (odd)")
    ap.add_argument("--range", action="store_true", help="also bisect at codes -32 and +31 (the trim's reach)")
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    s, span = a.slice, a.span
    seed, sigma = lanespec.MISMATCH_SEED, 0.015

    hdr, vdd = header_text(out)
    if abs(header_params(hdr, ("vtsigma",))["vtsigma"] - sigma) > 1e-12:
        raise ExploreError("the header's vtsigma is not 15 mV")
    orig = cells_text()
    sa_path = a.strongarm and os.path.abspath(a.strongarm)
    if a.balance_fins:
        if sa_path:
            raise ExploreError("--strongarm and --balance-fins exclude each other")
        sa_path = os.path.join(out, "strongarm_balanced.sp")
        with open(sa_path, "w") as fh:
            fh.write(balanced_strongarm(a.balance_fins))
    cand = cells_text(strongarm=sa_path)
    orig_path, cand_path = os.path.join(out, "cells_product.sp"), os.path.join(out, "cells_strongarm.sp")
    for p, t in ((orig_path, orig), (cand_path, cand)):
        with open(p, "w") as fh:
            fh.write("* generated by explore/calref.py: the cells this run includes\n" + t)

    say("ctle bench with the lane's mismatch (the slice input's common mode)")
    body = corner.with_control_lines(corner.deck_body(os.path.join(ROOT, "benches", "ctle.sp")),
                                   lane.ctle_bench_mismatch(orig, seed, sigma))
    figs = corner.run_ngspice(os.path.join(out, "ctle"), f"* ctle bench with mismatch\n{hdr}.include {orig_path}\n"
                            f"{body}", ["out_cm_v"])
    vcm = float(figs["out_cm_v"])
    print(f"vcm_slice_input_v = {vcm:.5f}")

    names = device_names(s, cand)
    prod_names = slices.slice_devices(s, orig)
    missing = sorted(set(prod_names) - set(names))
    if missing:
        raise ExploreError(f"{len(missing)} of the offset bench's devices are not in this deck: {missing[:3]}")
    alters = mismatch.alter_lines(names, seed, sigma)
    print(f"devices_drawn = {len(names)}")
    print(f"devices_shared_with_offset_bench = {len(prod_names)}")
    sl = Slice(out, hdr, cand_path, s, vcm, vdd, alters, span)
    if a.majority < 1 or a.majority % 2 == 0:
        raise ExploreError("--majority must be odd")
    sl.majority = a.majority
    print(f"sar_majority = {a.majority}")
    targets = [target_v(k, span, vdd) for k in range(-3, 4)]
    result = {"slice": s, "span": span, "vcm_v": vcm, "targets_v": targets, "seed": seed, "sigma_v": sigma,
              "strongarm": a.strongarm or "circuits/strongarm.sp", "balance_fins": a.balance_fins}

    pool = ThreadPoolExecutor(max_workers=a.workers)
    dc_f = None if a.skip_dc else pool.submit(dc_accuracy, out, hdr, cand_path, vcm, vdd)
    today = None if a.skip_today else today_codes(s)
    vuse = vcm + a.vcm_offset_mv * 1e-3
    print(f"vcm_in_use_v = {vuse:.5f}")
    result["vcm_in_use_v"] = vuse
    today_f = None if today is None else pool.submit(sl.bisect, "today", today, targets, vuse)
    f_lo = f_hi = None
    if a.range:
        f_lo = pool.submit(sl.bisect, "code_min", [lanespec.TRIM_MIN] * N_COMP, targets, vuse, RANGE_HALF_V, RANGE_STEPS)
        f_hi = pool.submit(sl.bisect, "code_max", [lanespec.TRIM_MAX] * N_COMP, targets, vuse, RANGE_HALF_V, RANGE_STEPS)

    if a.codes:
        codes = [int(c) for c in a.codes.split(",")]
        if len(codes) != N_COMP or any(not lanespec.TRIM_MIN <= c <= lanespec.TRIM_MAX for c in codes):
            raise ExploreError(f"--codes needs seven codes {lanespec.TRIM_MIN}..{lanespec.TRIM_MAX}")
        sar = None
        say(f"codes given, no SAR: {codes}")
    else:
        say(f"SAR of slice {s}'s seven codes with the pair at each target, span code {span}")
        start = [0] * N_COMP
        sar = list(pool.map(lambda k: sl.sar_one(k, start), range(-3, 4)))
        codes = [c for c, _, _ in sar]
        result["sar"] = {str(k): {"code": c, "steps": st, "gate_diff_v": gd}
                         for k, (c, st, gd) in zip(range(-3, 4), sar)}
    say(f"codes {codes}; bisection at them" + ("" if a.skip_step else " and at them + 1"))
    up = [min(c + 1, lanespec.TRIM_MAX) for c in codes]
    f_found = pool.submit(sl.bisect, "found", codes, targets, vuse)
    f_up = None if a.skip_step else pool.submit(sl.bisect, "found_plus1", up, targets, vuse)
    thr, edge = f_found.result()
    thr_up, edge_up = (thr + np.nan, edge & False) if f_up is None else f_up.result()
    for i in range(N_COMP):
        if edge[i] or edge_up[i]:
            print(f"at_window_edge_k{i} = 1")
            say(f"comparator {i}: a threshold lies at the bisection window's edge (+-{BISECT_HALF_V * 1e3:.0f} mV "
                "about its target): its residue or step is at least that")
        if codes[i] in (lanespec.TRIM_MIN, lanespec.TRIM_MAX):
            print(f"code_at_trim_end_k{i} = 1")
            say(f"comparator {i}: the SAR ended at the trim's end (code {codes[i]}): out of the trim's reach")
    result["at_edge"] = [bool(x) or bool(y) for x, y in zip(edge, edge_up)]
    res = thr - np.array(targets)
    step = thr_up - thr
    result.update({"codes": codes, "thr_v": list(thr), "residue_v": list(res), "codes_plus1": up,
                   "thr_plus1_v": list(thr_up), "step_v": list(step)})
    for k in range(-3, 4):
        i = k + 3
        print(f"code_k{i} = {codes[i]}")
        print(f"target_k{i}_mv = {targets[i] * 1e3:.3f}")
        print(f"threshold_k{i}_mv = {thr[i] * 1e3:.3f}")
        print(f"residue_k{i}_mv = {res[i] * 1e3:.3f}")
        if not a.skip_step:
            print(f"step_k{i}_mv = {step[i] * 1e3:.3f}")
        if sar is not None:
            print(f"pair_at_gates_k{i}_mv = {sar[i][2][-1] * 1e3:.3f}")
    print(f"worst_residue_mv = {np.max(np.abs(res)) * 1e3:.3f}")
    if not a.skip_step:
        near = nearer_residue(res, step)
        result["nearer_residue_v"] = list(near)
        for i in range(N_COMP):
            print(f"nearer_residue_k{i}_mv = {near[i] * 1e3:.3f}")
        print(f"worst_nearer_residue_mv = {np.max(np.abs(near)) * 1e3:.3f}")
    if f_lo is not None:
        thr_lo, e_lo = f_lo.result()
        thr_hi, e_hi = f_hi.result()
        tg = np.array(targets)
        below, above = tg - thr_lo, thr_hi - tg
        result.update({"thr_code_min_v": list(thr_lo), "thr_code_max_v": list(thr_hi)})
        for i in range(N_COMP):
            print(f"reach_down_k{i}_mv = {below[i] * 1e3:.3f}")
            print(f"reach_up_k{i}_mv = {above[i] * 1e3:.3f}")
            if e_lo[i] or e_hi[i]:
                print(f"reach_at_window_edge_k{i} = 1")
        print(f"reach_least_mv = {min(np.min(below), np.min(above)) * 1e3:.3f}")
    if today_f is not None:
        thr_t, edge_t = today_f.result()
        err_t = thr_t - np.array(targets)
        result.update({"today_codes": today, "today_thr_v": list(thr_t), "today_err_v": list(err_t),
                       "today_at_edge": [bool(x) for x in edge_t]})
        for i in range(N_COMP):
            print(f"today_code_k{i} = {today[i]}")
            print(f"today_error_k{i}_mv = {err_t[i] * 1e3:.3f}")
        print(f"today_worst_error_mv = {np.max(np.abs(err_t)) * 1e3:.3f}")
        if np.any(edge_t):
            say("today's codes: a threshold lies at the window's edge (its error is at least the window)")
    if dc_f is not None:
        dc = dc_f.result()
        rows = []
        worst_pd, worst_gd, worst_cm = 0.0, 0.0, 0.0
        for (sp, k), v in dc.items():
            ideal = pair_v(k, sp, vdd)
            worst_pd = max(worst_pd, abs(v["pd"] - ideal))
            worst_gd = max(worst_gd, abs(v["gd"] - ideal))
            worst_cm = max(worst_cm, abs(v["pc"] - 25120.0 / 35098.0 * vdd))
            rows.append({"span": sp, "k": k, "ideal_v": ideal, **v})
        result["dc"] = rows
        print(f"dc_pair_error_worst_uv = {worst_pd * 1e6:.3f}")
        print(f"dc_gate_pair_error_worst_uv = {worst_gd * 1e6:.3f}")
        print(f"dc_pair_cm_error_worst_mv = {worst_cm * 1e3:.4f}")
        print(f"dc_string_current_ua = {np.mean([abs(r['id']) for r in rows]) * 1e6:.3f}")
    pool.shutdown()
    with open(os.path.join(out, "calref.json"), "w") as fh:
        json.dump(result, fh, indent=1, default=lambda o: o.tolist() if hasattr(o, "tolist") else str(o))
    say("done")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:
        sys.stderr.write(f"calref: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

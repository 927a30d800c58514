#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The study of what comparator offsets, interleaving mismatch and the flash's resolution cost (model).

    benches/study.py --run tt=RUN_TT --run ss=RUN_SS [--jobs 2] [--md docs/study.md] [--png-dir docs]
                     [--json build/study/study.json] [--note TEXT]
    benches/study.py --render build/study/study.json      (the tables and figures again, nothing recomputed)

RUN_* is a model bench's run folder (`signoff sim signoff/idryx.toml model --corner C --out DIR` leaves it
at DIR/spec/model/C): its model_out.json gives the settings that the RTL found on each channel (span, FFE,
DFE, phase, trims) and the offsets it calibrated against, block_figures.json and model_inputs/ the block
data of that corner. At each corner and channel, from that design point, one thing at a time
(model/study.py's equations):

  cmp_untrimmed  comparator offset sigma, trims 0              (the worst of the draws at each sigma)
  cmp_trimmed    comparator offset sigma, trimmed by model.offsets.calibrate through the measured trim curve
  skew           sampling skew between neighbouring slices (slices at +-D/2)
  gain           track-and-hold gain mismatch between neighbouring slices (gains 1 +- D/2)
  toff           track-and-hold offset mismatch between neighbouring slices (offsets +-D/2)
  flash          the 3-bit flash as built, a 4-bit and a 5-bit flash over the same span, an ideal quantiser
  bathtub        the SER against the sampling phase (every slice), the 3-bit flash as built

Each sweep's limit is the swept value where the SER estimate crosses 1e-4 (model.study.crossing, linear in
log SER). Writes the tables (markdown), docs/margin_scan.png (the sweeps), docs/bathtub.png and a JSON of
every point; progress on stderr. The work is a fixed list of points (counts, fixed seeds), run on --jobs
processes. The design point's SER must equal the bench's own (model.link.evaluate's, in model_out.json) to
1e-9, or the run stops: the block data and the settings would not be the bench's.
"""
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from multiprocessing import Pool

for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")      # one thread a process: --jobs is the number of cores used
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import lanespec, offsets, study  # noqa: E402

CHANNELS = ("long", "short")
CMP_SIGMA_MV = (0, 5, 10, 15, 20, 25, 33, 40, 50, 60, 70, 80, 100, 120)
SKEW_PS = (0, 2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100)
GAIN_PCT = (0, 2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 80)
TOFF_MV = (0, 2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 80, 100, 120)
N_COUNT = 200000                   # symbols of each bit-by-bit count beside the estimate
RNG_STUDY_COUNT = 0x5C0            # numpy seed of those counts
COUNT_KINDS = ("skew", "gain", "toff")
PHASE_STEP_CODES = 4
PHASE_SPAN_CODES = 64
SWEEPS = {   # kind: (title, unit, values)
    "cmp_untrimmed": ("comparator offset sigma, untrimmed", "mV", CMP_SIGMA_MV),
    "cmp_trimmed": ("comparator offset sigma, trimmed", "mV", CMP_SIGMA_MV),
    "skew": ("slice-to-slice sampling skew", "ps", SKEW_PS),
    "gain": ("slice-to-slice track-and-hold gain mismatch", "%", GAIN_PCT),
    "toff": ("slice-to-slice track-and-hold offset mismatch", "mV", TOFF_MV),
}
FLASH_NAMES = {3: "3-bit (as built)", 4: "4-bit", 5: "5-bit", None: "ideal quantiser"}
UI_PS = lanespec.UI * 1e12
YTICKS = (1e-40, 1e-30, 1e-20, 1e-10, 1e-4, 1)


def say(msg):
    sys.stderr.write(f"[study] {msg}\n")
    sys.stderr.flush()


_POINTS = {}


def design_point(folder, channel):
    key = (folder, channel)
    if key not in _POINTS:
        _POINTS[key] = study.DesignPoint.from_run(folder, channel)
    return _POINTS[key]


def one(task):
    """One point of one sweep: (task, result dict)."""
    label, folder, channel, kind, value, draw = task
    pt = design_point(folder, channel)
    if kind == "design":
        r = study.study_ser(pt)
        r["bench_ser"] = pt.bench_ser
        r["settings"] = pt.settings
    elif kind in ("cmp_untrimmed", "cmp_trimmed"):
        off = study.offset_draws(value * 1e-3)[draw]
        trims = 0 if kind == "cmp_untrimmed" else None
        theta = pt.theta(3, off, trims)
        r = study.study_ser(pt, theta=theta)
        resid = offsets.residues(off, pt.curve, np.zeros(lanespec.N_CMP, np.int64) if trims == 0
                                 else offsets.calibrate(off, pt.curve))
        r["residue_worst_mv"] = float(np.abs(resid).max() * 1e3)
    elif kind == "skew":
        r = study.study_ser(pt, skew=study.mismatch(value * 1e-12))
    elif kind == "gain":
        r = study.study_ser(pt, gain=1 + study.mismatch(value / 100))
    elif kind == "toff":
        r = study.study_ser(pt, t_offset=study.mismatch(value * 1e-3))
    elif kind == "flash":
        r = study.study_ser(pt, bits=value)
    elif kind == "count":
        sweep, v = value
        kw = {"skew": {"skew": study.mismatch(v * 1e-12)}, "gain": {"gain": 1 + study.mismatch(v / 100)},
              "toff": {"t_offset": study.mismatch(v * 1e-3)}}[sweep]
        r = study.study_ser(pt, **kw)
        err, n = study.count_ser(pt, N_COUNT, RNG_STUDY_COUNT, **kw)
        r.update({"sweep": sweep, "value": v, "count_errors": err, "count_symbols": n})
    elif kind == "phase":
        r = study.study_ser(pt, phase_code=pt.phase_code + value)
        r["phase_code"] = pt.phase_code + value
    else:
        raise ValueError(f"no sweep {kind}")
    r.pop("per_symbol", None)
    return task, r


def tasks_for(runs, n_draws):
    out = []
    for label, folder in runs:
        for ch in CHANNELS:
            out.append((label, folder, ch, "design", 0, 0))
            for kind in ("cmp_untrimmed", "cmp_trimmed"):
                for v in CMP_SIGMA_MV:
                    for d in range(n_draws):
                        out.append((label, folder, ch, kind, v, d))
            for kind in ("skew", "gain", "toff"):
                for v in SWEEPS[kind][2]:
                    out.append((label, folder, ch, kind, v, 0))
            for b in study.FLASHES:
                out.append((label, folder, ch, "flash", b, 0))
            for k in range(-PHASE_SPAN_CODES, PHASE_SPAN_CODES + 1, PHASE_STEP_CODES):
                out.append((label, folder, ch, "phase", k, 0))
    return out


def phase_codes_valid(runs):
    """The bathtub's codes must stay in the phase code's range at every design point."""
    for label, folder in runs:
        for ch in CHANNELS:
            with open(os.path.join(folder, "model_out.json")) as fh:
                code = int(json.load(fh)["runs"][ch]["cosim"]["settings"]["phase_code"])
            if not (-128 <= code - PHASE_SPAN_CODES and code + PHASE_SPAN_CODES <= 127):
                raise ValueError(f"{label} {ch}: phase code {code} +- {PHASE_SPAN_CODES} leaves -128..127")


def count_tasks(res, runs):
    """The bit-by-bit counts: in each mismatch sweep, the first point whose estimate is at least 1e-4."""
    out = []
    for label, folder in runs:
        for ch in CHANNELS:
            for kind in COUNT_KINDS:
                sw = res[f"{label} {ch}"]["sweeps"][kind]
                hit = [v for v, e in zip(sw["values"], sw["ser"]) if e >= study.SER_TARGET]
                if hit:
                    out.append((label, folder, ch, "count", (kind, hit[0]), 0))
    return out


def gather(results, runs, n_draws):
    """Per (label, channel): the design point, each sweep's arrays and limit, the flashes, the bathtub."""
    by = {}
    for task, r in results:
        label, _, ch, kind, value, draw = task
        if kind == "count":
            continue
        by.setdefault((label, ch), {}).setdefault(kind, []).append((value, draw, r))
    out = {}
    for label, _ in runs:
        for ch in CHANNELS:
            d = by[(label, ch)]
            des = d["design"][0][2]
            rel = abs(des["ser"] - des["bench_ser"]) / max(des["bench_ser"], 1e-300)
            if rel > 1e-9:
                raise RuntimeError(f"{label} {ch}: the study's design-point SER {des['ser']:.6e} is not the "
                                   f"bench's {des['bench_ser']:.6e}: the run folder is not this tree's")
            rec = {"design": des, "sweeps": {}, "flash": {}, "bathtub": {}}
            for kind in SWEEPS:
                pts = sorted(d[kind], key=lambda t: (t[0], t[1]))
                vals = sorted({p[0] for p in pts})
                ser, eye, margin, resid = [], [], [], []
                for v in vals:
                    rs = [p[2] for p in pts if p[0] == v]
                    ser.append(max(r["ser"] for r in rs))
                    eye.append(min(r["eye_mv"] for r in rs))
                    margin.append(min(r["margin_mv"] for r in rs))
                    if "residue_worst_mv" in rs[0]:
                        resid.append(max(r["residue_worst_mv"] for r in rs))
                lim = study.crossing(vals, ser)
                rec["sweeps"][kind] = {"values": vals, "ser": ser, "eye_mv": eye, "margin_mv": margin,
                                       "limit": lim, "draws": len(pts) // len(vals),
                                       "residue_worst_mv": resid or None}
            for v, _, r in d["flash"]:
                rec["flash"][str(v)] = r
            ph = sorted(d["phase"], key=lambda t: t[0])
            k = np.array([p[0] for p in ph])
            s = np.array([p[2]["ser"] for p in ph])
            ps = k * UI_PS / 64
            right = study.crossing(ps[k >= 0], s[k >= 0])
            left = study.crossing(ps[k <= 0][::-1], s[k <= 0][::-1])
            rec["bathtub"] = {"offset_ps": ps.tolist(), "codes": [int(p[2]["phase_code"]) for p in ph],
                              "ser": s.tolist(), "left_ps": left, "right_ps": right}
            out[f"{label} {ch}"] = rec
    return out


# ------------------------------------------------------------------ writing

def fmt_ser(s):
    return "0" if s == 0 else (f"{s:.1e}" if s >= 1e-99 else "< 1e-99")


def fmt_mg(m):
    return "none" if m == -np.inf else f"{m:.1f}"


def fmt_lim(lim, unit, first):
    if lim is None:
        return "not reached within the sweep"
    if lim == first:
        return f"above 1e-4 at {first:g} {unit} already"
    return f"{lim:.3g} {unit}"


def plot(res, png_dir, cmd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {}
    colours = {"long": "tab:blue", "short": "tab:orange"}
    for key in res:
        label, ch = key.split()
        styles[key] = dict(color=colours[ch], ls="-" if label == "tt" else "--", lw=1.4)
    floor = 1e-40

    fig, axes = plt.subplots(2, 3, figsize=(12, 7))
    kinds = list(SWEEPS) + ["flash"]
    for ax, kind in zip(axes.ravel(), kinds):
        for key, rec in res.items():
            if kind == "flash":
                names = [3, 4, 5, None]
                y = [max(rec["flash"][str(b)]["ser"], floor) for b in names]
                ax.plot(range(4), y, marker="o", label=key, **styles[key])
                ax.set_xticks(range(4), ["3 (built)", "4", "5", "ideal"])
                ax.set_xlabel("flash resolution, bits")
                ax.set_title("flash resolution", fontsize=10)
            else:
                sw = rec["sweeps"][kind]
                ax.plot(sw["values"], np.maximum(sw["ser"], floor), marker=".", label=key, **styles[key])
                ax.set_xlabel(f"{SWEEPS[kind][0]} ({SWEEPS[kind][1]})", fontsize=9)
                ax.set_title(SWEEPS[kind][0], fontsize=10)
        ax.axhline(study.SER_TARGET, color="k", lw=0.8, ls=":")
        ax.set_yscale("log")
        ax.set_ylim(floor, 1)
        ax.set_yticks(YTICKS)
        ax.grid(alpha=0.3)
        ax.set_ylabel("SER estimate")
    axes[0, 0].legend(fontsize=8, loc="lower right")
    fig.suptitle(f"Idryx link model (model, not transistors): SER against each parameter from the RTL's design "
                 f"point, tt and ss\n`{cmd}`; dotted: 1e-4; SER below 1e-40 drawn at 1e-40", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(png_dir, "margin_scan.png"), dpi=66)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for key, rec in res.items():
        b = rec["bathtub"]
        ax.plot(b["offset_ps"], np.maximum(b["ser"], floor), marker=".", label=key, **styles[key])
    ax.axhline(study.SER_TARGET, color="k", lw=0.8, ls=":")
    ax.set_yscale("log")
    ax.set_ylim(floor, 1)
    ax.set_yticks(YTICKS)
    ax.grid(alpha=0.3)
    ax.set_xlabel("sampling phase from the RTL's (ps; all four slices)")
    ax.set_ylabel("SER estimate")
    ax.legend(fontsize=8)
    ax.set_title(f"Bathtub at the design point (model), tt and ss\n`{cmd}`; dotted: 1e-4", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(png_dir, "bathtub.png"), dpi=80)
    plt.close(fig)


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"


def markdown(res, cmd, make_cmd, rev, cpu_s, wall_s, n_draws, jobs, note=""):
    keys = list(res)
    L = []
    L.append("<!-- Generated by benches/study.py (`make study`); do not edit by hand. -->")
    L.append("# Study: what offsets, interleaving and three bits cost")
    L.append("")
    L.append(f"Made by `{make_cmd}` (the model bench at tt and at ss, `signoff sim signoff/idryx.toml model "
             f"--corner C --out build/study/C`, then `{cmd}`) at commit `{rev}` (`-dirty`: with changes not "
             f"yet committed).{' NOTE: ' + note if note else ''} Model figures (the link "
             "model's statistical SER estimate, not transistors, not RTL), at the settings that the RTL found in "
             "each corner's model bench (`signoff sim signoff/idryx.toml model --corner tt` and `--corner ss`: "
             "block data of that corner's schematic block benches). "
             f"The study's points took {cpu_s:.0f} s of CPU "
             f"({wall_s:.0f} s on {jobs} processes), the two model benches before it not counted.")
    L.append("")
    L.append("## What is swept, and how (model/study.py)")
    L.append("")
    L.append("From the design point, one thing at a time, both channels (each in its own CTLE setting), the "
             "corner's noise (2 mV rms at the pad, white over 0..4 GHz) and jitter (0.02 UI rms):")
    L.append("")
    L.append("- **Comparator offset sigma**: the 28 offsets are sigma times a unit normal draw; "
             f"{n_draws} draws (numpy seeds {', '.join(hex(s) for s in study.OFFSET_DRAW_SEEDS[:n_draws])}; the "
             "first is the link model's own draw, so 33 mV gives its offsets), the same draws at every sigma; "
             "**the worst of the draws** is reported at each sigma (the largest SER, the smallest margin). "
             "Untrimmed: every trim code 0. Trimmed: `model.offsets.calibrate` (the code nearest to cancelling "
             "each offset through the comparator bench's measured trim curve; it saturates at codes -32 and "
             "+31). The other sweeps keep the design point's comparators: the link model's drawn offsets "
             "(33 mV sigma) with the trims that the RTL's calibration found.")
    L.append("- **Interleaving mismatch**, a spread D between neighbouring slices: slices 0 and 2 at +D/2, "
             "slices 1 and 3 at -D/2. Skew: slice s samples at the design phase + tau_s (its own pulse "
             "response, slope and curvature there). Gain: the track-and-hold's gain g_s = 1 +- D/2 scales "
             "the slice's sample and the hold-node noise with it (the noise is upstream of the slice), not "
             "the comparator noise. Offset: the track-and-hold's offset o_s = +-D/2 adds to the slice's "
             "sample.")
    L.append("- **Flash resolution**: the 3-bit flash as built (the ladder's seven measured thresholds at the "
             "span code, the design point's comparators); a 4-bit and a 5-bit flash with 15 and 31 "
             "thresholds spread evenly between the same outermost measured thresholds, each comparator with "
             "an offset drawn at the design sigma of 33 mV (numpy seed "
             f"{hex(study.RNG_FLASH_OFFSETS)}) trimmed by `model.offsets.calibrate`, the same 1.8 mV "
             "comparator noise and the same three-input majority bubble correction; and an ideal quantiser "
             "(no comparators: no quantisation, offsets or comparator noise).")
    L.append("- **How the equaliser is applied to the finer flashes**: the code c of an N-comparator flash "
             "(N = 2^B - 1) is given the value v = (2c - N) * 6/(N - 1) ladder steps (the 3-bit flash's step, "
             "a twelfth of the outermost span), i.e. the midpoint of its threshold interval, so that v = 2c - 7 "
             "for B = 3; the ideal quantiser's v is the held value over that step. The **same FFE taps and DFE "
             "tap** that the RTL found on the 3-bit flash are then applied **in floating point**: "
             "y = sum tap_i v_(n+1-i), z = y - d1 s_(n-1), sliced at 0 and +-256 (model.equaliser.slice_level). "
             "Nothing is retrained for the finer flashes.")
    L.append("- **SER**: model/ser.py's statistical estimate over the PRBS7's 127 patterns x 4 slices (jitter "
             "through slope and curvature, the flash exact with its comparator noise and bubble correction, "
             "the FFE on the codes' PMFs, the DFE with the correct previous decision; no error propagation "
             "bound). At the design point it equals the bench's own `link.evaluate` SER to the last digit "
             "(checked by this run and by tests/test_study.py).")
    L.append("- **Eye** (noise-free smallest PAM4 eye at the flash input over all four slices, their gain, "
             "offset and skew applied) and **margin** (the smallest shift of a symbol's own sample, mV at the "
             "flash input, that changes its noise-free decision, the other codes of its FFE window held; "
             "through the comparators' thresholds with offsets and trim residues; negative when the "
             "noise-free decision is already wrong).")
    L.append("  A margin of \"none\": no value of the symbol's own sample gives its right decision with its "
             "neighbours' codes as they are (a level lost to the offsets).")
    L.append("- **Limit**: the swept value where the SER first rises through 1e-4, walking from the design "
             "end, interpolated linearly in log SER between the two points around it (`model.study.crossing`).")
    L.append("")
    L.append("## Design points (the settings that the RTL found)")
    L.append("")
    L.append("| corner, channel | span | FFE | DFE | phase code | SER at the design point (study) | the bench's "
             "(link.evaluate) | eye, margin |")
    L.append("|---|---|---|---|---|---|---|---|")
    for k in keys:
        d = res[k]["design"]
        st = d["settings"]
        L.append(f"| {k} | {st['span']} | {', '.join(str(t) for t in st['ffe'])} | {st['d1']} | "
                 f"{st['phase_code']:+d} | {d['ser']:.3e} | {d['bench_ser']:.3e} | {d['eye_mv']:.1f} mV, "
                 f"{d['margin_mv']:.1f} mV |")
    L.append("")
    L.append("## Limits: where the SER crosses 1e-4")
    L.append("")
    L.append("| sweep | " + " | ".join(keys) + " |")
    L.append("|---|" + "---|" * len(keys))
    for kind, (title, unit, vals) in SWEEPS.items():
        L.append(f"| {title} (0 to {vals[-1]} {unit}) | " + " | ".join(
            fmt_lim(res[k]["sweeps"][kind]["limit"], unit, vals[0]) for k in keys) + " |")
    row = []
    for k in keys:
        under = [b for b in study.FLASHES if res[k]["flash"][str(b)]["ser"] <= study.SER_TARGET]
        row.append("3 bits suffice" if 3 in under else
                   (f"{FLASH_NAMES[under[0]]} needed" if under else "none of them"))
    L.append("| flash resolution: the fewest bits with SER at most 1e-4 | " + " | ".join(row) + " |")
    row = []
    for k in keys:
        b = res[k]["bathtub"]
        lft, rgt = b["left_ps"], b["right_ps"]
        if lft is None or rgt is None:
            row.append(f"{'beyond' if lft is None else f'{lft:+.1f}'} .. "
                       f"{'beyond' if rgt is None else f'{rgt:+.1f}'} ps (a side not reached within "
                       f"+-{PHASE_SPAN_CODES * UI_PS / 64:.0f} ps)")
        else:
            row.append(f"{lft:+.1f} .. {rgt:+.1f} ps: {rgt - lft:.1f} ps wide")
    L.append("| bathtub: phases from the design's with SER at most 1e-4 | " + " | ".join(row) + " |")
    L.append("")
    L.append("![SER against each swept parameter](margin_scan.png)")
    L.append("")
    L.append("![Bathtub](bathtub.png)")
    L.append("")
    for kind, (title, unit, vals) in SWEEPS.items():
        draws = res[keys[0]]["sweeps"][kind]["draws"]
        L.append(f"## {title[0].upper() + title[1:]}")
        L.append("")
        if draws > 1:
            L.append(f"The worst of {draws} draws at each sigma: the largest SER, the smallest eye and margin, "
                     "the largest trim residue (|offset + trim shift|).")
            L.append("")
        head = f"| {unit} | " + " | ".join(f"{k}: SER, margin mV" for k in keys)
        resid = res[keys[0]]["sweeps"][kind]["residue_worst_mv"] is not None
        if resid:
            head += " | worst residue mV (" + ", ".join(keys) + ")"
        L.append(head + " |")
        L.append("|---|" + "---|" * (len(keys) + int(resid)))
        for i, v in enumerate(vals):
            cells = [f"{fmt_ser(res[k]['sweeps'][kind]['ser'][i])}, {fmt_mg(res[k]['sweeps'][kind]['margin_mv'][i])}"
                     for k in keys]
            line = f"| {v:g} | " + " | ".join(cells)
            if resid:
                line += " | " + ", ".join(f"{res[k]['sweeps'][kind]['residue_worst_mv'][i]:.1f}" for k in keys)
            L.append(line + " |")
        if kind in ("skew", "gain", "toff"):
            L.append("")
            L.append("Smallest eye at the flash input (mV), the same points: " + "; ".join(
                f"{k}: " + ", ".join(f"{e:.0f}" for e in res[k]["sweeps"][kind]["eye_mv"]) for k in keys) + ".")
        L.append("")
    L.append("## Flash resolution")
    L.append("")
    L.append("| flash | " + " | ".join(f"{k}: SER, margin mV" for k in keys) + " |")
    L.append("|---|" + "---|" * len(keys))
    for b in study.FLASHES:
        L.append(f"| {FLASH_NAMES[b]} | " + " | ".join(
            f"{fmt_ser(res[k]['flash'][str(b)]['ser'])}, {fmt_mg(res[k]['flash'][str(b)]['margin_mv'])}"
            for k in keys) + " |")
    L.append("")
    L.append("With the same span, the 4-bit flash's 15 thresholds fall on multiples of 6/7 of a ladder step "
             "Delta (a twelfth of the outermost span), and of the 3-bit flash's PAM4 data slicers at 0 and "
             "+-4 Delta only 0 is among them. At a main tap of 64 the slicer's boundaries +-2G lie at v = +-4, "
             "exactly on the 3-bit flash's comparators; on the 4-bit flash they fall between codes, so the outer "
             "data decisions move out to its thresholds at +-30/7 Delta (0.29 Delta from +-4 Delta: about "
             "11 mV at span code 3, where Delta is about 40 mV). The 5-bit flash's thresholds (multiples of "
             "0.4 Delta) include +-4 Delta. The taps are the 3-bit flash's, not retrained for the finer flashes.")
    L.append("")
    L.append("## The estimate against a bit-by-bit count")
    L.append("")
    L.append(f"In each interleaving sweep, at the first point whose estimate is at least 1e-4: {N_COUNT} symbols "
             f"of the same model bit by bit (numpy seed {hex(RNG_STUDY_COUNT)}; each slice's samples at its own "
             "instant, gain and offset, the 28 comparators with their noise, the equaliser with its own "
             "decisions, so error propagation is in).")
    L.append("")
    L.append("| corner, channel | sweep, value | estimate | count | count / symbols |")
    L.append("|---|---|---|---|---|")
    for k in keys:
        for c in res[k].get("counts", []):
            unit = SWEEPS[c["sweep"]][1]
            L.append(f"| {k} | {c['sweep']} {c['value']:g} {unit} | {c['ser']:.3e} | {c['count_errors']} in "
                     f"{c['count_symbols']} | {c['count_errors'] / c['count_symbols']:.3e} |")
    L.append("")
    L.append("## Bathtub")
    L.append("")
    L.append(f"Every slice sampled at the design phase code + k (k = -{PHASE_SPAN_CODES} .. +{PHASE_SPAN_CODES} "
             f"in steps of {PHASE_STEP_CODES}, {UI_PS / 64:.3f} ps a code), the 3-bit flash, taps and trims "
             "of the design point.")
    L.append("")
    L.append("| ps from the design phase | " + " | ".join(keys) + " |")
    L.append("|---|" + "---|" * len(keys))
    b0 = res[keys[0]]["bathtub"]
    for i, ps in enumerate(b0["offset_ps"]):
        L.append(f"| {ps:+.1f} | " + " | ".join(fmt_ser(res[k]["bathtub"]["ser"][i]) for k in keys) + " |")
    L.append("")
    L.append("## What this does not cover")
    L.append("")
    L.append("Each parameter is swept alone; their combinations are not. The mismatch patterns are one "
             "alternating pattern, not random draws. The taps and the phase are the design point's and are "
             "not re-adapted to the swept parameter (the RTL's Mueller-Muller loop and phase scan would move "
             "the phase under skew; the LMS would retrain for a finer flash). The comparator offsets are "
             "drawn from named seeds (the offset bench measured the transistor lane's 28 at 45 mV sigma at tt, "
             "one draw, docs/offsets.md), and the same at every reference level. "
             "The estimate's tails are Gaussian by assumption (model/README.md, \"Not modelled yet\").")
    L.append("")
    return "\n".join(L)


def run_all(pool, tasks):
    results = []
    for i, (task, r) in enumerate(pool.imap(one, tasks, chunksize=1)):
        results.append((task, r))
        if i % 20 == 0 or i == len(tasks) - 1:
            say(f"{i + 1}/{len(tasks)}: {task[0]} {task[2]} {task[3]} {task[4]} -> SER {r['ser']:.2e}")
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", action="append", metavar="LABEL=FOLDER",
                    help="a model bench's run folder (model_out.json, block_figures.json, model_inputs/)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--draws", type=int, default=len(study.OFFSET_DRAW_SEEDS))
    ap.add_argument("--md", default=os.path.join("docs", "study.md"))
    ap.add_argument("--png-dir", default="docs")
    ap.add_argument("--json", default=os.path.join("build", "study", "study.json"))
    ap.add_argument("--make-command", default="make study")
    ap.add_argument("--render", metavar="JSON", help="write the tables and figures again from a JSON that this "
                    "script wrote (no point is recomputed; its command, commit and times are kept)")
    ap.add_argument("--note", default="", help="a sentence for the table's page on where the runs came from")
    args = ap.parse_args(argv)
    if args.render:
        with open(args.render) as fh:
            saved = json.load(fh)
        res = saved["results"]
        plot(res, args.png_dir, args.make_command)
        with open(args.md, "w") as fh:
            fh.write(markdown(res, saved["command"], args.make_command, saved["commit"], saved["cpu_s"],
                              saved["wall_s"], saved["draws"], saved["jobs"], saved.get("note", "")))
        say(f"rendered {args.md}, {args.png_dir}/margin_scan.png, {args.png_dir}/bathtub.png from {args.render}")
        return
    if not args.run:
        ap.error("give --run LABEL=FOLDER (or --render JSON)")
    runs = []
    for r in args.run:
        if "=" not in r:
            ap.error(f"--run takes LABEL=FOLDER, not {r}")
        label, folder = r.split("=", 1)
        if not os.path.isfile(os.path.join(folder, "model_out.json")):
            ap.error(f"{folder} holds no model_out.json")
        runs.append((label, folder))
    if not 1 <= args.draws <= len(study.OFFSET_DRAW_SEEDS):
        ap.error(f"--draws must be 1..{len(study.OFFSET_DRAW_SEEDS)}")
    phase_codes_valid(runs)
    argl = list(sys.argv[1:] if argv is None else argv)
    for i, a in enumerate(argl):               # the note is printed as prose after the command
        if a == "--note" and i + 1 < len(argl):
            argl[i + 1] = "NOTE"
        elif a.startswith("--note="):
            argl[i] = "--note=NOTE"
    cmd = "benches/study.py " + " ".join(argl)

    rev = commit()
    t0 = time.perf_counter()
    tasks = tasks_for(runs, args.draws)
    say(f"{len(tasks)} points on {args.jobs} processes")
    with Pool(args.jobs) as pool:
        results = run_all(pool, tasks)
        res = gather(results, runs, args.draws)
        ctasks = count_tasks(res, runs)
        say(f"{len(ctasks)} bit-by-bit counts of {N_COUNT} symbols beside the estimate")
        counts = run_all(pool, ctasks)
        pool.close()
        pool.join()
    for key in res:
        res[key]["counts"] = [r for t, r in counts if f"{t[0]} {t[2]}" == key]
    tasks += ctasks
    wall = time.perf_counter() - t0
    ru_s, ru_c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru_s.ru_utime + ru_s.ru_stime + ru_c.ru_utime + ru_c.ru_stime
    for p in (args.md, args.json):
        os.makedirs(os.path.dirname(os.path.abspath(p)), exist_ok=True)
    os.makedirs(args.png_dir, exist_ok=True)
    with open(args.json, "w") as fh:
        json.dump({"generator": "benches/study.py", "command": cmd, "commit": rev, "cpu_s": cpu,
                   "wall_s": wall, "draws": args.draws, "jobs": args.jobs, "note": args.note, "results": res},
                  fh, indent=1, default=float)
    plot(res, args.png_dir, args.make_command)
    with open(args.md, "w") as fh:
        fh.write(markdown(res, cmd, args.make_command, rev, cpu, wall, args.draws, args.jobs, args.note))
    for k, rec in res.items():
        lims = ", ".join(f"{kind} {fmt_lim(rec['sweeps'][kind]['limit'], SWEEPS[kind][1], SWEEPS[kind][2][0])}"
                         for kind in SWEEPS)
        say(f"{k}: design SER {rec['design']['ser']:.2e}; limits: {lims}")
    say(f"done: {len(tasks)} points, CPU {cpu:.0f} s, wall {wall:.0f} s; wrote {args.md}, {args.json}, "
        f"{args.png_dir}/margin_scan.png, {args.png_dir}/bathtub.png")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The study of what comparator offsets, interleaving mismatch and the flash's resolution cost (model).

    records/study.py --run tt=RUN_TT --run ss=RUN_SS [--jobs 2] [--md docs/study.md] [--png-dir docs]
                     [--json build/study/study.json] [--note TEXT]
    records/study.py --render build/study/study.json      (the tables and figures again, nothing recomputed)

RUN_* is a model bench's run folder (`signoff sim signoff/idryx.toml model --corner C --out DIR` leaves it
at DIR/spec/model/C): its model_out.json gives the settings that the RTL found on each channel (span, FFE,
DFE, phase, trims) and the offsets it calibrated against, block_figures.json and model_inputs/ the block
data of that corner. At each corner and channel, from that design point, one thing at a time
(model/study.py's equations):

  cmp_untrimmed  comparator offset sigma, trims 0              (the worst of the draws at each sigma)
  cmp_trimmed    comparator offset sigma, trimmed by model.offsets.calibrate through the measured trim curve
  ref_left       the comparators' error at their references (what a calibration at zero reference leaves),
                 rms sigma, with the design point's trims held          (the worst of the draws at each sigma)
  ref_cal        the same error after the design's calibration at the references (model.study's
                 calibrate_at_references: model.calibration's procedure against the model's pair)
  skew           sampling skew between neighbouring slices (slices at +-D/2)
  gain           track-and-hold gain mismatch between neighbouring slices (gains 1 +- D/2)
  toff           track-and-hold offset mismatch between neighbouring slices (offsets +-D/2)
  flash          the 3-bit flash as built, a 4-bit and a 5-bit flash over the same span, an ideal quantiser
  bathtub        the SER against the sampling phase (every slice), the 3-bit flash as built
  zf             zero-forcing FFE taps (main 64) against the design's, on unquantised samples and on 3-bit codes

Each sweep's limit is the swept value where the SER estimate crosses 1e-4 (model.study.crossing, linear in
log SER). Writes the tables (markdown), docs/margin_scan.png (the sweeps), docs/bathtub.png and a JSON of
every point; progress on stderr. The work is a fixed list of points (counts, fixed seeds), run on --jobs
processes. The design point's SER must equal the bench's own (model.link.evaluate's, in model_out.json) to
1e-9, or the run stops: the block data and the settings would not be the bench's.

The page and figures in docs/ (the defaults of --md and --png-dir) are written only from a tree without
uncommitted changes (git status --porcelain empty, checked before the run and again before writing), so
that the commit that the page names is the code that made it; elsewhere (e.g. --md build/...) a dirty tree
is allowed and the page says `-dirty`.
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

from model import calibration, lanespec, offsets, study  # noqa: E402

CHANNELS = ("long", "short")
CMP_SIGMA_MV = (0, 5, 10, 15, 20, 25, 33, 40, 50, 60, 70, 80, 100, 120)
SKEW_PS = (0, 2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100)
GAIN_PCT = (0, 2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 80)
TOFF_MV = (0, 2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 80, 100, 120)
REF_ERR_MV = (0, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60)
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
    "ref_left": ("comparator error at its reference, rms, left in (the design's trims held)", "mV", REF_ERR_MV),
    "ref_cal": ("comparator error at its reference, rms, after the design's calibration at the references", "mV",
                REF_ERR_MV),
}
PLOT_NAMES = {"ref_left": "error at the reference, rms, left in",
              "ref_cal": "error at the reference, rms, calibrated"}
DRAW_KINDS = ("cmp_untrimmed", "cmp_trimmed", "ref_left", "ref_cal")
FLASH_NAMES = {3: "3-bit (as built)", 4: "4-bit", 5: "5-bit", None: "ideal quantiser"}
UI_PS = lanespec.UI * 1e12
PHASE_STEP_PS = lanespec.PHASE_STEP * 1e12      # a phase code's step, ps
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
    elif kind in ("ref_left", "ref_cal"):
        err = study.ref_error_draws(value * 1e-3)[draw]
        r = study.ref_error_point(pt, err, kind == "ref_cal")
        r["trims_differ"] = int(np.sum(np.array(r.pop("trims")) != np.array(pt.settings["trims"])))
    elif kind == "zf":
        taps, cur = study.zero_forcing_taps(pt)
        r = {"taps": taps, "cursors": cur, "ser": 0.0}
        for name, ffe in (("design", pt.ffe), ("zf", taps)):
            for q, bits in (("ideal", None), ("3bit", 3)):
                got = study.study_ser(pt, bits=bits, ffe=ffe)
                eq = study.equalised_eye(pt, ffe, bits)
                r[f"{name}_{q}"] = {"ser": got["ser"], "margin_mv": got["margin_mv"], "eye_mv": eq["eye_mv"],
                                    "rest_max": eq["rest_max"], "decisions": eq["decisions"].tolist()}
        for q in ("ideal", "3bit"):
            r[f"changed_{q}"] = int(np.sum(np.array(r[f"zf_{q}"].pop("decisions")) !=
                                           np.array(r[f"design_{q}"].pop("decisions"))))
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
            for kind in DRAW_KINDS:
                for v in SWEEPS[kind][2]:
                    for d in range(n_draws):
                        out.append((label, folder, ch, kind, v, d))
            for kind in ("skew", "gain", "toff"):
                for v in SWEEPS[kind][2]:
                    out.append((label, folder, ch, kind, v, 0))
            for b in study.FLASHES:
                out.append((label, folder, ch, "flash", b, 0))
            for k in range(-PHASE_SPAN_CODES, PHASE_SPAN_CODES + 1, PHASE_STEP_CODES):
                out.append((label, folder, ch, "phase", k, 0))
            out.append((label, folder, ch, "zf", 0, 0))
    return out


def phase_codes_valid(runs):
    """The bathtub's codes must stay in the phase code's range at every design point."""
    for label, folder in runs:
        for ch in CHANNELS:
            with open(os.path.join(folder, "model_out.json")) as fh:
                code = int(json.load(fh)["runs"][ch]["cosim"]["settings"]["phase_code"])
            if not (lanespec.PHASE_MIN <= code - PHASE_SPAN_CODES and code + PHASE_SPAN_CODES <= lanespec.PHASE_MAX):
                raise ValueError(f"{label} {ch}: phase code {code} +- {PHASE_SPAN_CODES} leaves "
                                 f"{lanespec.PHASE_MIN}..{lanespec.PHASE_MAX}")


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
            rec = {"design": des, "sweeps": {}, "flash": {}, "bathtub": {}, "zf": d["zf"][0][2]}
            for kind in SWEEPS:
                pts = sorted(d[kind], key=lambda t: (t[0], t[1]))
                vals = sorted({p[0] for p in pts})
                ser, eye, margin, resid, unreach = [], [], [], [], []
                for v in vals:
                    rs = [p[2] for p in pts if p[0] == v]
                    if len(rs) != (n_draws if kind in DRAW_KINDS else 1):
                        raise RuntimeError(f"{label} {ch} {kind} {v}: {len(rs)} draws")
                    w = study.worst_over_draws(rs)
                    ser.append(w["ser"])
                    eye.append(w["eye_mv"])
                    margin.append(w["margin_mv"])
                    if "residue_worst_mv" in w:
                        resid.append(w["residue_worst_mv"])
                    if "unreachable" in w:
                        unreach.append(int(w["unreachable"]))
                lim = study.crossing(vals, ser)
                rec["sweeps"][kind] = {"values": vals, "ser": ser, "eye_mv": eye, "margin_mv": margin,
                                       "limit": lim, "draws": len(pts) // len(vals),
                                       "residue_worst_mv": resid or None,
                                       "unreachable_worst": unreach if kind == "ref_cal" else None}
                if kind == "ref_cal":
                    at0 = [p[2] for p in pts if p[0] == 0]
                    rec["sweeps"][kind]["trims_differ_at_0"] = max(r["trims_differ"] for r in at0)
                    rec["sweeps"][kind]["ser_at_0"] = at0[0]["ser"]
            for v, _, r in d["flash"]:
                rec["flash"][str(v)] = r
            ph = sorted(d["phase"], key=lambda t: t[0])
            k = np.array([p[0] for p in ph])
            s = np.array([p[2]["ser"] for p in ph])
            ps = k * PHASE_STEP_PS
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

    fig, axes = plt.subplots(2, 4, figsize=(16, 7))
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
                name = PLOT_NAMES.get(kind, SWEEPS[kind][0])
                ax.set_xlabel(f"{name} ({SWEEPS[kind][1]})", fontsize=9)
                ax.set_title(name, fontsize=10)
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


def commit(root=None):
    root = ROOT if root is None else root
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"


class DirtyTree(RuntimeError):
    """The tree has uncommitted changes (or its state can't be read) where a clean one is required."""


def clean_commit(root=None):
    """The short commit of a tree without uncommitted changes: `git status --porcelain` (modified, staged,
    deleted and untracked files that are not ignored) must print nothing. Raises DirtyTree otherwise, or
    when git can't tell (no git, not a repository)."""
    root = ROOT if root is None else root
    try:
        st = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                            check=True).stdout
        rev = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True, text=True,
                             check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DirtyTree(f"the tree's state can't be read with git: {exc}") from exc
    if st.strip():
        files = ", ".join(line[3:] for line in st.splitlines()[:5])
        raise DirtyTree(f"the tree has uncommitted changes ({files}{', ...' if len(st.splitlines()) > 5 else ''}):"
                        " commit them first, or write the page elsewhere (--md, --png-dir, --json)")
    if not rev:
        raise DirtyTree("git gave no commit")
    return rev


def writes_docs(md, png_dir, root=None):
    """True when the page or the figures would go into the tree's docs/ (the committed record)."""
    root = ROOT if root is None else root
    docs = os.path.realpath(os.path.join(root, "docs"))
    return (os.path.dirname(os.path.realpath(md)) == docs or os.path.realpath(png_dir) == docs)


def calibration_holds(res, keys):
    """The page's sentence on where the design's calibration at the references stops holding SER 1e-4."""
    def one(k, kind):
        lim = res[k]["sweeps"][kind]["limit"]
        vals = res[k]["sweeps"][kind]["values"]
        if lim is None:
            return f"{k}: not within the sweep (SER at most 1e-4 to {vals[-1]} mV)"
        if lim == vals[0]:
            return f"{k}: above 1e-4 at {vals[0]} mV already"
        return f"{k}: {lim:.3g} mV"
    return ("**The comparator error at its reference**: the design's calibration at the references stops "
            "holding SER 1e-4 (the worst of the draws, the sweep after the calibration) at an rms error of "
            + "; ".join(one(k, "ref_cal") for k in keys)
            + ". Left in (the design point's trims, as a calibration at zero reference would leave it): "
            + "; ".join(one(k, "ref_left") for k in keys) + ".")


def markdown(res, cmd, make_cmd, rev, cpu_s, wall_s, n_draws, jobs, note=""):
    keys = list(res)
    L = []
    L.append("<!-- Generated by records/study.py (`make study`); do not edit by hand. -->")
    L.append("# Study: what offsets, interleaving and three bits cost")
    L.append("")
    L.append(f"Made by `{make_cmd}` (the model bench at tt and at ss, `signoff sim signoff/idryx.toml model "
             f"--corner C --out build/study/C`, then `{cmd}`) at commit `{rev}`"
             + (" (`-dirty`: with changes not yet committed)." if rev.endswith("-dirty") else
                ", from a clean tree (no uncommitted changes: checked before the run and again before writing).")
             + f"{' NOTE: ' + note if note else ''} Model figures (the link "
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
    L.append("- **Comparator error at its reference** (rms sigma_e, 0 to 60 mV): the part of each comparator's "
             "threshold error that a calibration at zero reference would leave (its offset's and its trim's "
             "change with the reference pair, the kickback), added to the design point's comparators (the link "
             "model's drawn offsets at the design span) as e_c = sigma_e z_c, z the 28 unit normals after the "
             "offset sweep's 28 in each of the same seeds "
             f"({', '.join(hex(s) for s in study.OFFSET_DRAW_SEEDS[:n_draws])}), so that the error is "
             "independent of the design point's offsets; the same z at every sigma_e, **the worst of the "
             f"{n_draws} draws** at each. **Left in**: the design point's trims (the RTL's, found without the "
             "error) held, as a calibration at zero reference would leave it. **After the design's "
             "calibration**: the logic's calibration at each comparator's own reference "
             "(`model.calibration.calibrate`, the RTL's search bit for bit) run on these comparators against "
             "the calibration pair as the model's lane holds it (g_s T_k / 0.955 at the hold node), each "
             f"window of {calibration.WINDOW_RESET} decisions given the balance nearest to its expected value "
             "with the 1.8 mV comparator noise (`model.study.calibrate_at_references`: deterministic, where the "
             "RTL's windows carry that noise's draws). For scale: the calibration page (\"Calibration of each "
             "comparator at its own reference\", section \"Why\") gives slice 2's seven thresholds at span code 3 "
             "with codes found at zero reference at -33.5, +14.0, -1.2, +1.8, +20.9, +45.3 and -2.7 mV from "
             "their targets (one slice, tt, schematic, one mismatch draw, before the junction areas): 23.4 mV "
             "rms.")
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
    for kind, (title, unit, _) in SWEEPS.items():
        vals = res[keys[0]]["sweeps"][kind]["values"]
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
                       f"+-{PHASE_SPAN_CODES * PHASE_STEP_PS:.0f} ps)")
        else:
            row.append(f"{lft:+.1f} .. {rgt:+.1f} ps: {rgt - lft:.1f} ps wide")
    L.append("| bathtub: phases from the design's with SER at most 1e-4 | " + " | ".join(row) + " |")
    L.append("")
    L.append(calibration_holds(res, keys))
    L.append("")
    L.append("![SER against each swept parameter](margin_scan.png)")
    L.append("")
    L.append("![Bathtub](bathtub.png)")
    L.append("")
    for kind, (title, unit, _) in SWEEPS.items():
        vals = res[keys[0]]["sweeps"][kind]["values"]
        draws = res[keys[0]]["sweeps"][kind]["draws"]
        L.append(f"## {title[0].upper() + title[1:]}")
        L.append("")
        ref = kind in ("ref_left", "ref_cal")
        if draws > 1:
            L.append(f"The worst of {draws} draws at each sigma: the largest SER, the smallest eye and margin, "
                     + ("the largest |threshold - T_k| at the flash input (offset, error at the reference and "
                        "trim shift)" if ref else "the largest trim residue (|offset + trim shift|)")
                     + (", the most comparators out of the trim's reach at their references (the calibration's "
                        "mask; their codes saturate)" if kind == "ref_cal" else "") + ".")
            L.append("")
        if kind == "ref_cal":
            d0 = [res[k]["sweeps"][kind]["trims_differ_at_0"] for k in keys]
            if not any(d0):
                L.append("At 0 mV this calibration gives the RTL's codes on all 28 comparators at every corner "
                         "and channel: its first row is the design point.")
            else:
                L.append("At 0 mV this calibration's codes differ from the RTL's on " + ", ".join(
                    f"{n} ({k})" for n, k in zip(d0, keys)) + " of the 28 comparators (the RTL's windows "
                    "carry the comparator noise's draws; this one takes each balance's expected value), so its "
                    "first row need not be the design point's SER: " + ", ".join(
                        f"{res[k]['sweeps'][kind]['ser_at_0']:.4e} against {res[k]['design']['ser']:.4e} ({k})"
                        for k in keys) + ".")
            L.append("")
        head = f"| {unit} | " + " | ".join(f"{k}: SER, margin mV" for k in keys)
        resid = res[keys[0]]["sweeps"][kind]["residue_worst_mv"] is not None
        unr = res[keys[0]]["sweeps"][kind].get("unreachable_worst") is not None
        if resid:
            head += (" | worst abs(threshold - T_k) mV (" if ref else " | worst residue mV (") + ", ".join(keys) + ")"
        if unr:
            head += " | out of reach (" + ", ".join(keys) + ")"
        L.append(head + " |")
        L.append("|---|" + "---|" * (len(keys) + int(resid) + int(unr)))
        for i, v in enumerate(vals):
            cells = [f"{fmt_ser(res[k]['sweeps'][kind]['ser'][i])}, {fmt_mg(res[k]['sweeps'][kind]['margin_mv'][i])}"
                     for k in keys]
            line = f"| {v:g} | " + " | ".join(cells)
            if resid:
                line += " | " + ", ".join(f"{res[k]['sweeps'][kind]['residue_worst_mv'][i]:.1f}" for k in keys)
            if unr:
                line += " | " + ", ".join(str(res[k]["sweeps"][kind]["unreachable_worst"][i]) for k in keys)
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
    L.append("## Zero-forcing FFE taps on three bits")
    L.append("")
    L.append("At each design point: the FFE taps that null the hold node's cursors -1, +1, +2 and +3 at the "
             "design phase with the main tap held at 64 (`model.study.zero_forcing_taps`, rounded to integers), "
             "against the design's taps, on unquantised samples (the ideal quantiser above: v = x / Delta) and "
             "on the 3-bit codes of the design point's comparators; the design's DFE tap. Eye: the noise-free "
             "smallest PAM4 eye of the equalised y Delta / 64 at the flash input (unquantised samples only).")
    L.append("")
    L.append("| corner, channel | cursors -1, +1, +2, +3 (of the main) | zero-forcing taps | unquantised, design "
             "taps: eye mV, SER | unquantised, zero-forcing: eye mV, SER | 3-bit codes, design taps: SER, margin "
             "mV | 3-bit codes, zero-forcing: SER, margin mV | largest non-main term on the codes (bound 7 x sum "
             "abs(tap)), units of Delta/64 | decisions changed on the codes |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for k in keys:
        z = res[k]["zf"]
        cur = z["cursors"]
        bound = 7 * sum(abs(t) for i, t in enumerate(z["taps"]) if i != 1)
        L.append(f"| {k} | {cur[0]:+.3f}, {cur[2]:+.3f}, {cur[3]:+.3f}, {cur[4]:+.3f} | "
                 f"{', '.join(str(t) for t in z['taps'])} | "
                 f"{z['design_ideal']['eye_mv']:.1f}, {fmt_ser(z['design_ideal']['ser'])} | "
                 f"{z['zf_ideal']['eye_mv']:.1f}, {fmt_ser(z['zf_ideal']['ser'])} | "
                 f"{fmt_ser(z['design_3bit']['ser'])}, {fmt_mg(z['design_3bit']['margin_mv'])} | "
                 f"{fmt_ser(z['zf_3bit']['ser'])}, {fmt_mg(z['zf_3bit']['margin_mv'])} | "
                 f"{z['zf_3bit']['rest_max']:.0f} ({bound}) | {z['changed_3bit']} of 508 |")
    L.append("")
    d1s = {int(res[k]["design"]["settings"]["d1"]) for k in keys}
    inside = [k for k in keys if 7 * sum(abs(t) for i, t in enumerate(res[k]["zf"]["taps"]) if i != 1) < 64]
    unchanged = [k for k in keys if res[k]["zf"]["changed_3bit"] == 0]
    opened = [k for k in keys if res[k]["zf"]["zf_ideal"]["eye_mv"] > res[k]["zf"]["design_ideal"]["eye_mv"]]
    L.append("On the codes the main term is 64 v with v odd, and the slicer's boundaries 0 and +-256 lie 64 from "
             "every such value: while the other taps' terms stay inside +-64 no decision can change, whatever "
             "the codes" + (" (the design's DFE tap is 0 at every point here)." if d1s == {0} else
                            " (less the DFE term, which is not 0 at every point here)."))
    L.append("")
    if len(inside) == len(keys) and len(unchanged) == len(keys) and d1s == {0}:
        L.append("Here, at " + ("every corner and channel" if len(opened) == len(keys) else ", ".join(opened))
                 + ", zero-forcing opens the eye on unquantised samples; on the 3-bit codes its taps' terms stay "
                 "inside +-64 whatever the codes (the bound above) and no decision changes: the SER on three bits "
                 "is the design taps' SER, so zero-forcing gains nothing there.")
    else:
        L.append("Zero-forcing taps' terms stay inside +-64 at " + (", ".join(inside) or "none of the points")
                 + "; no noise-free decision on the codes changes at " + (", ".join(unchanged) or "none") + ".")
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
             f"in steps of {PHASE_STEP_CODES}, {PHASE_STEP_PS:.3f} ps a code), the 3-bit flash, taps and trims "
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
             "drawn from named seeds, not measured (the transistor lane's 28 untrimmed thresholds, one mismatch "
             "draw, lie 61.8 mV rms from their targets at tt in the page \"Comparator offsets with fixed-seed "
             "mismatch, each comparator at its own reference\", section tt, from the sign-off run at bcee8d2), and "
             "the same at every reference level but for the error at the reference, swept on its own above. The "
             "calibration at the references runs at the design span only (the RTL's second calibration after a "
             "change of span is not modelled here), on the model's ideal pair. "
             "The estimate's tails are Gaussian by assumption (the link model's README, \"Idryx link model\", "
             "section \"Not modelled yet\").")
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
    need_clean = writes_docs(args.md, args.png_dir)
    rev = None
    if need_clean:
        try:
            rev = clean_commit()
        except DirtyTree as exc:
            ap.error(f"refusing to write {args.md} and the figures into docs/: {exc}")
    if args.render:
        with open(args.render) as fh:
            saved = json.load(fh)
        if need_clean and str(saved.get("commit", "")).endswith("-dirty"):
            ap.error(f"refusing to render into docs/ from {args.render}: it was made from a dirty tree")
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
    cmd = "records/study.py " + " ".join(argl)

    if not need_clean:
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
    if need_clean:                      # the tree must still be the commit that the page names
        try:
            again = clean_commit()
        except DirtyTree as exc:
            raise SystemExit(f"records/study.py: the tree changed during the run; nothing written: {exc}")
        if again != rev:
            raise SystemExit(f"records/study.py: the commit moved from {rev} to {again} during the run; "
                             "nothing written")
    for p in (args.md, args.json):
        os.makedirs(os.path.dirname(os.path.abspath(p)), exist_ok=True)
    os.makedirs(args.png_dir, exist_ok=True)
    with open(args.json, "w") as fh:
        json.dump({"generator": "records/study.py", "command": cmd, "commit": rev, "cpu_s": cpu,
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

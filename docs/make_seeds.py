#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of docs/seeds.md: the comparators' offsets, the CTLE's offset and the model's SER and margin at
the mismatch seeds of its folders, and the transistor lane at the worst of them (`make seeds`, whose seeds are
model/lanespec.py's SEEDS_STUDIED; the page names the seeds of the folders it is given, and no list of its own).

    .venv/bin/python docs/make_seeds.py worst SEED_FOLDER...
    .venv/bin/python docs/make_seeds.py page --worst WORST_FOLDER SEED_FOLDER... [--doc docs/seeds.md]
    .venv/bin/python docs/make_seeds.py page --worst-not-run REASON SEED_FOLDER... [--doc docs/seeds.md]

A SEED_FOLDER is the output folder of `IDRYX_MISMATCH_SEED=S IDRYX_LANE_MEASURE=offsets signoff sim
signoff/idryx.toml lane --corner tt --out build/seeds/S` (its name is the seed S); WORST_FOLDER that of the
whole lane at the worst seed, `IDRYX_MISMATCH_SEED=S IDRYX_LANE_PIECES=12 signoff sim signoff/idryx.toml lane
--corner tt --out build/seeds/worst`. From the lane bench's run folder FOLDER/spec/lane/tt it reads:
  - command.log: the bench's `name = number` figures. A seed's folder must hold every figure of SEED_FIGURES,
    its mismatch_seed the folder's name, lane_pieces_run = 0 and no bit count (a measurement-only run that
    counted bits is not one), and no "lane: FAILED" line. The worst folder must hold LANE_FIGURES with
    lane_pieces_run > 0 and its mismatch_seed the worst of the seeds; a "lane: FAILED" line after its figures
    (the RTL's checker lost its lock, say) is reported on the page as a finding, never dropped;
  - provenance.json (benchlib/provenance.py's read): the commit and dirty flag of every folder, which must be
    one tree (same_run), named in the page's first lines.
A missing folder, figure or provenance, a figure that does not parse as a number or is not finite, a line
in the `name = ...` form that is not a number, or folders from two trees fail: nothing is written and the
generator exits non-zero.

With --worst-not-run (the whole lane at the worst seed was not run, or did not finish) the page gives the
seeds' table and says, in the worst seed's section, that its lane was not run and why (REASON): no bit count.

`worst` prints the seed of the smallest model margin on the long channel (model_margin_measured_long_mv); on
equal margins the larger SER, then the smaller seed.
"""
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, provenance  # noqa: E402
from model import lanespec  # noqa: E402

CORNER = "tt"
TRIMS = f"{lanespec.TRIM_MIN}..{lanespec.TRIM_MAX}"       # the trim code's range, -32..31
SEED_FIGURES = ("mismatch_seed", "mismatch_sigma_mv", "lane_pieces_run", "worst_untrimmed_mv", "worst_trimmed_mv",
                "trimmed_rms_mv", "offsets_span_code", "trims_wanted_outside", "trim_wanted_min", "trim_wanted_max",
                "trim_abs_max", "model_ser_fitted_long", "model_ser_measured_long", "model_margin_measured_long_mv",
                "ctle_offset_long_mv", "ctle_offset_in_long_mv", "rtl_training_finished", "cpu_s")
LANE_FIGURES = ("mismatch_seed", "lane_pieces_run", "bit_errors", "bits_checked", "checker_bit_errors",
                "checker_bits_checked", "checker_lost_lock_words", "worst_trimmed_mv", "trimmed_rms_mv",
                "model_margin_measured_long_mv", "ctle_offset_long_mv", "eye_th_in_mv", "eye_flash_mv",
                "eye_flash_slice_min_mv", "model_eye_th_in_mv", "model_eye_flash_mv", "eye_height_error_pct",
                "span_code", "phase_code", "rtl_training_finished", "cpu_s")
BIT_COUNTS = ("bit_errors", "bits_checked", "checker_bit_errors", "checker_bits_checked")
SEED_CMD = ("IDRYX_MISMATCH_SEED=S IDRYX_LANE_MEASURE=offsets signoff sim signoff/idryx.toml lane --corner tt "
            "--out build/seeds/S")
WORST_CMD = ("IDRYX_MISMATCH_SEED=S IDRYX_LANE_PIECES=12 signoff sim signoff/idryx.toml lane --corner tt "
             "--out build/seeds/worst")


class SeedsError(RuntimeError):
    """A run folder is missing, garbled or from another tree."""


def bench_folder(folder):
    return os.path.join(folder, "spec", "lane", CORNER)


def read_log(folder):
    """(figures {name: float}, failure lines) from FOLDER/spec/lane/tt/command.log."""
    path = os.path.join(bench_folder(folder), "command.log")
    if not os.path.isfile(path):
        raise SeedsError(f"{path} is missing")
    with open(path, errors="replace") as fh:
        lines = fh.read().split("\n")
    failed = [line[len("lane: "):] for line in lines if line.startswith("lane: FAILED")]
    figs = {}
    # every `name = value` line, whatever its value: one that is not a number fails here, never passed over
    for n, name, val in figure_lines.assignments(lines):
        v = figure_lines.number(val)
        if v is None:
            raise SeedsError(f"{path}: the line {lines[n - 1]!r} is not a figure")
        if not math.isfinite(v):
            raise SeedsError(f"{path}: {name} is not finite")
        if name in figs and figs[name] != v:
            raise SeedsError(f"{path}: {name} is printed twice with different values")
        figs[name] = v
    return figs, failed


def need(figs, names, where):
    missing = [n for n in names if n not in figs]
    if missing:
        raise SeedsError(f"{where}: no {', '.join(missing)}")


def read_seed(folder):
    """A measurement-only seed's figures, checked (module docstring)."""
    where = bench_folder(folder)
    figs, failed = read_log(folder)
    if failed:
        raise SeedsError(f"{where}: the bench failed: {failed[0]}")
    need(figs, SEED_FIGURES, where)
    name = os.path.basename(os.path.normpath(folder))
    if not name.isdigit() or int(name) != figs["mismatch_seed"]:
        raise SeedsError(f"{where}: mismatch_seed {figs['mismatch_seed']:g} is not the folder's seed {name}")
    if figs["lane_pieces_run"] != 0 or any(n in figs for n in BIT_COUNTS):
        raise SeedsError(f"{where}: not a measurement-only run (pieces run or bits counted)")
    return figs


def read_worst(folder, seed):
    """The worst seed's whole lane: (figures, failure lines), checked (module docstring)."""
    where = bench_folder(folder)
    figs, failed = read_log(folder)
    need(figs, LANE_FIGURES, where)
    if figs["mismatch_seed"] != seed:
        raise SeedsError(f"{where}: the lane ran at seed {figs['mismatch_seed']:g}, not the worst seed {seed}")
    if figs["lane_pieces_run"] <= 0:
        raise SeedsError(f"{where}: the lane ran no transient piece")
    return figs, failed


def worst_seed(rows):
    """The seed whose model margin on the long channel is the smallest ({seed: figures}); on equal margins
    the larger SER, then the smaller seed."""
    if not rows:
        raise SeedsError("no seed to choose from")
    return min(rows, key=lambda s: (rows[s]["model_margin_measured_long_mv"], -rows[s]["model_ser_measured_long"], s))


def provenance_of(folders):
    """The one tree of all the folders (provenance.read each, same_run), or SeedsError."""
    try:
        return provenance.same_run([provenance.read(bench_folder(f)) for f in folders])
    except provenance.ProvenanceError as exc:
        raise SeedsError(str(exc)) from exc


def fmt_ser(x):
    return "0" if x == 0 else f"{x:.1e}"


def finding(figs, failed, seed):
    """What the worst seed's lane says (a list of sentences): its errors and their likely cause as far as the
    figures show it, or that it decided every bit."""
    out = []
    errs = int(figs["bit_errors"])
    if errs == 0 and not failed:
        out.append(f"The lane at seed {seed} decided all {int(figs['bits_checked'])} bits of its window right.")
    else:
        out.append(f"**Finding:** the lane at seed {seed} made {errs} bit errors in {int(figs['bits_checked'])} "
                   "bits" + (f", and the bench failed: {'; '.join(failed)}" if failed else "") + ".")
        cause = []
        if int(figs["rtl_training_finished"]) != 1:
            cause.append("the RTL's training did not finish, and the lane ran at the settings it was left with")
        if figs["eye_flash_mv"] <= 0:
            cause.append(f"the pooled eye at the flash is closed ({figs['eye_flash_mv']:.1f} mV)")
        if figs["eye_flash_slice_min_mv"] <= 0:
            cause.append(f"a slice's own eye at the flash is closed ({figs['eye_flash_slice_min_mv']:.1f} mV)")
        if abs(figs["ctle_offset_long_mv"]) >= figs["model_margin_measured_long_mv"]:
            cause.append(f"the CTLE's offset ({figs['ctle_offset_long_mv']:+.2f} mV at the slice inputs, outside "
                         "the model and not cancelled by the trims) is as large as the model's smallest margin "
                         f"({figs['model_margin_measured_long_mv']:.2f} mV)")
        if figs["model_margin_measured_long_mv"] <= 0:
            cause.append("the model already decides a symbol wrong without noise at these thresholds "
                         f"(margin {figs['model_margin_measured_long_mv']:.2f} mV)")
        if cause:
            out.append("As far as the figures show it: " + "; ".join(cause) + ".")
        else:
            out.append("The figures here do not show the cause: the model's margin at the measured thresholds "
                       f"({figs['model_margin_measured_long_mv']:.2f} mV) and the eyes "
                       f"({figs['eye_flash_mv']:.1f} mV pooled, {figs['eye_flash_slice_min_mv']:.1f} mV the "
                       "smallest slice's) are open, and the CTLE's offset is smaller than that margin.")
    return out


def markdown(rows, worst, figs, failed, prov, seed_folders, worst_folder, not_run=None):
    seeds = sorted(rows)
    folders = ", ".join(f"`{f}`" for f in seed_folders) + ("" if worst_folder is None else f" and `{worst_folder}`")
    lines = [
        f"# Comparator offsets at {len(seeds)} mismatch seeds",
        "",
        ("Generated by `docs/make_seeds.py` (`make seeds`)" if not_run is None else
         "Generated by `docs/make_seeds.py page --worst-not-run REASON` (the seeds of `make seeds`, whose lane at "
         "the worst seed was not run)") + f"; do not edit by hand. From the run folders {folders} "
        f"(the lane bench's folder spec/lane/{CORNER} in each), all from {provenance.describe(prov)} (each "
        "folder's provenance.json).",
        "",
        f"Each seed: `{SEED_CMD}`, corner {CORNER}, schematic (transistors, pre-layout, every device of the lane "
        "at its threshold offset drawn by its hierarchical name under the seed). The lane bench measures the 28 "
        "comparators at their own references untrimmed, then at two probes, lets the RTL calibrate and train "
        "around the model fitted there, and measures the thresholds at the logic's trims; the errors are "
        "threshold - target at the slice input. The wanted codes are those that would cancel each untrimmed "
        "error at its measured trim scale; the column counts the comparators whose wanted code lies outside "
        f"{TRIMS}. The CTLE's offset is its differential dc output (at the slice inputs) with the seed's draws, "
        "from the ctle bench's own operating point; input-referred in brackets. The model's SER and smallest "
        "noise-free margin (model/study.py's study_ser, 3-bit flash) are the model's, on the long channel at "
        "the RTL's settings with the comparators at the thresholds measured at the logic's trims; the CTLE's "
        "offset is not in the model.",
        "",
        "| seed | worst after trim (mV) | rms after trim (mV) | worst untrimmed (mV) | CTLE offset (mV) | "
        f"wanted codes outside {TRIMS} | model SER, long | smallest margin, long (mV) | training finished |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for s in seeds:
        r = rows[s]
        mark = " (worst)" if s == worst else ""
        lines.append(f"| {s}{mark} | {r['worst_trimmed_mv']:.2f} | {r['trimmed_rms_mv']:.2f} | "
                     f"{r['worst_untrimmed_mv']:.1f} | {r['ctle_offset_long_mv']:+.2f} "
                     f"({r['ctle_offset_in_long_mv']:+.2f}) | {int(r['trims_wanted_outside'])} | "
                     f"{fmt_ser(r['model_ser_measured_long'])} | {r['model_margin_measured_long_mv']:.2f} | "
                     f"{'yes' if int(r['rtl_training_finished']) == 1 else 'no'} |")
    wt = [rows[s]["worst_trimmed_mv"] for s in seeds]
    mg = [rows[s]["model_margin_measured_long_mv"] for s in seeds]
    lines += [
        "",
        f"Over the {len(seeds)} seeds: worst error after trim {min(wt):.2f} to {max(wt):.2f} mV; smallest "
        f"margin {min(mg):.2f} to {max(mg):.2f} mV; comparators whose wanted code lies outside the trim range: "
        f"{sum(int(rows[s]['trims_wanted_outside']) for s in seeds)} of {28 * len(seeds)}.",
        "",
        "Short channel: not given. The lane bench measures the thresholds at the trims that the RTL finds on "
        "the long channel and at the long setting's CTLE output common mode; the short channel's trims and "
        "common mode are its own, so its SER at measured thresholds would need a second measurement at the "
        "short setting (IDRYX_LANE_CHANNEL=short) for each seed, which was not run.",
        "",
        f"## The lane at the worst seed ({worst})",
        "",
    ]
    if not_run is not None:
        lines.append(f"Not run: {not_run} The command would be `{WORST_CMD.replace('=S ', f'={worst} ', 1)}`; no "
                     "bits were counted at any seed.")
        return "\n".join(lines) + "\n"
    lines += [
        f"`{WORST_CMD.replace('=S ', f'={worst} ', 1)}`, corner {CORNER}, schematic: the whole transistor lane "
        f"in {int(figs['lane_pieces_run'])} pieces, the bits counted at the design's fixed latency, the RTL's "
        "datapath in Icarus on the captured latches.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| bits checked | {int(figs['bits_checked'])} |",
        f"| bit errors | {int(figs['bit_errors'])} |",
        f"| RTL checker: bit errors / bits checked, lost-lock words | {int(figs['checker_bit_errors'])} / "
        f"{int(figs['checker_bits_checked'])}, {int(figs['checker_lost_lock_words'])} |",
        f"| eye at the track-and-hold input (mV) | {figs['eye_th_in_mv']:.1f} (model {figs['model_eye_th_in_mv']:.1f},"
        f" {figs['eye_height_error_pct']:.1f} % apart) |",
        f"| eye at the flash, pooled / smallest slice (mV) | {figs['eye_flash_mv']:.1f} / "
        f"{figs['eye_flash_slice_min_mv']:.1f} (model {figs['model_eye_flash_mv']:.1f}) |",
        f"| worst / rms error after trim (mV) | {figs['worst_trimmed_mv']:.2f} / {figs['trimmed_rms_mv']:.2f} |",
        f"| model's smallest margin, long (mV) | {figs['model_margin_measured_long_mv']:.2f} |",
        f"| CTLE offset (mV) | {figs['ctle_offset_long_mv']:+.2f} |",
        f"| span code, phase code | {int(figs['span_code'])}, {int(figs['phase_code'])} |",
        f"| RTL training finished | {'yes' if int(figs['rtl_training_finished']) == 1 else 'no'} |",
        "",
    ]
    lines += finding(figs, failed, worst)
    return "\n".join(lines) + "\n"


def page(seed_folders, worst_folder, not_run=None):
    """The page's text from the folders, or SeedsError; not_run (a reason) in place of worst_folder says that
    the worst seed's lane was not run."""
    if (worst_folder is None) == (not_run is None):
        raise SeedsError("either the worst seed's lane folder or the reason why it was not run is needed")
    if not_run is not None and not not_run.strip():
        raise SeedsError("the reason why the worst seed's lane was not run is empty")
    if not seed_folders:
        raise SeedsError("no seed folder")
    rows = {}
    for f in seed_folders:
        figs = read_seed(f)
        s = int(figs["mismatch_seed"])
        if s in rows:
            raise SeedsError(f"seed {s} is given twice")
        rows[s] = figs
    worst = worst_seed(rows)
    if not_run is not None:
        prov = provenance_of(list(seed_folders))
        return markdown(rows, worst, None, None, prov, seed_folders, None, not_run=not_run.strip())
    figs, failed = read_worst(worst_folder, worst)
    if figs["worst_trimmed_mv"] != rows[worst]["worst_trimmed_mv"]:
        raise SeedsError(f"the worst seed's lane measured a worst trimmed error of {figs['worst_trimmed_mv']} mV, "
                         f"its measurement-only run {rows[worst]['worst_trimmed_mv']} mV: not the same draw")
    prov = provenance_of(list(seed_folders) + [worst_folder])
    return markdown(rows, worst, figs, failed, prov, seed_folders, worst_folder)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    w = sub.add_parser("worst", help="print the worst seed")
    w.add_argument("seeds", nargs="+")
    p = sub.add_parser("page", help="write the page")
    which = p.add_mutually_exclusive_group(required=True)
    which.add_argument("--worst", help="the worst seed's lane folder")
    which.add_argument("--worst-not-run", metavar="REASON", help="why the worst seed's lane was not run")
    p.add_argument("--doc", default=os.path.join("docs", "seeds.md"))
    p.add_argument("seeds", nargs="+")
    args = ap.parse_args(argv)
    try:
        if args.what == "worst":
            rows = {}
            for f in args.seeds:
                figs = read_seed(f)
                rows[int(figs["mismatch_seed"])] = figs
            provenance_of(args.seeds)
            print(worst_seed(rows))
            return 0
        text = page(args.seeds, args.worst, args.worst_not_run)
    except SeedsError as exc:
        sys.stderr.write(f"make_seeds: {exc}\n")
        return 1
    with open(args.doc, "w") as fh:
        fh.write(text)
    print(f"make_seeds: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

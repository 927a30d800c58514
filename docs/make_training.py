#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of docs/training.png: the RTL's training from reset on the long channel (`make training`).

    .venv/bin/python docs/make_training.py RUN_FOLDER [--corner tt] [--png docs/training.png]

RUN_FOLDER is the model bench's run folder of one corner, as `signoff sim signoff/idryx.toml model --corner tt
--out build/model_tt` leaves it (build/model_tt/spec/model/tt). From it the generator reads:
  - training_long.csv: the long channel's training trace (model/cosim.py's write_trace, which the model bench
    asks for: benches/backend.py), read and checked by read_trace;
  - provenance.json: the run's commit and whether its tree had uncommitted changes (benchlib/provenance.py's
    read and describe), named in the figure;
  - header.spice: its first line `* CORNER` must be the corner asked;
  - model_out.json: the bench's figures. The trace's last row must hold the settings that the bench printed
    (span_code_long, phase_code_long, ffe_tap0..4_long, dfe_tap_long), and each row's step must be the one
    that the closed loop's own record of step changes (runs.long.cosim.steps) gives at that symbol: a trace
    that disagrees with its run fails.
Panels against symbols from reset (the trace's rows, one every `interval_words` words): the sequencer's step;
the offset calibration (the 28 trim codes, and the comparator index under search while it runs); the span
code; the phase code (and its loop and scan parts); the FFE taps and the DFE tap; the PRBS7 checker's bit
errors and lock. Any missing, garbled or inconsistent input raises TrainingError and nothing is written.
"""
import argparse
import json
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import provenance  # noqa: E402
from model import cosim, lanespec  # noqa: E402

TRACE_FILE = "training_long.csv"        # benches/backend.py's TRACE_FILE
CHANNEL = "long"
SYMBOLS_PER_WORD = 16
META_KEYS = ("channel", "interval_words", "symbols_per_word", "step_names", "cal_state_names")
INT = re.compile(r"^-?\d+$")
PHASE_RANGE = (lanespec.PHASE_MIN, lanespec.PHASE_MAX)   # the phase code's (the scan's offset is as wide)
# the range of each column's values (inclusive); a value outside is a garbled trace
RANGES = {"cal_k": (0, 7), "cal_bit": (0, 7), "th_cal": (0, 1), "span": (0, lanespec.N_SPANS - 1),
          "phase_code": PHASE_RANGE, "loop_phase": PHASE_RANGE, "scan_offset": PHASE_RANGE, "d1": (-128, 127),
          "prbs_lock": (0, 1),
          "err_count": (0, 2 ** 32 - 1), "bit_count": (0, 2 ** 32 - 1), "lost_count": (0, 2 ** 32 - 1)}
RANGES.update({f"trim{c}": (lanespec.TRIM_MIN, lanespec.TRIM_MAX) for c in range(28)})
RANGES.update({f"tap{i}": (-128, 127) for i in range(5)})
# the steps in the order that the training passes them (the step panel's rows from the bottom)
STEP_ORDER = ("idle", "cal", "phase", "span", "scan", "adapt", "lock", "check", "done")


class TrainingError(RuntimeError):
    """A trace or a run folder that can't make the figure."""


def read_trace(path):
    """The training trace at path, checked. Returns {'meta': {...}, 'columns': {name: int array}, 'rows': n}.

    Fails (TrainingError) on a missing file, a missing or wrong comment field, a header other than
    model/cosim.py's TRACE_COLUMNS, a row with another number of fields or a field that is not an integer, a
    value outside its column's range, fewer than two rows, or a symbol axis that does not increase by the
    interval (symbols = 16 words, words 1, 1 + interval, ... from reset)."""
    try:
        with open(path) as fh:
            text = fh.read()
    except FileNotFoundError:
        raise TrainingError(f"{path} is missing: the run wrote no training trace") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise TrainingError(f"{path} can't be read: {exc}") from None
    meta, header, rows = {}, None, []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, eq, val = line[1:].partition("=")
            if eq and header is None:
                meta[key.strip()] = val.strip()
            continue
        fields = [f.strip() for f in line.split(",")]
        if header is None:
            header = fields
            if tuple(header) != cosim.TRACE_COLUMNS:
                raise TrainingError(f"{path}:{n}: the header is not the trace's columns ({line[:80]!r})")
            continue
        if len(fields) != len(header):
            raise TrainingError(f"{path}:{n}: {len(fields)} fields, not {len(header)}")
        bad = [f for f in fields if not INT.match(f)]
        if bad:
            raise TrainingError(f"{path}:{n}: {bad[0]!r} is not an integer")
        rows.append([int(f) for f in fields])
    for key in META_KEYS:
        if key not in meta:
            raise TrainingError(f"{path}: no `# {key} = ...` line")
    try:
        every = int(meta["interval_words"])
        per_word = int(meta["symbols_per_word"])
    except ValueError:
        raise TrainingError(f"{path}: interval_words or symbols_per_word is not an integer") from None
    if every < 1 or per_word != SYMBOLS_PER_WORD:
        raise TrainingError(f"{path}: interval {every} words, {per_word} symbols a word")
    meta["interval_words"], meta["symbols_per_word"] = every, per_word
    meta["step_names"] = meta["step_names"].split()
    meta["cal_state_names"] = meta["cal_state_names"].split()
    if tuple(meta["step_names"]) != cosim.STEP_NAMES or tuple(meta["cal_state_names"]) != cosim.CAL_STATE_NAMES:
        raise TrainingError(f"{path}: the step or calibration state names are not the RTL's")
    if header is None:
        raise TrainingError(f"{path}: no header row")
    if len(rows) < 2:
        raise TrainingError(f"{path}: {len(rows)} rows; a trace needs two or more")
    arr = np.array(rows, dtype=np.int64)
    cols = {name: arr[:, i] for i, name in enumerate(header)}
    ranges = dict(RANGES, step=(0, len(cosim.STEP_NAMES) - 1), cal_state=(0, len(cosim.CAL_STATE_NAMES) - 1))
    for name, (lo, hi) in ranges.items():
        v = cols[name]
        if v.min() < lo or v.max() > hi:
            i = int(np.flatnonzero((v < lo) | (v > hi))[0])
            raise TrainingError(f"{path}: {name} = {int(v[i])} at row {i + 1} lies outside {lo}..{hi}")
    sym, words = cols["symbols"], cols["words"]
    if np.any(np.diff(sym) <= 0):
        i = int(np.flatnonzero(np.diff(sym) <= 0)[0])
        raise TrainingError(f"{path}: the symbol axis does not increase (row {i + 2}: {int(sym[i + 1])} after "
                            f"{int(sym[i])})")
    if np.any(sym != per_word * words):
        raise TrainingError(f"{path}: symbols are not {per_word} a word")
    if words[0] != 1 or np.any(np.diff(words) != every):
        raise TrainingError(f"{path}: the rows are not at words 1, 1 + {every}, ... from reset")
    return {"meta": meta, "columns": cols, "rows": len(rows)}


def _read_json(path):
    try:
        with open(path) as fh:
            return json.load(fh)
    except FileNotFoundError:
        raise TrainingError(f"{path} is missing") from None
    except (OSError, ValueError) as exc:
        raise TrainingError(f"{path} can't be read: {exc}") from None


def check_corner(path, corner):
    try:
        with open(path) as fh:
            first = fh.readline().strip()
    except OSError as exc:
        raise TrainingError(f"{path} can't be read: {exc}") from None
    if first != f"* {corner}":
        raise TrainingError(f"{path}: not the header of corner {corner} (first line {first!r})")


def bench_run(path):
    """model_out.json's long-channel figures and the closed loop's step changes."""
    data = _read_json(path)
    try:
        fig = data["figures"]
        out = {"done": int(fig[f"training_done_{CHANNEL}"]), "span": int(fig[f"span_code_{CHANNEL}"]),
               "phase_code": int(fig[f"phase_code_{CHANNEL}"]),
               "ffe": [int(fig[f"ffe_tap{i}_{CHANNEL}"]) for i in range(5)], "d1": int(fig[f"dfe_tap_{CHANNEL}"]),
               "training_symbols": fig.get(f"training_symbols_{CHANNEL}"),
               "steps": [(int(s), int(k)) for s, k in data["runs"][CHANNEL]["cosim"]["steps"]]}
    except (KeyError, TypeError, ValueError) as exc:
        raise TrainingError(f"{path}: the long channel's figures or steps can't be read ({exc!r})") from None
    if out["done"] and out["training_symbols"] is None:
        raise TrainingError(f"{path}: the training finished but has no training_symbols_{CHANNEL}")
    if not out["steps"]:
        raise TrainingError(f"{path}: the closed loop recorded no step")
    return out


def check_against_run(trace, run):
    """The trace's steps and last settings against the bench's record of the same loop."""
    c = trace["columns"]
    changes = sorted(run["steps"])
    at = np.searchsorted([s for s, _ in changes], c["symbols"], side="right") - 1
    for i, sym in enumerate(c["symbols"]):
        want = changes[at[i]][1] if at[i] >= 0 else None
        if want != int(c["step"][i]):
            raise TrainingError(f"the trace's step at symbol {int(sym)} is {int(c['step'][i])}, the run's "
                                f"record gives {want}")
    last = {"span": int(c["span"][-1]), "phase_code": int(c["phase_code"][-1]),
            "ffe": [int(c[f"tap{i}"][-1]) for i in range(5)], "d1": int(c["d1"][-1])}
    for key, val in last.items():
        if val != run[key]:
            raise TrainingError(f"the trace ends with {key} {val}, the bench printed {run[key]}")


def draw(trace, run, prov, corner, png, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    c, meta = trace["columns"], trace["meta"]
    x = c["symbols"] / 1e3
    names = meta["step_names"]
    done = run["training_symbols"]
    fig, axes = plt.subplots(6, 1, figsize=(7.0, 9.6), sharex=True,
                             gridspec_kw={"height_ratios": [1.1, 1.6, 0.8, 1.2, 1.2, 1.0]})
    kw = {"where": "post", "lw": 1.0}

    ax = axes[0]
    seen = {names[s] for s in c["step"]}
    order = [n for n in STEP_ORDER if n in seen]          # the steps that the trace passes, in training order
    ypos = np.array([order.index(names[s]) for s in c["step"]])
    ax.step(x, ypos, color="k", **kw)
    ax.set_yticks(range(len(order)), order, fontsize=7)
    ax.set_ylabel("sequencer\nstep", fontsize=8)

    ax = axes[1]
    for k in range(28):
        ax.step(x, c[f"trim{k}"], color="tab:blue", alpha=0.45, **dict(kw, lw=0.7))
    ax.set_ylabel("trim codes\n(28 comparators)", fontsize=8)
    ax.set_ylim(-34, 33)
    ax2 = ax.twinx()
    running = (c["cal_state"] == cosim.CAL_STATE_NAMES.index("run")) | (
        c["cal_state"] == cosim.CAL_STATE_NAMES.index("end"))
    ax2.step(x, np.where(running, c["cal_k"], np.nan), color="tab:red", **kw)
    ax2.set_ylim(-0.5, 6.5)
    ax2.set_yticks(range(7))
    ax2.tick_params(labelsize=7, colors="tab:red")
    ax2.set_ylabel("index under\nsearch", fontsize=8, color="tab:red")

    ax = axes[2]
    ax.step(x, c["span"], color="k", **kw)
    ax.set_ylim(-0.3, lanespec.N_SPANS - 1 + 0.3)
    ax.set_yticks(range(lanespec.N_SPANS))
    ax.set_ylabel("span code", fontsize=8)

    ax = axes[3]
    ax.step(x, c["phase_code"], color="k", label="phase code (to the lane)", **kw)
    ax.step(x, c["loop_phase"], color="tab:green", ls="--", label="Mueller-Muller loop", **kw)
    ax.step(x, c["scan_offset"], color="tab:orange", ls=":", label="scan offset", **kw)
    ax.set_ylabel(f"phase code\n(UI/{lanespec.UI_PHASE_CODES})", fontsize=8)
    ax.legend(fontsize=6, loc="best", ncol=3)

    ax = axes[4]
    for i in range(5):
        ax.step(x, c[f"tap{i}"], label=f"FFE tap{i}", **kw)
    ax.step(x, c["d1"], color="k", ls="--", label="DFE d1", **kw)
    ax.set_ylabel("taps\n(64 = 1.0)", fontsize=8)
    ax.legend(fontsize=6, loc="best", ncol=3)

    ax = axes[5]
    ax.step(x, c["err_count"], color="tab:red", label="checker bit errors", **kw)
    ax.set_ylabel("bit errors", fontsize=8)
    ax3 = ax.twinx()
    ax3.step(x, c["prbs_lock"], color="tab:gray", ls=":", **kw)
    ax3.set_ylim(-0.1, 1.1)
    ax3.set_yticks([0, 1])
    ax3.tick_params(labelsize=7)
    ax3.set_ylabel("PRBS7 lock", fontsize=8, color="tab:gray")
    ax.set_xlabel("symbols from reset (thousands)", fontsize=8)

    for ax in axes:
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3, lw=0.5)
        if done is not None:
            ax.axvline(done / 1e3, color="tab:purple", lw=0.8, alpha=0.7)
    where = f"done at {int(done):,} symbols".replace(",", " ") if done is not None else "training did not finish"
    fig.suptitle(f"RTL training from reset, long channel, {corner}; {where}\n(model: the RTL in Icarus, "
                 "driven by cocotb, around the model's lane)", fontsize=9)
    caption = (f"Generated by docs/make_training.py (make training) from {run_named(folder, corner)}, "
               f"{provenance.describe(prov)}; one row every {meta['interval_words']} words "
               f"({meta['interval_words'] * SYMBOLS_PER_WORD} symbols), read from the RTL's signals by the cocotb "
               "driver.")
    fig.text(0.01, 0.005, _wrap(caption, 150), fontsize=6.5, va="bottom")
    fig.tight_layout(rect=(0, 0.045, 1, 0.965))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    fig.savefig(png, dpi=80, metadata={"Software": None, "Title": "Idryx training trace",
                                        "Description": caption})
    plt.close(fig)
    return caption


def run_named(folder, corner):
    """The run in words: the make target's command for its folder, else the folder relative to the project
    (never a path of the machine)."""
    rel = os.path.relpath(folder, ROOT)
    if rel.startswith(".."):
        return f"the model bench's run at {corner} in a folder outside the project"
    if rel == os.path.join("build", f"model_{corner}", "spec", "model", corner):
        return f"the model bench's run `signoff sim signoff/idryx.toml model --corner {corner} --out build/model_{corner}`"
    return f"the model bench's run at {corner} in {rel}"


def _wrap(text, width):
    import textwrap
    return "\n".join(textwrap.wrap(text, width))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the model bench's run folder of one corner (build/model_tt/spec/model/tt)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--png", default=os.path.join(ROOT, "docs", "training.png"))
    args = ap.parse_args(argv)
    folder = os.path.abspath(args.run)
    if not os.path.isdir(folder):
        raise TrainingError(f"{folder} is no run folder")
    try:
        prov = provenance.read(folder)
    except provenance.ProvenanceError as exc:
        raise TrainingError(str(exc)) from None
    check_corner(os.path.join(folder, "header.spice"), args.corner)
    trace = read_trace(os.path.join(folder, TRACE_FILE))
    if trace["meta"]["channel"] != CHANNEL:
        raise TrainingError(f"the trace is of the {trace['meta']['channel']} channel, not the {CHANNEL}")
    run = bench_run(os.path.join(folder, "model_out.json"))
    check_against_run(trace, run)
    caption = draw(trace, run, prov, args.corner, args.png, folder)
    print(f"{args.png}: {trace['rows']} rows; {caption}")


if __name__ == "__main__":
    try:
        main()
    except TrainingError as exc:
        sys.exit(f"make_training: {exc}")

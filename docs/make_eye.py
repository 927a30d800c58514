#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Plots the eye at the track-and-hold input (the CTLE's differential output) from one lane bench run.

    .venv/bin/python docs/make_eye.py RUN_FOLDER OUT.png

RUN_FOLDER is the lane bench's $SIGNOFF_DIR at one corner: build/signoff/idryx/spec/lane/tt after
`signoff run signoff/idryx.toml` (make test), build/signoff/idryx.sim.lane/spec/lane/tt after `signoff sim
signoff/idryx.toml lane --corner tt`, build/lane/spec/lane/tt after make lane (which runs it with --out
build/lane). It reads each piece's lane_analog.txt and the
model's sampling phase from model_out.json, folds the counted symbols over two UI centred on each
sampling instant, and marks the sampled values with the smallest PAM4 eye height between them (the same
measurement as the bench's eye_th_in_mv). Its caption names the run's commit and whether the tree had
uncommitted changes from the lane point's provenance.json (benchlib/provenance.py), never from the checkout
that plots it. Fails, writing nothing, when a file, a column or the provenance is missing.
"""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import provenance  # noqa: E402
from benches import lane  # noqa: E402
from model import measure, prbs  # noqa: E402


def caption(run, corner, prov):
    """The figure's foot line: the bench, the run's tree and the folder read."""
    folder = os.path.relpath(run, ROOT) if os.path.isabs(run) else run
    return (f"lane bench at {corner} (signoff run signoff/idryx.toml), {provenance.describe(prov)};\n"
            f"run folder {folder}; docs/make_eye.py")


def main(run, out):
    prov = provenance.read(run)
    with open(os.path.join(run, "model_out.json")) as fh:
        model_out = json.load(fh)
    corner = os.path.basename(os.path.normpath(run))
    t_sample0 = lane.T0 + float(model_out["lane"]["phase_s"])
    length = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    seq = np.asarray(prbs.prbs7_symbols(lane.SKIP_SYMBOLS + lane.CHUNKS * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS,
                                        seed=lane.PRBS_SEED))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    samples, levels = [], []
    for c in range(lane.CHUNKS):
        piece = seq[c * lane.COUNT_PER_CHUNK: c * lane.COUNT_PER_CHUNK + length]
        t, an = lane.read_table(os.path.join(run, f"lane{c}", "lane_analog.txt"),
                                ["cp", "cn"] + [f"{x}{s}" for s in range(4) for x in ("hp", "hn")])
        d = (an[:, 0] - an[:, 1]) * 1e3
        for n in range(lane.SKIP_SYMBOLS, lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK):
            ts = t_sample0 + n * lane.UI
            win = (t >= ts - lane.UI) & (t <= ts + lane.UI)
            ax.plot((t[win] - ts) * 1e12, d[win], color="tab:blue", lw=0.4, alpha=0.35)
            samples.append(np.interp(ts, t, d))
            levels.append(piece[n])
    samples, levels = np.asarray(samples), np.asarray(levels)
    eye_mv = measure.smallest_eye_height(samples / 1e3, levels) * 1e3
    colours = ["tab:red", "tab:orange", "tab:green", "tab:purple"]
    for k in range(4):
        sel = levels == k
        ax.plot(np.zeros(sel.sum()), samples[sel], "o", ms=3, color=colours[k], label=f"level {2 * k - 3:+d}")
    ax.axvline(0, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("CTLE output, differential (mV)")
    ax.set_title(f"Eye at the track-and-hold input, long channel, {corner} (schematic)\n"
                 f"{len(samples)} PRBS7 symbols; smallest eye height {eye_mv:.1f} mV", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, caption(run, corner, prov), fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))                  # room for the caption's two lines
    fig.savefig(out)
    print(f"{out}: {len(samples)} symbols, smallest eye height {eye_mv:.3f} mV")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: make_eye.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])

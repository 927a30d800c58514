#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The model bench: the block simulations at one corner, then the RTL trained around the model's lane there.

Run by signoff as a command bench (one run a corner, in $SIGNOFF_DIR):

    signoff sim signoff/idryx.toml model --corner tt

Steps, each of which stops the bench with a non-zero exit when it fails:
  1. block simulations at this corner (model/blocks.py's BLOCK_BENCHES: ctle, th, clk, ladder, comparator,
     each a plain bench deck with the corner's header and cells, and afe_th, whose deck benches/afe_th.py
     writes once the ctle, th and clk benches have run: the bench transmitter's PRBS7, the long channel,
     rx_afe and the four track-and-holds in transistors, each slice's held value at its strobes), nominal
     devices (benches/corner.py's start, the lane bench's first step too);
  2. the model's held response fitted to the afe_th bench's held samples (model/held.py), which the model's
     long setting carries; then the RTL trains itself from reset around the model's lane at this corner, long
     and short channels, with drawn comparator offsets (benches/backend.py), and the model's rows are taken at
     the RTL's settings: ser_long, ser_short, training_symbols and the settings found.

Printed figures (name = number): backend.model_figures's (the held response's first: held_g1_slice<s>,
held_g3_per_v2_slice<s>, held_g2_per_v_slice<s>, held_offset_mv_slice<s>, held_delay_ps, held_fit_rms_mv and
the tests that chose its terms, model/held.py's Fit.figures), each phase's CPU seconds (cpu_s_blocks for the
plain block decks, cpu_s_afe_th, cpu_s_model) and their sum cpu_s. The run folder holds block_figures.json and
model_out.json (the figures and each training's record).
"""
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import provenance  # noqa: E402
from benches import backend  # noqa: E402
from benches.corner import Phases, env, print_cpu, print_figures, say, start  # noqa: E402


def model_bench(work, inputs, figures, params):
    """Step 2: the RTL's training around the model on both channels and the model's rows at its settings,
    recorded in work/model_out.json and printed."""
    out, runs = backend.model_figures(work, inputs, figures, params, say=lambda m: say(m, "model"))
    with open(os.path.join(work, "model_out.json"), "w") as fh:
        json.dump({"figures": out, "runs": runs}, fh, indent=1, default=float)
    print_figures(out)


def main():
    work = env("SIGNOFF_DIR")
    provenance.record(work)
    corner = env("SIGNOFF_CORNER")
    params = {k: float(env("SIGNOFF_" + k.upper())) for k in ("noise_rms", "jitter_ui", "cwire")}
    say(f"block simulations at {corner}", "model")
    figures, inputs, phases = start(work, who="model")
    t0 = Phases.mark()
    model_bench(work, inputs, figures, params)
    phases.children("model", t0)
    print_cpu(phases)


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failed step fails the bench
        sys.stderr.write(f"model: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

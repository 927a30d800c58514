#!/usr/bin/env python3
"""Generator of tests/cases/blocks_tt/: the block benches' data files and figures at one corner.

Runs `signoff sim signoff/idryx.toml ctle th ladder clk comparator --corner CORNER --out OUT` (schematic),
copies the CTLE and track-and-hold ac files into the case folder and writes every `name = number` figure of the
five benches' logs to figures.json. The model's and the logic bench's tests read this folder so that they need
no ngspice run. Rerun it after a change to a block that these benches measure:

    .venv/bin/python tests/cases/make_blocks_case.py --corner tt
"""
import argparse
import json
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from benchlib import figure_lines  # noqa: E402

BENCHES = ("ctle", "th", "ladder", "clk", "comparator")
FILES = {"ctle": ("afe_ac_long.txt", "afe_ac_short.txt"), "th": ("th_ac.txt",)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    out = os.path.join(ROOT, "build", "cases", f"blocks_{args.corner}")
    dest = os.path.join(ROOT, "tests", "cases", f"blocks_{args.corner}")
    subprocess.run(["signoff", "sim", "signoff/idryx.toml", *BENCHES, "--corner", args.corner, "--out", out],
                   cwd=ROOT, check=True)
    os.makedirs(dest, exist_ok=True)
    figures = {}
    for bench in BENCHES:
        run = os.path.join(out, "spec", bench, args.corner)
        for name in FILES.get(bench, ()):
            shutil.copy(os.path.join(run, name), os.path.join(dest, name))
        with open(os.path.join(run, "run.log")) as fh:
            figures.update(figure_lines.read(fh))
    with open(os.path.join(dest, "figures.json"), "w") as fh:
        json.dump(figures, fh, indent=1, sort_keys=True)
    sys.stderr.write(f"wrote {dest}\n")


if __name__ == "__main__":
    main()

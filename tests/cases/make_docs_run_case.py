#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of tests/cases/docs_run/: a cut of a real sign-off run's folder, for the tests of `make docs`'
generator (docs/make_tables.py) in tests/test_make_tables.py.

    .venv/bin/python tests/cases/make_docs_run_case.py RUN COMMIT

RUN is a finished `signoff run signoff/idryx.toml` folder (build/signoff/idryx) and COMMIT the commit that it
was made from, as .ci/run recorded it in build/ci_time.txt (the run folder must hold no provenance.json of its
own: this generator writes them, for runs made before the benches recorded one). It copies, of each point
that docs/make_tables.py reads, only what it reads:
  - the logs' `name = number` lines, each name once with the last value that the log printed (the
    generator reads the last), under a first line that says where they were cut from: the command benches'
    command.log (lane and model at tt, ss and ff; power, flow, logic and constraints at tt) and the deck
    benches' run.log (rl, ctle and comparator at each corner, th, clk and ladder as the model bench's block
    simulations, spec/model/CORNER/blocks/BENCH/run.log);
  - the lane bench's offset_table.md at each corner, whole;
  - of spec/model/tt/model_out.json the evaluation figures that the model's table reads (runs.CHANNEL.evaluate),
    of spec/logic/tt/closed_loop.json and unreachable.json the keys that the logic table reads;
  - of report.json its version, verdict, whether the run had the release bars (`release`, where the report
    holds it: the pages' first lines say it) and the spec check (status, seconds, items);
and writes a provenance.json into each command point: COMMIT, a clean tree, and the ngspice, kit and Python
versions of the machine that cuts the case (benchlib/provenance.py's collect(), the machine that ran RUN).
"""
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, provenance  # noqa: E402

DEST = os.path.join(ROOT, "tests", "cases", "docs_run")
CORNERS = ("tt", "ss", "ff")
COMMAND_LOGS = ([f"spec/{b}/{c}" for b in ("lane", "model") for c in CORNERS]
                + [f"spec/{b}/tt" for b in ("power", "flow", "logic", "constraints")])
DECK_LOGS = ([f"spec/{b}/{c}" for b in ("rl", "ctle", "comparator") for c in CORNERS]
             + [f"spec/model/{c}/blocks/{b}" for b in ("th", "clk", "ladder") for c in CORNERS])
EVALUATE = ("noise_at_hold_v", "mm_detector_rest_from_phase_code", "phase_minus_eye_centre_ps",
            "phase_minus_eye_centre_th_in_ps", "eye_flash_mv_at_centre", "eye_th_in_mv_at_centre", "time_s")
LOGIC = {"closed_loop.json": ("training_symbols", "span", "phase_code"),
         "unreachable.json": ("cause", "fail_index", "fail_symbols")}


def cut_log(src, dst, commit):
    last = {}
    with open(src, errors="replace") as fh:
        for _, name, text in figure_lines.assignments(fh):
            if figure_lines.number(text) is not None:          # a figure line, its number as printed
                last.pop(name, None)
                last[name] = text
    if not last:
        raise SystemExit(f"{src} holds no figure")
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    with open(dst, "w") as fh:
        fh.write(f"* cut by tests/cases/make_docs_run_case.py from the sign-off run at {commit}: "
                 f"its figure lines, each name's last value\n")
        fh.writelines(f"{k} = {v}\n" for k, v in last.items())


def write_json(path, obj):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        json.dump(obj, fh, indent=1, sort_keys=True)
        fh.write("\n")


def main(run, commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise SystemExit(f"{commit!r} is not a commit")
    if any(os.path.isfile(os.path.join(run, p, "provenance.json")) for p in COMMAND_LOGS):
        raise SystemExit(f"{run} records its own provenance: cut it with its own records instead")
    if os.path.isdir(DEST):
        for base, dirs, files in os.walk(DEST, topdown=False):
            for f in files:
                os.remove(os.path.join(base, f))
            for d in dirs:
                os.rmdir(os.path.join(base, d))
    prov = dict(provenance.collect(), commit=commit, dirty=False)
    for p in COMMAND_LOGS:
        cut_log(os.path.join(run, p, "command.log"), os.path.join(DEST, p, "command.log"), commit)
        write_json(os.path.join(DEST, p, "provenance.json"), prov)
    for p in DECK_LOGS:
        cut_log(os.path.join(run, p, "run.log"), os.path.join(DEST, p, "run.log"), commit)
    for c in CORNERS:
        with open(os.path.join(run, "spec", "lane", c, "offset_table.md")) as fh:
            text = fh.read()
        with open(os.path.join(DEST, "spec", "lane", c, "offset_table.md"), "w") as fh:
            fh.write(text)
    with open(os.path.join(run, "spec", "model", "tt", "model_out.json")) as fh:
        mo = json.load(fh)
    write_json(os.path.join(DEST, "spec", "model", "tt", "model_out.json"),
               {"runs": {ch: {"evaluate": {k: mo["runs"][ch]["evaluate"][k] for k in EVALUATE}}
                         for ch in ("long", "short")}})
    for name, keys in LOGIC.items():
        with open(os.path.join(run, "spec", "logic", "tt", name)) as fh:
            data = json.load(fh)
        write_json(os.path.join(DEST, "spec", "logic", "tt", name), {k: data[k] for k in keys})
    with open(os.path.join(run, "report.json")) as fh:
        rep = json.load(fh)
    spec = rep["checks"]["spec"]
    write_json(os.path.join(DEST, "report.json"),
               {"version": rep["version"], "verdict": rep["verdict"],
                **({"release": rep["release"]} if "release" in rep else {}),
                "checks": {"spec": {k: spec[k] for k in ("status", "seconds", "items")}}})
    release = json.dumps(rep["release"]) if "release" in rep else "not in the report"
    with open(os.path.join(DEST, "README.md"), "w") as fh:
        fh.write(f"""# A cut of a real sign-off run's folder

Written by `.venv/bin/python tests/cases/make_docs_run_case.py RUN {commit}`; do not edit by hand. RUN was
the folder `build/signoff/idryx` of the clean-clone `.ci/run` at commit {commit} (verdict
{rep['verdict']}), cut to what `docs/make_tables.py` (`make docs`) reads: the logs' figure lines (each name's
last value), the lane bench's offset tables, the model's and the logic bench's JSON keys that the tables
read, and report.json's verdict, its `release` ({release}) and its spec check. No figure was changed. That
run was made before the benches recorded their provenance: each command point's provenance.json here was
written by the generator, with
commit {commit} and a clean tree as .ci/run recorded them for that run, and the ngspice, kit and Python
versions of the machine that ran it. Read by `tests/test_make_tables.py`.
""")
    n = sum(len(f) for _, _, f in os.walk(DEST))
    print(f"make_docs_run_case: {DEST}: {n} files")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: make_docs_run_case.py RUN COMMIT")
    main(sys.argv[1], sys.argv[2])

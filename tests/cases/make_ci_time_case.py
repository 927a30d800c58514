#!/usr/bin/env python3
"""Generator of tests/cases/ci_time/: a small sign-off run folder and .ci/run phase times, written by the
project with known times (no simulation), for docs/make_ci_time.py's tests.

    .venv/bin/python tests/cases/make_ci_time_case.py

It writes run/ as `signoff run signoff/idryx.toml` leaves it, cut to what docs/make_ci_time.py reads:
report.json (verdict, checks with seconds, the faults' items), spec/BENCH/POINT/ with each point's command
file and log, faults/NAME/run/ with each fault's own report.json and points, and beside it ci_time.txt (as
.ci/run writes it) and config.toml (the [[bench]] tables that the case's folders name). Git keeps no
modification times, so times.json holds each file's time in seconds after start_epoch, which the tests set
on a copy (tests/test_make_ci_time.py's `case` fixture). The known answers (TIMES below):
  - rl (a deck, no time-out set) at tt 2.5 s and ss 3.2 s, no CPU time (ngspice prints none);
  - lane at tt 2000.5 s with cpu_s 4321.5 (phases blocks 321.5, pieces 3990.0; its cpu_s_per_bit is no
    phase) and at ss 2600.7 s with cpu_s 5120.2, the longest point; model at tt 612.0 s with no cpu_s;
    offset at tt started and left no log; power named by the configuration and not run;
  - faults: dfe_wrong_previous passed, its own run 250.5 s (logic at tt 250.2 s, cpu_s 240.0);
    ctle_long_caps_tenth passed, 640.2 s (model at tt 600.5 s, at ss 630.0 s); trim_bus_reversed error,
    with no report of its own;
  - each command point of the spec part (lane at tt and ss, model and offset at tt) holds a provenance.json of
    commit 1234abc, a clean tree (PROVENANCE; benchlib/provenance.py's keys, with made-up versions);
  - .ci/run of commit 1234abc on 8 cores, exit 0: installs 40.0, channels 2.5, rtl 21.5, unit 158.0,
    signoff 4800.0, total 5030.0 s.
"""
import json
import os
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))
DEST = os.path.join(HERE, "ci_time")
START = 1800000000
SIGNOFF_START = 222.0

# file (under DEST) -> seconds after START
TIMES = {
    "run/spec/rl/tt/run.log.cmd": 230.0, "run/spec/rl/tt/run.log": 232.5,
    "run/spec/rl/ss/run.log.cmd": 230.0, "run/spec/rl/ss/run.log": 233.2,
    "run/spec/lane/tt/command.log.cmd": 231.0, "run/spec/lane/tt/command.log": 2231.5,
    "run/spec/lane/ss/command.log.cmd": 231.0, "run/spec/lane/ss/command.log": 2831.7,
    "run/spec/model/tt/command.log.cmd": 232.0, "run/spec/model/tt/command.log": 844.0,
    "run/spec/offset/tt/command.log.cmd": 233.0,
    "run/faults/dfe_wrong_previous/run/spec/logic/tt/command.log.cmd": 4000.0,
    "run/faults/dfe_wrong_previous/run/spec/logic/tt/command.log": 4250.2,
    "run/faults/ctle_long_caps_tenth/run/spec/model/tt/command.log.cmd": 4000.0,
    "run/faults/ctle_long_caps_tenth/run/spec/model/tt/command.log": 4600.5,
    "run/faults/ctle_long_caps_tenth/run/spec/model/ss/command.log.cmd": 4000.0,
    "run/faults/ctle_long_caps_tenth/run/spec/model/ss/command.log": 4630.0,
    "run/faults/dfe_wrong_previous/run/report.json": 4251.0,
    "run/faults/ctle_long_caps_tenth/run/report.json": 4641.0,
    "run/report.json": SIGNOFF_START + 4790.0,
}

MARK = "# written by tests/cases/make_ci_time_case.py (known times, no simulation)\n"

TEXTS = {
    "run/spec/rl/tt/run.log.cmd": "cd RUN && ngspice -b run.sp\n",
    "run/spec/rl/tt/run.log": MARK + "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                              "min_return_loss_db = 1.9515e+01\n",
    "run/spec/rl/ss/run.log.cmd": "cd RUN && ngspice -b run.sp\n",
    "run/spec/rl/ss/run.log": MARK + "min_return_loss_db = 1.8412e+01\n",
    "run/spec/lane/tt/command.log.cmd": "cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/lane.py'\n",
    "run/spec/lane/tt/command.log": MARK + "cpu_s_blocks = 321.5\nbit_errors = 0\ncpu_s_per_bit = 2.718\n"
                                    "cpu_s_pieces = 3990.0\ncpu_s = 4321.5\n",
    "run/spec/lane/ss/command.log.cmd": "cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/lane.py'\n",
    "run/spec/lane/ss/command.log": MARK + "bit_errors = 0\ncpu_s = 5120.2\n",
    "run/spec/model/tt/command.log.cmd": "cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/lane.py "
                                         "--model'\n",
    "run/spec/model/tt/command.log": MARK + "ser_long = 1.2e-20\nrtl_training_symbols_long = 54048\n",
    "run/spec/offset/tt/command.log.cmd": "cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/offset.py'\n",
    "run/faults/dfe_wrong_previous/run/spec/logic/tt/command.log.cmd":
        "cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/logic_bench.py'\n",
    "run/faults/dfe_wrong_previous/run/spec/logic/tt/command.log": MARK + "logic_failures = 3\ncpu_s = 240.0\n",
    "run/faults/ctle_long_caps_tenth/run/spec/model/tt/command.log.cmd":
        "cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/lane.py --model'\n",
    "run/faults/ctle_long_caps_tenth/run/spec/model/tt/command.log": MARK + "ser_long = 0.02\n",
    "run/faults/ctle_long_caps_tenth/run/spec/model/ss/command.log.cmd":
        "cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/lane.py --model'\n",
    "run/faults/ctle_long_caps_tenth/run/spec/model/ss/command.log": MARK + "ser_long = 0.09\n",
    "run/faults/trim_bus_reversed/run.log": MARK + "ERROR spec: the check judged nothing\n",
    "config.toml": MARK + "[[bench]]\nname = \"rl\"\ndeck = \"benches/rl.sp\"\n\n"
                   "[[bench]]\nname = \"model\"\ncommand = \".venv/bin/python benches/lane.py --model\"\n"
                   "minutes = 45\n\n"
                   "[[bench]]\nname = \"lane\"\ncommand = \".venv/bin/python benches/lane.py\"\nminutes = 90\n\n"
                   "[[bench]]\nname = \"offset\"\ncommand = \".venv/bin/python benches/offset.py\"\nminutes = 90\n\n"
                   "[[bench]]\nname = \"power\"\ncommand = \".venv/bin/python benches/power.py\"\nminutes = 60\n\n"
                   "[[bench]]\nname = \"logic\"\ncommand = \".venv/bin/python benches/logic_bench.py\"\n"
                   "minutes = 30\n",
    "ci_time.txt": "# Written by .ci/run: one CI run's phase times in wall seconds (read by docs/make_ci_time.py).\n"
                   "# (this copy written by tests/cases/make_ci_time_case.py, known times)\n"
                   f"commit = 1234abc\ndirty = 0\ncores = 8\nstart_epoch = {START}.000000000\n"
                   "installs_s = 40.0\nchannels_s = 2.5\nrtl_s = 21.5\nunit_s = 158.0\nsignoff_s = 4800.0\n"
                   "exit = 0\ntotal_s = 5030.0\n",
}


PROVENANCE = {"commit": "1234abc", "dirty": False, "ngspice": "ngspice-45 : Circuit level simulation program",
              "kit": {"release": "000000a", "model_files": 4, "models_sha256": "0" * 64},
              "python": {"version": "3.11.0", "packages": {"numpy": "0.0.0"}}}
PROVENANCE_POINTS = ("run/spec/lane/tt", "run/spec/lane/ss", "run/spec/model/tt", "run/spec/offset/tt")


def report(verdict, checks):
    return {"version": "1.4", "name": "idryx", "top": None, "verdict": verdict, "release": False, "not_run": [],
            "figures": {}, "checks": checks, "inputs": {}}


def check(status, seconds, items=()):
    return {"status": status, "seconds": seconds, "items": [dict(i) for i in items], "figures": {}, "notes": []}


REPORTS = {
    "run/report.json": report("OPEN", {
        "lock": check("pass", 0.1),
        "spec": check("fail", 3700.0, [{"name": "prbs_long", "status": "fail", "text": "pending"}]),
        "faults": check("error", 1010.0, [
            {"name": "dfe_wrong_previous", "status": "pass", "text": "caught by spec:logic_failures"},
            {"name": "ctle_long_caps_tenth", "status": "pass", "text": "caught by spec:ser_long"},
            {"name": "trim_bus_reversed", "status": "error", "text": "the check judged nothing"}]),
    }),
    "run/faults/dfe_wrong_previous/run/report.json": report("FAIL", {"spec": check("fail", 250.5)}),
    "run/faults/ctle_long_caps_tenth/run/report.json": report("FAIL", {"spec": check("fail", 640.2)}),
}


def main():
    if os.path.isdir(DEST):
        shutil.rmtree(DEST)
    for rel, text in TEXTS.items():
        path = os.path.join(DEST, rel)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as fh:
            fh.write(text)
    for rel, rep in REPORTS.items():
        with open(os.path.join(DEST, rel), "w") as fh:
            json.dump(rep, fh, indent=1)
            fh.write("\n")
    for rel in PROVENANCE_POINTS:
        with open(os.path.join(DEST, rel, "provenance.json"), "w") as fh:
            json.dump(PROVENANCE, fh, indent=1, sort_keys=True)
            fh.write("\n")
    with open(os.path.join(DEST, "times.json"), "w") as fh:
        json.dump({"start_epoch": START, "files": TIMES}, fh, indent=1)
        fh.write("\n")
    with open(os.path.join(DEST, "README.md"), "w") as fh:
        fh.write("# A sign-off run's folder and .ci/run's phase times (written, not simulated)\n\n"
                 "Written by `.venv/bin/python tests/cases/make_ci_time_case.py`; do not edit by hand. Its "
                 "known times are in that script's docstring; times.json holds each file's modification time "
                 "(seconds after start_epoch), which git does not keep and the tests set on a copy. Read by "
                 "`tests/test_make_ci_time.py`.\n")
    print(f"make_ci_time_case: {DEST}: {len(TEXTS) + len(REPORTS) + len(PROVENANCE_POINTS)} files")


if __name__ == "__main__":
    main()

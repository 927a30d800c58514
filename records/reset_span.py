#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The reset span's record: what measuring the reset span's comparators too changes in the RTL's training.

The lane bench (benches/lane.py, train_at_references) measures the 28 comparators at their references only at
the span code where the RTL settles. The logic runs its first calibration, phase lock, first span pass and scan
at the reset span (lanespec.SPAN_RESET, code 3) before its span step; in the model a span not measured takes the
nearest measured span's comparators (references.model_comparators). This record measures what that costs: at each
point (a corner and a mismatch seed) it runs the lane bench's own steps, imported from benches/lane.py (knobs,
block_step, slice_setup, train_at_references: the block simulations with the lane's mismatch, the span search
and the training loop on the measured comparators), which say where the RTL settles. Where that span is the
reset span there is nothing to compare, and nothing more is measured. Where it differs, the reset span is
measured too (references.measure_span; where the bench's loop had measured it already, its measurement is
taken) and the RTL trained again around the model fitted to both spans (lane.fitted_training, the bench's own
training, in the closed loop's folder cosim_reset_span, with the trim scales and pair gains of the settled
span, as the bench takes them). The two trainings' settings are compared (differences): the span, the phase
code and the sampling phase (phase_s), the 28 trims, the five FFE taps, the DFE tap d1, the training's symbols
and whether it finished. "Old" is the training on the settled span's comparators alone (the bench's own where
it measured that span alone), "new" the training with the reset span measured too.

The points (POINTS): the corners tt, ss and ff at the sign-off run's seed (lanespec.MISMATCH_SEED, 7001) and at
WORST_SEED, 7008: the worst of the nine seeds of the page "Comparator offsets at 9 mismatch seeds" (`make
seeds`), the seed of the smallest model margin on the long channel at the thresholds measured at the logic's
trims (41.94 mV, where the other eight give 43.99 to 46.91 mV), which also has the largest error after trim
of the nine (11.34 mV). The long channel in the long CTLE setting, as in the sign-off run. Fixed seeds: the
mismatch draw's, the closed loops' (lanespec.RNG_COSIM_LANE).

    make reset-span
    .venv/bin/python records/reset_span.py run [--out build/reset_span] [--doc docs/reset_span.md]
    .venv/bin/python records/reset_span.py page FOLDER... [--doc docs/reset_span.md]
    IDRYX_MISMATCH_SEED=S signoff sim records/reset_span.toml reset_span --corner C --out build/reset_span/C_S

`run` runs the points one after another, each in its own folder OUT/<corner>_<seed> (emptied first) through
`signoff sim records/reset_span.toml reset_span` (the last line above: records/reset_span.toml gives the point
the lane bench's environment at the corner: its header, cells and parameters), its output in
OUT/<corner>_<seed>.log, prints each point's CPU seconds (signoff's and all it started) and their sum as
`cpu_s_<corner>_<seed> = N` and `cpu_s = N`, then writes the page from the folders (`page`). The signoff
command runs `point`, which works in $SIGNOFF_DIR (FOLDER/spec/reset_span/<corner>): it records the tree
(provenance.json), runs the steps above with at most MAX_NGSPICE ngspice runs at a time (ngspice_limit: the lane's
four slice decks side by side, the five block benches four at a time), writes reset_span.json (the point's
record: corner, seed, the settled span, the spans that the bench measured, whether the reset span was measured
here, both settings, their differences, the CPU seconds) and prints its figures as `name = number` lines:
settled_span, reset_span, spans_measured_bench, reset_span_measured (1 where measured here), settings_compared,
settings_differing (the number of settings that differ, only where compared), finished_old and finished_new,
training_symbols_old and training_symbols_new (where finished), cpu_s_settled_span and cpu_s_reset_span (the
ngspice runs of each span's searches), cpu_s_trainings (the trainings' Icarus runs) and cpu_s (the point's
process and every child it waited for). `page` reads each FOLDER's reset_span.json and provenance.json (all
of one tree) and writes the page, one row a corner and seed; its first lines name the command that wrote it
(`make reset-span`, or the `page` command with its folders) and the points' commit.
A point that fails, a record that is missing or garbled (a key missing, a setting of the wrong kind or count),
folders of two trees, or a folder that is not a point of POINTS, fail: nothing is written and the script exits
non-zero.
"""
import argparse
import contextlib
import json
import math
import numbers
import os
import resource
import shutil
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import provenance, spice  # noqa: E402
from benches import lane, references  # noqa: E402
from benches.corner import env, say  # noqa: E402
from model import lanespec, offsets  # noqa: E402

CORNERS = ("tt", "ss", "ff")
WORST_SEED = 7008             # the seeds page's worst seed (the module's docstring)
SEEDS = (lanespec.MISMATCH_SEED, WORST_SEED)
POINTS = tuple((c, s) for s in SEEDS for c in CORNERS)
MAX_NGSPICE = 4               # ngspice runs at a time, in all (the machine is shared)
BENCH = "reset_span"          # the bench of records/reset_span.toml
CONFIG = os.path.join("records", "reset_span.toml")
RECORD = "reset_span.json"    # the point's record in its run folder
OUT = os.path.join("build", "reset_span")
DOC = os.path.join("docs", "reset_span.md")
MAKE = "make reset-span"      # the command that the page names where `run` wrote it (`page` names itself)
TITLE = "The reset span's comparators in the RTL's training"
PHASE_TOL_S = 1e-15           # two sampling phases closer than this (1 fs) are the same
N_FFE = 5
SETTING_KEYS = ("span", "phase_code", "phase_s", "trims", "ffe", "d1", "training_symbols", "finished")
KNOBS_UNSET = ("IDRYX_LANE_CHANNEL", "IDRYX_LANE_SETTING", "IDRYX_LANE_MEASURE",
               "IDRYX_LANE_PIECES")          # the sign-off run's lane


class RecordError(RuntimeError):
    """The record can't be made or its inputs are wrong."""


def whole(v, what):
    """v as an int: a whole number (not a bool, not a fraction), else RecordError."""
    if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(float(v)) or int(v) != v:
        raise RecordError(f"{what} must be a whole number, not {v!r}")
    return int(v)


def check_setting(d, what="settings"):
    """One training's settings (SETTING_KEYS), checked and in plain types: the span a code 0..3, the phase code
    a whole number and phase_s a finite number (s), 28 trims in the trim's range, five FFE taps and d1 whole
    numbers, finished a bool, training_symbols a whole number >= 0 where finished and None otherwise. A key
    missing or more, or a value of the wrong kind or count, raises RecordError."""
    if not isinstance(d, dict) or set(d) != set(SETTING_KEYS):
        got = sorted(d) if isinstance(d, dict) else type(d).__name__
        raise RecordError(f"{what}: the keys {', '.join(SETTING_KEYS)} are needed, not {got}")
    span = whole(d["span"], f"{what}: span")
    if not 0 <= span < lanespec.N_SPANS:
        raise RecordError(f"{what}: span code {span} is not one of 0..{lanespec.N_SPANS - 1}")
    phase_s = d["phase_s"]
    if isinstance(phase_s, bool) or not isinstance(phase_s, numbers.Real) or not math.isfinite(float(phase_s)):
        raise RecordError(f"{what}: phase_s must be a finite number, not {phase_s!r}")
    lists = {}
    for key, n in (("trims", lanespec.N_CMP), ("ffe", N_FFE)):
        v = d[key]
        if not isinstance(v, (list, tuple)) or len(v) != n:
            raise RecordError(f"{what}: {n} {key} are needed, not {v!r}")
        lists[key] = [whole(x, f"{what}: {key}") for x in v]
    try:
        offsets.check_trims(lists["trims"], n=lanespec.N_CMP)
    except ValueError as exc:
        raise RecordError(f"{what}: {exc}") from exc
    if not isinstance(d["finished"], bool):
        raise RecordError(f"{what}: finished must be true or false, not {d['finished']!r}")
    sym = d["training_symbols"]
    if d["finished"]:
        sym = whole(sym, f"{what}: training_symbols")
        if sym < 0:
            raise RecordError(f"{what}: training_symbols {sym} is negative")
    elif sym is not None:
        raise RecordError(f"{what}: a training that did not finish has no training_symbols, not {sym!r}")
    return {"span": span, "phase_code": whole(d["phase_code"], f"{what}: phase_code"), "phase_s": float(phase_s),
            "trims": lists["trims"], "ffe": lists["ffe"], "d1": whole(d["d1"], f"{what}: d1"),
            "training_symbols": sym, "finished": d["finished"]}


def setting_of(settings, ev, res):
    """The settings compared, from a training (backend.lane_settings' settings, the model's evaluation at them
    and the closed loop's record), checked (check_setting)."""
    try:
        finished = bool(res["finished"])
        d = {"span": settings["span"], "phase_code": settings["phase_code"], "phase_s": float(ev["phase_s"]),
             "trims": list(settings["trims"]), "ffe": list(settings["ffe"]), "d1": settings["d1"],
             "training_symbols": int(res["training_symbols"]) if finished else None, "finished": finished}
    except (KeyError, TypeError, ValueError) as exc:
        raise RecordError(f"a training's settings: {exc!r}") from exc
    return check_setting(d)


def trim_name(c):
    s, i = divmod(c, 7)
    return f"trim {c} (slice {s}, comparator {i})"


def differences(old, new):
    """The settings that differ between two trainings (each checked: check_setting), in SETTING_KEYS' order:
    [(name, old value, new value)], a trim or tap a name of its own ("trim 9 (slice 1, comparator 2)", "FFE tap
    1"); phase_s differs where the two lie PHASE_TOL_S or more apart. Empty where every setting is the same."""
    a, b = check_setting(old, "old settings"), check_setting(new, "new settings")
    out = []
    for key in SETTING_KEYS:
        if key == "trims":
            out += [(trim_name(c), x, y) for c, (x, y) in enumerate(zip(a[key], b[key])) if x != y]
        elif key == "ffe":
            out += [(f"FFE tap {i}", x, y) for i, (x, y) in enumerate(zip(a[key], b[key])) if x != y]
        elif key == "phase_s":
            if abs(a[key] - b[key]) >= PHASE_TOL_S:
                out.append((key, a[key], b[key]))
        elif a[key] != b[key]:
            out.append((key, a[key], b[key]))
    return out


@contextlib.contextmanager
def ngspice_limit(n=MAX_NGSPICE):
    """At most n ngspice runs at a time in this process while inside: every run of the benches goes through
    benchlib/spice.py's run (the block benches through benches/corner.py, the slice decks through
    benches/slices.py), which is held to a semaphore of n here and put back on leaving. It orders the runs
    only; no run's deck or figures change."""
    if n < 1:
        raise RecordError(f"at least one ngspice run at a time is needed, not {n}")
    gate = threading.BoundedSemaphore(n)
    plain = spice.run

    def run(*a, **k):
        with gate:
            return plain(*a, **k)

    spice.run = run
    try:
        yield
    finally:
        spice.run = plain


def children_cpu():
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return now.ru_utime + now.ru_stime


def compare_point(k, figures, inputs, run, curve, tr):
    """Where the RTL settled (tr: lane.train_at_references' Trained) on a span other than the reset span: the
    reset span measured (unless the bench's loop measured it), the RTL trained again with both spans measured,
    and the two trainings compared. Returns the point's record (a dict)."""
    reset, settled = lanespec.SPAN_RESET, int(tr.span)
    rec = {"corner": k.corner, "seed": k.seed, "channel": k.channel, "reset_span": reset, "settled_span": settled,
           "spans_measured_bench": sorted(int(n) for n in tr.measured), "compared": False,
           "reset_span_measured": False, "cpu_s_reset_span": 0.0, "cpu_s_trainings": 0.0}
    old = setting_of(tr.settings, tr.ev, tr.res)
    rec["old"] = old
    if settled == reset:
        say(f"the RTL settled at the reset span (code {reset}): nothing to compare, nothing more measured",
            who="reset_span")
        return rec
    trainings = 0.0
    if set(tr.measured) != {settled}:
        # the bench's loop measured more than the settled span: the training on that span's comparators alone
        say(f"the bench measured spans {rec['spans_measured_bench']}: the RTL trained on span {settled}'s alone",
            who="reset_span")
        t0 = children_cpu()
        st, ev, res = lane.fitted_training(k, figures, inputs, {settled: tr.measured[settled]}, settled,
                                           "settled_only")
        trainings += children_cpu() - t0
        old = rec["old"] = setting_of(st, ev, res)
    if reset in tr.measured:
        say(f"the reset span (code {reset}) was measured in the bench's loop: its measurement taken",
            who="reset_span")
        m_reset = tr.measured[reset]
    else:
        say(f"the RTL settled at span code {settled}: the reset span (code {reset}) measured too", who="reset_span")
        extra = lane.Phases(k.work)
        m_reset = references.measure_span(k.work, reset, figures, curve, run, extra)
        rec["reset_span_measured"] = True
        rec["cpu_s_reset_span"] = float(sum(extra.cpu.values()))
    t0 = children_cpu()
    st, ev, res = lane.fitted_training(k, figures, inputs, {settled: tr.measured[settled], reset: m_reset}, settled,
                                       "reset_span")
    rec["cpu_s_trainings"] = trainings + children_cpu() - t0
    rec["new"] = new = setting_of(st, ev, res)
    rec["compared"] = True
    rec["differences"] = [list(d) for d in differences(old, new)]
    return rec


def point():
    """One point under signoff (the module's docstring): the lane bench's steps, the comparison, the record."""
    work = env("SIGNOFF_DIR")
    provenance.record(work)
    with ngspice_limit():
        k = lane.knobs(work)
        if (k.channel, k.setting) != ("long", "long"):
            raise RecordError(f"the record is of the long channel in the long setting, not the {k.channel} channel "
                              f"in the {k.setting} setting (IDRYX_LANE_CHANNEL, IDRYX_LANE_SETTING)")
        say(f"corner {k.corner}, mismatch seed {k.seed}: the lane bench's steps 1 and 3", who="reset_span")
        figures, inputs, phases = lane.block_step(k)
        run, _, curve = lane.slice_setup(k, figures)
        tr = lane.train_at_references(k, figures, inputs, phases, run, curve)
        rec = compare_point(k, figures, inputs, run, curve, tr)
    rec["cpu_s_settled_span"] = float(phases.cpu.get("untrimmed", 0.0) + phases.cpu.get("probes", 0.0))
    rec["cpu_s_bench_phases"] = {n: float(v) for n, v in phases.cpu.items()}
    rec["cpu_s"] = spice.process_cpu_seconds()
    with open(os.path.join(work, RECORD), "w") as fh:
        json.dump(rec, fh, indent=1)
        fh.write("\n")
    print_point(rec)
    return rec


def print_point(rec):
    print(f"settled_span = {rec['settled_span']}")
    print(f"reset_span = {rec['reset_span']}")
    print(f"spans_measured_bench = {len(rec['spans_measured_bench'])}")
    print(f"reset_span_measured = {int(rec['reset_span_measured'])}")
    print(f"settings_compared = {int(rec['compared'])}")
    print(f"finished_old = {int(rec['old']['finished'])}")
    if rec["old"]["finished"]:
        print(f"training_symbols_old = {rec['old']['training_symbols']}")
    if rec["compared"]:
        print(f"settings_differing = {len(rec['differences'])}")
        print(f"finished_new = {int(rec['new']['finished'])}")
        if rec["new"]["finished"]:
            print(f"training_symbols_new = {rec['new']['training_symbols']}")
    for name in ("cpu_s_settled_span", "cpu_s_reset_span", "cpu_s_trainings", "cpu_s"):
        print(f"{name} = {rec[name]:.1f}")
    sys.stdout.flush()


def point_folder(folder, corner):
    return os.path.join(folder, "spec", BENCH, corner)


def read_point(folder):
    """A point's record from FOLDER (named <corner>_<seed>, a point of POINTS), checked: its corner and seed
    those of the folder's name, its settings (check_setting), the differences again from them, the CPU
    seconds finite numbers >= 0. Returns (record, provenance)."""
    name = os.path.basename(os.path.normpath(folder))
    corner, _, seed = name.partition("_")
    if not seed.isdigit() or (corner, int(seed)) not in POINTS:
        raise RecordError(f"{folder}: not a point's folder (<corner>_<seed> of {POINTS})")
    where = point_folder(folder, corner)
    path = os.path.join(where, RECORD)
    try:
        with open(path) as fh:
            rec = json.load(fh)
    except FileNotFoundError:
        raise RecordError(f"{path} is missing") from None
    except (OSError, ValueError) as exc:
        raise RecordError(f"{path} is garbled: {exc}") from None
    need = ("corner", "seed", "reset_span", "settled_span", "spans_measured_bench", "compared",
            "reset_span_measured", "old", "cpu_s_settled_span", "cpu_s_reset_span", "cpu_s_trainings", "cpu_s")
    if not isinstance(rec, dict) or any(key not in rec for key in need):
        raise RecordError(f"{path}: one of {', '.join(need)} is missing")
    if rec["corner"] != corner or rec["seed"] != int(seed):
        raise RecordError(f"{path}: the record is of {rec['corner']}, seed {rec['seed']}, not the folder's {name}")
    rec["old"] = check_setting(rec["old"], f"{path}: old settings")
    if rec["reset_span"] != lanespec.SPAN_RESET or rec["settled_span"] != rec["old"]["span"]:
        raise RecordError(f"{path}: the reset span or the settled span does not agree with its settings")
    spans = rec["spans_measured_bench"]
    if not isinstance(spans, list) or not spans or rec["settled_span"] not in spans:
        raise RecordError(f"{path}: the spans that the bench measured must hold the settled span")
    if not isinstance(rec["compared"], bool) or not isinstance(rec["reset_span_measured"], bool):
        raise RecordError(f"{path}: compared and reset_span_measured must be true or false")
    if rec["compared"]:
        if "new" not in rec or "differences" not in rec:
            raise RecordError(f"{path}: a comparison without its new settings or differences")
        rec["new"] = check_setting(rec["new"], f"{path}: new settings")
        if [list(d) for d in differences(rec["old"], rec["new"])] != rec["differences"]:
            raise RecordError(f"{path}: the differences recorded are not those of its settings")
    elif rec["settled_span"] != rec["reset_span"] or rec["reset_span_measured"]:
        raise RecordError(f"{path}: no comparison, yet the RTL settled off the reset span or it was measured")
    for key in ("cpu_s_settled_span", "cpu_s_reset_span", "cpu_s_trainings", "cpu_s"):
        v = rec[key]
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v) or v < 0:
            raise RecordError(f"{path}: {key} must be a finite number >= 0, not {v!r}")
    try:
        prov = provenance.read(where)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from exc
    return rec, prov


def value_text(name, v):
    if name == "phase_s":
        return f"{v * 1e12:.3f} ps"
    if isinstance(v, bool):
        return "yes" if v else "no"
    if v is None:
        return "did not finish"
    return f"{v:+d}" if name.startswith(("trim ", "FFE tap", "d1")) else f"{v}"


def differences_text(rec):
    """The table's cell of settings that differ: "none", or each as "name: old → new"."""
    if not rec["compared"]:
        return "nothing to compare (the RTL settled at the reset span)"
    if not rec["differences"]:
        return "none"
    return "; ".join(f"{n}: {value_text(n, a)} → {value_text(n, b)}" for n, a, b in rec["differences"])


def symbols_text(st):
    return f"{st['training_symbols']}" if st["finished"] else "did not finish"


def row(rec):
    """One corner's and seed's row of the page's table."""
    old = rec["old"]
    if not rec["compared"]:
        measured = "no: it is the settled span"
    elif rec["reset_span_measured"]:
        measured = "yes, here"
    else:
        measured = "yes, in the bench's loop"
    new_sym = symbols_text(rec["new"]) if rec["compared"] else "—"
    cpu_reset = f"{rec['cpu_s_reset_span']:.1f}" if rec["reset_span_measured"] else "—"
    return (f"| {rec['corner']} | {rec['seed']} | {rec['settled_span']} | "
            f"{', '.join(str(n) for n in rec['spans_measured_bench'])} | {measured} | {old['phase_code']} | "
            f"{symbols_text(old)} | {new_sym} | {differences_text(rec)} | {rec['cpu_s_settled_span']:.1f} | "
            f"{cpu_reset} | {rec['cpu_s']:.1f} |")


def finding(recs, seed):
    """One sentence: at `seed`, which corners' settings differ between the two trainings."""
    at = [r for r in recs if r["seed"] == seed]
    compared = [r["corner"] for r in at if r["compared"]]
    differ = [r["corner"] for r in at if r["compared"] and r["differences"]]
    if not compared:
        return f"At seed {seed} the RTL settled at the reset span at every corner: nothing to compare."
    same = [c for c in compared if c not in differ]
    parts = []
    if differ:
        parts.append(f"the settings differ at {', '.join(differ)}")
    if same:
        parts.append(f"every setting is the same at {', '.join(same)}")
    rest = [r["corner"] for r in at if not r["compared"]]
    tail = f"; at {', '.join(rest)} the RTL settled at the reset span" if rest else ""
    return f"At seed {seed}, measuring the reset span too: {' and '.join(parts)}{tail}."


def document(recs, prov, folders, command=MAKE):
    """The page's text from the points' records (in POINTS' order) and their one provenance."""
    where = ", ".join(f"`{f}`" for f in folders)
    lines = [f"# {TITLE}", "",
             f"Generated by `{command}`{'' if command.startswith('records/') else ' (records/reset_span.py)'} from "
             f"the run folders {where} (the point's "
             f"folder spec/{BENCH}/<corner> in each), all from {provenance.describe(prov)} (each folder's "
             "provenance.json); do not edit by hand.", "",
             "Each point: `IDRYX_MISMATCH_SEED=S signoff sim records/reset_span.toml reset_span --corner C --out "
             "build/reset_span/C_S`, schematic (transistors, pre-layout, every device of the lane at its threshold "
             "offset drawn by its hierarchical name under the seed), the long channel in the long CTLE setting. It "
             "runs the lane bench's steps 1 and 3 (`benches/lane.py`: the block simulations, the 28 comparators "
             "measured at their references at the span code where the RTL settles, and the RTL's training around "
             "the model fitted there), which say where the RTL settles. Where that is not the reset span (code "
             f"{lanespec.SPAN_RESET}, where the logic runs its first calibration, phase lock, first span pass and "
             "scan before its span step, and where the model otherwise takes the nearest measured span's "
             "comparators), the reset span is measured too and the RTL trained again with both spans measured. "
             "Old: the training on the settled span's comparators alone (the lane bench's); new: with the reset "
             "span measured too. Compared: the span, the phase code and sampling phase, the 28 trims, the five FFE "
             "taps, the DFE tap, the training's symbols and whether it finished. Seed "
             f"{lanespec.MISMATCH_SEED} is the sign-off run's; seed {WORST_SEED} is the worst of the nine of the "
             "page \"Comparator offsets at 9 mismatch seeds\" (`make seeds`: the smallest model margin on the "
             "long channel). CPU seconds: the ngspice runs of each span's searches (code 0 and the probes), and the "
             "point's whole (its process and every child: ngspice, Icarus), with at most four ngspice runs at a "
             "time, on a machine shared with other jobs.", "",
             "| corner | seed | settled span | spans the lane bench measured | reset span measured too | phase code "
             "(old) | training symbols, old | training symbols, new | settings that differ, old → new | CPU s, "
             "settled span's searches | CPU s, reset span's searches | CPU s, the point |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += [row(r) for r in recs]
    for seed in SEEDS:
        lines += ["", finding(recs, seed)]
    lines += ["", f"CPU seconds of the points: {sum(r['cpu_s'] for r in recs):.1f} in all."]
    return "\n".join(lines) + "\n"


def page(folders, doc, command=MAKE):
    """Reads the points' folders (read_point: every point of POINTS once, one tree) and writes the page."""
    got = {}
    provs = []
    for f in folders:
        rec, prov = read_point(f)
        key = (rec["corner"], rec["seed"])
        if key in got:
            raise RecordError(f"{f}: the point {key} is given twice")
        got[key] = rec
        provs.append(prov)
    missing = [p for p in POINTS if p not in got]
    if missing:
        raise RecordError(f"no folder of the points {missing}")
    try:
        prov = provenance.same_run(provs)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from exc
    text = document([got[p] for p in POINTS], prov, [str(f) for f in folders], command)
    os.makedirs(os.path.dirname(os.path.abspath(doc)), exist_ok=True)
    with open(doc, "w") as fh:
        fh.write(text)
    return text


def run_points(out, doc):
    """Every point of POINTS one after another through `signoff sim` (the module's docstring), then the page."""
    if shutil.which("signoff") is None:
        raise RecordError("signoff is not on PATH")
    folders, total = [], 0.0
    for corner, seed in POINTS:
        folder = os.path.join(out, f"{corner}_{seed}")
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(out, exist_ok=True)
        environ = {key: v for key, v in os.environ.items() if key not in KNOBS_UNSET}
        environ["IDRYX_MISMATCH_SEED"] = str(seed)
        cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", folder]
        say(f"{corner}, seed {seed}: {' '.join(cmd)}", who="reset_span")
        t0 = children_cpu()
        with open(f"{folder}.log", "w") as log:
            rc = subprocess.run(cmd, cwd=ROOT, env=environ, stdout=log, stderr=subprocess.STDOUT).returncode
        cpu = children_cpu() - t0
        total += cpu
        print(f"cpu_s_{corner}_{seed} = {cpu:.1f}")
        sys.stdout.flush()
        if rc != 0:
            raise RecordError(f"{' '.join(cmd)} exited {rc}: its output in {folder}.log")
        read_point(folder)
        folders.append(folder)
    print(f"cpu_s = {total:.1f}")
    defaults = os.path.normpath(out) == OUT and os.path.normpath(doc) == DOC
    page(folders, doc, command=MAKE if defaults else f"records/reset_span.py run --out {out} --doc {doc}")
    say(f"{doc} written", who="reset_span")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="mode", required=True)
    r = sub.add_parser("run", help="every point one after another, then the page")
    r.add_argument("--out", default=OUT)
    r.add_argument("--doc", default=DOC)
    p = sub.add_parser("page", help="the page from the points' folders")
    p.add_argument("folders", nargs="+")
    p.add_argument("--doc", default=DOC)
    sub.add_parser("point", help="one point, under signoff (records/reset_span.toml)")
    a = ap.parse_args(argv)
    if a.mode == "run":
        run_points(a.out, a.doc)
    elif a.mode == "page":
        page(a.folders, a.doc, command=" ".join(["records/reset_span.py page", *a.folders]
                                                + ([] if a.doc == DOC else ["--doc", a.doc])))
    else:
        point()


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a record that can't be made fails
        sys.stderr.write(f"reset_span: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

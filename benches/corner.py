# SPDX-License-Identifier: Apache-2.0
"""What the transistor command benches (the model bench, the lane bench, the power bench) share at one corner.

Each runs under signoff in its own $SIGNOFF_DIR, with the corner's header and cells in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. This module gives them: the environment's values (env, a missing one fails), the plain
bench decks read as bodies (deck_body, with_control_lines), the one ngspice runner with its failure as the
bench's (run_ngspice, benchlib/spice.py's rules judge the log), the block simulations at the corner side by
side (block_simulations: model/blocks.py's BLOCK_BENCHES, each a plain deck with the corner's header and
cells) and the model's inputs gathered from them (gather_inputs), start (both of those, with the figures
written to block_figures.json), the CPU seconds of each phase (Phases), the progress of each phase as it goes
(Progress: its counts done, e.g. "blocks: 3 of 6 done"), and the printed figures (print_figures, print_cpu).
Progress goes to stderr (say), never in the `name = number` form; signoff writes it to the run folder's
command.log as the bench runs (`make lane` follows that file).
"""
import json
import math
import os
import resource
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import netlist, spice  # noqa: E402
from model import blocks, lanespec  # noqa: E402


class BenchError(RuntimeError):
    """A step of a bench failed; the bench exits non-zero."""


def say(msg, who="lane"):
    """Progress to stderr, never in the `name = number` form, each line led by the bench's name."""
    sys.stderr.write(f"{who}: " + msg.replace("=", ":") + "\n")
    sys.stderr.flush()


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"environment variable {name} is not set (run through signoff)")
    return val


def deck_body(path):
    """A bench deck's circuit without its title line and final .end."""
    if not os.path.isfile(path):
        raise BenchError(f"bench deck {path} is missing")
    text = open(path).read()
    if not text.splitlines():
        raise BenchError(f"bench deck {path} is empty")
    return netlist.deck_body(text)


def run_ngspice(folder, deck_text, expect):
    """benchlib.spice.run in `folder` (its rules judge the log); its failure fails the bench."""
    try:
        return spice.run(folder, deck_text, expect, sourcepath=ROOT)
    except spice.SpiceError as exc:
        raise BenchError(str(exc)) from exc


def header_and_cells():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise BenchError(f"{p} is missing")
    return f".include {header}\n.include {netlist}\n"


def with_control_lines(body, lines):
    """A deck body with `lines` put first in its .control block (e.g. mismatch alters before every analysis)."""
    if not lines:
        return body
    rows = body.splitlines()
    at = [k for k, r in enumerate(rows) if r.strip().lower() == ".control"]
    if len(at) != 1:
        raise BenchError("a deck that takes control lines needs exactly one .control block")
    return "\n".join(rows[:at[0] + 1] + list(lines) + rows[at[0] + 1:])


def block_simulations(work, control_lines=None, progress=None):
    """Runs the block benches side by side; returns their figures and the folder of each. The plain decks
    (benches/<name>.sp) all start at once; a bench whose deck Python writes (model/blocks.py's DECK_INPUTS:
    afe_th, benches/afe_th.py) starts once the benches it reads have run. `control_lines`: {bench name: lines
    put first in its .control} (the lane bench's mismatch for the ctle bench; a plain deck only); `progress`
    (a Progress with the count `done`, or None): each block bench adds one when it has run."""
    from benches import afe_th

    pre = header_and_cells()
    control_lines = control_lines or {}
    written = {"afe_th": afe_th.run}
    unknown = set(control_lines) - (set(blocks.BLOCK_BENCHES) - set(blocks.DECK_INPUTS))
    if unknown:
        raise BenchError(f"control lines for {sorted(unknown)}: only a plain deck takes them")
    if set(blocks.DECK_INPUTS) != set(written):
        raise BenchError("every bench that Python writes needs its runner here")

    def finish(name, folder, figs):
        for f in blocks.BLOCK_FILES[name]:
            if not os.path.isfile(os.path.join(folder, f)):
                raise BenchError(f"block bench {name} wrote no {f}")
        if progress is not None:
            progress.add(done=1)
        return name, folder, figs

    def one(name):
        folder = os.path.join(work, "blocks", name)
        body = with_control_lines(deck_body(os.path.join(ROOT, "benches", name + ".sp")), control_lines.get(name))
        text = f"* lane block simulation: {name}\n{pre}{body}"
        return finish(name, folder, run_ngspice(folder, text, blocks.BLOCK_FIGURES[name]))

    def after(name, needed):
        got = {}
        for f in needed:
            n, folder, figs = f.result()
            got[n] = (folder, figs)
        figures = {}
        for _, figs in got.values():
            figures.update(figs)
        figures.update(track_delay(got["th"][0]))
        folders = {n: folder for n, (folder, _) in got.items()}
        folder = os.path.join(work, "blocks", name)
        return finish(name, folder, written[name](folder, figures, folders, pre, float(env("SIGNOFF_VDD"))))

    plain = [n for n in blocks.BLOCK_BENCHES if n not in blocks.DECK_INPUTS]
    with ThreadPoolExecutor(max_workers=len(blocks.BLOCK_BENCHES)) as pool:
        futures = {n: pool.submit(one, n) for n in plain}
        for name, needs in blocks.DECK_INPUTS.items():
            futures[name] = pool.submit(after, name, [futures[n] for n in needs])
        results = [futures[n].result() for n in blocks.BLOCK_BENCHES]
    figures, folders = {}, {}
    for name, folder, figs in results:
        figures.update(figs)
        folders[name] = folder
    figures.update(track_delay(folders["th"]))
    return figures, folders


def track_delay(th_folder):
    """{'th_track_delay_ps': the track-and-hold's tracking delay}, from the th bench's track-mode transfer in
    its folder (the sampling instant's definition, model/blocks.py's bench_clock_fall_s)."""
    f, h = blocks.read_ac(os.path.join(th_folder, blocks.AC_FILES["th"]))
    return {"th_track_delay_ps": blocks.track_delay_s(f, h) * 1e12}


def gather_inputs(work, folders):
    """Copies the block simulations' data files into one folder for the model."""
    inputs = os.path.join(work, "model_inputs")
    os.makedirs(inputs, exist_ok=True)
    for name, files in blocks.BLOCK_FILES.items():
        for f in files:
            shutil.copy(os.path.join(folders[name], f), os.path.join(inputs, f))
    return inputs


CLK_EDGE = 20e-12             # bench clock edges, 0-100 %


def clock_sources(t_fall0, vdd, tstop=None, t_start=None):
    """Four bench phases: 2 GHz, 50 % duty, CLK_EDGE edges, a spice.CLK_RSRC source each (the lane's and the
    afe_th bench's); phase s's 50 % falling crossing at t_fall0 + s*UI (mod 500 ps), so slice s samples
    symbols n = s mod 4. Node ck<s> is phase s behind its source resistance. `tstop` is not used (the phases
    run for the whole transient). `t_start` (s, or None: from t = 0, the lane's): every phase stays high until
    its first falling 50 % crossing at or after t_start (on the same grid, whole periods later), then runs as
    without it.

    Every phase starts high (PULSE from vdd to 0: first edge a fall at its td), so at t = 0, where ngspice
    solves the operating point, every track-and-hold tracks and every comparator is strobed. With every
    phase low at t = 0 (the slices holding, the comparators in reset) the operating point found a singular
    matrix at the trim varactors' internal nodes, gmin and source stepping failed and ngspice fell back to
    a transient op whose state was not the circuit's (the design-failure note on the lane's operating
    point, in docs/failures)."""
    ui = lanespec.UI
    period = 4 * ui
    pw = period / 2 - CLK_EDGE          # the low part; 50 % crossings 250 ps apart
    lines = []
    for s in range(4):
        fall50 = t_fall0 + s * ui
        td = (fall50 - CLK_EDGE / 2) % period
        if t_start is not None and td + CLK_EDGE / 2 < t_start - 1e-15:     # its 50 % crossing before t_start
            td += math.ceil((t_start - 1e-15 - td - CLK_EDGE / 2) / period) * period
        lines.append(f"Vck{s} cks{s} 0 PULSE({vdd} 0 {td:.6e} {CLK_EDGE:.3e} {CLK_EDGE:.3e} {pw:.6e} {period:.6e})")
        lines.append(f"Rck{s} cks{s} ck{s} {spice.CLK_RSRC}")
    return "\n".join(lines)


class Progress:
    """One phase's progress, said as it goes (say, led by the bench's name `who`): each count's number done, of
    its total where one is known, e.g. "searches: span 3, code 0: 12 of 28 thresholds, 5 transients" or
    "pieces: 2 of 4 done". `counts`: {count: total, or None where the total is not known beforehand}, in the
    order said; `what`: the part of the phase (said after the phase's name). A line is said when the Progress is
    made (nothing done yet) and each time add moves a count; the parts of a phase that run side by side add to
    one Progress (a lock keeps each count and line whole). A count unknown to the Progress, a negative or
    fractional step, or a count past its total raises ValueError (a miscount is a bug of the bench)."""

    def __init__(self, phase, counts, what=None, who="lane", write=None):
        if not phase or not counts:
            raise ValueError("a progress needs a phase and at least one count")
        for name, total in counts.items():
            if total is not None and (isinstance(total, bool) or int(total) != total or total < 0):
                raise ValueError(f"{phase}: the total of {name} must be a whole number >= 0, not {total!r}")
        self.phase, self.what, self.who = phase, what, who
        self.write = write or say
        self.totals = {name: (None if t is None else int(t)) for name, t in counts.items()}
        self.done = {name: 0 for name in counts}
        self.lock = threading.Lock()
        with self.lock:
            self.write(self.line(), self.who)

    def line(self):
        """The progress line: '<phase>[: <what>]: <n> [of <total> ]<count>, ...'."""
        parts = [f"{self.done[n]} of {t} {n}" if t is not None else f"{self.done[n]} {n}"
                 for n, t in self.totals.items()]
        return f"{self.phase}: " + (f"{self.what}: " if self.what else "") + ", ".join(parts)

    def add(self, what=None, **steps):
        """Adds each step (count name: how many more done) and says the line; `what` replaces the part said.
        Returns the line."""
        with self.lock:
            for name, n in steps.items():
                if name not in self.done:
                    raise ValueError(f"{self.phase} counts no {name}")
                if isinstance(n, bool) or int(n) != n or n < 0:
                    raise ValueError(f"{self.phase}: a step of {name} must be a whole number >= 0, not {n!r}")
                total = self.totals[name]
                if total is not None and self.done[name] + int(n) > total:
                    raise ValueError(f"{self.phase}: {self.done[name] + int(n)} {name} done of {total}")
            for name, n in steps.items():
                self.done[name] += int(n)
            if what is not None:
                self.what = what
            line = self.line()
            self.write(line, self.who)
        return line


class Phases:
    """CPU seconds a phase of the bench: the ngspice runs under the phase's folders (benchlib/spice.py's
    record of each run) and, for the phases that run no ngspice (the RTL's training), this process's
    children's CPU seconds over the phase."""

    def __init__(self, work):
        self.work = work
        self.cpu = {}
        self.lock = threading.Lock()

    def spice(self, name, *folders):
        got = sum(spice.cpu_seconds(os.path.join(self.work, f)) for f in folders)
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + got

    def children(self, name, before):
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + (now.ru_utime + now.ru_stime) - before

    @staticmethod
    def mark():
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        return now.ru_utime + now.ru_stime


def start(work, control_lines=None, who="lane"):
    """The benches' first step: the block simulations at this corner (block_simulations, `control_lines` as
    there, their progress said as "blocks: <n> of 6 done" led by `who`), their CPU seconds as the phase
    "blocks" (the plain decks) and a phase each for a bench whose deck Python writes (afe_th), the model's inputs
    (gather_inputs) and the figures in work/block_figures.json. Returns (figures,
    inputs, phases)."""
    phases = Phases(work)
    progress = Progress("blocks", {"done": len(blocks.BLOCK_BENCHES)}, who=who)
    figures, folders = block_simulations(work, control_lines, progress)
    phases.spice("blocks", *[os.path.join("blocks", n) for n in blocks.BLOCK_BENCHES if n not in blocks.DECK_INPUTS])
    for name in blocks.DECK_INPUTS:
        phases.spice(name, os.path.join("blocks", name))
    inputs = gather_inputs(work, folders)
    with open(os.path.join(work, "block_figures.json"), "w") as fh:
        json.dump(figures, fh, indent=1, sort_keys=True)
    return figures, inputs, phases


def print_figures(figs):
    for name, val in figs.items():
        print(f"{name} = {val}")


def print_cpu(phases):
    """Each phase's CPU seconds and their sum (cpu_s), and this process's own."""
    for name, val in phases.cpu.items():
        print(f"cpu_s_{name} = {val:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s_bench_process = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_s = {sum(phases.cpu.values()) + own.ru_utime + own.ru_stime:.1f}")

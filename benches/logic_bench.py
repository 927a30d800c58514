#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The logic's self-checking bench (command bench `logic`): the RTL in Icarus, with its loops closed around
the model. RTL simulation, no analog corner: the block data are the typical corner's, committed in
tests/cases/blocks_tt/.

It runs, in this order, and counts every failed check:
  1. the cocotb tests of the control modules alone (benches/logic/test_offset_cal.py, test_train.py,
     test_regs.py), the calibration on the top against its Python procedure and the trim override
     (test_cal_top.py), the calibration step at its longest window on the top (test_cal_timeout.py) and the
     datapath's (benches/logic/test_datapath.py); a suite whose test module or
     source is missing fails the bench before any runs (suite_files);
  2. the closed loop (model/cosim.py): idryx_rx trains itself from reset around the model's lane
     (model/frontend.py's LaneModel), long channel, typical corner, 28 comparator offsets drawn by
     model/offsets.py (seed lanespec.RNG_CMP_OFFSETS, sigma 33 mV: lanespec.CMP_OFFSET_SIGMA_V, the first
     cut's estimate, not measured), then runs WORDS_AFTER_DONE words with the RTL's PRBS7 checker
     counting. Checks: train_done within the specification's 100 000 symbols, no failure, zero bit
     errors, at least 10^5 bits checked, the PRBS lock held (and no word seen unlocked after it: the
     checker's lost-lock count is 0); and the driver's own count of the DFE's decisions against the
     symbols sent (at the datapath's one delay, DRIVER_DELAY) agrees;
  3. the case where calibration can't succeed: the same lane with comparator UNREACH_INDEX's offset put
     UNREACH_BEYOND_V beyond the end of its trim range. Checks: train_fail, cause 1 (unreachable), the index
     named, the failure within the calibration step's time-out (from reset: the longer of TO_CAL and the
     longest calibration at the reset window, cal_timeout_words);
  4. the reset test (benches/logic/tb_reset.sv, a plain SystemVerilog bench, no cocotb; run_reset_test): from
     reset (the inputs X until then) a clean PAM4 PRBS7 stream on therm and the host on the register port
     carry the training through every step of the sequencer to train_done, twice: pass 1 from reset (the
     calibration entered, then left by a restart with trim_override = 1, so the host's TRIM codes stay;
     phase, span search, scan, span, lock, check, done), pass 2 after a restart with the span forced (phase,
     scan, lock, check; one symbol sent off level makes the reset taps fail, so adaptation, lock, check,
     done). In Icarus: every output bit of idryx_rx 0 or 1 from the reset's assertion on (the unknown
     count); every one of the 9 steps visited, each pass's steps in the expected order
     (RESET_SEQUENCES), each pass ending in train_done without failure, the checker locked with no error
     and no lost-lock word in the words after train_done, the host's trims kept, the one injected bit error
     counted (reset_run_checks). Then the same bench built in Verilator (--x-initial unique, --x-assign
     unique, --x-initial-edge) and run at each seed of VERILATOR_SEEDS with +verilator+rand+reset+2 (every
     unreset flop and every X drawn anew): the same checks, and its trace (every output bit, each capture
     cycle, from the reset's assertion on) equal to Icarus's; any output bit that differs is counted
     (reset_output_differences): unreset state reaches an output, where Icarus's X may have taken the
     else branch of an `if`. A simulator that can't build or run, or a missing or garbled trace, fails
     the bench (it is never skipped).
It prints on stdout exactly the figures below as `name = number` (progress on stderr), and exits non-zero
when any part could not run (a part that can't run is never counted as passed):
  failures, closed_loop_bit_errors, closed_loop_bits_checked, cal_unreachable_flagged,
  unknown_outputs_after_reset, output_bits (the output bits that the reset test watched: its own count, which
  must be OUTPUT_BITS), reset_test_steps, reset_test_steps_visited, reset_test_passes_done,
  reset_verilator_seeds, reset_output_differences, reset_test_cpu_s, cpu_s
(reset_test_passes_done: the passes of Icarus's run that ended in train_done without failure, of 2;
reset_test_cpu_s: the CPU seconds of the reset test's builds and runs, Icarus and Verilator.)
Build and run folders: $SIGNOFF_DIR when set, else build/work/logic (or --out).
"""
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, provenance, spice  # noqa: E402

BLOCKS = os.path.join(ROOT, "tests", "cases", "blocks_tt")
CHANNEL = "long"
LANE_SEED = 0x1D2           # the lane's noise and jitter in the closed loop (numpy seed)
UNREACH_SEED = 0x1D3        # the same in the unreachable case
UNREACH_INDEX = 11          # comparator c = 7*s + i (slice 1, comparator i = 4) put out of range
UNREACH_BEYOND_V = 0.050    # how far beyond the end of the trim range its offset is put
TRAINING_LIMIT = 100000     # symbols: the specification's training row
WORDS_AFTER_DONE = 3200     # words checked after training: 3200 * 32 = 102 400 bits
BITS_MIN = 100000
OUTPUT_BITS = 207           # idryx_rx's output bits (the reset test's count): clk_word 1, ctle_long 1, span 2,
                            # ladder_zero 1, th_cal 1, cal_ksel 7, trim 168, phase_code 8, train_done 1,
                            # train_fail 1, reg_rdata 16
DRIVER_DELAY = 92           # symbols from the lane's cycle to the DFE's registered decisions as the driver
                            # reads them (model/cosim.py driver_check): the datapath's one latency, fixed by
                            # the RTL (model/cosim.py DATAPATH_DELAY_SYMBOLS)
RX_SOURCES = ["rtl/idryx_capture.sv", "rtl/idryx_ffe.sv", "rtl/idryx_dfe.sv", "rtl/idryx_sslms.sv", "rtl/idryx_mm.sv",
              "rtl/idryx_prbs7.sv", "rtl/idryx_offset_cal.sv", "rtl/idryx_train.sv", "rtl/idryx_regs.sv",
              "rtl/idryx_rx.sv"]
CONTROL_TESTS = (("idryx_offset_cal", ["rtl/idryx_offset_cal.sv"], "benches.logic.test_offset_cal"),
                 ("idryx_train", ["rtl/idryx_train.sv"], "benches.logic.test_train"),
                 ("idryx_regs", ["rtl/idryx_regs.sv"], "benches.logic.test_regs"),
                 ("idryx_rx", RX_SOURCES, "benches.logic.test_cal_top"),
                 ("idryx_rx", RX_SOURCES, "benches.logic.test_cal_timeout"))


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def load_blocks(folder=BLOCKS):
    path = os.path.join(folder, "figures.json")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing")
    with open(path) as fh:
        figures = json.load(fh)
    return figures


def corner_params_tt():
    """noise_rms and jitter_ui of the typical corner, from the locked limits file."""
    import tomllib

    with open(os.path.join(ROOT, "signoff", "idryx.limits.toml"), "rb") as fh:
        lim = tomllib.load(fh)
    for c in lim.get("corner", []):
        if c.get("name") == "tt":
            p = c["params"]
            return {"noise_rms": float(p["noise_rms"]), "jitter_ui": float(p["jitter_ui"])}
    raise KeyError("the limits file has no tt corner")


def lane_inputs(figures):
    """(offsets, trim curve) of the closed loop: model/offsets.py's draw and the comparator bench's curve."""
    from model import offsets

    return offsets.draw_offsets(), offsets.trim_curve(figures)


def unreachable_offsets(off, curve, index=UNREACH_INDEX, beyond=UNREACH_BEYOND_V):
    """The offsets with comparator `index` put `beyond` volts past the end of the trim range.

    A positive offset needs a negative code; past -curve[0] (the shift at code -32) no code reaches it.
    """
    off = [float(x) for x in off]
    if not 0 <= index < len(off):
        raise ValueError("index out of range")
    off[index] = -float(curve[0]) + beyond
    return off


# Every suite of part 1: (top, sources, cocotb module); None as sources: the datapath's, built top by top by
# its own entry point (run_all).
SUITES = CONTROL_TESTS + (("datapath", None, "benches.logic.test_datapath"),)


def suite_files(suites=SUITES, root=ROOT):
    """The files that the suites need (each cocotb module's file and each source), as absolute paths; a
    missing one raises FileNotFoundError: a suite that can't run fails the bench, it is never skipped."""
    need = []
    for top, srcs, mod in suites:
        need.append(os.path.join(root, *mod.split(".")) + ".py")
        need += [os.path.join(root, src) for src in (srcs or [])]
    missing = [p for p in need if not os.path.isfile(p)]
    if missing:
        raise FileNotFoundError(f"the logic bench's suites can't run: missing {', '.join(missing)}")
    return need


def run_control_tests(work, suites=SUITES):
    """Each suite's cocotb tests: (tests, failed) summed; raises when one can't run (a missing file first)."""
    import importlib

    from model import cocotb_run

    suite_files(suites)
    total = failed = 0
    for top, srcs, mod in suites:
        if srcs is None:
            tdp = importlib.import_module(mod)
            if not hasattr(tdp, "run_all"):
                raise RuntimeError(f"{mod} has no run_all(build_root) entry point")
            t, f = tdp.run_all(os.path.join(work, top))
        else:
            t, f = cocotb_run.run(top, [os.path.join(ROOT, s) for s in srcs], mod,
                                  os.path.join(work, top + "_" + mod.rsplit(".", 1)[-1]))
        if t == 0:
            raise RuntimeError(f"{mod}: no test ran")
        log(f"{mod}: {t} tests, {f} failed")
        total += t
        failed += f
    return total, failed


# ---------------------------------------------------------------- the reset test (benches/logic/tb_reset.sv)
# The host's settings in the reset test: durations shortened so that a training pass takes some 500 words
# (phase windows of 32 words, 16 words a span code, a scan of 7 positions -4, -2, .., +8 of 8 + 8 words each,
# so that its centre, +2, differs from the reset offset 0, a check window of 64 words, 64 words of
# adaptation); every time-out keeps its reset value, which lies above the step's derived duration at these
# settings (idryx_train's d_*), so that no step can time out on the clean stream. (register, fields)
RESET_SETTINGS = (("PHASE_WIN", {"phase_win": 32}), ("SPAN_WORDS", {"span_words": 16}),
                  ("SCAN_WIN", {"lo": -4, "hi": 8}), ("SCAN_CFG", {"words": 8, "step": 2}),
                  ("CHECK_WORDS", {"check_words": 64}), ("ADAPT_WORDS", {"adapt_words": 64}))
RESET_FORCED_SPAN = 2       # pass 2's forced span: neither the reset span 3 nor pass 1's choice
RESET_STEPS = 9             # the sequencer's steps 0..8 (idryx_train)
# The steps of each pass, in order (idryx_train's header): pass 1 from reset, where the calibration (1) is
# entered and left by the restart that follows the host's trim_override, then idle (0), phase (2), span (3),
# scan (8), span again, lock (5), check (6), done (7); pass 2 with the span forced: idle, phase, scan, lock,
# check, where one symbol error makes the reset taps fail, adaptation (4), lock, check, done.
RESET_SEQUENCES = ((0, 1, 0, 2, 3, 8, 3, 5, 6, 7), (0, 2, 8, 5, 6, 4, 5, 6, 7))
RESET_SPAN_PICK = 1         # pass 1's span search: the stream's outer codes are 0 and 7 at span codes 0 and
                            # 1, 1 and 6 at 2 and 3, so the counts cross the target between codes 1 and 2
RESET_AFTER_DONE_WORDS = 64  # tb_reset.sv's AFTER_DONE_WORDS: words counted by the checker after train_done
RESET_INJECTED_BITS = 1     # the symbol sent one level off in pass 2's first check: one bit of its Gray pair
VERILATOR_SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)  # +verilator+seed+N of the Verilator runs
# Verilator's options: --x-initial unique with +verilator+rand+reset+2 draws every flop without a reset anew
# at each seed, --x-assign unique every X that the bench assigns (its inputs before and during reset);
# --x-initial-edge makes a change from an initial value an edge, as Icarus's X to 0 is. Without it the
# async resets behind the synchronisers (rst_cap_n, rst_word_n: flop outputs, drawn at random) got no
# falling edge at the reset's assertion where they were drawn 0, and the word domain's flops kept their
# drawn values until clk_word's first rising edge after the release (seen at 7 of seeds 1..16, every
# difference within the first 19 capture cycles); the silicon's reset is level-sensitive. -O0: the C++
# build is most of the cost, the runs are short.
VERILATOR_OPTIONS = ("--binary", "--timing", "--x-initial", "unique", "--x-assign", "unique", "--x-initial-edge",
                     "--build-jobs", "1", "--verilate-jobs", "1",
                     "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0")
RESET_HEADER = "tb_reset_host.svh"
TRACE_HEX = (OUTPUT_BITS + 3) // 4  # hex digits a trace line (the 207 output bits)


def reset_host_header(path):
    """Writes tb_reset.sv's include file (RESET_HEADER) at `path` from the register map's one source,
    model/regmap.py: the addresses that the test reads and writes, its CTRL and CMD words, and the
    settings' writes (RESET_SETTINGS) packed {addr, word} 24 bits each, SETTINGS[24*i +: 24] write i."""
    from model import regmap

    regs = ("CTRL", "CMD", "STATUS", "CAUSE", "ERR_LO", "ERR_HI", "BITS_LO", "BITS_HI", "LOST_LO", "LOST_HI")
    trim0 = regmap.addr("TRIM", 0)
    if [regmap.addr("TRIM", c) for c in range(28)] != list(range(trim0, trim0 + 28)):
        raise ValueError("the register map's TRIM0..27 are not at successive addresses")
    lines = ["// Generated by benches/logic_bench.py (reset_host_header) from model/regmap.py, the register map's",
             "// one source, for benches/logic/tb_reset.sv: do not edit (the bench writes it into its build folder)."]
    for name in regs + ("TRIM0",):
        lines.append(f"localparam logic [7:0] A_{name} = 8'h{regmap.addr(name):02X};")
    words = {"W_CTRL_SEARCH": regmap.word("CTRL", trim_override=1),
             "W_CTRL_FORCED": regmap.word("CTRL", trim_override=1, span_force=1, span=RESET_FORCED_SPAN),
             "W_RESTART": regmap.word("CMD", restart=1)}
    for name, w in words.items():
        lines.append(f"localparam logic [15:0] {name} = 16'h{w:04X};")
    packed = [(regmap.addr(name) << 16) | regmap.word(name, **fields) for name, fields in RESET_SETTINGS]
    n = len(packed)
    lines.append(f"localparam int N_SETTINGS = {n};")
    body = ", ".join(f"24'h{x:06X}" for x in reversed(packed))
    lines.append(f"localparam logic [{24 * n - 1}:0] SETTINGS = {{{body}}};")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def read_trace(path, hexdigits=TRACE_HEX):
    """tb_reset.sv's trace: a list of lines of `hexdigits` characters each (hex digits, or x and z where
    Icarus saw unknown bits). A missing, empty or garbled trace raises RuntimeError."""
    if not os.path.isfile(path):
        raise RuntimeError(f"the reset test wrote no trace ({path})")
    with open(path) as fh:
        lines = [ln.strip() for ln in fh]
    if not lines:
        raise RuntimeError(f"the reset test's trace {path} is empty")
    for n, ln in enumerate(lines, 1):
        if len(ln) != hexdigits or not re.fullmatch(r"[0-9a-fA-FxXzZ]+", ln):
            raise RuntimeError(f"{path} line {n}: not {hexdigits} hex digits: {ln[:60]!r}")
    return lines


def trace_differences(ref, other, nbits=OUTPUT_BITS):
    """(mask, first): the output bits that differ between two traces in any line (an int, bit b = output bit
    b, b = 0 the LSB of {clk_word .. reg_rdata}) and the first line (from 0) where they differ (None when
    equal). A digit that is not hex (x or z) on either side counts as all four of its bits different; when
    the traces' lengths differ every bit counts as different from the shorter one's end on."""
    full = (1 << nbits) - 1
    mask, first = 0, None
    for n, (a, b) in enumerate(zip(ref, other)):
        if a == b:
            continue
        d = 0
        for k, (ca, cb) in enumerate(zip(a[::-1], b[::-1])):
            if ca != cb:
                try:
                    x = int(ca, 16) ^ int(cb, 16)
                except ValueError:
                    x = 0xF
                d |= x << (4 * k)
        d &= full
        if d and first is None:
            first = n
        mask |= d
    if len(ref) != len(other):
        mask = full
        if first is None:
            first = min(len(ref), len(other))
    return mask, first


def reset_run_checks(fig, what):
    """The failed checks (a list of strings) of one run of tb_reset.sv, from its printed assignments
    {name: value text}: the 207 output bits counted, none unknown, every step visited, each pass's steps in
    the order of RESET_SEQUENCES, each pass ending in train_done without failure (STATUS: step 7, done, not
    fail, the checker locked, pass 1 at span RESET_SPAN_PICK, pass 2 at RESET_FORCED_SPAN; CAUSE 0), the
    checker's counts after train_done (no error, no lost-lock word, its bits those of the words after done:
    from 32 * (AFTER - 4) to 32 * (AFTER + 12)), the host's trims kept, and the one injected error counted.
    A figure that is missing or not a whole number is a failed check."""
    from model import regmap

    bad = []

    def num(name):
        t = fig.get(name)
        if t is None or not re.fullmatch(r"-?\d+", t):
            bad.append(f"{what}: {name} missing or not a whole number ({t!r})")
            return None
        return int(t)

    def want(name, value):
        v = num(name)
        if v is not None and v != value:
            bad.append(f"{what}: {name} = {v}, not {value}")
        return v

    want("output_bits", OUTPUT_BITS)
    want("unknown_outputs_after_reset", 0)
    want("reset_test_steps", RESET_STEPS)
    want("reset_test_steps_visited", RESET_STEPS)
    for p, seq in enumerate(RESET_SEQUENCES, 1):
        got = fig.get(f"reset_test_sequence_{p}")
        if got is None or tuple(got.split()) != tuple(str(s) for s in seq):
            bad.append(f"{what}: pass {p}'s steps {got!r}, not {' '.join(map(str, seq))}")
        want(f"reset_test_done_{p}", 1)
        want(f"reset_test_fail_{p}", 0)
        st = num(f"reset_test_status_{p}")
        if st is not None:
            d = regmap.decode("STATUS", st) if 0 <= st < 1 << 16 else {}
            span = RESET_SPAN_PICK if p == 1 else RESET_FORCED_SPAN
            expect = {"step": 7, "done": 1, "fail": 0, "prbs_lock": 1, "span_used": span, "cal_busy": 0}
            wrong = {k: d.get(k) for k, v in expect.items() if d.get(k) != v}
            if wrong:
                bad.append(f"{what}: pass {p}'s STATUS 0x{st:04X}: {wrong}, expected {expect}")
        want(f"reset_test_cause_{p}", 0)
        want(f"reset_test_err_{p}", 0)
        want(f"reset_test_lost_{p}", 0)
        bits = num(f"reset_test_bits_{p}")
        lo, hi = 32 * (RESET_AFTER_DONE_WORDS - 4), 32 * (RESET_AFTER_DONE_WORDS + 12)
        if bits is not None and not lo <= bits <= hi:
            bad.append(f"{what}: pass {p}: the checker compared {bits} bits after train_done, not {lo}..{hi}")
        want(f"reset_test_trims_kept_{p}", 28)
    want("reset_test_injected_errors", RESET_INJECTED_BITS)
    return bad


def _children_cpu_seconds():
    """CPU seconds (user + system) of every child process waited for so far."""
    import resource

    k = resource.getrusage(resource.RUSAGE_CHILDREN)
    return k.ru_utime + k.ru_stime


def _run(cmd, log_path, what, cwd=None):
    """Runs cmd, its output into log_path; stdout as text. A non-zero exit raises RuntimeError naming the log."""
    run = subprocess.run(cmd, capture_output=True, text=True, cwd=cwd)
    with open(log_path, "w") as lg:
        lg.write(run.stdout)
        lg.write(run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{what} failed (exit {run.returncode}); see {log_path}")
    return run.stdout


def run_reset_test(work, root=ROOT, seeds=VERILATOR_SEEDS):
    """tb_reset.sv with every rtl source of `root` (default the project's; a test gives a copy with a planted
    bug) in Icarus, then built once in Verilator (VERILATOR_OPTIONS) and run at each of `seeds` with
    +verilator+rand+reset+2. Returns a dict: unknown (Icarus's unknown output bits), steps_visited (Icarus's),
    passes_done (Icarus's passes that ended in train_done without failure), seeds (the Verilator runs made),
    differences (output bits that differ in some capture cycle between some seed's trace and Icarus's),
    first_difference ({seed: its first differing line, None}), bad (the failed checks: reset_run_checks of
    every run, and one for any difference), figures ({"icarus" or the seed: the run's assignments}). A
    simulator that can't build or run, or a missing or garbled trace or count, raises: the reset test never
    passes without running."""
    from model import cocotb_run

    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    reset_host_header(os.path.join(work, RESET_HEADER))
    srcs = cocotb_run.rtl_files(root) + [os.path.join(ROOT, "benches", "logic", "tb_reset.sv")]
    figs, traces = {}, {}

    exe = os.path.join(work, "tb_reset.vvp")
    _run(["iverilog", "-g2012", "-s", "tb_reset", "-I", work, "-o", exe] + srcs, os.path.join(work, "iverilog.log"),
         "the reset test's Icarus build")
    trace = os.path.join(work, "trace_icarus.txt")
    out = _run(["vvp", "-n", exe, f"+trace={trace}"], os.path.join(work, "vvp.log"), "the reset test in Icarus")
    figs["icarus"] = {name: text for _, name, text in figure_lines.assignments(out)}
    traces["icarus"] = read_trace(trace)
    log("reset test (Icarus): " + ", ".join(f"{k} {v}" for k, v in figs["icarus"].items()
                                             if k.startswith(("unknown", "reset_test_steps", "reset_test_seq"))))

    if not seeds:
        raise ValueError("the reset test needs at least one Verilator seed")
    vdir = os.path.join(work, "verilator")
    _run(["verilator", *VERILATOR_OPTIONS, "--top-module", "tb_reset", "-Mdir", vdir, "-I" + work] + srcs,
         os.path.join(work, "verilator_build.log"), "the reset test's Verilator build")
    vexe = os.path.join(vdir, "Vtb_reset")
    if not os.path.isfile(vexe):
        raise RuntimeError(f"the Verilator build left no {vexe}")
    for seed in seeds:
        trace = os.path.join(work, f"trace_seed{seed}.txt")
        out = _run([vexe, f"+verilator+seed+{seed}", "+verilator+rand+reset+2", f"+trace={trace}"],
                   os.path.join(work, f"verilator_seed{seed}.log"), f"the reset test in Verilator, seed {seed}")
        figs[seed] = {name: text for _, name, text in figure_lines.assignments(out)}
        traces[seed] = read_trace(trace)

    ic = figs["icarus"]
    if ic.get("output_bits") != str(OUTPUT_BITS) or not all(
            ic.get(k, "").isascii() and ic.get(k, "").isdigit()
            for k in ("unknown_outputs_after_reset", "reset_test_steps_visited")):
        raise RuntimeError(f"the reset test printed no count of the {OUTPUT_BITS} output bits or of the steps "
                           f"visited")
    unknown = int(ic["unknown_outputs_after_reset"])
    visited = int(ic["reset_test_steps_visited"])
    passes_done = sum(ic.get(f"reset_test_done_{p}") == "1" and ic.get(f"reset_test_fail_{p}") == "0"
                      for p in range(1, len(RESET_SEQUENCES) + 1))
    bad = reset_run_checks(figs["icarus"], "Icarus")
    mask, firsts = 0, {}
    for seed in seeds:
        bad += reset_run_checks(figs[seed], f"Verilator seed {seed}")
        m, first = trace_differences(traces["icarus"], traces[seed])
        mask |= m
        firsts[seed] = first
        if first is not None:
            log(f"reset test: Verilator seed {seed} differs from Icarus first at capture cycle {first} after the "
                f"reset's assertion, output bits 0x{m:x}")
    differences = bin(mask).count("1")
    if differences:
        bad.append(f"{differences} output bits differ between Icarus and Verilator's seeds "
                   f"{', '.join(str(s) for s in seeds if firsts[s] is not None)}")
    return {"unknown": unknown, "steps_visited": visited, "passes_done": passes_done, "seeds": len(seeds),
            "differences": differences, "first_difference": firsts, "bad": bad, "figures": figs}


def closed_loop_checks(res):
    """The closed loop's failed checks (a list of strings, empty when all pass)."""
    bad = []
    if not res.get("done") or res.get("training_symbols") is None:
        bad.append(f"training did not reach done (step {res.get('step')}, cause {res.get('cause')})")
    elif res["training_symbols"] > TRAINING_LIMIT:
        bad.append(f"training took {res['training_symbols']} symbols, more than {TRAINING_LIMIT}")
    if res.get("fail"):
        bad.append(f"train_fail with cause {res.get('cause')}")
    if res.get("bit_errors", 1) != 0:
        bad.append(f"{res.get('bit_errors')} bit errors after training")
    if res.get("bits_checked", 0) < BITS_MIN:
        bad.append(f"only {res.get('bits_checked')} bits checked after training")
    if not res.get("prbs_lock"):
        bad.append("the PRBS checker was not locked at the end")
    if res.get("lost_words") is None or res["lost_words"] != 0:
        bad.append(f"the PRBS checker lost its lock after training ({res.get('lost_words')} words seen unlocked, "
                   f"their errors counted nowhere)")
    if res.get("driver_delay") != DRIVER_DELAY:
        bad.append(f"the decisions fit the sent symbols at a delay of {res.get('driver_delay')}, not {DRIVER_DELAY}")
    if res.get("driver_bit_errors") is None or res.get("driver_bit_errors") != res.get("bit_errors"):
        bad.append(f"the driver counts {res.get('driver_bit_errors')} bit errors, the RTL checker "
                   f"{res.get('bit_errors')}")
    if res.get("driver_bits_checked", 0) < BITS_MIN:
        bad.append(f"the driver compared only {res.get('driver_bits_checked')} bits")
    return bad


def cal_timeout_words():
    """The calibration step's time-out at the registers' reset values (TO_CAL, CAL_WINDOW): the longer of
    TO_CAL and the longest calibration at that window (model/calibration.py, the RTL's derived bound)."""
    from model import calibration

    return calibration.step_timeout_words(calibration.WINDOW_RESET, calibration.TO_CAL_RESET)


def unreachable_checks(res, index=UNREACH_INDEX, to_cal=None):
    """The unreachable case's failed checks; flagged = 1 when there are none. to_cal: the calibration step's
    time-out in words (None: cal_timeout_words()), within which (from reset) the failure must come."""
    if to_cal is None:
        to_cal = cal_timeout_words()
    bad = []
    if not res.get("fail") or res.get("cause") != 1:
        bad.append(f"no calibration failure (fail {res.get('fail')}, cause {res.get('cause')})")
    if res.get("fail_index") != index:
        bad.append(f"the failure names comparator {res.get('fail_index')}, not {index}")
    if res.get("unreach") != (1 << index):
        bad.append(f"unreachable mask {res.get('unreach')!r}, expected only bit {index}")
    if res.get("fail_symbols") is None or res["fail_symbols"] > 16 * to_cal:
        bad.append(f"the failure came at symbol {res.get('fail_symbols')}, after the {to_cal}-word time-out")
    if res.get("done"):
        bad.append("train_done rose although calibration failed")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic's self-checking bench (RTL, Icarus, around the model)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "work", "logic"))
    ap.add_argument("--lane", default="model.frontend:LaneModel", help="module:Class of the lane")
    args = ap.parse_args(argv)
    provenance.record(args.out)
    work = os.path.abspath(args.out)
    os.makedirs(work, exist_ok=True)
    from model.cosim import run_closed_loop

    failures = 0
    figures = load_blocks()
    cp = corner_params_tt()
    off, curve = lane_inputs(figures)

    log("logic bench: cocotb tests of the modules")
    tests, failed = run_control_tests(os.path.join(work, "units"))
    failures += failed

    log("logic bench: closed loop, long channel, typical corner's block data")
    res = run_closed_loop(BLOCKS, figures, cp, CHANNEL, off, curve, LANE_SEED,
                          max_words=TRAINING_LIMIT // 16 + WORDS_AFTER_DONE + 64,
                          out_json=os.path.join(work, "closed_loop.json"), build_dir=os.path.join(work, "cosim"),
                          lane=args.lane, words_after_done=WORDS_AFTER_DONE)
    bad = closed_loop_checks(res)
    for b in bad:
        log(f"closed loop: FAILED: {b}")
    failures += len(bad)
    log(f"closed loop: training_symbols {res.get('training_symbols')}, span {res.get('span')}, phase_code "
        f"{res.get('phase_code')}, taps {res.get('taps')} d1 {res.get('d1')}, restored {res.get('restored')}, "
        f"{res.get('bit_errors')} errors in {res.get('bits_checked')} bits (driver: {res.get('driver_bit_errors')} "
        f"in {res.get('driver_bits_checked')} at delay {res.get('driver_delay')})")

    log(f"logic bench: calibration that can't succeed (comparator {UNREACH_INDEX})")
    off_u = unreachable_offsets(off, curve)
    res_u = run_closed_loop(BLOCKS, figures, cp, CHANNEL, off_u, curve, UNREACH_SEED, max_words=cal_timeout_words() + 64,
                            out_json=os.path.join(work, "unreachable.json"), build_dir=os.path.join(work, "cosim"),
                            lane=args.lane)
    bad_u = unreachable_checks(res_u)
    for b in bad_u:
        log(f"unreachable case: FAILED: {b}")
    failures += len(bad_u)
    flagged = int(not bad_u)

    log("logic bench: reset test in Icarus and Verilator")
    cpu0 = _children_cpu_seconds()
    reset = run_reset_test(os.path.join(work, "reset"))
    reset_cpu = _children_cpu_seconds() - cpu0
    for b in reset["bad"]:
        log(f"reset test: FAILED: {b}")
    failures += len(reset["bad"])
    log(f"reset test: {reset_cpu:.1f} CPU s (Icarus, the Verilator build and {reset['seeds']} seeds)")

    print(f"failures = {failures}")
    print(f"closed_loop_bit_errors = {int(res['bit_errors'])}")
    print(f"closed_loop_bits_checked = {int(res['bits_checked'])}")
    print(f"cal_unreachable_flagged = {flagged}")
    print(f"unknown_outputs_after_reset = {reset['unknown']}")
    print(f"output_bits = {OUTPUT_BITS}")     # the reset test's own count, checked equal in run_reset_test
    print(f"reset_test_steps = {RESET_STEPS}")
    print(f"reset_test_steps_visited = {reset['steps_visited']}")
    print(f"reset_test_passes_done = {reset['passes_done']}")
    print(f"reset_verilator_seeds = {reset['seeds']}")
    print(f"reset_output_differences = {reset['differences']}")
    print(f"reset_test_cpu_s = {reset_cpu:.1f}")
    print(f"cpu_s = {spice.process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
  4. the reset test (benches/logic/tb_reset.sv in Icarus, no cocotb): every output bit of idryx_rx 0 or 1
     from reset on.
It prints on stdout exactly the figures below as `name = number` (progress on stderr), and exits non-zero
when any part could not run (a part that can't run is never counted as passed):
  failures, closed_loop_bit_errors, closed_loop_bits_checked, cal_unreachable_flagged,
  unknown_outputs_after_reset
Build and run folders: $SIGNOFF_DIR when set, else build/work/logic (or --out).
"""
import argparse
import json
import os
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


def run_reset_test(work, root=ROOT):
    """tb_reset.sv with every rtl source in Icarus: the count of unknown output bits. root: the tree whose
    rtl/ is simulated (default the project's; a test gives a copy with a planted bug)."""
    from model import cocotb_run

    os.makedirs(work, exist_ok=True)
    exe = os.path.join(work, "tb_reset.vvp")
    srcs = cocotb_run.rtl_files(root) + [os.path.join(ROOT, "benches", "logic", "tb_reset.sv")]
    with open(os.path.join(work, "iverilog.log"), "w") as lg:
        subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", exe] + srcs, check=True, stdout=lg, stderr=lg)
    out = subprocess.run(["vvp", "-n", exe], check=True, capture_output=True, text=True).stdout
    log(out.strip())
    got = {name: text for _, name, text in figure_lines.assignments(out)}
    m, b = got.get("unknown_outputs_after_reset", ""), got.get("output_bits", "")
    if not all(v.isascii() and v.isdigit() for v in (m, b)) or int(b) != OUTPUT_BITS:
        raise RuntimeError(f"the reset test printed no count (or not of the {OUTPUT_BITS} output bits)")
    return int(m)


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

    log("logic bench: reset test in Icarus")
    unknown = run_reset_test(os.path.join(work, "reset"))
    if unknown:
        failures += 1

    print(f"failures = {failures}")
    print(f"closed_loop_bit_errors = {int(res['bit_errors'])}")
    print(f"closed_loop_bits_checked = {int(res['bits_checked'])}")
    print(f"cal_unreachable_flagged = {flagged}")
    print(f"unknown_outputs_after_reset = {unknown}")
    print(f"cpu_s = {spice.process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

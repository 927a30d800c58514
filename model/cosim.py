# SPDX-License-Identifier: Apache-2.0
"""Closed-loop co-simulation: the RTL top idryx_rx in Icarus, driven by cocotb, around the model's lane.

The cocotb side (the test `closed_loop` of this module, run inside the simulator):
  - clk_cap is a 500 ps clock (2 GHz); rst_n is held low for RESET_CYCLES capture cycles, then released on
    a falling edge of clk_cap; symbols are counted from that release (four a capture cycle).
  - on every falling edge of clk_cap the driver reads the controls that the RTL drives (ctle_long, span,
    ladder_zero, th_cal, cal_ksel, trim, phase_code: all registered on a rising edge before), calls
    lane.cycle(long, span, zero, cal, trims, phase_code, ksel=cal_ksel) once and puts its 28 bits on `therm`,
    which the RTL registers on the next rising edge. So each capture cycle's bits come from the controls in
    force during that cycle, as in the lane: while the RTL calibrates (th_cal = 1, the ladder at the span in
    use, cal_ksel one-hot at comparator k) the model's lane holds the calibration pair at comparator k's
    target at that span, and the RTL's search sees each comparator at its own reference.
  - the lane is the model's LaneModel (model/frontend.py) unless the caller names another class
    ('module:Class') with the same constructor, `cycle` and `sent`.
  - every word it records the sequencer's step (idryx_train's `step`, read through the hierarchy) and the
    top's train_done and train_fail; it stops `words_after_done` words after train_done first rises (or
    STOP_AFTER_FAIL words after train_fail, or at max_words words from reset), then reads the status
    through the register port (the contract's reg_en/reg_we/reg_addr/reg_rdata, synchronous to clk_word)
    while the lane keeps running, and writes everything to the JSON file `out_json`.
  - host register writes given by the caller are made through the same port from the fifth word after
    reset on, one every two words (the sequencer's calibration is running then; a setting that the
    calibration step reads, the window, should not be changed this way).
  - when the caller names a trace file (trace_csv), every trace_every words (words 1, 1 + trace_every, ...
    from reset, a count) it also reads the training's registers and signals as they stand on that falling
    edge (TRACE_COLUMNS: the sequencer's step, the offset calibration's state, comparator index and trial
    bit, th_cal, the 28 trim codes, the span code, the phase code with its loop and scan parts, the FFE taps
    and the DFE tap, the checker's lock and counts) and writes them as a CSV file (write_trace) before the
    results. Reading them changes nothing in the loop: the lane, its seeds and the results are the same
    with or without the trace.

The plain Python side: run_closed_loop(...) writes the parameters to a JSON file, builds the RTL (rtl/files.f,
`iverilog -g2012` through cocotb_tools.runner.get_runner("icarus"), in the caller's build folder), runs
this module's test and returns the results that it wrote. It raises when the build or the test fails,
or when no results were written: a run that can't complete never returns figures.

Figures in the results (all from the RTL except `symbols` and `training_symbols`, which the driver counts):
  training_symbols  symbols from reset to the first rising edge of train_done (None when it never rose)
  done, fail, cause, fail_index, step, words (the sequencer's own count of words to done or failure),
  restored (1 when the check went back to the reset taps after an error), prbs_lock
  bit_errors, bits_checked  the RTL checker's counts read after the run; the sequencer clears them when it
                    enters done, so they cover only the words after training
  lost_words        the checker's lost-lock words (words seen unlocked after its first lock, whose errors
                    neither count holds), read and cleared with them
  phase_code, span, taps, d1, trims, unreach   what the RTL ended with (phase_code = the held loop's code
                    plus scan_offset)
  scan_offset, scan_run   the phase scan's offset from the lock and its longest clean run (positions)
  steps             [[symbol, step], ...] each change of the sequencer's step
  driver_delay, driver_bit_errors, driver_bits_checked   the driver's own comparison of the DFE's
                    registered decisions (read each word after train_done) with the symbols sent, at the
                    one datapath delay that fits (driver_check); the bench requires that delay to be the
                    design's DATAPATH_DELAY_SYMBOLS and the count to agree with the RTL checker
"""
import json
import os
import sys

from model import cocotb_run
from model import regmap             # the register map's one source: every address and field read here

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENV_PARAMS = "IDRYX_COSIM_PARAMS"
RESET_CYCLES = 8
# The datapath's delay as the driver reads it (driver_check), fixed by the RTL: the word read after c capture
# cycles holds the decisions of symbols 4c - 92 - 16 .. 4c - 92 - 1. 92 symbols = 23 capture cycles: the
# capture's registers to `codes` (idryx_capture), one word for the pre-cursor, then the FFE's y register
# and the DFE's slice, map and decision registers (idryx_ffe, idryx_dfe: four clk_word registers, 64
# symbols). It was 44 with the first cut's datapath, whose y and decisions were combinational in one cycle.
DATAPATH_DELAY_SYMBOLS = 92
STOP_AFTER_FAIL = 8                  # words run after train_fail before the status is read
TOP = "idryx_rx"
LANE_DEFAULT = "model.frontend:LaneModel"
STEP_NAMES = ("idle", "cal", "phase", "span", "adapt", "lock", "check", "done", "scan")   # index = step


# The training trace (trace_csv): one row a sample, every field an integer, read from the RTL on the sample
# word's last falling edge of clk_cap (the registers of the word edge before it), except symbols and words,
# which the driver counts (symbols = 16 words, from reset's release). Names in the RTL:
#   step          u_train.step (STEP_NAMES)
#   cal_state     u_cal.state (CAL_STATE_NAMES), cal_k u_cal.k (the comparator index under search, 0..6, in
#                 all four slices at once), cal_bit u_cal.bitn (the trial bit, 5..0), th_cal the top's output
#   trim0..27     the trim bus, trim[6*c +: 6] signed, comparator c = 7*slice + index
#   span          the top's span output (the ladder's span code)
#   phase_code    the top's phase_code output (loop_phase + scan_offset, saturated), loop_phase the
#                 Mueller-Muller loop's code (mm_phase), scan_offset the scan's offset (ph_off)
#   tap0..tap4    the FFE taps (taps[8*i +: 8] signed; tap0 the pre-cursor, tap1 the main, 64 = 1.0), d1 the
#                 DFE tap (signed 8 bits)
#   prbs_lock, err_count, bit_count, lost_count   the PRBS7 checker's lock and counts (bit errors, bits
#                 checked, lost-lock words; the sequencer clears them at a check's start and at done)
TRACE_COLUMNS = (("symbols", "words", "step", "cal_state", "cal_k", "cal_bit", "th_cal")
                 + tuple(f"trim{c}" for c in range(28))
                 + ("span", "phase_code", "loop_phase", "scan_offset")
                 + tuple(f"tap{i}" for i in range(5))
                 + ("d1", "prbs_lock", "err_count", "bit_count", "lost_count"))
CAL_STATE_NAMES = ("idle", "run", "end", "done", "fail")      # idryx_offset_cal's S_IDLE .. S_FAIL
TRACE_EVERY_WORDS = 8                # the model bench's interval (128 symbols)


def _signed(v, bits):
    v = int(v) & ((1 << bits) - 1)
    return v - (1 << bits) if v >> (bits - 1) else v


def decode_trims(value):
    """The 168-bit trim bus (an int) -> 28 signed codes, trim[6*c +: 6]."""
    return [_signed(int(value) >> (6 * c), 6) for c in range(28)]


def encode_therm(bits):
    """28 bits, therm[7*s + i] = bits[7*s + i] -> an int for the bus."""
    out = 0
    for c, b in enumerate(bits):
        if b not in (0, 1):
            raise ValueError(f"latch bit {c} is {b!r}, not 0 or 1")
        out |= int(b) << c
    return out


def driver_check(decisions, sent, max_delay=400, lock_words=32):
    """The driver's own count of the RTL's decisions against the symbols that the lane sent.

    decisions: [(capture cycles run when read, the DFE's 32-bit registered word), ...], one a word;
    sent: the lane's level indices 0..3 in order. The word read after c capture cycles holds the
    decisions of symbols 4c - D - 16 .. 4c - D - 1 for the datapath's delay D (symbols), found as the
    delay with the fewest mismatches over the first lock_words words (searched 0..max_delay); then every
    word is counted at that delay, in Gray bits. Returns {'driver_delay', 'driver_bit_errors',
    'driver_bits_checked'} (None and 0 when there are fewer than lock_words words).
    """
    import numpy as np
    from model.prbs import gray_decode

    sent = np.asarray(sent, dtype=np.int64)
    if len(decisions) < lock_words:
        return {"driver_delay": None, "driver_bit_errors": None, "driver_bits_checked": 0}
    words = [(c, np.array([(w >> (2 * j)) & 3 for j in range(16)], np.int64)) for c, w in decisions]

    def mism(delay, ws):
        n = 0
        for c, d in ws:
            hi = 4 * c - delay
            if hi - 16 < 0 or hi > sent.size:
                return None
            n += int(np.count_nonzero(gray_decode(d) != gray_decode(sent[hi - 16:hi])))
        return n

    scores = [(m, dl) for dl in range(max_delay + 1) if (m := mism(dl, words[:lock_words])) is not None]
    if not scores:
        raise ValueError("no delay fits the recorded decisions")
    best = min(scores)[1]
    errs = mism(best, words)
    return {"driver_delay": int(best), "driver_bit_errors": int(errs), "driver_bits_checked": 32 * len(words)}


def write_trace(path, rows, channel, every):
    """The training trace: comment lines (generator, channel, interval), the header TRACE_COLUMNS, the rows."""
    lines = ["# Generated by model/cosim.py (the closed loop's training trace, read from the RTL); do not edit.",
             f"# channel = {channel}",
             f"# interval_words = {int(every)}",
             "# symbols_per_word = 16",
             "# step_names = " + " ".join(STEP_NAMES),
             "# cal_state_names = " + " ".join(CAL_STATE_NAMES),
             ",".join(TRACE_COLUMNS)]
    for r in rows:
        if len(r) != len(TRACE_COLUMNS):
            raise ValueError(f"a trace row has {len(r)} fields, not {len(TRACE_COLUMNS)}")
        lines.append(",".join(str(int(v)) for v in r))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def load_class(spec):
    """'package.module:Class' -> the class."""
    import importlib

    mod, _, name = spec.partition(":")
    if not mod or not name:
        raise ValueError(f"lane class must be 'module:Class', got {spec!r}")
    return getattr(importlib.import_module(mod), name)


# ------------------------------------------------------------------ cocotb side

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, RisingEdge, Timer
except ImportError:                  # the plain Python side needs no cocotb import at module level
    cocotb = None


class _Port:
    """The register port, driven on clk_word's falling edges (sampled by the RTL on the rising ones)."""

    def __init__(self, dut):
        self.dut = dut

    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk_word)
        d.reg_en.value, d.reg_we.value, d.reg_addr.value, d.reg_wdata.value = 1, 1, addr, int(data) & 0xFFFF
        await FallingEdge(d.clk_word)
        d.reg_en.value, d.reg_we.value = 0, 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk_word)
        d.reg_en.value, d.reg_we.value, d.reg_addr.value = 1, 0, addr
        await FallingEdge(d.clk_word)
        d.reg_en.value = 0
        return int(d.reg_rdata.value)


async def _status(port):
    """Every status register through the port, decoded by the register map (model/regmap.py)."""

    async def read(name, index=None):
        return regmap.decode(name if index is None else f"{name}{index}", await port.read(regmap.addr(name, index)))

    async def joined(group):
        """A signal read in its group's words (UNREACH_LO, _HI): each word's field put at its signal's bits."""
        v = 0
        for reg in regmap.group(group):
            f = reg.fields[0]
            v |= reg.decode(await port.read(reg.addr))[f.name] << f.at
        return v

    r = {}
    st = await read("STATUS")
    for key in ("step", "done", "fail", "cal_done", "cal_failed", "prbs_lock", "restored"):
        r[key] = st[key]
    r["span"] = st["span_used"]
    ca = await read("CAUSE")
    r["cause"], r["fail_index"] = ca["cause"], ca["fail_index"]
    r["unreach"] = await joined("UNREACH")
    r["bit_errors"] = await joined("ERR")
    r["bits_checked"] = await joined("BITS")
    r["lost_words"] = await joined("LOST")
    r["phase_code"] = (await read("PHASE"))["phase_code"]
    r["words"] = await joined("WORDS")
    r["scan_offset"] = (await read("SCAN_OFF"))["ph_off"]
    r["scan_run"] = (await read("SCAN_RUN"))["scan_run"]
    r["taps"] = [(await read("TAP", i))["tap"] for i in range(5)]
    r["d1"] = (await read("D1"))["d1"]
    r["trims"] = [(await read("TRIM", c))["trim"] for c in range(28)]
    return r


class _Tracer:
    """Reads one trace row (TRACE_COLUMNS) from the RTL's signals; the handles are looked up once."""

    def __init__(self, dut):
        self.h = [dut.u_train.step, dut.u_cal.state, dut.u_cal.k, dut.u_cal.bitn, dut.th_cal, dut.span,
                  dut.phase_code, dut.mm_phase, dut.ph_off, dut.taps, dut.d1, dut.prbs_lock, dut.err_count,
                  dut.bit_count, dut.lost_count]

    def row(self, words, trims):
        step, cst, k, bitn, thc, span, ph, mm, off, taps, d1, lock, err, nbit, lost = (int(x.value) for x in self.h)
        return ([16 * words, words, step, cst, k, bitn, thc] + [int(t) for t in trims]
                + [span, _signed(ph, 8), _signed(mm, 8), _signed(off, 8)]
                + [_signed(taps >> (8 * i), 8) for i in range(5)]
                + [_signed(d1, 8), lock, err, nbit, lost])


def _make_lane(p):
    from model import blocks

    cls = load_class(p.get("lane", LANE_DEFAULT))
    blk = blocks.load_inputs(p["blk_folder"], p["figures"])
    extra = {k: p[k] for k in ("trim_scale", "pair_gains", "setting") if p.get(k) is not None}
    return cls(blk, p["figures"], p["channel"], p["corner_params"], p["offsets"], p["trim_curve"], p["seed"],
               prbs_seed=p.get("prbs_seed", 0x7F), **extra)


if cocotb is not None:
    @cocotb.test()
    async def closed_loop(dut):
        """The RTL trains itself around the lane; results to the parameters' out_json."""
        path = os.environ.get(ENV_PARAMS)
        if not path or not os.path.isfile(path):
            raise RuntimeError(f"{ENV_PARAMS} must name the parameter file")
        with open(path) as fh:
            p = json.load(fh)
        lane = _make_lane(p)
        max_words = int(p["max_words"])
        after_done = int(p.get("words_after_done", 0))
        writes = [(int(a), int(v)) for a, v in p.get("reg_writes", [])]
        trace_csv = p.get("trace_csv")
        trace_every = int(p.get("trace_every") or TRACE_EVERY_WORDS)
        tracer, trace = None, []

        Clock(dut.clk_cap, 500, unit="ps").start(start_high=False)
        dut.rst_n.value = 0
        dut.therm.value = 0
        dut.reg_en.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        for _ in range(RESET_CYCLES):
            await FallingEdge(dut.clk_cap)
        dut.rst_n.value = 1

        port = _Port(dut)
        if trace_csv:
            tracer = _Tracer(dut)
        host = cocotb.start_soon(_host_writes(port, writes)) if writes else None
        step_h = dut.u_train.step
        steps, last_step = [], None
        cycles, done_cycle, fail_cycle = 0, None, None
        reader, status = None, None
        trims_int, trims = None, None
        dec_h = dut.u_dfe.dec
        decisions = []                   # (capture cycles so far, the DFE's registered word) after done
        while True:
            await FallingEdge(dut.clk_cap)
            t = int(dut.trim.value)
            if t != trims_int:
                trims_int, trims = t, decode_trims(t)
            bits = lane.cycle(int(dut.ctle_long.value), int(dut.span.value), int(dut.ladder_zero.value),
                              int(dut.th_cal.value), trims, _signed(dut.phase_code.value, 8),
                              ksel=int(dut.cal_ksel.value))
            dut.therm.value = encode_therm(bits)
            cycles += 1
            if cycles % 4:
                continue
            words = cycles // 4
            if tracer is not None and (words - 1) % trace_every == 0:
                trace.append(tracer.row(words, trims))
            s = int(step_h.value)
            if s != last_step:
                steps.append([4 * cycles, s])
                last_step = s
            if done_cycle is None and int(dut.train_done.value):
                done_cycle = cycles
            if done_cycle is not None and reader is None:
                decisions.append((cycles, int(dec_h.value)))
            if fail_cycle is None and int(dut.train_fail.value):
                fail_cycle = cycles
            end = (done_cycle is not None and words >= done_cycle // 4 + after_done) or \
                  (fail_cycle is not None and words >= fail_cycle // 4 + STOP_AFTER_FAIL) or words >= max_words
            if end and reader is None and (host is None or host.done()):
                reader = cocotb.start_soon(_status(port))
            if reader is not None and reader.done():
                status = reader.result()
                break
        res = dict(status)
        res.update(driver_check(decisions, lane.sent))
        res.update({
            "symbols": 4 * cycles,
            "capture_cycles": cycles,
            "training_symbols": None if done_cycle is None else 4 * done_cycle,
            "fail_symbols": None if fail_cycle is None else 4 * fail_cycle,
            "steps": steps,
            "step_names": list(STEP_NAMES),
            "max_words": max_words,
            "words_after_done": after_done,
            "lane": p.get("lane", LANE_DEFAULT),
            "start_phase_s": float(getattr(lane, "start_phase_s", float("nan"))),
        })
        if trace_csv:
            write_trace(trace_csv, trace, p["channel"], trace_every)
        with open(p["out_json"], "w") as fh:
            json.dump(res, fh, indent=1)

    async def _host_writes(port, writes):
        # the word domain leaves reset two clk_word cycles after clk_word starts: wait four
        for _ in range(4):
            await RisingEdge(port.dut.clk_word)
        for a, v in writes:
            await port.write(a, v)


# ------------------------------------------------------------------ plain Python side

def run_closed_loop(blk_folder, figures, corner_params, channel, offsets, trim_curve, seed, max_words, out_json,
                    build_dir, lane=LANE_DEFAULT, words_after_done=0, reg_writes=(), prbs_seed=0x7F, sources=None,
                    trim_scale=None, pair_gains=None, trace_csv=None, trace_every=TRACE_EVERY_WORDS, setting=None):
    """Build idryx_rx and run the closed loop; returns the results dict (see the module docstring).

    blk_folder: the block data folder (model.blocks.load_inputs); figures: their dict; corner_params: at
    least noise_rms and jitter_ui; channel: one of lanespec.CHANNELS; setting: the CTLE setting that the host
    writes (CTRL.ctle_long, in reg_writes) when the channel has none of its own (mid6, mid8: needed there; the
    lane's start phase is its pulse peak, LaneModel's `setting`); offsets: 28 input-referred offsets (V), or
    4 span codes of 28 (the offsets at each span's references); trim_scale, pair_gains: the lane's (None:
    its defaults; model/frontend.py's LaneModel);
    trim_curve: 64 threshold shifts (V), codes -32..31; seed: the lane's numpy seed; max_words: the run's
    limit in words from reset; out_json: where the cocotb test writes; build_dir: the build folder;
    lane: 'module:Class' of the lane; words_after_done: words run after train_done; reg_writes: (address,
    value) pairs written through the register port after reset; prbs_seed: the bench TX's PRBS7 seed;
    sources: the RTL files (default: rtl/files.f); trace_csv: where the training trace is written (None:
    no trace), one row every trace_every words.
    """
    from model import frontend, lanespec

    lanespec.own_setting(channel, setting)          # an unknown channel or setting, or none on mid6 or mid8, raises
    from model.offsets import N_CODES

    offsets = frontend.check_offsets(offsets).tolist()
    trim_curve = [float(x) for x in trim_curve]
    if len(trim_curve) != N_CODES:
        raise ValueError(f"a {N_CODES}-point trim curve is needed")
    trim_scale = None if trim_scale is None else frontend.check_scale(trim_scale).tolist()
    pair_gains = None if pair_gains is None else [float(x) for x in pair_gains]
    if int(max_words) < 1:
        raise ValueError("max_words must be positive")
    for k in ("noise_rms", "jitter_ui"):
        if k not in corner_params:
            raise KeyError(f"corner_params needs {k}")
    build_dir = os.path.abspath(build_dir)
    os.makedirs(build_dir, exist_ok=True)
    out_json = os.path.abspath(out_json)
    if os.path.exists(out_json):
        os.remove(out_json)
    if trace_csv is not None:
        if int(trace_every) < 1:
            raise ValueError("trace_every must be positive")
        trace_csv = os.path.abspath(trace_csv)
        if os.path.exists(trace_csv):
            os.remove(trace_csv)
    params = {
        "blk_folder": os.path.abspath(blk_folder), "figures": dict(figures), "corner_params": dict(corner_params),
        "channel": channel, "offsets": offsets, "trim_curve": trim_curve, "seed": int(seed),
        "max_words": int(max_words), "out_json": out_json, "lane": lane,
        "words_after_done": int(words_after_done), "reg_writes": [[int(a), int(v)] for a, v in reg_writes],
        "prbs_seed": int(prbs_seed), "trim_scale": trim_scale, "pair_gains": pair_gains,
        "trace_csv": trace_csv, "trace_every": int(trace_every), "setting": setting,
    }
    ppath = os.path.join(build_dir, "cosim_params.json")
    with open(ppath, "w") as fh:
        json.dump(params, fh)
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    srcs = list(sources) if sources is not None else cocotb_run.rtl_files()
    tests, failed = cocotb_run.run(TOP, srcs, "model.cosim", build_dir, testcase="closed_loop",
                                   extra_env={ENV_PARAMS: ppath})
    if failed:
        raise RuntimeError(f"the closed-loop test failed (see {build_dir}/sim.log)")
    if not os.path.isfile(out_json):
        raise RuntimeError(f"the closed-loop test wrote no results ({out_json})")
    if trace_csv is not None and not os.path.isfile(trace_csv):
        raise RuntimeError(f"the closed-loop test wrote no training trace ({trace_csv})")
    with open(out_json) as fh:
        return json.load(fh)

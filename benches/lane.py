#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The lane bench: the whole transistor lane of Idryx at one corner, judged bit by bit.

Run by signoff as a command bench (one run a corner, in $SIGNOFF_DIR):

    signoff sim signoff/idryx.toml lane --corner tt      (benches/lane.py: steps 1, 3, 4 and 5)

Step 2 is the model bench's (benches/model_bench.py, `signoff sim signoff/idryx.toml model --corner tt`), which
shares step 1 with this one (benches/corner.py); both are listed here so that the steps keep their numbers.

Steps, each of which stops the bench with a non-zero exit when it fails:
  1. block simulations at this corner (model/blocks.py's BLOCK_BENCHES: ctle, th, clk, ladder, comparator),
     each a plain bench deck with the corner's header and cells;
  2. (model bench) the RTL trains itself from reset around the model's lane at this corner, long and short
     channels, with drawn comparator offsets (benches/backend.py), and the model's rows are taken at the
     RTL's settings: ser_long, ser_short, training_symbols and the settings found;
  3. (lane bench) device mismatch: every device of rx_lane gets its threshold offset delvtrand drawn by its
     hierarchical name (benchlib/mismatch.py, seed lanespec.MISMATCH_SEED, sigma {vtsigma}); the 28 comparators
     are measured at this corner with that draw, each at its own reference (benches/slices.py: four slice
     decks side by side, the ladder at the span code where the nominal model's RTL settles, the comparators
     under their lane names; measure_span, each search at the resolution that its use needs): the thresholds
     at trim code 0 and each slice's gain, a first probe at the codes that the comparator bench's trim curve
     predicts, each comparator's trim scale from it, a second probe at the codes predicted with those scales,
     the scales again. The model's comparators are fitted there and pass through the second probe's
     thresholds (model_comparators: offsets at the held node a span code, the trim scales, the slices' gains
     for the calibration pair), and the RTL calibrates each comparator at its reference in the model (cal_ksel,
     the pair) and trains itself around it: the span, taps, sampling phase and trims that the transistor lane
     uses, and the model's eyes at that phase. Where the RTL settles on a span code not yet measured, that
     span is measured and the RTL trained again;
  4. ngspice transients of the bench transmitter (PAM4 PRBS7), the long channel and rx_lane, every
     block in transistors and every device with its mismatch (every unit device simulated; merging the
     parallel units is a record of its own, records/merge_check.py), with the RTL's span and trims and the four bench clock phases placed so that
     each track-and-hold holds the model's sample at the RTL's sampling phase (model/blocks.py's
     bench_clock_fall_s, the one definition of the sampling instant): one PRBS7 run cut into contiguous pieces that run side by side (each piece
     settles for SKIP_SYMBOLS before its count starts, and the counted symbols of the pieces follow one
     another); beside the pieces, the 28 thresholds at the RTL's trims at the span in use (check_at_trims:
     measured where a trim differs from the second probe's code, the second probe's elsewhere; the offset figures:
     each threshold's distance from its target, the calibration pair's voltage at the slice input). Every
     bench clock starts high, so the transient starts from the lane's converged
     operating point; the termination's centre tap and the CTLE's output common mode at t = 0 must match
     the ctle block bench's within OP_TOL_V (check_operating_point);
  5. the SR latches read at each slice's capture time, assembled in symbol order into one stream of
     capture cycles, and passed through the RTL's receive datapath in Icarus (benches/replay.py: capture,
     FFE, look-ahead DFE with the RTL's frozen taps, and the RTL's PRBS7 checker on the counted window's
     words); the model's equaliser must decide the same symbols. The counted window (counted_window) runs
     from the first word after the settling (the taps are frozen from the replay's first cycle, and the
     FFE's span then holds captured codes only) to the last word whose symbols are all counted symbols of
     a piece: words 1..12 with CHUNKS = 4 (192 symbols, 384 bits). The gated count (window_count) compares
     every symbol of those words with the symbol sent at the design's fixed latency (LATENCY_SYMBOLS), the
     words taken from the pieces' counted parts, which must tile the window once: a word left out at an
     edge or inside, or counted twice, fails the bench. The RTL checker's own count is printed beside it:
     it skips its seed and lock words (64 bits) and, after a loss of its lock, the words up to its relock,
     which it counts as lost-lock words; a loss of its lock inside the window fails the bench after the
     figures are printed (checker_failures), as does a checker that never locked.

The channel (channel_asked): the long channel in the long CTLE setting, unless IDRYX_LANE_CHANNEL=short
(`make short`) asks for the short channel in the short setting; then steps 3 and 4 use the short one: the
RTL trains on the short channel (the host writes CTRL.ctle_long = 0, as in the model bench), the
comparators' thresholds are measured at the short setting's CTLE output common mode (the ctle bench's
out_cm_short_v), and the lane's operating point is checked against it.

Two more knobs, each checked (a garbled value fails the bench before any simulation), each without effect
when unset (the sign-off run's lane): IDRYX_MISMATCH_SEED (seed_asked: a whole number) draws the mismatch of
steps 3 and 4 and of the ctle bench under that seed in place of lanespec.MISMATCH_SEED; IDRYX_LANE_MEASURE =
offsets (measure_asked, `make seeds`) stops the bench after step 3 and the thresholds at the RTL's trims:
the offset figures, the model at the measured thresholds and the CTLE's offset are printed, with
lane_pieces_run = 0 and a line saying that the pieces were not run; no transient piece, no replay, and no
bit count (bit_errors, bits_checked and the eyes are not printed at all).

Printed figures (name = number), lane: bit_errors and bits_checked (the gated ones: every bit of the counted
window at the design's fixed latency), window_first_word and window_last_word, checker_bit_errors,
checker_bits_checked and checker_lost_lock_words (the RTL's PRBS7 checker's counts on the same window, not
gated), cpu_s_per_bit (the transients' CPU seconds over the bits simulated), mismatch_seed and mismatch_sigma_mv, eye_th_in_mv and
eye_flash_mv (smallest PAM4 eye height at the track-and-hold input and at the flash, from the
transistors, all four slices' samples pooled), eye_flash_slice<s>_mv and eye_flash_slice_min_mv (the same at
the flash for each slice's own samples: a slice's offset and gain, which its comparators' trims absorb, then
do not close the pooled eye), model_eye_th_in_mv, model_eye_flash_mv, eye_height_error_pct, the settings
used; the offset figures (the row offset_trimmed): worst_untrimmed_mv and worst_trimmed_mv (the largest
|threshold - target| of the 28 at code 0 and at the RTL's trims, at the span in use), trimmed_rms_mv,
thr_<s>_<i>_mv and trimmed_<s>_<i>_mv (each comparator's error), the trim scales, each slice's gain, and the
table offset_table.md in the run folder (docs/offsets.md is made from it by docs/make_tables.py);
search_resolution_<search>_mv and trimmed_checked (search_figures: each search's resolution, and how many
thresholds at the trims the check measured);
th_track_delay_ps and the clock's delay at each slice's ck pin as the lane loads it (clk_delay_lane_ps,
against the clk bench's clk_delay_fall_ps); rtl_training_finished; each phase's CPU seconds (cpu_s_<phase>:
the ngspice runs' own, by run folder) and their sum cpu_s; lane_pieces_run (the transient pieces simulated);
trim_wanted_min, trim_wanted_max and trims_wanted_outside (wanted_trim_codes: the code that would cancel each
comparator's untrimmed error at its measured trim scale, and how many of the 28 round to a code outside
-32..31); model_ser_fitted_<channel> (the training's SER estimate at the fitted model's comparators),
model_ser_measured_<channel> and model_margin_measured_<channel>_mv (model/study.py's study_ser at the RTL's
settings with the comparators at the 28 thresholds measured at the RTL's trims, model_at_thresholds: the
channel in use only; the other channel's would need the thresholds measured at its own trims and common
mode); ctle_offset_long_mv, ctle_offset_short_mv (the CTLE's differential dc output with the lane's draws,
at the slice inputs: not in the model, and not cancelled by the comparators' trims) and ctle_offset_in_long_mv,
ctle_offset_in_short_mv (referred to its input, ctle_offsets). Model bench: backend.model_figures and its CPU
seconds.
"""
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import mismatch, netlist, provenance, spice  # noqa: E402
from benches import backend, replay, slices, txgen  # noqa: E402
from benches.corner import (BenchError, Phases, deck_body, env, header_and_cells, print_cpu,  # noqa: E402
                            print_figures, run_ngspice, say, start)
from model import blocks, equaliser, lanespec, measure, offsets, prbs, study  # noqa: E402

UI = lanespec.UI
WORD = lanespec.WORD_SYMBOLS
CHUNKS = 4                    # contiguous pieces of one PRBS7 run, simulated side by side (the sign-off
                              # run's count: four use the cores that the threshold searches leave idle; `make
                              # lane-long` sets more with IDRYX_LANE_PIECES, see pieces_asked())
COUNT_PER_CHUNK = 48          # symbols counted in each piece: 192 in all (12 words of the logic, 384 bits, the
                              # specification's 254 with margin); whole words, so whole slices too
SKIP_SYMBOLS = 16             # settling before counting in each piece (channel memory, equaliser window):
                              # one word, so that the counted window starts on a word of the logic
TAIL_SYMBOLS = 4              # sent after the last counted symbol (the FFE's pre-cursor)
LATENCY_SYMBOLS = 0           # the design's latency from a captured code to its decision, symbols: the
                              # equaliser's decision n is on symbol n (fixed, printed; never searched): the
                              # replay counts words from the DFE's first valid word, which absorbs the
                              # pipeline's clk_word registers (benches/replay.py)
T0 = 200e-12                  # first TX edge of each piece
TSTEP, TMAX = spice.TSTEP, spice.TMAX    # the lane's transient settings (benchlib/spice.py)
CLK_EDGE = 20e-12             # bench clock edges, 0-100 %
OP_OPTIONS = spice.OP_OPTIONS
CLK_RSRC = spice.CLK_RSRC
PRBS_SEED = lanespec.PRBS_SEED_LANE
OP_TOL_V = 0.005              # the lane's operating point against the ctle bench's, V (check_operating_point)
# The figures that the lane deck prints from the transient's first point (t = 0, its operating point).
OP_FIGURES = ("op_time_s", "op_term_vcm_v", "op_out_cm_v")


# The lane's instance path of each block that the ctle bench holds (its instances X<block>_l and X<block>_s,
# and the track-and-hold loads Xth<k>_l / Xth<k>_s standing for slice k's).
CTLE_BENCH_BLOCKS = {"rx_pad": "xlane.xafe.xpad", "rx_term": "xlane.xafe.xterm", "ctle": "xlane.xafe.xctle",
                     "bias_gen": "xlane.xafe.xbias"}


@netlist.reraise_as(BenchError)
def ctle_bench_mismatch(cells_text, seed, sigma):
    """Alter lines that give the ctle bench's blocks the lane's draws (mismatch.mapped_alter_lines): its pad,
    termination, CTLE and bias copies (long and short) take xlane.xafe's, its track-and-hold loads Xth<k> slice
    k's. Every instance of the deck must be one of these (else BenchError)."""
    body = deck_body(os.path.join(ROOT, "benches", "ctle.sp"))
    subs = mismatch.subcircuits(cells_text)
    inst = []
    for card in netlist.logical_lines(body):
        if not card.lower().startswith("x"):
            continue
        x = netlist.instance(card)
        name, sub = x.name.lower(), x.cell
        if sub in CTLE_BENCH_BLOCKS:
            inst.append((name, sub, CTLE_BENCH_BLOCKS[sub]))
        elif sub == "th_slice" and name[:3] == "xth" and name[3:4].isdigit():
            inst.append((name, sub, f"xlane.xs{name[3]}.xth"))
        else:
            raise BenchError(f"the ctle bench's instance {x.name} ({sub}) has no place in the lane")
    if not any(sub == "ctle" for _, sub, _ in inst):
        raise BenchError("the ctle bench holds no ctle")
    return mismatch.mapped_alter_lines(subs, inst, seed, sigma)


# The CTLE's own offset with the lane's draws: control lines run in the ctle bench after its mismatch alters,
# an operating point of their own before the bench's, whose differential dc at the CTLE's outputs and at its
# inputs (the pads, held at the termination's centre tap through the AC coupling) the bench does not print.
CTLE_OFFSET_LINES = (
    "op",
    "let ctle_out_offset_long_v = v(outp_l) - v(outn_l)",
    "let ctle_pad_offset_long_v = v(padp_l) - v(padn_l)",
    "let ctle_out_offset_short_v = v(outp_s) - v(outn_s)",
    "let ctle_pad_offset_short_v = v(padp_s) - v(padn_s)",
    "print ctle_out_offset_long_v",
    "print ctle_pad_offset_long_v",
    "print ctle_out_offset_short_v",
    "print ctle_pad_offset_short_v",
)
CTLE_OFFSET_FIGURES = ("ctle_out_offset_long_v", "ctle_pad_offset_long_v", "ctle_out_offset_short_v",
                       "ctle_pad_offset_short_v", "dc_gain_long_db", "dc_gain_short_db")


def ctle_offsets(figures):
    """The CTLE's offset in each setting from the ctle bench's figures (CTLE_OFFSET_LINES, its dc gains):
    ctle_offset_<setting>_mv, the differential dc at its outputs (the slice inputs: every symbol the
    comparators see is shifted by it, and their trims, found at the calibration pair, do not cancel it), and
    ctle_offset_in_<setting>_mv, referred to its input: out / A_dc - the pads' differential dc (its own part,
    not the termination's). A missing or non-finite figure raises."""
    for name in CTLE_OFFSET_FIGURES:
        if name not in figures or not np.isfinite(figures[name]):
            raise BenchError(f"the ctle block bench gave no {name}")
    out = {}
    for st in ("long", "short"):
        vout = float(figures[f"ctle_out_offset_{st}_v"])
        gain = 10 ** (float(figures[f"dc_gain_{st}_db"]) / 20)
        out[f"ctle_offset_{st}_mv"] = vout * 1e3
        out[f"ctle_offset_in_{st}_mv"] = (vout / gain - float(figures[f"ctle_pad_offset_{st}_v"])) * 1e3
    return out


def clock_sources(t_fall0, vdd, tstop):
    """Four bench phases: 2 GHz, 50 % duty, 20 ps edges, 100 ohm source; phase s's 50 % falling crossing
    at t_fall0 + s*UI (mod 500 ps). Slice s then samples symbols n = s mod 4.

    Every phase starts high (PULSE from vdd to 0: first edge a fall at its td), so at t = 0, where ngspice
    solves the operating point, every track-and-hold tracks and every comparator is strobed. With every
    phase low at t = 0 (the slices holding, the comparators in reset) the operating point found a singular
    matrix at the trim varactors' internal nodes, gmin and source stepping failed and ngspice fell back to
    a transient op whose state was not the circuit's (the design-failure note on the lane's operating
    point, in docs/failures)."""
    period = 4 * UI
    pw = period / 2 - CLK_EDGE          # the low part; 50 % crossings 250 ps apart
    lines = []
    for s in range(4):
        fall50 = t_fall0 + s * UI
        td = (fall50 - CLK_EDGE / 2) % period
        lines.append(f"Vck{s} cks{s} 0 PULSE({vdd} 0 {td:.6e} {CLK_EDGE:.3e} {CLK_EDGE:.3e} {pw:.6e} {period:.6e})")
        lines.append(f"Rck{s} cks{s} ck{s} {CLK_RSRC}")
    return "\n".join(lines)


def lane_tstop(n_symbols, phase_s):
    """The transient runs until the last symbol's decision has been captured (three UI after its sample)."""
    return T0 + (n_symbols - 1) * UI + phase_s + 5 * UI


def trim_nets(codes):
    """The 168 trim nets of rx_lane (tr{s}_{i}_{b}, slice s, comparator i, bit b, LSB first) for 28 codes
    c = 7*s + i in two's complement: vsup for a 1, 0 for a 0."""
    codes = [int(c) for c in codes]
    if len(codes) != 28 or any(not -32 <= c <= 31 for c in codes):
        raise BenchError("28 trim codes in -32..31 are needed")
    return " ".join("vsup" if ((c & 63) >> b) & 1 else "0" for c in codes for b in range(6))


def lane_deck(symbols, model_out, figures, vdd, channel="long", long_setting=True, mismatch_lines=()):
    """The transient deck: TX, the channel (`long` or `short`), rx_lane in the CTLE setting given and the
    bench clocks; model_out gives phase_s (the sampling instant after each symbol's launch), span_code and
    the 28 trims. `mismatch_lines`: control lines run before the transient (benchlib/mismatch.py's alter
    lines, each device's threshold offset by its hierarchical name); none gives nominal devices."""
    if channel not in ("long", "short"):
        raise BenchError(f"no channel {channel!r}: long or short")
    n = len(symbols)
    tstop = lane_tstop(n, model_out["phase_s"])
    # Where the switch must open for symbol 0, and where the bench edge goes to make it so.
    t_sample0 = T0 + model_out["phase_s"]
    t_fall0 = blocks.bench_clock_fall_s(t_sample0, figures)
    span = int(model_out["span_code"])
    # The supply net is vsup, not vdd: in ngspice 45 a net of the deck that bears a .param's name (vdd is
    # one) and reaches a subcircuit of about a hundred ports or more, as rx_lane is, arrives inside as the
    # literal node "{vdd}", and the lane runs unpowered (the design-failure note on the unpowered lane,
    # in docs/failures).
    s0 = "vsup" if span & 1 else "0"
    s1 = "vsup" if span & 2 else "0"
    qs = " ".join(f"q{s}_{i}" for s in range(4) for i in range(7))
    trims = trim_nets(model_out["trims"])
    probes = ["v(xlane.cp)", "v(xlane.cn)"] + [f"v(xlane.xs{s}.hp) v(xlane.xs{s}.hn)" for s in range(4)]
    qvec = " ".join(f"v(q{s}_{i})" for s in range(4) for i in range(7))
    setting = "vsup" if long_setting else "0"
    alters = "\n".join(mismatch_lines)
    text = f"""* Idryx lane: PAM4 PRBS7, {channel} channel, rx_lane in transistors
{header_and_cells()}.include {ROOT}/channels/chan_{channel}.sp
.include {ROOT}/circuits/rx_afe.sp
.include {ROOT}/circuits/adc_slice.sp
.include {ROOT}/circuits/rx_lane.sp
Vsup vsup 0 {{vdd}}
{txgen.tx_netlist(list(prbs.symbol_levels(symbols)), ui=UI, t0=T0)}
Xch txp txn padp padn chan_{channel}
{clock_sources(t_fall0, vdd, tstop)}
Xlane padp padn ck0 ck1 ck2 ck3 {setting} {s0} {s1} 0 0 {qs}
+ {trims}
+ vsup 0 {' '.join(['0'] * 7)} rx_lane
.options klu method=trap {OP_OPTIONS}
.tran {TSTEP:.3e} {tstop:.6e} 0 {TMAX:.3e}
.control
set wr_singlescale
set wr_vecnames
* keep only the vectors that this .control reads (all of them took 2.8 GB a piece)
save {qvec} {' '.join(probes)} v(xlane.xafe.vcm) {' '.join(TAIL_PROBES)} {' '.join(CK_PROBES)}
{alters}
run
* the transient's first point is its operating point (checked against the ctle bench's)
let op_time_s = time[0]
let op_term_vcm_v = v(xlane.xafe.vcm)[0]
let op_out_cm_v = (v(xlane.cp)[0] + v(xlane.cn)[0]) / 2
print op_time_s
print op_term_vcm_v
print op_out_cm_v
linearize
wrdata lane_q.txt {qvec}
wrdata lane_analog.txt {' '.join(probes)}
wrdata lane_tail.txt {' '.join(TAIL_PROBES)}
wrdata lane_ck.txt {' '.join(CK_PROBES)}
echo "lane_tran_done = 1"
.endc
"""
    return text, t_sample0, tstop


def lane_devices(cells_text):
    """The hierarchical names of every device of rx_lane as the lane deck instantiates it (xlane...)."""
    parents = [open(os.path.join(ROOT, "circuits", p + ".sp")).read() for p in ("rx_afe", "adc_slice", "rx_lane")]
    return [n for n, _ in mismatch.devices(mismatch.subcircuits(cells_text, *parents), "rx_lane", "xlane")]


def lane_mismatch(cells_text, seed, sigma):
    """The alter lines of the lane deck: every unit device of rx_lane its drawn threshold offset, one line a
    device (benchlib/mismatch.py)."""
    return mismatch.alter_lines(lane_devices(cells_text), seed, sigma)


# The CTLE's tails: their drain nodes (the pair's sources; the tails' sources are at vss) and the saturation
# voltage (BSIM-CMG's vdssat) of the first unit of each side's 160 (every unit sees the same Vds; its own vdssat
# differs from the others' by its drawn threshold only).
TAIL_PROBES = ("v(xlane.xafe.xctle.sp)", "v(xlane.xafe.xctle.sn)", "@n.xlane.xafe.xctle.ntp1[vdssat]",
               "@n.xlane.xafe.xctle.ntn1[vdssat]")


# Each slice's sampling clock at its th_slice's ck pin (adc_slice's net ck, from its sampling clk_buf).
CK_PROBES = tuple(f"v(xlane.xs{s}.ck)" for s in range(4))


def falling_crossing(t, y, level, t_from):
    """The first falling crossing of `level` by y(t) at or after t_from (linear between samples)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    k = np.flatnonzero((t[:-1] >= t_from) & (y[:-1] > level) & (y[1:] <= level))
    if k.size == 0:
        raise BenchError(f"no falling crossing of {level:.3f} V after {t_from:.4e} s")
    i = int(k[0])
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def clock_delays(folder, t_fall0, vdd):
    """Each slice's delay (s) from its bench phase's 50 % falling crossing (slice s: t_fall0 + s UI, the
    first after the transmitter starts) to the 50 % falling crossing at its th_slice's ck pin, read from the
    piece's lane_ck.txt: the clock buffer's delay as the lane loads it."""
    t, ck = read_table(os.path.join(folder, "lane_ck.txt"), [f"ck{s}" for s in range(4)])
    out = []
    for s in range(4):
        edge = t_fall0 + s * UI
        while edge < T0:
            edge += 4 * UI
        out.append(falling_crossing(t, ck[:, s], vdd / 2, edge) - edge)
    return np.array(out)


def tail_headroom(t, vds_p, vds_n, sat_p, sat_n, t_from):
    """The CTLE tails' least headroom from t_from on: min over time and side of Vds - vdsat (V; negative when a
    tail leaves saturation). Returns (headroom, that side's Vds, its vdsat) at the worst instant."""
    t = np.asarray(t, float)
    arr = [np.asarray(a, float) for a in (vds_p, vds_n, sat_p, sat_n)]
    if t.ndim != 1 or any(a.shape != t.shape for a in arr) or not np.all(np.isfinite(np.vstack(arr))):
        raise BenchError("the tail waveforms must be finite and on one time axis")
    keep = t >= t_from
    if not np.any(keep):
        raise BenchError("no tail sample after the settling time")
    hp, hn = arr[0][keep] - arr[2][keep], arr[1][keep] - arr[3][keep]
    if hp.min() <= hn.min():
        k = int(np.argmin(hp))
        return float(hp[k]), float(arr[0][keep][k]), float(arr[2][keep][k])
    k = int(np.argmin(hn))
    return float(hn[k]), float(arr[1][keep][k]), float(arr[3][keep][k])


def read_table(path, names):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames: time, then the named vectors.

    The parsing is model.measure.read_wrdata's (missing file, unparsed line, NaN, wrong column count);
    here the header must also name exactly the scale and the vectors asked for."""
    try:
        t, data = measure.read_wrdata(path, len(names))
        with open(path) as fh:
            head = fh.readline().split()
    except (ValueError, FileNotFoundError) as exc:
        raise BenchError(str(exc)) from exc
    if len(head) != len(names) + 1:
        raise BenchError(f"{path}: header {head[:4]}... names {len(head)} columns, not {len(names) + 1}")
    return t, data


def sample(t, y, times):
    if times.min() < t[0] or times.max() > t[-1]:
        raise BenchError("a sampling instant lies outside the transient")
    return np.interp(times, t, y)


def check_bias(t, an, vdd, folder):
    """Fails unless the lane ran powered and biased: the CTLE outputs' common mode between 40 % and 95 % of
    vdd (its resistive loads hang from vdd) and every slice's held common mode above 15 % of vdd, over the
    second half of the run. An unpowered or floating lane gives codes that can look like data."""
    late = t >= t[-1] / 2
    cm_ctle = float(np.mean((an[late, 0] + an[late, 1]) / 2))
    if not 0.4 * vdd <= cm_ctle <= 0.95 * vdd:
        raise BenchError(f"in {folder} the CTLE output common mode is {cm_ctle:.4f} V: the lane is not biased")
    for s in range(4):
        cm_hold = float(np.mean((an[late, 2 + 2 * s] + an[late, 3 + 2 * s]) / 2))
        if cm_hold < 0.15 * vdd:
            raise BenchError(f"in {folder} slice {s} holds a common mode of {cm_hold:.4f} V: not biased")


def check_operating_point(op, figures, tol=OP_TOL_V):
    """Fails unless the lane's transient started from the front end's converged operating point.

    `op`: the lane run's printed figures (OP_FIGURES, from the transient's first point, t = 0, before the
    first TX edge at T0); `figures`: the ctle block bench's at the same corner (`term_vcm_v`, `out_cm_v`,
    the same cells solved by a plain op). The termination's centre tap and the CTLE's output common mode
    must each lie within `tol` of the bench's. Why 5 mV: at t = 0 every bench clock is high, so the four
    track-and-holds track as in the ctle bench, and the lane adds only the comparators' gates and the
    ladder, which carry no dc into these nodes; converged runs agree to well under 1 mV (the solver's
    relative tolerance of 1e-3 allows 0.5 mV at 0.5 V). The non-converged starts seen were 56 and 134 mV
    off at the centre tap (28 ns to settle) and 10 and 38 mV at the CTLE output (tt, ff). Returns the
    figures and their deviations (V); a missing or non-finite figure raises."""
    names = {"op_term_vcm_v": "term_vcm_v", "op_out_cm_v": "out_cm_v"}
    for name in OP_FIGURES:
        if name not in op or not np.isfinite(op[name]):
            raise BenchError(f"the lane run printed no operating-point figure {name}")
    if abs(op["op_time_s"]) > 1e-15:
        raise BenchError(f"the operating-point figures come from t = {op['op_time_s']:.3e} s, not t = 0")
    out = {}
    for lane_name, bench_name in names.items():
        if bench_name not in figures or not np.isfinite(figures[bench_name]):
            raise BenchError(f"the ctle block bench gave no {bench_name}")
        dev = float(op[lane_name]) - float(figures[bench_name])
        out[lane_name] = float(op[lane_name])
        out[lane_name[:-2] + "_dev_v"] = dev
        if abs(dev) > tol:
            raise BenchError(f"the lane's operating point is not the front end's: {lane_name} = "
                             f"{op[lane_name]:.4f} V against {bench_name} = {figures[bench_name]:.4f} V in "
                             f"the ctle bench ({dev * 1e3:+.1f} mV, more than {tol * 1e3:.0f} mV)")
    return out


OP_LOG = ("gmin stepping", "source stepping", "transient op", "singular matrix", "no convergence")


def op_log_lines(folder):
    """The run log's lines about how ngspice reached the operating point (for the bench's progress)."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path, errors="replace") as fh:
        return [ln.strip() for ln in fh if any(k in ln.lower() for k in OP_LOG)]


def capture(folder, symbols, t_sample0, tstop, vdd):
    """Reads one piece's transient: the 28 latches at each symbol's capture time, thermometer to codes,
    and the analog samples for the eyes. Returns (symbol indices, thermometer bits (symbols, 7), codes,
    CTLE-output samples, held samples, the CTLE tails' least headroom from the first sample on (tail_headroom))."""
    tq, q = read_table(os.path.join(folder, "lane_q.txt"), [f"q{s}_{i}" for s in range(4) for i in range(7)])
    # linearize puts the last point on the TSTEP grid, up to one step before tstop; an analysis that
    # stopped early ends further back (and its abort is also caught in the log).
    if tq[-1] < tstop - 1.5 * TSTEP:
        raise BenchError(f"the transient in {folder} stopped at {tq[-1]:.4e} s, short of {tstop:.4e} s")
    ta, an = read_table(os.path.join(folder, "lane_analog.txt"),
                        ["cp", "cn"] + [f"{x}{s}" for s in range(4) for x in ("hp", "hn")])
    check_bias(ta, an, vdd, folder)
    tt_, tl = read_table(os.path.join(folder, "lane_tail.txt"), ["sp", "sn", "satp", "satn"])
    tail = tail_headroom(tt_, tl[:, 0], tl[:, 1], tl[:, 2], tl[:, 3], t_sample0)
    n_idx = np.arange(len(symbols))
    t_samp = t_sample0 + n_idx * UI
    keep = t_samp + 3 * UI <= tq[-1]                  # symbols whose capture lies inside the run
    n_idx, t_samp = n_idx[keep], t_samp[keep]
    # Slice s = n mod 4 decides one UI after sampling; its latches hold until its next strobe, 500 ps
    # later. They are read in the middle of that window, two UI after the strobe.
    t_cap = t_samp + 3 * UI
    therm = np.zeros((len(n_idx), 7), dtype=int)
    for j, (n, tc) in enumerate(zip(n_idx, t_cap)):
        s = n % 4
        levels = np.array([np.interp(tc, tq, q[:, 7 * s + i]) for i in range(7)])
        therm[j] = (levels > vdd / 2).astype(int)
    codes = measure.therm_to_code(therm)
    # Eyes: the CTLE output (track-and-hold input) at each sampling instant, and the slice's held value
    # 0.8 UI after it, just before its comparators fire.
    vin = sample(ta, an[:, 0] - an[:, 1], t_samp)
    vhold = np.array([np.interp(t + 0.8 * UI, ta, an[:, 2 + 2 * (n % 4)] - an[:, 3 + 2 * (n % 4)])
                      for n, t in zip(n_idx, t_samp)])
    return n_idx, therm, codes, vin, vhold, tail


def pieces_asked(environ=os.environ):
    """The number of pieces: IDRYX_LANE_PIECES if set (a whole number 1..64), else CHUNKS."""
    val = environ.get("IDRYX_LANE_PIECES")
    if val is None or val == "":
        return CHUNKS
    if not val.isdigit() or not 1 <= int(val) <= 64:
        raise BenchError(f"IDRYX_LANE_PIECES = {val!r}: a whole number of pieces from 1 to 64 is needed")
    return int(val)


def seed_asked(environ=os.environ):
    """The mismatch seed: IDRYX_MISMATCH_SEED if set (a whole number, digits 0-9 only), else
    lanespec.MISMATCH_SEED (the sign-off run's)."""
    val = environ.get("IDRYX_MISMATCH_SEED")
    if val is None or val == "":
        return lanespec.MISMATCH_SEED
    if not re.fullmatch(r"[0-9]{1,18}", val):
        raise BenchError(f"IDRYX_MISMATCH_SEED = {val!r}: a whole number is needed")
    return int(val)


MEASURE_MODES = ("offsets",)


def measure_asked(environ=os.environ):
    """The measurement-only mode: IDRYX_LANE_MEASURE = offsets stops the bench once the thresholds at the
    logic's trims are measured and their figures printed (no transient pieces, no replay, no bit count);
    unset or empty: the whole lane (None)."""
    val = environ.get("IDRYX_LANE_MEASURE")
    if val is None or val == "":
        return None
    if val not in MEASURE_MODES:
        raise BenchError(f"IDRYX_LANE_MEASURE = {val!r}: {' or '.join(MEASURE_MODES)} (or unset) is needed")
    return val


def channel_asked(environ=os.environ):
    """The channel, run in its own CTLE setting: IDRYX_LANE_CHANNEL if set (long or short), else long."""
    val = environ.get("IDRYX_LANE_CHANNEL")
    if val is None or val == "":
        return "long"
    if val not in ("long", "short"):
        raise BenchError(f"IDRYX_LANE_CHANNEL = {val!r}: long or short is needed")
    return val


def symbol_source(n_symbols, chunks=CHUNKS, count=COUNT_PER_CHUNK, skip=SKIP_SYMBOLS):
    """For each symbol g of the whole run, the piece whose transient decides it and its index there: the
    counted part of piece c is g in [c*count + skip, (c+1)*count + skip); piece 0 also gives the settling
    before, the last piece the tail after."""
    g = np.arange(n_symbols)
    c = np.clip((g - skip) // count, 0, chunks - 1)
    return c, g - c * count


def stream(results, n_symbols):
    """The whole run's thermometer rows, CTLE-output and held samples in symbol order (symbol_source)."""
    piece, local = symbol_source(n_symbols, chunks=len(results))
    therm = np.zeros((n_symbols, 7), dtype=int)
    vin = np.zeros(n_symbols)
    vhold = np.zeros(n_symbols)
    for g, (c, n) in enumerate(zip(piece, local)):
        n_idx, th, _, vi, vh = results[c][:5]
        where = np.flatnonzero(n_idx == n)
        if where.size != 1:
            raise BenchError(f"piece {c} captured no decision for its symbol {n}")
        therm[g], vin[g], vhold[g] = th[where[0]], vi[where[0]], vh[where[0]]
    return therm, vin, vhold


def to_cycles(therm):
    """Thermometer rows in symbol order -> capture cycles of 28 bits (therm[7*s + i], slice s = symbol mod
    4), padded with the last cycle to whole words of the logic."""
    n = therm.shape[0]
    if n % 4:
        raise BenchError("the run must hold whole capture cycles")
    cycles = therm.reshape(-1, 28)
    pad = (-cycles.shape[0]) % (WORD // 4)
    return np.vstack([cycles, np.repeat(cycles[-1:], pad, axis=0)])


FFE_BACK_SYMBOLS = 3          # the FFE's post-cursor taps reach three symbols back (taps 2..4; tap 0 is one
                              # symbol ahead, which TAIL_SYMBOLS covers at the end)


def piece_words(chunks, count=COUNT_PER_CHUNK, skip=SKIP_SYMBOLS, word=WORD):
    """The words of the logic that each piece's counted symbols make: piece c counts the run's symbols
    [c*count + skip, (c+1)*count + skip) (symbol_source), i.e. whole words when skip and count are whole
    words. Returns one list of word indices a piece."""
    if chunks < 1 or skip % word or count % word or count <= 0:
        raise BenchError(f"the pieces' counted symbols must be whole words of {word} (skip {skip}, count {count})")
    return [list(range((c * count + skip) // word, ((c + 1) * count + skip) // word)) for c in range(chunks)]


def counted_window(chunks, count=COUNT_PER_CHUNK, skip=SKIP_SYMBOLS, tail=TAIL_SYMBOLS, word=WORD):
    """The counted window (first, last word of the logic), from the first word after the settling (the taps
    are frozen from the first cycle in the replay, and the FFE's window then holds captured codes only) to
    the last word whose symbols are all counted symbols of a piece (the tail's symbols give its last
    pre-cursor)."""
    if skip < word or skip < FFE_BACK_SYMBOLS or tail < 1:
        raise BenchError(f"the settling ({skip} symbols) must fill a word and the FFE's span; the tail must "
                         f"hold the last pre-cursor ({tail} symbols)")
    words = piece_words(chunks, count, skip, word)
    return words[0][0], words[-1][-1]


def check_window(words, first, last):
    """The words counted must be first..last, each once: a word left out (at an edge or inside) or counted
    twice raises BenchError."""
    words = [int(w) for w in words]
    twice = sorted({w for w in words if words.count(w) > 1})
    if twice:
        raise BenchError(f"words {twice} are counted more than once")
    missing = sorted(set(range(first, last + 1)) - set(words))
    if missing:
        raise BenchError(f"words {missing} of the counted window {first}..{last} are not counted")
    outside = sorted(set(words) - set(range(first, last + 1)))
    if outside:
        raise BenchError(f"words {outside} lie outside the counted window {first}..{last}")


def window_count(sent, decisions, words, first, last, lag=LATENCY_SYMBOLS, word=WORD):
    """The gated count: bit errors at the design's fixed latency (decisions[n + lag] is the decision on sent
    symbol n) over every symbol of the counted words, which must be the window first..last, each once
    (check_window). Returns dict(bit_errors, bits_checked, per_word {word: bit errors}); bits_checked is
    2 * word * (last - first + 1) by construction and checked."""
    check_window(words, first, last)
    sent = np.asarray(sent)
    decisions = np.asarray(decisions)
    per_word = {}
    for w in words:
        lo, hi = w * word, (w + 1) * word
        if hi > sent.size or hi + lag > decisions.size:
            raise BenchError(f"word {w} lies beyond the {sent.size} symbols sent or the decisions")
        c = measure.count_bits(sent[lo:hi], decisions[lo + lag:hi + lag], lag=0, skip=0, min_symbols=word)
        per_word[w] = c.bit_errors
    bits = 2 * word * len(per_word)
    if bits != 2 * word * (last - first + 1):
        raise BenchError(f"{bits} bits counted in the window {first}..{last}")
    return {"bit_errors": int(sum(per_word.values())), "bits_checked": bits, "per_word": per_word}


def checker_failures(rtl):
    """What the RTL's checker says about the counted window: a list of messages (empty when it locked and
    never lost its lock there). A lost lock means that the checker's own count left words out; the gated
    count is the fixed-latency one, but the bench fails on it all the same (after its figures are printed)."""
    bad = []
    for key in ("lock", "lost_words", "bit_errors", "bits_checked"):
        if key not in rtl or rtl[key] is None:
            bad.append(f"the RTL's checker gave no {key}")
    if bad:
        return bad
    if int(rtl["lock"]) != 1:
        bad.append("the RTL's PRBS7 checker did not lock on the transistor lane's decisions")
    if int(rtl["lost_words"]) != 0:
        bad.append(f"the RTL's PRBS7 checker lost its lock inside the counted window: {int(rtl['lost_words'])} "
                   f"words seen unlocked after its first lock, whose errors its own count leaves out")
    return bad


# ---------------------------------------------------------------- the comparators at their own references
# Search brackets (half-widths) and steps, each from what the bench already knows at that point; a threshold
# outside its bracket widens it by the bracket's width, with as many steps again, searching only the comparators
# that widened (benches/slices.py's bisect), so each bracket holds the spread that the knowledge before it
# leaves. Each threshold is measured once, at the resolution (2 * half / 2**steps) that its use needs. The
# trim's step at the references is 5 to 11 mV (the comparator bench's 3 to 5.5 mV a code times the trim scales
# of 1 to 1.9 measured there), and a figure is judged to 1 mV (a twelfth of the 12 mV offset row):
UNTRIMMED_HALF_V, UNTRIMMED_STEPS = 0.192, 7    # code 0, about each comparator's target (errors to 160 mV at span
                                                # code 3, tt): 3 mV. It gives the first probe's codes (about a
                                                # step) and the trim scale's fit over the second probe's shift
                                                # (tens of mV); the model passes through the second probe's
                                                # threshold (anchored_thr0), so its error reaches the model only
                                                # as the scale's, scaled by how far the logic's code lies from the
                                                # second probe's
PROBE1_HALF_V, PROBE1_STEPS = 0.128, 5          # the first probe, from the comparator bench's curve alone (the
                                                # scales at the references run from 0.7 to 1.9, up to 100 mV off
                                                # the curve's prediction): 8 mV, since it only aims the second
                                                # probe, whose bracket holds the aim's error (up to 22 mV at tt);
                                                # only where the curve may miss that bracket (curve_may_miss)
PROBE2_HALF_V, PROBE2_STEPS = 0.024, 6          # the second probe, from the first's scale: 0.75 mV; the model's
                                                # scale and threshold there, and the threshold at the logic's trims
                                                # wherever a trim is this probe's code (check_at_trims)
CHECK_HALF_V, CHECK_STEPS = 0.008, 4            # the logic's trims where they differ from the second probe's
                                                # codes, about the fitted model's prediction (its error up to
                                                # 4.5 mV): 1 mV
ANCHOR_AT_PROBE2 = True                         # the model through the second probe's thresholds (anchored_thr0)
SCALE_MIN, SCALE_MAX = 0.33, 3.0     # a measured trim scale is held inside these (and counted when outside):
                                     # at the references they run from 0.7 to 1.9 (tt); a trim that pulls the
                                     # wrong way or barely moves is held, counted and left to the check
SCALE_MIN_SHIFT_V = 0.004            # below this nominal shift a probe does not measure the scale (kept)


def pair_targets(figures, span):
    """The 28 comparators' targets at the slice input (V, c = 7 s + i) at span code `span`: comparator i's
    ladder threshold T_i(span) over the track-and-hold's design gain, the calibration pair's voltage there
    (model/frontend.py's pair, cal_ref's ratio)."""
    thr = blocks.ladder_thresholds(figures)
    return np.tile(thr[slices.check_span(span)] / lanespec.CAL_G0, lanespec.N_SLICES)


def held_offsets(thr0, gains, figures, span):
    """The model's comparator offsets at span code `span` (V at the held node, model/frontend.py):
    off_c = g_s * thr0_c - T_i(span), so that the model's comparator decides where the transistor one does."""
    thr = blocks.ladder_thresholds(figures)[slices.check_span(span)]
    return np.asarray(thr0, float) * np.repeat(np.asarray(gains, float), 7) - np.tile(thr, lanespec.N_SLICES)


def predicted(thr0, gains, scale, curve, codes):
    """The fitted model's threshold at the slice input at trim codes `codes`: thr0 + a_c shift(code) / g_s."""
    g = np.repeat(np.asarray(gains, float), 7)
    return np.asarray(thr0, float) + np.asarray(scale, float) * offsets.trim_shift(curve, codes) / g


def probe_codes(thr0, gains, scale, curve, targets):
    """The trim codes that put each comparator's fitted threshold nearest its target (model/offsets.py's
    calibrate on the held-node error g_s (thr0 - target) / a_c)."""
    g = np.repeat(np.asarray(gains, float), 7)
    err = g * (np.asarray(thr0, float) - np.asarray(targets, float)) / np.asarray(scale, float)
    return offsets.calibrate(err, curve)


def fit_scales(thr0, thr_p, gains, codes, curve, scale_before):
    """Each comparator's trim scale at its reference from a probe: a_c = g_s (thr_p - thr0) / shift(code)
    (the comparator bench's shift, no mismatch); a comparator whose probe's nominal shift is under
    SCALE_MIN_SHIFT_V keeps scale_before. Held inside SCALE_MIN..SCALE_MAX; returns (scales, how many held)."""
    nominal = offsets.trim_shift(curve, offsets.check_trims(codes))
    g = np.repeat(np.asarray(gains, float), 7)
    measured = g * (np.asarray(thr_p, float) - np.asarray(thr0, float))
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(scale_before)):
        raise BenchError("a threshold, gain or scale is not finite")
    scale = np.asarray(scale_before, float).copy()
    big = np.abs(nominal) >= SCALE_MIN_SHIFT_V
    scale[big] = measured[big] / nominal[big]
    held = int(np.sum((scale < SCALE_MIN) | (scale > SCALE_MAX)))
    return np.clip(scale, SCALE_MIN, SCALE_MAX), held


def measure_span(work, span, figures, curve, vcm, vdd, cells_text, seed, sigma, phases):
    """The 28 comparators at their references at span code `span`, untrimmed and at two probe codes: the
    thresholds at code 0 (with each slice's gain), a first probe at the codes that the comparator bench's
    trim curve predicts, the trim scales from it, a second probe at the codes predicted with them, the scales
    again (each search at the resolution that its use needs: the constants above). The model's threshold at
    code 0 (thr0_model) is the one measured where the second probe measured the scale, and otherwise the
    second probe's threshold less its predicted shift, so that the model passes through the second probe's
    threshold for every comparator. Returns dict(targets, thr0, thr0_model, gains, c1, thr1, c2, thr2, res2,
    scale, held)."""
    pre, tgt = header_and_cells(), pair_targets(figures, span)
    tag = f"span{span}"
    say(f"span code {span}: 28 thresholds at their references at trim code 0 (+-{UNTRIMMED_HALF_V * 1e3:.0f} mV, "
        f"{UNTRIMMED_STEPS} steps)")
    r0 = slices.thresholds(work, f"{tag}_code0", [0] * 28, span, tgt, UNTRIMMED_HALF_V, UNTRIMMED_STEPS, vcm, vdd,
                           cells_text, seed, sigma, pre, ROOT, gain=True)
    thr0, gains = r0["thr"], r0["gains"]
    scale = np.ones(28)
    c1 = probe_codes(thr0, gains, scale, curve, tgt)
    need1 = curve_may_miss(gains, curve, c1)
    say(f"span code {span}: first probe codes {[int(c) for c in c1]}, probed for {int(np.sum(need1))} comparators "
        "(the others' codes move their thresholds too little for the curve to miss the second probe's bracket)")
    aim1 = predicted(thr0, gains, scale, curve, c1)
    r1 = slices.thresholds(work, f"{tag}_probe1", c1, span, aim1, PROBE1_HALF_V, PROBE1_STEPS, vcm, vdd, cells_text,
                           seed, sigma, pre, ROOT, measure=need1)
    # a comparator not probed keeps the curve's scale (1): its threshold at c1 taken as the curve's prediction
    scale, held1 = fit_scales(thr0, np.where(need1, r1["thr"], aim1), gains, c1, curve, scale)
    c2 = probe_codes(thr0, gains, scale, curve, tgt)
    say(f"span code {span}: second probe codes {[int(c) for c in c2]}")
    r2 = slices.thresholds(work, f"{tag}_probe2", c2, span, predicted(thr0, gains, scale, curve, c2), PROBE2_HALF_V,
                           PROBE2_STEPS, vcm, vdd, cells_text, seed, sigma, pre, ROOT)
    scale, held2 = fit_scales(thr0, r2["thr"], gains, c2, curve, scale)
    thr0_model = anchored_thr0(thr0, r2["thr"], gains, scale, curve, c2) if ANCHOR_AT_PROBE2 else np.array(thr0)
    phases.spice("untrimmed", f"{tag}_code0_s0", f"{tag}_code0_s1", f"{tag}_code0_s2", f"{tag}_code0_s3")
    phases.spice("probes", *[f"{tag}_probe{p}_s{s}" for p in (1, 2) for s in range(4)])
    return {"span": span, "targets": tgt, "thr0": thr0, "thr0_model": thr0_model, "gains": gains, "c1": c1,
            "thr1": r1["thr"], "c2": c2, "thr2": r2["thr"], "res2": r2["res"], "scale": scale,
            "held": held1 + held2, "transients": r0["transients"] + r1["transients"] + r2["transients"]}


def curve_may_miss(gains, curve, codes):
    """The comparators that the first probe measures: those whose code moves their threshold by more than the
    second probe's half-bracket over the comparator bench's curve (|shift(code)| / g_s > PROBE2_HALF_V). For
    the others the curve holds well enough: even a trim scale off by 1 (the scales at the references run from
    0.7 to 1.9) leaves the second probe's aim, at the curve's code, inside its bracket, so they are probed once."""
    g = np.repeat(np.asarray(gains, float), 7)
    shift = offsets.trim_shift(curve, offsets.check_trims(codes))
    if g.shape != (28,) or not np.all(g > 0):
        raise BenchError("4 positive slice gains are needed")
    return np.abs(shift) / g > PROBE2_HALF_V


def anchored_thr0(thr0, thr2, gains, scale, curve, c2):
    """The model's threshold at code 0 through the second probe: thr2 - a_c shift(c2) / g_s, which equals the
    measured thr0 wherever the scale was measured at c2 (fit_scales) and otherwise puts the model's threshold
    at c2 on the one measured there."""
    g = np.repeat(np.asarray(gains, float), 7)
    nominal = offsets.trim_shift(curve, offsets.check_trims(c2))
    through = np.asarray(thr2, float) - np.asarray(scale, float) * nominal / g
    if not np.all(np.isfinite(through)):
        raise BenchError("a threshold, gain or scale is not finite")
    return np.where(np.abs(nominal) >= SCALE_MIN_SHIFT_V, np.asarray(thr0, float), through)


def check_at_trims(m, trims, curve, measure):
    """The 28 thresholds at the logic's trims: a comparator whose trim is its second probe's code keeps that
    probe's threshold (the same comparator at the same code, measured once); the others are measured by
    `measure(codes, centres, flags)` (slices.thresholds at CHECK_HALF_V about the fitted model's prediction,
    only the flagged comparators). Returns (thresholds, which were measured here, the measurement's dict)."""
    trims = offsets.check_trims(trims)
    again = np.asarray(trims) != np.asarray(m["c2"], int)
    centre = predicted(m["thr0_model"], m["gains"], m["scale"], curve, trims)
    r = measure(trims, centre, again)
    thr = np.where(again, r["thr"], m["thr2"])
    if not np.all(np.isfinite(thr)):
        raise BenchError("a threshold at the logic's trims is not finite")
    return thr, again, r


def model_comparators(measured, figures, in_use):
    """The model's comparators from the spans measured ({span code: measure_span's dict}): offsets (4 span
    codes, 28; a span not measured takes the nearest measured span's offsets, the lower on a tie), and the
    trim scales and pair gains measured at span code `in_use`."""
    spans = sorted(measured)
    if in_use not in measured:
        raise BenchError(f"span code {in_use} was not measured")
    per = {n: held_offsets(measured[n]["thr0_model"], measured[n]["gains"], figures, n) for n in spans}
    off = np.array([per[min(spans, key=lambda m: (abs(m - n), m))] for n in range(4)])
    return off, measured[in_use]["scale"], measured[in_use]["gains"]


def wanted_trim_codes(thr0, targets, gains, scale, curve):
    """The trim code (a real number) that would cancel each comparator's untrimmed error at its measured trim
    scale: a_c shift(code) = -g_s (thr0_c - target_c) (the held-node error, as probe_codes aims), through the
    trim curve, linear between codes and, beyond -32..31, on from the end codes at the end steps."""
    curve = offsets.check_curve(curve)
    vals = [np.asarray(v, float) for v in (thr0, targets, scale)]
    g = np.repeat(np.asarray(gains, float), 7)
    if any(v.shape != (28,) for v in vals) or g.shape != (28,):
        raise BenchError("28 thresholds, targets and scales and 4 slice gains are needed")
    if not all(np.all(np.isfinite(v)) for v in vals + [g]) or np.any(vals[2] <= 0):
        raise BenchError("a threshold, target, gain or scale is not finite, or a scale is not positive")
    need = -g * (vals[0] - vals[1]) / vals[2]
    codes = np.arange(offsets.TRIM_MIN, offsets.TRIM_MAX + 1, dtype=float)
    out = np.interp(need, curve, codes)
    lo, hi = need < curve[0], need > curve[-1]
    out[lo] = codes[0] + (need[lo] - curve[0]) / (curve[1] - curve[0])
    out[hi] = codes[-1] + (need[hi] - curve[-1]) / (curve[-1] - curve[-2])
    return out


def trims_outside(wanted):
    """How many wanted codes (wanted_trim_codes) round to a code outside -32..31."""
    w = np.asarray(wanted, float)
    if w.ndim != 1 or w.size == 0 or not np.all(np.isfinite(w)):
        raise BenchError("the wanted codes must be finite")
    return int(np.sum((w < offsets.TRIM_MIN - 0.5) | (w > offsets.TRIM_MAX + 0.5)))


def measured_theta(thr_t, gains):
    """The 28 measured thresholds at the logic's trims (V at the slice input) as the model's comparators
    (4 slices, 7), V at the held node: g_s thr_c (held_offsets' convention: T_i + g_s thr_c - T_i)."""
    thr = np.asarray(thr_t, float)
    g = np.asarray(gains, float)
    if thr.shape != (28,) or g.shape != (4,) or not np.all(np.isfinite(thr)) or not np.all(g > 0):
        raise BenchError("28 finite thresholds and 4 positive slice gains are needed")
    return (np.repeat(g, 7) * thr).reshape(4, 7)


def model_at_thresholds(inputs, figures, ev, settings, theta, channel):
    """The model's SER estimate and smallest noise-free margin (model/study.py's study_ser, 3-bit flash) on
    `channel` at the RTL's settings, with the comparators at `theta` (measured_theta) in place of the fitted
    model's; the corner's noise and jitter as the training's evaluation used them (ev)."""
    try:
        params = {"noise_rms": float(ev["noise_rms_v"]), "jitter_ui": float(ev["jitter_ui"])}
        pt = study.DesignPoint(inputs, figures, channel, params, settings, ev["offsets_v"])
        r = study.study_ser(pt, 3, theta=theta)
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"the model at the measured thresholds: {exc!r}") from exc
    if not (np.isfinite(r["ser"]) and r["ser"] >= 0 and np.isfinite(r["margin_mv"])):
        raise BenchError("the model at the measured thresholds gave no finite SER and margin")
    return {"ser": float(r["ser"]), "margin_mv": float(r["margin_mv"])}


def search_figures(n_checked):
    """The searches' resolutions (mV: 2 * half / 2**steps, before any widening) and how many of the 28
    thresholds at the logic's trims were measured in the check (the rest are the second probe's)."""
    if not 0 <= int(n_checked) <= 28:
        raise BenchError(f"{n_checked} thresholds checked of 28")
    out = {}
    for name, half, steps in (("untrimmed", UNTRIMMED_HALF_V, UNTRIMMED_STEPS), ("probe1", PROBE1_HALF_V, PROBE1_STEPS),
                              ("probe2", PROBE2_HALF_V, PROBE2_STEPS), ("check", CHECK_HALF_V, CHECK_STEPS)):
        out[f"search_resolution_{name}_mv"] = f"{2 * half / 2 ** steps * 1e3:.3f}"
    out["trimmed_checked"] = f"{int(n_checked)}"
    return out


def offset_table(m, trims, thr_t, again, corner, seed, sigma):
    """The offset table (markdown) of the 28 comparators at span code m['span']: target, untrimmed threshold
    and its error, the probes, the fitted scale, the logic's code and the threshold there with its error and
    the search that measured it (`again`: the check; else the second probe, at the same code)."""
    lines = [f"Comparator thresholds at the slice input, each at its own reference (span code {m['span']}), "
             f"fixed-seed mismatch (seed {seed}, sigma {sigma * 1e3:.1f} mV a device), corner {corner}, "
             f"schematic: `signoff sim signoff/idryx.toml lane --corner {corner}`. Error = threshold - target "
             "(the calibration pair's voltage at the slice input); the code is the logic's, found on the model "
             "fitted at the probes; the threshold at that code is the check's where the code differs from the second "
             "probe's, else the second probe's.", "",
             "| slice | comparator | k | target (mV) | untrimmed error (mV) | probe 1 code | probe 2 code | trim scale "
             "| code | trimmed error (mV) | measured in |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in range(28):
        s, i = divmod(c, 7)
        lines.append(f"| {s} | {i} | {i - 3:+d} | {m['targets'][c] * 1e3:+.2f} | "
                     f"{(m['thr0'][c] - m['targets'][c]) * 1e3:+.2f} | {int(m['c1'][c]):+d} | {int(m['c2'][c]):+d} | "
                     f"{m['scale'][c]:.3f} | {int(trims[c]):+d} | {(thr_t[c] - m['targets'][c]) * 1e3:+.2f} | "
                     f"{'check' if again[c] else 'probe 2'} |")
    lines += ["", "Track-and-hold gain a slice: " + ", ".join(f"{g:.4f}" for g in m["gains"]) + "."]
    return "\n".join(lines) + "\n"


def offset_figures(m, trims, thr_t, measured, seed, sigma, span, curve, figures, ev, at, channel):
    """The offset figures in print order (name: formatted value): the seed, the errors untrimmed and at the
    logic's trims, the trim scales and codes, the wanted codes outside the trim range, each slice's gain,
    each comparator's errors, the fitted model's residue and SER, the model at the measured thresholds (`at`,
    model_at_thresholds), and the CTLE's offsets (ctle_offsets)."""
    err0 = m["thr0"] - m["targets"]
    err_t = thr_t - m["targets"]
    wanted = wanted_trim_codes(m["thr0"], m["targets"], m["gains"], m["scale"], curve)
    out = {"mismatch_seed": f"{seed}", "mismatch_sigma_mv": f"{sigma * 1e3:.3f}",
           "worst_untrimmed_mv": f"{slices.worst_abs(err0) * 1e3:.3f}",
           "worst_trimmed_mv": f"{slices.worst_abs(err_t) * 1e3:.3f}",
           "trimmed_rms_mv": f"{float(np.sqrt(np.mean(err_t ** 2))) * 1e3:.3f}",
           "offsets_span_code": f"{span}", "spans_measured": f"{len(measured)}",
           "trim_scale_min": f"{float(np.min(m['scale'])):.4f}", "trim_scale_max": f"{float(np.max(m['scale'])):.4f}",
           "trim_scales_held": f"{int(sum(d['held'] for d in measured.values()))}",
           "trim_code_max": f"{int(np.max(trims))}", "trim_code_min": f"{int(np.min(trims))}",
           "trim_abs_max": f"{int(np.max(np.abs(trims)))}",
           "trim_wanted_min": f"{float(np.min(wanted)):.2f}", "trim_wanted_max": f"{float(np.max(wanted)):.2f}",
           "trims_wanted_outside": f"{trims_outside(wanted)}"}
    for s_ in range(4):
        out[f"th_gain_slice{s_}"] = f"{m['gains'][s_]:.4f}"
    for c in range(28):
        s_, i_ = divmod(c, 7)
        out[f"thr_{s_}_{i_}_mv"] = f"{err0[c] * 1e3:.3f}"
        out[f"trimmed_{s_}_{i_}_mv"] = f"{err_t[c] * 1e3:.3f}"
    out["trim_residue_worst_model_mv"] = f"{float(ev['trim_residue_worst_mv']):.3f}"
    out[f"model_ser_fitted_{channel}"] = f"{float(ev['ser']):.4e}"
    out[f"model_ser_measured_{channel}"] = f"{at['ser']:.4e}"
    out[f"model_margin_measured_{channel}_mv"] = f"{at['margin_mv']:.3f}"
    for k, v in ctle_offsets(figures).items():
        out[k] = f"{v:.3f}"
    return out


def main():
    work = env("SIGNOFF_DIR")
    provenance.record(work)
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    params = {k: float(env("SIGNOFF_" + k.upper())) for k in ("noise_rms", "jitter_ui", "cwire")}

    sigma = float(env("SIGNOFF_VTSIGMA"))
    # the knobs are read first, so that a garbled value fails the bench before any simulation
    seed = seed_asked()
    measure_only = measure_asked()
    cells_text = open(env("SIGNOFF_NETLIST")).read()
    # The lane bench's model is this lane's: its ctle bench carries the lane's CTLE, bias, pad and termination
    # with their drawn mismatch (the model bench's blocks are nominal).
    control = {"ctle": ctle_bench_mismatch(cells_text, seed, sigma) + list(CTLE_OFFSET_LINES)}
    say(f"block simulations at {corner}, the ctle bench with the lane's mismatch")
    figures, inputs, phases = start(work, control)

    # Mismatch: every device of the lane gets its threshold offset by its hierarchical name. The 28
    # comparators are measured at their own references in transistors (benches/slices.py: code 0 and two
    # probe codes at the span code that the logic calibrates at), the model's comparators are fitted there,
    # and the RTL calibrates each comparator at its reference and trains itself around that model; a span code
    # other than the measured ones, where the RTL settles, is measured in turn and the RTL trained again.
    channel = channel_asked()
    # The CTLE output common mode of the channel's own setting (the ctle bench's long or short copy): the
    # slice inputs' in the threshold bisections and the lane's operating point's reference.
    cm_name = "out_cm_v" if channel == "long" else "out_cm_short_v"
    if cm_name not in figures or not np.isfinite(figures[cm_name]):
        raise BenchError(f"the ctle block bench gave no {cm_name}")
    vcm = float(figures[cm_name])
    op_bench = figures if channel == "long" else dict(figures, out_cm_v=vcm)
    curve = offsets.trim_curve(figures)
    say(f"{channel} channel, {channel} CTLE setting; mismatch seed {seed}, sigma {sigma * 1e3:.1f} mV")
    # The span code where the RTL settles is the one measured: a first training on the model with nominal
    # comparators (about 20 CPU seconds) says where that is likely to be. The logic calibrates at the reset span
    # (lanespec.SPAN_RESET) before its span step; a span not measured takes the nearest measured span's
    # comparators in the model (model_comparators). A span that the trained RTL settles on and that was not
    # measured is measured then, and the RTL trained again. (At ff, seed 7001, training on span 2's comparators
    # alone gave the trims, taps, phase and training length of training on spans 2 and 3: the page on the
    # lane's cost, "The threshold searches".)
    t0 = Phases.mark()
    nominal, _, _ = backend.lane_settings(work, inputs, figures, params, say=say, channel=channel,
                                          name="nominal", must_finish=False)
    phases.children("training", t0)
    todo = [int(nominal["span"])]
    say(f"the RTL on the nominal model settles at span code {todo[0]}: span code {todo[0]} measured")
    in_use = int(nominal["span"])
    measured = {}
    for attempt in range(4):
        if todo:
            with ThreadPoolExecutor(max_workers=len(todo)) as pool:
                got = list(pool.map(lambda n: measure_span(work, n, figures, curve, vcm, vdd, cells_text, seed,
                                                           sigma, phases), todo))
            measured.update(zip(todo, got))
        off, scale, gains = model_comparators(measured, figures, in_use)
        t0 = Phases.mark()
        # must_finish=False: a training that ends in the sequencer's failure (a comparator out of the trim's
        # reach at its reference, a time-out) leaves the settings where the RTL left them, and the lane runs
        # and is counted there (rtl_training_finished = 0 says so); the model bench's rows judge training.
        settings, ev, res = backend.lane_settings(work, inputs, figures, params, say=say, offsets_v=off.tolist(),
                                                  channel=channel, name=f"lane{attempt}", trim_scale=list(scale),
                                                  pair_gains=list(gains), must_finish=False)
        phases.children("training", t0)
        if res["finished"]:
            say(f"the RTL settled at span code {int(settings['span'])} after {int(res['training_symbols'])} "
                "symbols")
        else:
            say(f"the RTL's training did not finish clean (fail {res.get('fail')}, cause {res.get('cause')}, "
                f"step {res.get('step')}): the lane runs at the settings it was left with")
        span = int(settings["span"])
        if span == in_use:
            break
        # the RTL settled elsewhere: measure that span if need be, fit the model for it and train again
        in_use = span
        todo = [] if span in measured else [span]
    else:
        raise BenchError("the RTL's span code did not settle on a measured one")
    m = measured[span]
    model_out = {"phase_s": float(ev["phase_s"]), "span_code": span, "trims": settings["trims"],
                 "ffe": settings["ffe"], "d1": int(settings["d1"])}
    trims = offsets.check_trims(settings["trims"])

    def check():
        """The thresholds at the logic's trims (check_at_trims): (thresholds, which the check measured)."""
        thr, again, _ = check_at_trims(m, trims, curve, lambda codes, centre, flags: slices.thresholds(
            work, "trimmed", codes, span, centre, CHECK_HALF_V, CHECK_STEPS, vcm, vdd, cells_text, seed, sigma,
            header_and_cells(), ROOT, measure=flags))
        return thr, again

    def records(thr_t, again):
        """The offset table and model_out.json in the run folder; the offset figures to print."""
        with open(os.path.join(work, "offset_table.md"), "w") as fh:
            fh.write(offset_table(m, trims, thr_t, again, corner, seed, sigma))
        at = model_at_thresholds(inputs, figures, ev, settings, measured_theta(thr_t, m["gains"]), channel)
        with open(os.path.join(work, "model_out.json"), "w") as fh:
            json.dump({"settings": settings, "evaluate": ev, "cosim": res, "lane": model_out,
                       "offsets": {str(n): {k: (v.tolist() if isinstance(v, np.ndarray) else v)
                                            for k, v in d.items()} for n, d in measured.items()},
                       "trimmed_v": thr_t.tolist(), "model_at_measured": at}, fh, indent=1, default=float)
        figs = offset_figures(m, trims, thr_t, measured, seed, sigma, span, curve, figures, ev, at, channel)
        figs.update(search_figures(int(np.sum(again))))
        return figs

    if measure_only == "offsets":
        say(f"measurement only (IDRYX_LANE_MEASURE=offsets): the 28 thresholds at the logic's trims "
            f"(+-{CHECK_HALF_V * 1e3:.0f} mV about the fitted model's, {CHECK_STEPS} steps); no transient pieces")
        thr_t, again = check()
        phases.spice("check", *[f"trimmed_s{s_}" for s_ in range(4)])
        figs = records(thr_t, again)
        print("the transient pieces and the replay were not run (IDRYX_LANE_MEASURE: offsets): no bits counted")
        print("lane_pieces_run = 0")
        print_figures(figs)
        print(f"rtl_training_finished = {int(bool(res['finished']))}")
        if res["finished"]:
            print(f"rtl_training_symbols = {int(res['training_symbols'])}")
        print_cpu(phases)
        return
    alters = lane_mismatch(cells_text, seed, sigma)

    # One PRBS7 run cut into contiguous pieces: piece c sends seq[c*C : c*C + L] and counts
    # seq[c*C + SKIP : (c+1)*C + SKIP], so the counted symbols of all pieces follow one another.
    length = SKIP_SYMBOLS + COUNT_PER_CHUNK + TAIL_SYMBOLS
    chunks = pieces_asked()
    n_run = SKIP_SYMBOLS + chunks * COUNT_PER_CHUNK + TAIL_SYMBOLS
    seq = np.asarray(prbs.prbs7_symbols(n_run, seed=PRBS_SEED))
    pieces = [seq[c * COUNT_PER_CHUNK: c * COUNT_PER_CHUNK + length] for c in range(chunks)]
    say(f"transistor lane, {chunks} pieces of {length} symbols side by side, span {span}, sampling "
        f"{model_out['phase_s'] * 1e12:.1f} ps after each launch (phase code {settings['phase_code']}); beside "
        f"them the 28 thresholds at the logic's trims (+-{CHECK_HALF_V * 1e3:.0f} mV about the fitted model's, "
        f"{CHECK_STEPS} steps)")

    def one_piece(c):
        text, t_sample0, tstop = lane_deck(pieces[c], model_out, figures, vdd, channel=channel,
                                           long_setting=channel == "long", mismatch_lines=alters)
        folder = os.path.join(work, f"lane{c}")
        op = run_ngspice(folder, text, ["lane_tran_done", *OP_FIGURES])
        lines = op_log_lines(folder)
        say(f"piece {c} operating point: " + ("; ".join(sorted(set(lines))) or "no stepping"))
        got = check_operating_point(op, op_bench)
        say(f"piece {c} operating point: centre tap {got['op_term_vcm_v']:.5f} V "
            f"({got['op_term_vcm_dev_v'] * 1e3:+.3f} mV from the ctle bench), CTLE output common mode "
            f"{got['op_out_cm_v']:.5f} V ({got['op_out_cm_dev_v'] * 1e3:+.3f} mV)")
        delays = clock_delays(folder, blocks.bench_clock_fall_s(t_sample0, figures), vdd)
        return capture(folder, pieces[c], t_sample0, tstop, vdd) + (delays,)

    with ThreadPoolExecutor(max_workers=chunks + 1) as pool:
        checked = pool.submit(check)
        results = list(pool.map(one_piece, range(chunks)))
        thr_t, again = checked.result()
    phases.spice("pieces", *[f"lane{c}" for c in range(chunks)])
    phases.spice("check", *[f"trimmed_s{s}" for s in range(4)])
    lane_cpu_s = phases.cpu["pieces"]

    therm, vin, vhold = stream(results, n_run)
    cycles = to_cycles(therm)
    first, last = counted_window(chunks)
    say(f"the RTL's datapath in Icarus on {cycles.shape[0]} capture cycles, counted words {first}..{last}")
    t0 = Phases.mark()
    rtl = replay.replay(cycles, settings["ffe"], settings["d1"], os.path.join(work, "replay"),
                        check_words=(first, last))
    phases.children("replay", t0)
    # The model's equaliser on the same codes must decide the same symbols (the RTL is bit-exact with it).
    codes = measure.therm_to_code(therm)
    window = slice(first * WORD, (last + 1) * WORD)
    py = equaliser.equalise(codes, settings["ffe"], settings["d1"])
    if not np.array_equal(py[window], rtl["decisions"][window]):
        raise BenchError("the RTL's decisions differ from the model's equaliser on the lane's codes")
    # The gated count: every symbol of every counted word at the design's fixed latency, the words taken
    # from the pieces (each piece's counted words, which must tile the window once).
    own = window_count(seq, rtl["decisions"], [w for ws in piece_words(chunks) for w in ws], first, last)
    checker_bad = checker_failures(rtl)

    counted = np.arange(n_run)[window]
    lev = seq[counted]
    eye_in = measure.smallest_eye_height(vin[counted], lev) * 1e3
    eye_flash = measure.smallest_eye_height(vhold[counted], lev) * 1e3
    eye_flash_slices = measure.slice_eye_heights(vhold[counted], lev, counted % 4) * 1e3
    model_eye = float(ev["eye_th_in_mv"])
    err_pct = abs(model_eye - eye_in) / abs(eye_in) * 100 if eye_in != 0 else float("inf")
    n_sim = chunks * length
    figs = records(thr_t, again)

    print(f"bit_errors = {own['bit_errors']}")
    print(f"bits_checked = {own['bits_checked']}")
    print(f"window_first_word = {first}")
    print(f"window_last_word = {last}")
    print(f"checker_bit_errors = {int(rtl['bit_errors'])}")
    print(f"checker_bits_checked = {int(rtl['bits_checked'])}")
    print(f"checker_lost_lock_words = {int(rtl['lost_words'])}")
    print(f"symbols_simulated = {n_sim}")
    print(f"bits_simulated = {2 * n_sim}")
    print(f"cpu_s_per_bit = {lane_cpu_s / (2 * n_sim):.3f}")
    print(f"lane_pieces_run = {chunks}")
    print_figures(figs)
    worst_tail = min((r[5] for r in results), key=lambda x: x[0])
    print(f"ctle_tail_headroom_mv = {worst_tail[0] * 1e3:.2f}")
    print(f"ctle_tail_vds_min_mv = {worst_tail[1] * 1e3:.2f}")
    print(f"ctle_tail_vdsat_mv = {worst_tail[2] * 1e3:.2f}")
    ck = np.array([r[6] for r in results]) * 1e12
    print(f"clk_delay_lane_ps = {float(np.mean(ck)):.2f}")
    print(f"clk_delay_lane_spread_ps = {float(np.max(ck) - np.min(ck)):.2f}")
    print(f"clk_delay_lane_vs_bench_ps = {float(np.mean(ck)) - figures['clk_delay_fall_ps']:.2f}")
    print(f"th_track_delay_ps = {figures['th_track_delay_ps']:.2f}")
    print(f"eye_th_in_mv = {eye_in:.3f}")
    print(f"eye_flash_mv = {eye_flash:.3f}")
    for k, e in enumerate(eye_flash_slices):
        print(f"eye_flash_slice{k}_mv = {e:.3f}")
    print(f"eye_flash_slice_min_mv = {float(np.min(eye_flash_slices)):.3f}")
    print(f"model_eye_th_in_mv = {model_eye:.3f}")
    print(f"model_eye_flash_mv = {float(ev['eye_flash_mv']):.3f}")
    print(f"eye_height_error_pct = {err_pct:.2f}")
    print(f"span_code = {span}")
    print(f"phase_code = {int(settings['phase_code'])}")
    print(f"sample_phase_ps = {model_out['phase_s'] * 1e12:.2f}")
    print(f"latency_symbols = {LATENCY_SYMBOLS}")
    for i, tap in enumerate(settings["ffe"]):
        print(f"ffe_tap{i} = {int(tap)}")
    print(f"dfe_tap = {int(settings['d1'])}")
    print(f"rtl_training_finished = {int(bool(res['finished']))}")
    if res["finished"]:
        print(f"rtl_training_symbols = {int(res['training_symbols'])}")
    print_cpu(phases)
    sys.stdout.flush()
    if checker_bad:
        raise BenchError("; ".join(checker_bad))


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failed step fails the bench
        sys.stderr.write(f"lane: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

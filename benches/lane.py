#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The lane bench: the whole transistor lane of Idryx at one corner, judged bit by bit.

Run by signoff as a command bench (one run a corner, in $SIGNOFF_DIR):

    signoff sim signoff/idryx.toml lane --corner tt      (benches/lane.py: steps 1, 3, 4 and 5)

Step 2 is the model bench's (benches/model_bench.py, `signoff sim signoff/idryx.toml model --corner tt`), which
shares step 1 with this one (benches/corner.py); both are listed here so that the steps keep their numbers.

Steps, each of which stops the bench with a non-zero exit when it fails:
  1. block simulations at this corner (model/blocks.py's BLOCK_BENCHES: ctle, th, clk, ladder, comparator,
     each a plain bench deck with the corner's header and cells, and afe_th, written by benches/afe_th.py after
     the ctle, th and clk benches: the front end and the four track-and-holds at the transmitter's full swing,
     nominal devices, whose held samples the model's held response is fitted to, model/held.py);
  2. (model bench) the RTL trains itself from reset around the model's lane at this corner, long and short
     channels, with drawn comparator offsets (benches/backend.py), and the model's rows are taken at the
     RTL's settings: ser_long, ser_short, training_symbols and the settings found;
  3. (lane bench, benches/references.py) device mismatch: every device of rx_lane gets its threshold offset delvtrand
     drawn by its hierarchical name (benchlib/mismatch.py, seed lanespec.MISMATCH_SEED, sigma {vtsigma}); the 28
     comparators are measured at this corner with that draw, each at its own reference (benches/slices.py: four slice
     decks side by side, all of one run's slices.SliceRun, the ladder at the span code where the nominal model's RTL
     settles, the comparators under their lane names; measure_span, each search at the resolution that its use needs):
     the thresholds at trim code 0 and each slice's gain, a first probe at the codes that the comparator bench's trim
     curve predicts, each comparator's trim scale from it, a second probe at the codes predicted with those scales,
     the scales again. The model's comparators are fitted there and pass through the second probe's thresholds
     (model_comparators: offsets at the held node a span code, the trim scales, the slices' gains for the calibration
     pair; a voltage measured at the slice input enters the model's held node times the slice's measured gain, the
     one convention of model/frontend.py), and the RTL calibrates each comparator at its reference in the model (cal_ksel, the pair) and trains
     itself around it: the span, taps, sampling phase and trims that the transistor lane uses, and the model's eyes at
     that phase. Where the RTL settles on a span code not yet measured, that span is measured and the RTL trained
     again;
  4. ngspice transients of the bench transmitter (PAM4 PRBS7), the channel (the long one, unless the knobs below
     name another) and rx_lane, every block in
     transistors and every device with its mismatch (every unit device simulated; merging the parallel units is a
     record of its own, records/merge_check.py), with the RTL's span and trims and the four bench clock phases placed
     so that each track-and-hold holds the model's sample at the RTL's sampling phase (model/blocks.py's
     bench_clock_fall_s, the one definition of the sampling instant): one PRBS7 run cut into contiguous pieces that
     run side by side (each piece settles for SKIP_SYMBOLS before its count starts, and the counted symbols of the
     pieces follow one another); beside the pieces, the 28 thresholds at the RTL's trims at the span in use
     (check_at_trims: measured in every slice where a trim differs from its second probe's code, the second
     probe's in a slice where none does; the offset figures: each threshold's distance from its target, the
     calibration pair's voltage at the slice input).
     Every bench clock starts high, so the transient starts from the lane's converged operating point; the
     termination's centre tap and the CTLE's output common mode at t = 0 must match the ctle block bench's within
     OP_TOL_V (check_operating_point). rx_lane's pchg (its last port, the CTLE's precharge at power-up) is tied
     to 0: the lane in use, started from that operating point, not from power-up (the front end's start from
     power-up is the record "The front end from power-up", `make startup`);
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

The channel and the CTLE setting (channel_asked, setting_asked): the long channel in the long CTLE setting (the
sign-off run's), unless IDRYX_LANE_CHANNEL names another of lanespec.CHANNELS: short (`make short`), or mid6 or
mid8, the two channels between the short and the long one (6 and 8 dB at 4 GHz, `make mid-channels`).
IDRYX_LANE_SETTING (long or short) names the CTLE setting; unset, it is the channel's own, long for the long
channel and short for the short one. The mid channels have no setting of their own: on them IDRYX_LANE_SETTING
must be given (a run on mid6 or mid8 without it fails before any simulation), so that no figure of theirs is
taken in a setting that the run did not name. Steps 3 and 4 use the channel and setting asked: the RTL trains on
that channel (in the short setting the host writes CTRL.ctle_long = 0, as in the model bench; in the long one it
writes nothing, the register's reset), the comparators' thresholds are measured at that setting's CTLE output
common mode (the ctle bench's out_cm_v or out_cm_short_v), the lane's operating point is checked against it,
and the transient decks include channels/chan_<channel>.sp and drive rx_lane's `long` port for the setting.

Two more knobs, each checked (a garbled value of any knob, these, the two above and IDRYX_LANE_PIECES, fails the
bench before any simulation: knobs), each without effect when unset (the sign-off run's lane): IDRYX_MISMATCH_SEED (seed_asked: a whole
number) draws the mismatch of steps 3 and 4 and of the ctle bench under that seed in place of lanespec.MISMATCH_SEED;
IDRYX_LANE_MEASURE = offsets (measure_asked, `make seeds`) stops the bench after step 3 and the thresholds at the
RTL's trims: the offset figures, the model at the measured thresholds and the CTLE's offset are printed, with
lane_pieces_run = 0 and a line saying that the pieces were not run; no transient piece, no replay, and no bit count
(bit_errors, bits_checked and the eyes are not printed at all).

Printed figures (name = number), lane: bit_errors and bits_checked (the gated ones: every bit of the counted window at
the design's fixed latency), window_first_word and window_last_word, checker_bit_errors, checker_bits_checked and
checker_lost_lock_words (the RTL's PRBS7 checker's counts on the same window, not gated), cpu_s_per_bit (the
transients' CPU seconds over the bits simulated), mismatch_seed and mismatch_sigma_mv, eye_th_in_mv and eye_flash_mv
(smallest PAM4 eye height at the track-and-hold input and at the flash, from the transistors, all four slices' samples
pooled), eye_flash_slice<s>_mv and eye_flash_slice_min_mv (the same at the flash for each slice's own samples: a
slice's offset and gain, which its comparators' trims absorb, then do not close the pooled eye); the levels'
linearity and the held eyes' centres against the thresholds (level_figures): rlm_th_in, rlm_held_slice<s> and
rlm_held_min (PAM4's level separation mismatch ratio from the level means over the counted symbols, at the
track-and-hold input and of each slice's held samples), rlm_fit_th_in, rlm_fit_held_slice<s> and rlm_fit_held_min
(the same from the levels fitted with the neighbours' ISI taken out), eye_centre_slice<s>_<j>_mv and mean_centre_slice<s>_<j>_mv
(slice s's held eye between levels j and j + 1: the middle of its opening, and the middle of the two level means),
thr_at_trims_slice<s>_<j>_mv (the threshold at the logic's trims of comparator k = 2j - 2, which decides between
those levels at the reset taps, referred to the held node), centre_minus_thr_slice<s>_<j>_mv and slicer_moved_<j>
(the counted symbols whose decision between those levels the taps in use put on another comparator); model_eye_th_in_mv,
model_eye_flash_mv, eye_height_error_pct, the settings used; the offset figures (the row offset_trimmed):
worst_untrimmed_mv and worst_trimmed_mv (the largest |threshold - target| of the 28 at code 0 and at the RTL's
trims, at the span in use), worst_trimmed_bound_mv (the largest |trimmed error| plus half of that threshold's final
bracket: what the searches bound the trimmed errors to), trimmed_rms_mv, thr_<s>_<i>_mv and trimmed_<s>_<i>_mv
(each comparator's error), the trim scales, each slice's gain, the held response's figures (backend.held_figures:
model/held.py's), and the table offset_table.md in the run folder (docs/offsets.md is made from it by
docs/make_tables.py); search_resolution_<search>_mv and trimmed_checked (search_figures: each search's resolution, and
how many thresholds at the trims the check measured); th_track_delay_ps and the clock's delay at each slice's ck pin
as the lane loads it (clk_delay_lane_ps, against the clk bench's clk_delay_fall_ps); rtl_training_finished; each
phase's CPU seconds (cpu_s_<phase>: the ngspice runs' own, by run folder) and their sum cpu_s; lane_pieces_run (the
transient pieces simulated); trim_wanted_min, trim_wanted_max and trims_wanted_outside (wanted_trim_codes: the code
that would cancel each comparator's untrimmed error at its measured trim scale, and how many of the 28 round to a code
outside -32..31); model_ser_fitted_<tag> (the training's SER estimate at the fitted model's comparators; <tag> the
channel in its own setting, else <channel>_<setting>: Knobs.tag), model_ser_measured_<tag> and
model_margin_measured_<tag>_mv (model/study.py's study_ser at the RTL's settings
with the comparators at the 28 thresholds measured at the RTL's trims, model_at_thresholds: the channel in use only;
the other channel's would need the thresholds measured at its own trims and common mode); ctle_offset_long_mv,
ctle_offset_short_mv (the CTLE's differential dc output with the lane's draws, at the slice inputs: not in the model,
and not cancelled by the comparators' trims) and ctle_offset_in_long_mv, ctle_offset_in_short_mv (referred to its
input, ctle_offsets). Model bench: backend.model_figures and its CPU seconds. The offset figures' functions
(measure_span, model_comparators, check_at_trims, wanted_trim_codes, model_at_thresholds, search_figures,
offset_table, offset_figures) are benches/references.py's.

main runs the steps as named functions: knobs, block_step (step 1), slice_setup (the slice decks' SliceRun),
train_at_references (step 3: the span search and the training loop, each training fitted_training's), then
measure_only, or pieces_step (step 4, the check beside the pieces: check_step), replay_step (step 5, the replay
and the count), write_records and print_lane. Each phase says its progress on stderr as it goes (benches/corner.py's Progress): blocks, training,
searches, pieces, check and replay, each with its count done (e.g. "searches: span 3, code 0: 12 of 28
thresholds, 5 transients", "pieces: 2 of 4 done"); `make lane` shows those lines as the run goes.
"""
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import mismatch, netlist, provenance, spice  # noqa: E402
from benches import backend, references, replay, slices, txgen  # noqa: E402
from benches import corner  # noqa: E402
from benches.corner import (BenchError, Phases, Progress, clock_sources, deck_body, env,  # noqa: E402
                            header_and_cells, print_cpu, print_figures, run_ngspice, say, start)
from model import blocks, equaliser, lanespec, measure, offsets, prbs  # noqa: E402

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
CLK_EDGE = corner.CLK_EDGE   # bench clock edges, 0-100 % (benches/corner.py's clock_sources)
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
# inputs (the termination's taps, held at its centre tap through the AC coupling) the bench does not print.
CTLE_OFFSET_LINES = (
    "op",
    "let ctle_out_offset_long_v = v(outp_l) - v(outn_l)",
    "let ctle_tap_offset_long_v = v(tapp_l) - v(tapn_l)",
    "let ctle_out_offset_short_v = v(outp_s) - v(outn_s)",
    "let ctle_tap_offset_short_v = v(tapp_s) - v(tapn_s)",
    "print ctle_out_offset_long_v",
    "print ctle_tap_offset_long_v",
    "print ctle_out_offset_short_v",
    "print ctle_tap_offset_short_v",
)
CTLE_OFFSET_FIGURES = ("ctle_out_offset_long_v", "ctle_tap_offset_long_v", "ctle_out_offset_short_v",
                       "ctle_tap_offset_short_v", "dc_gain_long_db", "dc_gain_short_db")


def ctle_offsets(figures):
    """The CTLE's offset in each setting from the ctle bench's figures (CTLE_OFFSET_LINES, its dc gains):
    ctle_offset_<setting>_mv, the differential dc at its outputs (the slice inputs: every symbol the
    comparators see is shifted by it, and their trims, found at the calibration pair, do not cancel it), and
    ctle_offset_in_<setting>_mv, referred to its input: out / A_dc - the differential dc at its inputs, the
    termination's taps (its own part, not the termination's). A missing or non-finite figure raises."""
    for name in CTLE_OFFSET_FIGURES:
        if name not in figures or not np.isfinite(figures[name]):
            raise BenchError(f"the ctle block bench gave no {name}")
    out = {}
    for st in ("long", "short"):
        vout = float(figures[f"ctle_out_offset_{st}_v"])
        gain = 10 ** (float(figures[f"dc_gain_{st}_db"]) / 20)
        out[f"ctle_offset_{st}_mv"] = vout * 1e3
        out[f"ctle_offset_in_{st}_mv"] = (vout / gain - float(figures[f"ctle_tap_offset_{st}_v"])) * 1e3
    return out


def lane_tstop(n_symbols, phase_s):
    """The transient runs until the last symbol's decision has been captured (three UI after its sample)."""
    return T0 + (n_symbols - 1) * UI + phase_s + 5 * UI


def trim_nets(codes):
    """The 168 trim nets of rx_lane (tr{s}_{i}_{b}, slice s, comparator i, bit b, LSB first) for 28 codes
    c = 7*s + i in two's complement: vsup for a 1, 0 for a 0. The codes must lie in the trim's range
    (model/offsets.py's check_trims: TRIM_MIN..TRIM_MAX)."""
    try:
        codes = [int(c) for c in offsets.check_trims(codes, n=28)]
    except ValueError as exc:
        raise BenchError(f"28 trim codes are needed: {exc}") from exc
    return " ".join("vsup" if ((c & 63) >> b) & 1 else "0" for c in codes for b in range(6))


def lane_deck(symbols, model_out, figures, vdd, channel="long", long_setting=True, mismatch_lines=()):
    """The transient deck: TX, the channel (one of lanespec.CHANNELS: channels/chan_<channel>.sp), rx_lane in
    the CTLE setting given (long_setting: rx_lane's `long` port at the supply, else at 0) and the
    bench clocks; model_out gives phase_s (the sampling instant after each symbol's launch), span_code and
    the 28 trims. `mismatch_lines`: control lines run before the transient (benchlib/mismatch.py's alter
    lines, each device's threshold offset by its hierarchical name); none gives nominal devices."""
    if channel not in lanespec.CHANNELS:
        raise BenchError(f"no channel {channel!r}: {', '.join(lanespec.CHANNELS)}")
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
* rx_lane in use: ksel0..ksel6 at 0 (the calibration pair idle) and pchg at 0 (the CTLE's precharge off); the
* transient starts from the converged operating point (every clock high), not from power-up
Xlane padp padn ck0 ck1 ck2 ck3 {setting} {s0} {s1} 0 0 {qs}
+ {trims}
+ vsup 0 {' '.join(['0'] * 7)} 0 rx_lane
.options klu method=trap {OP_OPTIONS}
.tran {TSTEP:.3e} {tstop:.6e} 0 {TMAX:.3e}
.control
set wr_singlescale
set wr_vecnames
* keep only the vectors that this .control reads (all of them took 2.8 GB a piece)
save {qvec} {' '.join(probes)} {' '.join(TAIL_PROBES)} {' '.join(CK_PROBES)}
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


# The CTLE's devices that carry the signal or set its bias, for their headroom (Vds - vdssat) over the counted
# symbols: the input pair (NIP, drain dn and source sp; NIN, dp and sn) and the common-mode loop's devices whose
# drains are not their gates (the OTA's tail NPT, input pair NPA and NPB, output mirrors NMC, NMD and NPF, and
# the bias sink NKD). The stage has no tail transistor: each source's dc path is its degeneration resistor
# (circuits/ctle.sp). Each group's first unit stands for its units: every unit sees the same Vds, and its own
# vdssat differs from the others' by its drawn threshold only. Node voltages, then BSIM-CMG's vdssat (positive
# for both polarities; a PMOS's Vds is read as its source less its drain).
CTLE = "xlane.xafe.xctle"
HEAD_NODES = ("sp", "sn", "dp", "dn", "ot", "da", "db", "pe", "pb", "sc", "sd", "sf")
HEAD_DEVICES = {
    # name: (drain node, source node or None for the rail: vss for an NMOS, vdd for a PMOS), polarity; the
    # output mirrors' sources are their degeneration resistors' nodes (sc, sd, sf), not the rails
    "nip": ("dn", "sp", "n"), "nin": ("dp", "sn", "n"),
    "npt": ("ot", None, "p"), "npa": ("da", "ot", "p"), "npb": ("db", "ot", "p"),
    "nmc": ("pe", "sc", "n"), "nmd": ("vcm", "sd", "n"), "npf": ("vcm", "sf", "p"), "nkd": ("pb", None, "n"),
}
PAIR_DEVICES = ("nip", "nin")
LOOP_DEVICES = ("npt", "npa", "npb", "nmc", "nmd", "npf", "nkd")
TAIL_PROBES = tuple(f"v({CTLE}.{n})" for n in HEAD_NODES) + ("v(xlane.xafe.vcm)", "v(vsup)") + tuple(
    f"@n.{CTLE}.{d}1[vdssat]" for d in HEAD_DEVICES)
TAIL_NAMES = tuple(HEAD_NODES) + ("vcm", "vdd") + tuple(f"sat_{d}" for d in HEAD_DEVICES)


def device_vds(cols):
    """{device: Vds (V, its drain less its source for NMOS, its source less its drain for PMOS) over time} from
    the probe columns {name in TAIL_NAMES: array}."""
    out = {}
    for d, (drain, source, pol) in HEAD_DEVICES.items():
        vd = cols[drain]
        if pol == "n":
            vs = cols[source] if source else 0.0
            out[d] = vd - vs
        else:
            vs = cols[source] if source else cols["vdd"]
            out[d] = vs - vd
    return out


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


def least_headroom(t, devices, t_from):
    """The least headroom from t_from on over the given devices: min over time and device of Vds - vdsat (V;
    negative when a device leaves saturation). `devices`: {name: (Vds array, vdsat array)} on the time axis t.
    Returns (headroom, the device's name, its Vds, its vdsat) at the worst instant."""
    t = np.asarray(t, float)
    if t.ndim != 1 or not devices:
        raise BenchError("the headroom needs a time axis and at least one device")
    keep = t >= t_from
    if not np.any(keep):
        raise BenchError("no headroom sample after the settling time")
    best = None
    for name in sorted(devices):
        vds, sat = (np.asarray(a, float) for a in devices[name])
        if vds.shape != t.shape or sat.shape != t.shape or not np.all(np.isfinite(np.concatenate([vds, sat]))):
            raise BenchError(f"the waveforms of {name} must be finite and on the time axis")
        h = vds[keep] - sat[keep]
        k = int(np.argmin(h))
        if best is None or h[k] < best[0]:
            best = (float(h[k]), name, float(vds[keep][k]), float(sat[keep][k]))
    return best


def ctle_headroom(t, cols, t_from):
    """The CTLE's input pair's and its common-mode loop's least headroom (least_headroom of each group) from
    the probe columns {name in TAIL_NAMES: array}."""
    vds = device_vds(cols)
    pair = least_headroom(t, {d: (vds[d], cols[f"sat_{d}"]) for d in PAIR_DEVICES}, t_from)
    loop = least_headroom(t, {d: (vds[d], cols[f"sat_{d}"]) for d in LOOP_DEVICES}, t_from)
    return pair, loop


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


def capture(folder, symbols, t_sample0, tstop, vdd, in_delay_s=0.0):
    """Reads one piece's transient: the 28 latches at each symbol's capture time, thermometer to codes,
    and the analog samples for the eyes (the CTLE output at each sampling instant less in_delay_s: the
    track-and-hold's tracking delay, so that it is the input that the held sample holds). Returns (symbol indices, thermometer bits (symbols, 7), codes,
    CTLE-output samples, held samples, the CTLE's input pair's and loop's least headroom from the first sample on
    (ctle_headroom))."""
    tq, q = read_table(os.path.join(folder, "lane_q.txt"), [f"q{s}_{i}" for s in range(4) for i in range(7)])
    # linearize puts the last point on the TSTEP grid, up to one step before tstop; an analysis that
    # stopped early ends further back (and its abort is also caught in the log).
    if tq[-1] < tstop - 1.5 * TSTEP:
        raise BenchError(f"the transient in {folder} stopped at {tq[-1]:.4e} s, short of {tstop:.4e} s")
    ta, an = read_table(os.path.join(folder, "lane_analog.txt"),
                        ["cp", "cn"] + [f"{x}{s}" for s in range(4) for x in ("hp", "hn")])
    check_bias(ta, an, vdd, folder)
    tt_, tl = read_table(os.path.join(folder, "lane_tail.txt"), list(TAIL_NAMES))
    tail = ctle_headroom(tt_, {n: tl[:, i] for i, n in enumerate(TAIL_NAMES)}, t_sample0)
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
    # Eyes: the CTLE output (track-and-hold input) at the instant whose value each held sample holds (the
    # sampling instant less the tracking delay, model/blocks.py's bench_clock_fall_s), and the slice's held
    # value 0.8 UI after the sampling instant, just before its comparators fire.
    vin = sample(ta, an[:, 0] - an[:, 1], t_samp - in_delay_s)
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
    """The channel: IDRYX_LANE_CHANNEL if set (one of lanespec.CHANNELS: short, mid6, mid8, long), else long."""
    val = environ.get("IDRYX_LANE_CHANNEL")
    if val is None or val == "":
        return "long"
    if val not in lanespec.CHANNELS:
        raise BenchError(f"IDRYX_LANE_CHANNEL = {val!r}: one of {', '.join(lanespec.CHANNELS)} is needed")
    return val


def setting_asked(channel, environ=os.environ):
    """The CTLE setting of the run on `channel`: IDRYX_LANE_SETTING if set (long or short), else the channel's own
    (lanespec.OWN_SETTING: long for the long channel, short for the short). The mid channels (mid6, mid8) have
    none: there an unset IDRYX_LANE_SETTING fails, as does a garbled value on any channel."""
    val = environ.get("IDRYX_LANE_SETTING")
    if val is None or val == "":
        if channel not in lanespec.OWN_SETTING:
            raise BenchError(f"IDRYX_LANE_SETTING is not set: the {channel} channel has no CTLE setting of its "
                             "own, so the run must name one (long or short)")
        return lanespec.OWN_SETTING[channel]
    if val not in lanespec.CTLE_SETTINGS:
        raise BenchError(f"IDRYX_LANE_SETTING = {val!r}: long or short (or unset, on the long and short "
                         "channels) is needed")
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




@dataclass(frozen=True)
class Knobs:
    """The run's settings, all read before any simulation (knobs): the run folder, the corner, its supply (V),
    noise, jitter and wire load (params), the mismatch sigma (V) and seed (seed_asked), the measurement-only mode
    (measure_asked), the channel (channel_asked) and the CTLE setting (setting_asked), the number of pieces
    (pieces_asked) and the corner's cells."""
    work: str
    corner: str
    vdd: float
    params: dict
    sigma: float
    seed: int
    measure: object
    channel: str
    setting: str
    pieces: int
    cells_text: str = field(repr=False)

    @property
    def tag(self):
        """The run's name in its channel-named figures (model_ser_fitted_<tag>, ...): the channel alone in its own
        CTLE setting (long, short), else <channel>_<setting> (mid6_long, long_short, ...), so that no figure of
        a run in another setting bears the name of the channel's own."""
        return self.channel if lanespec.OWN_SETTING.get(self.channel) == self.setting else \
            f"{self.channel}_{self.setting}"


def knobs(work):
    """The Knobs from signoff's environment and the bench's own knobs; a missing or garbled value raises
    BenchError before any simulation."""
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    params = {k: float(env("SIGNOFF_" + k.upper())) for k in ("noise_rms", "jitter_ui", "cwire")}
    sigma, seed, measure_mode = float(env("SIGNOFF_VTSIGMA")), seed_asked(), measure_asked()
    channel = channel_asked()
    return Knobs(work=work, corner=corner, vdd=vdd, params=params, sigma=sigma, seed=seed, measure=measure_mode,
                 channel=channel, setting=setting_asked(channel), pieces=pieces_asked(),
                 cells_text=open(env("SIGNOFF_NETLIST")).read())


def block_step(k):
    """Step 1: the block simulations at the corner (benches/corner.py's start); the lane bench's ctle bench
    carries the lane's CTLE, bias, pad and termination with their drawn mismatch (the model bench's blocks are
    nominal) and the CTLE's offset lines. Returns (figures, inputs, phases)."""
    control = {"ctle": ctle_bench_mismatch(k.cells_text, k.seed, k.sigma) + list(CTLE_OFFSET_LINES)}
    say(f"block simulations at {k.corner}, the ctle bench with the lane's mismatch")
    return start(k.work, control)


def slice_setup(k, figures):
    """What the slice decks share (slices.SliceRun, made once here): the run's mismatch, the CTLE output common
    mode of the run's CTLE setting (the ctle bench's long or short copy: the slice inputs' in the threshold
    bisections), the supply and the corner's cells. Returns (the SliceRun, the ctle bench's figures that the
    lane's operating point is checked against, the comparator bench's trim curve)."""
    try:
        vcm = slices.channel_vcm(figures, k.setting)
    except slices.SliceError as exc:
        raise BenchError(str(exc)) from exc
    op_bench = figures if k.setting == "long" else dict(figures, out_cm_v=vcm)
    run = slices.SliceRun(seed=k.seed, sigma=k.sigma, cells_text=k.cells_text, vcm=vcm, vdd=k.vdd,
                          prelude=header_and_cells(), root=ROOT)
    say(f"{k.channel} channel, {k.setting} CTLE setting; mismatch seed {k.seed}, sigma {k.sigma * 1e3:.1f} mV")
    return run, op_bench, offsets.trim_curve(figures)


@dataclass
class Trained:
    """Step 3's outcome: the spans measured ({span code: references.measure_span's dict}), the span code in
    use, and the RTL's settings, the model's evaluation at them (ev) and the training's record (res) there."""
    measured: dict
    span: int
    settings: dict
    ev: dict
    res: dict

    @property
    def m(self):
        """The comparators measured at the span in use."""
        return self.measured[self.span]

    @property
    def trims(self):
        return offsets.check_trims(self.settings["trims"])

    @property
    def model_out(self):
        """What the lane deck takes from the training: the sampling phase, span code, trims and taps."""
        st = self.settings
        return {"phase_s": float(self.ev["phase_s"]), "span_code": self.span, "trims": st["trims"], "ffe": st["ffe"],
                "d1": int(st["d1"])}


def fitted_training(k, figures, inputs, measured, in_use, name):
    """The RTL trained around the model fitted to the spans measured ({span code: references.measure_span's dict}:
    references.model_comparators, with the trim scales and pair gains of span code `in_use`), in the closed loop's
    folder cosim_<name>. must_finish=False: a training that ends in the sequencer's failure (a comparator out of
    the trim's reach at its reference, a time-out) leaves the settings where the RTL left them, and the lane runs
    and is counted there (rtl_training_finished = 0 says so); the model bench's rows judge training. Returns
    (settings, the model's evaluation at them, the training's record)."""
    off, scale, gains = references.model_comparators(measured, figures, in_use)
    return backend.lane_settings(k.work, inputs, figures, k.params, say=say, offsets_v=off.tolist(),
                                 channel=k.channel, setting=k.setting, name=name, trim_scale=list(scale),
                                 pair_gains=list(gains), must_finish=False)


def train_at_references(k, figures, inputs, phases, run, curve):
    """Step 3: the span search and the training loop. The span code where the RTL settles is the one measured: a
    first training on the model with nominal comparators (about 20 CPU seconds) says where that is likely to be.
    The logic calibrates at the reset span (lanespec.SPAN_RESET) before its span step; a span not measured takes
    the nearest measured span's comparators in the model (references.model_comparators). A span that the
    trained RTL settles on and that was not measured is measured then (references.measure_span), and the RTL
    trained again. The reset span is not measured besides: at seed 7001, the sign-off run's, measuring it too
    changes no setting at any corner (the span, phase, trims, taps, training length and finish), as the page "The
    reset span's comparators in the RTL's training" (`make reset-span`) records, with the seeds page's worst seed,
    7008, at which it moves the phase code at ff.
    Each training's progress: "training: <name> at span <n>: <k> done". Returns a Trained."""
    progress = Progress("training", {"done": None}, what="nominal")
    t0 = Phases.mark()
    nominal, _, _ = backend.lane_settings(k.work, inputs, figures, k.params, say=say, channel=k.channel,
                                          setting=k.setting, name="nominal", must_finish=False)
    phases.children("training", t0)
    progress.add(done=1, what=f"nominal at span {int(nominal['span'])}")
    todo = [int(nominal["span"])]
    say(f"the RTL on the nominal model settles at span code {todo[0]}: span code {todo[0]} measured")
    in_use = int(nominal["span"])
    measured = {}
    for attempt in range(4):
        if todo:
            with ThreadPoolExecutor(max_workers=len(todo)) as pool:
                got = list(pool.map(lambda n: references.measure_span(k.work, n, figures, curve, run, phases), todo))
            measured.update(zip(todo, got))
        t0 = Phases.mark()
        settings, ev, res = fitted_training(k, figures, inputs, measured, in_use, f"lane{attempt}")
        phases.children("training", t0)
        progress.add(done=1, what=f"lane{attempt} at span {int(settings['span'])}")
        if res["finished"]:
            say(f"the RTL settled at span code {int(settings['span'])} after {int(res['training_symbols'])} "
                "symbols")
        else:
            say(f"the RTL's training did not finish clean (fail {res.get('fail')}, cause {res.get('cause')}, "
                f"step {res.get('step')}): the lane runs at the settings it was left with")
        span = int(settings["span"])
        if span == in_use:
            return Trained(measured, span, settings, ev, res)
        # the RTL settled elsewhere: measure that span if need be, fit the model for it and train again
        in_use = span
        todo = [] if span in measured else [span]
    raise BenchError("the RTL's span code did not settle on a measured one")


def check_step(k, run, curve, tr):
    """The thresholds at the logic's trims (references.thresholds_at_trims): (thresholds, which the check
    measured, each one's final bracket)."""
    return references.thresholds_at_trims(k.work, tr.m, tr.trims, curve, run)


def write_records(k, figures, inputs, curve, tr, thr_t, again, res_t):
    """The offset table and model_out.json in the run folder; returns the offset figures to print (the row
    offset_trimmed's, the CTLE's offsets, the searches')."""
    m = tr.m
    with open(os.path.join(k.work, "offset_table.md"), "w") as fh:
        fh.write(references.offset_table(m, tr.trims, thr_t, again, k.corner, k.seed, k.sigma))
    at = references.model_at_thresholds(inputs, figures, tr.ev, tr.settings,
                                        references.measured_theta(thr_t, m["gains"]), k.channel)
    with open(os.path.join(k.work, "model_out.json"), "w") as fh:
        json.dump({"settings": tr.settings, "evaluate": tr.ev, "cosim": tr.res, "lane": tr.model_out,
                   "offsets": {str(n): {key: (v.tolist() if isinstance(v, np.ndarray) else v)
                                        for key, v in d.items()} for n, d in tr.measured.items()},
                   "trimmed_v": thr_t.tolist(), "model_at_measured": at}, fh, indent=1, default=float)
    figs = references.offset_figures(m, tr.trims, thr_t, res_t, tr.measured, k.seed, k.sigma, curve, tr.ev, at,
                                     k.tag)
    for name, v in ctle_offsets(figures).items():
        figs[name] = f"{v:.3f}"
    figs.update({name: f"{v:.6g}" for name, v in backend.held_figures(inputs, figures).items()})
    figs.update(references.search_figures(int(np.sum(again))))
    return figs


def print_training(res):
    print(f"rtl_training_finished = {int(bool(res['finished']))}")
    if res["finished"]:
        print(f"rtl_training_symbols = {int(res['training_symbols'])}")


def measure_only(k, figures, inputs, phases, run, curve, tr):
    """IDRYX_LANE_MEASURE = offsets: the thresholds at the logic's trims and their figures, no transient piece."""
    say(f"measurement only (IDRYX_LANE_MEASURE=offsets): the 28 thresholds at the logic's trims "
        f"(+-{references.CHECK_HALF_V * 1e3:.0f} mV about the fitted model's, {references.CHECK_STEPS} steps); "
        "no transient pieces")
    thr_t, again, res_t = check_step(k, run, curve, tr)
    phases.spice("check", *[f"trimmed_s{s_}" for s_ in range(4)])
    figs = write_records(k, figures, inputs, curve, tr, thr_t, again, res_t)
    print("the transient pieces and the replay were not run (IDRYX_LANE_MEASURE: offsets): no bits counted")
    print("lane_pieces_run = 0")
    print_figures(figs)
    print_training(tr.res)
    print_cpu(phases)


def pieces_step(k, figures, op_bench, phases, run, curve, tr):
    """Step 4: one PRBS7 run cut into contiguous pieces side by side (piece c sends seq[c*C : c*C + L] and counts
    seq[c*C + SKIP : (c+1)*C + SKIP], so the counted symbols of all pieces follow one another), and beside them
    the thresholds at the logic's trims (check_step). Progress: "pieces: <n> of <pieces> done". Returns (the
    symbols sent, each piece's capture, the thresholds at the trims, which the check measured, their final
    brackets)."""
    alters = lane_mismatch(k.cells_text, k.seed, k.sigma)
    model_out = tr.model_out
    length = SKIP_SYMBOLS + COUNT_PER_CHUNK + TAIL_SYMBOLS
    chunks = k.pieces
    n_run = SKIP_SYMBOLS + chunks * COUNT_PER_CHUNK + TAIL_SYMBOLS
    seq = np.asarray(prbs.prbs7_symbols(n_run, seed=PRBS_SEED))
    pieces = [seq[c * COUNT_PER_CHUNK: c * COUNT_PER_CHUNK + length] for c in range(chunks)]
    say(f"transistor lane, {chunks} pieces of {length} symbols side by side, span {tr.span}, sampling "
        f"{model_out['phase_s'] * 1e12:.1f} ps after each launch (phase code {tr.settings['phase_code']}); beside "
        f"them the 28 thresholds at the logic's trims (+-{references.CHECK_HALF_V * 1e3:.0f} mV about the fitted "
        f"model's, {references.CHECK_STEPS} steps)")
    progress = Progress("pieces", {"done": chunks})

    def one_piece(c):
        text, t_sample0, tstop = lane_deck(pieces[c], model_out, figures, k.vdd, channel=k.channel,
                                           long_setting=k.setting == "long", mismatch_lines=alters)
        folder = os.path.join(k.work, f"lane{c}")
        op = run_ngspice(folder, text, ["lane_tran_done", *OP_FIGURES])
        lines = op_log_lines(folder)
        say(f"piece {c} operating point: " + ("; ".join(sorted(set(lines))) or "no stepping"))
        got = check_operating_point(op, op_bench)
        say(f"piece {c} operating point: centre tap {got['op_term_vcm_v']:.5f} V "
            f"({got['op_term_vcm_dev_v'] * 1e3:+.3f} mV from the ctle bench), CTLE output common mode "
            f"{got['op_out_cm_v']:.5f} V ({got['op_out_cm_dev_v'] * 1e3:+.3f} mV)")
        delays = clock_delays(folder, blocks.bench_clock_fall_s(t_sample0, figures), k.vdd)
        out = capture(folder, pieces[c], t_sample0, tstop, k.vdd,
                      in_delay_s=figures["th_track_delay_ps"] * 1e-12) + (delays,)
        progress.add(done=1)
        return out

    with ThreadPoolExecutor(max_workers=chunks + 1) as pool:
        checked = pool.submit(check_step, k, run, curve, tr)
        results = list(pool.map(one_piece, range(chunks)))
        thr_t, again, res_t = checked.result()
    phases.spice("pieces", *[f"lane{c}" for c in range(chunks)])
    phases.spice("check", *[f"trimmed_s{s}" for s in range(4)])
    return seq, results, thr_t, again, res_t


def replay_step(k, phases, tr, seq, results):
    """Step 5: the pieces' latches in symbol order through the RTL's datapath in Icarus (benches/replay.py),
    the model's equaliser on the same codes (it must decide the same symbols), the gated count over the
    counted window (window_count) and the checker's verdict (checker_failures). Progress: "replay: <n> of 1
    done". Returns dict(rtl, own, checker_bad, first, last, vin, vhold, codes, window)."""
    chunks = len(results)
    n_run = seq.size
    therm, vin, vhold = stream(results, n_run)
    cycles = to_cycles(therm)
    first, last = counted_window(chunks)
    say(f"the RTL's datapath in Icarus on {cycles.shape[0]} capture cycles, counted words {first}..{last}")
    progress = Progress("replay", {"done": 1})
    t0 = Phases.mark()
    rtl = replay.replay(cycles, tr.settings["ffe"], tr.settings["d1"], os.path.join(k.work, "replay"),
                        check_words=(first, last))
    phases.children("replay", t0)
    progress.add(done=1)
    # The model's equaliser on the same codes must decide the same symbols (the RTL is bit-exact with it).
    codes = measure.therm_to_code(therm)
    window = slice(first * WORD, (last + 1) * WORD)
    py = equaliser.equalise(codes, tr.settings["ffe"], tr.settings["d1"])
    if not np.array_equal(py[window], rtl["decisions"][window]):
        raise BenchError("the RTL's decisions differ from the model's equaliser on the lane's codes")
    # The gated count: every symbol of every counted word at the design's fixed latency, the words taken
    # from the pieces (each piece's counted words, which must tile the window once).
    own = window_count(seq, rtl["decisions"], [w for ws in piece_words(chunks) for w in ws], first, last)
    return {"rtl": rtl, "own": own, "checker_bad": checker_failures(rtl), "first": first, "last": last,
            "vin": vin, "vhold": vhold, "codes": codes, "window": window}


SLICER_BITS = tuple(k + 3 for k in equaliser.SLICERS)    # thermometer bits 1, 3, 5: comparators k = -2, 0, +2


def level_figures(seq, count, thr_t, gains, ffe, d1):
    """The levels' linearity and the held eyes' centres against the thresholds at the logic's trims, over the
    counted symbols (count: replay_step's; slice s = symbol index mod 4, as the eyes take it), name: formatted
    value.
    rlm_th_in: the RLM (measure.pam4_rlm) of the CTLE's output samples, the track-and-hold input; rlm_held_slice<s>
    and rlm_held_min: each slice's held samples' (measure.slice_rlm) and the least. The plain level means carry
    the ISI of the neighbours that 12 samples a level a slice happen to hold (about +-0.1 of RLM at the
    front end's residual ISI): rlm_fit_th_in, rlm_fit_held_slice<s> and rlm_fit_held_min are the same from the
    levels fitted with the neighbours' ISI taken out (measure.pam4_level_fit: one symbol ahead, three behind).
    Per slice s and eye j (between levels j and j + 1): eye_centre_slice<s>_<j>_mv, the middle between level j's
    highest held sample and level j + 1's lowest, and mean_centre_slice<s>_<j>_mv, the middle of the two level
    means (measure.slice_eye_centres); thr_at_trims_slice<s>_<j>_mv, the threshold at the logic's trims (thr_t: 28,
    V at the slice input, the differential dc input at which the latch turns, benches/slices.py) of comparator
    k = 2j - 2 (SLICER_BITS) referred to the held node as the model's comparators are (references.measured_theta:
    times the slice's track-and-hold gain g_s, `gains`); centre_minus_thr_slice<s>_<j>_mv = eye centre - threshold.
    The equaliser's decisions are digital: the FFE and the DFE act on the flash's codes, so no analog threshold
    sits after them. At the reset taps (main 64, the others 0) the decision between levels j and j + 1 is comparator
    k = 2j - 2's bit of the symbol's own slice (equaliser.SLICERS); at other taps it is still one comparator of that
    slice, but which one moves with the neighbours' codes and the previous decision (equaliser.deciding_comparators).
    The comparison is then the one at the reset taps' slicers, and slicer_moved_<j> counts the counted symbols sent at
    level j or j + 1 whose decision between those levels the taps in use (ffe, d1) put on another comparator (or
    beyond the flash). The held samples are read 0.8 UI after the sampling instant (capture), the gain 0.1 ns after
    the slice deck's sample: both in the hold, before the strobe."""
    counted = np.arange(seq.size)[count["window"]]
    lev, sl = seq[counted], counted % 4
    held = count["vhold"][counted]
    rlm_held = measure.slice_rlm(held, lev, sl)
    edges, means = measure.slice_eye_centres(held, lev, sl)
    thr = references.measured_theta(thr_t, gains)[:, list(SLICER_BITS)]
    out = {"rlm_th_in": f"{measure.pam4_rlm(count['vin'][counted], lev):.4f}"}
    for s_, r in enumerate(rlm_held):
        out[f"rlm_held_slice{s_}"] = f"{r:.4f}"
    out["rlm_held_min"] = f"{float(np.min(rlm_held)):.4f}"
    fit_in = measure.pam4_level_fit(count["vin"][counted], seq, counted)
    fit_held = measure.slice_rlm_fit(held, seq, counted, sl)
    out["rlm_fit_th_in"] = f"{measure.rlm_from_means(fit_in):.4f}"
    for s_, r in enumerate(fit_held):
        out[f"rlm_fit_held_slice{s_}"] = f"{r:.4f}"
    out["rlm_fit_held_min"] = f"{float(np.min(fit_held)):.4f}"
    for s_ in range(4):
        for j in range(3):
            out[f"eye_centre_slice{s_}_{j}_mv"] = f"{edges[s_, j] * 1e3:.3f}"
            out[f"mean_centre_slice{s_}_{j}_mv"] = f"{means[s_, j] * 1e3:.3f}"
            out[f"thr_at_trims_slice{s_}_{j}_mv"] = f"{thr[s_, j] * 1e3:.3f}"
            out[f"centre_minus_thr_slice{s_}_{j}_mv"] = f"{(edges[s_, j] - thr[s_, j]) * 1e3:.3f}"
    k = equaliser.deciding_comparators(count["codes"], ffe, d1)[counted]
    for j, nominal in enumerate(equaliser.SLICERS):
        near = (lev == j) | (lev == j + 1)
        out[f"slicer_moved_{j}"] = f"{int(np.sum(near & (k[:, j] != nominal)))}"
    return out


def print_lane(figures, phases, tr, seq, results, count, figs, thr_t):
    """The whole lane's figures (name = number), in their order: the counts, the bits simulated and their CPU
    seconds, the offset figures (figs), the CTLE tails, the clock's delays, the eyes, the levels' linearity and
    the held eyes' centres against the thresholds at the logic's trims (thr_t: level_figures), the settings, the
    training and the phases' CPU seconds."""
    own, rtl, first, last = count["own"], count["rtl"], count["first"], count["last"]
    chunks = len(results)
    counted = np.arange(seq.size)[count["window"]]
    lev = seq[counted]
    eye_in = measure.smallest_eye_height(count["vin"][counted], lev) * 1e3
    eye_flash = measure.smallest_eye_height(count["vhold"][counted], lev) * 1e3
    eye_flash_slices = measure.slice_eye_heights(count["vhold"][counted], lev, counted % 4) * 1e3
    levels = level_figures(seq, count, thr_t, tr.m["gains"], tr.settings["ffe"], tr.settings["d1"])
    model_eye = float(tr.ev["eye_th_in_mv"])
    err_pct = abs(model_eye - eye_in) / abs(eye_in) * 100 if eye_in != 0 else float("inf")
    n_sim = chunks * (SKIP_SYMBOLS + COUNT_PER_CHUNK + TAIL_SYMBOLS)
    print(f"bit_errors = {own['bit_errors']}")
    print(f"bits_checked = {own['bits_checked']}")
    print(f"window_first_word = {first}")
    print(f"window_last_word = {last}")
    print(f"checker_bit_errors = {int(rtl['bit_errors'])}")
    print(f"checker_bits_checked = {int(rtl['bits_checked'])}")
    print(f"checker_lost_lock_words = {int(rtl['lost_words'])}")
    print(f"symbols_simulated = {n_sim}")
    print(f"bits_simulated = {2 * n_sim}")
    print(f"cpu_s_per_bit = {phases.cpu['pieces'] / (2 * n_sim):.3f}")
    print(f"lane_pieces_run = {chunks}")
    print_figures(figs)
    worst_pair = min((r[5][0] for r in results), key=lambda x: x[0])
    worst_loop = min((r[5][1] for r in results), key=lambda x: x[0])
    print(f"ctle pair: least headroom in {worst_pair[1].upper()}1; loop: in {worst_loop[1].upper()}1")
    print(f"ctle_pair_headroom_mv = {worst_pair[0] * 1e3:.2f}")
    print(f"ctle_pair_vds_min_mv = {worst_pair[2] * 1e3:.2f}")
    print(f"ctle_pair_vdsat_mv = {worst_pair[3] * 1e3:.2f}")
    print(f"ctle_loop_headroom_mv = {worst_loop[0] * 1e3:.2f}")
    ck = np.array([r[6] for r in results]) * 1e12
    print(f"clk_delay_lane_ps = {float(np.mean(ck)):.2f}")
    print(f"clk_delay_lane_spread_ps = {float(np.max(ck) - np.min(ck)):.2f}")
    print(f"clk_delay_lane_vs_bench_ps = {float(np.mean(ck)) - figures['clk_delay_fall_ps']:.2f}")
    print(f"th_track_delay_ps = {figures['th_track_delay_ps']:.2f}")
    print(f"eye_th_in_mv = {eye_in:.3f}")
    print(f"eye_flash_mv = {eye_flash:.3f}")
    for i, e in enumerate(eye_flash_slices):
        print(f"eye_flash_slice{i}_mv = {e:.3f}")
    print(f"eye_flash_slice_min_mv = {float(np.min(eye_flash_slices)):.3f}")
    print_figures(levels)
    print(f"model_eye_th_in_mv = {model_eye:.3f}")
    print(f"model_eye_th_in_late_mv = {float(tr.ev['eye_th_in_late_mv']):.3f}")
    print(f"model_eye_flash_mv = {float(tr.ev['eye_flash_mv']):.3f}")
    print(f"eye_height_error_pct = {err_pct:.2f}")
    print(f"span_code = {tr.span}")
    print(f"phase_code = {int(tr.settings['phase_code'])}")
    print(f"sample_phase_ps = {tr.model_out['phase_s'] * 1e12:.2f}")
    print(f"latency_symbols = {LATENCY_SYMBOLS}")
    for i, tap in enumerate(tr.settings["ffe"]):
        print(f"ffe_tap{i} = {int(tap)}")
    print(f"dfe_tap = {int(tr.settings['d1'])}")
    print_training(tr.res)
    print_cpu(phases)
    sys.stdout.flush()


def main():
    """The steps of the module's docstring: the knobs, step 1 (the blocks), step 3 (the comparators at their
    references, the span search and the training loop), then either the measurement only or step 4 (the pieces
    and the check beside them) and step 5 (the replay and the count), and the figures."""
    work = env("SIGNOFF_DIR")
    provenance.record(work)
    k = knobs(work)
    figures, inputs, phases = block_step(k)
    run, op_bench, curve = slice_setup(k, figures)
    tr = train_at_references(k, figures, inputs, phases, run, curve)
    if k.measure == "offsets":
        measure_only(k, figures, inputs, phases, run, curve, tr)
        return
    seq, results, thr_t, again, res_t = pieces_step(k, figures, op_bench, phases, run, curve, tr)
    count = replay_step(k, phases, tr, seq, results)
    figs = write_records(k, figures, inputs, curve, tr, thr_t, again, res_t)
    print_lane(figures, phases, tr, seq, results, count, figs, thr_t)
    if count["checker_bad"]:
        raise BenchError("; ".join(count["checker_bad"]))


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failed step fails the bench
        sys.stderr.write(f"lane: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)

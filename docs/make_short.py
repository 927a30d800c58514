#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of docs/short_channel.md: the record of the short channel's run of the model and the transistor
lane (`make short`).

    .venv/bin/python docs/make_short.py RUN_FOLDER [--corner tt] [--doc docs/short_channel.md] [--sim-exit N]
        [--wall-s SECONDS]

RUN_FOLDER is the output folder of `IDRYX_LANE_CHANNEL=short signoff sim signoff/idryx.toml lane --corner tt
--out RUN_FOLDER` (build/short), --sim-exit the signoff command's exit code and --wall-s the run's wall-clock
seconds (both printed in the record when given). From the lane bench's folder RUN_FOLDER/spec/lane/CORNER it
reads:
  - provenance.json: the commit that the run was made from and whether its tree had uncommitted changes
    (benchlib/provenance.py; the bench writes it at its start); a missing or garbled one fails;
  - command.log: the bench's `name = number` figures (FIGURES below); a log with the bench's "lane: FAILED"
    line, a missing figure, one that does not parse as a number or is not finite fails;
  - header.spice: the corner that signoff ran (its first line `* CORNER`, .temp, the .param lines vdd,
    vtsigma, noise_rms, jitter_ui, cwire);
  - model_out.json: the settings that the RTL found on the model and the model's figures at them (evaluate:
    its channel and CTLE setting, SER estimate, noise and jitter);
  - lane<c>/run.sp, each piece's transient deck: the channel that it includes and instantiates and the CTLE
    setting that it drives on rx_lane's `long` port;
  - replay/therm.hex and replay/replay.txt: the latch bits of every capture cycle and the RTL's decisions
    (benches/replay.py's files), for the symbol errors by slice and data slicer.
Each figure that two of these give must agree (the settings, the model's eyes, the mismatch sigma, the noise
and jitter, the number of symbols simulated, the bit errors at the fixed latency counted again from the
decisions), the channel and setting must be the short ones everywhere and the corner the one asked:
otherwise nothing is written and the generator exits non-zero.
"""
import argparse
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, netlist, provenance  # noqa: E402
from benches import lane  # noqa: E402
from benches import replay  # noqa: E402
from model import lanespec, prbs  # noqa: E402

INTEGERS = ("bit_errors", "bits_checked", "window_first_word", "window_last_word", "checker_bit_errors",
            "checker_bits_checked", "checker_lost_lock_words", "symbols_simulated",
            "bits_simulated", "mismatch_seed", "span_code", "phase_code", "latency_symbols", "ffe_tap0",
            "ffe_tap1", "ffe_tap2", "ffe_tap3", "ffe_tap4", "dfe_tap", "trim_abs_max", "rtl_training_symbols")
FIGURES = INTEGERS + ("cpu_s_per_bit", "mismatch_sigma_mv", "worst_untrimmed_mv", "ctle_pair_headroom_mv",
                      "ctle_pair_vds_min_mv", "ctle_pair_vdsat_mv", "ctle_loop_headroom_mv",
                      "trim_residue_worst_model_mv", "eye_th_in_mv", "eye_flash_mv", "model_eye_th_in_mv",
                      "model_eye_flash_mv", "eye_height_error_pct", "sample_phase_ps", "eye_flash_slice_min_mv",
                      "rlm_th_in", "rlm_held_min", "rlm_fit_th_in", "rlm_fit_held_min")
HEADER_PARAMS = ("vdd", "vtsigma", "noise_rms", "jitter_ui", "cwire")
CHANNEL = "short"
DATA_SLICERS = {1: -2, 3: 0, 5: 2}        # comparator index i in a slice -> threshold k = i - 3 (PAM4's data)
WORD = lanespec.WORD_SYMBOLS


class RecordError(RuntimeError):
    """The run folder can't give the record: missing, garbled or contradictory."""


def read_text(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path, errors="replace") as fh:
        return fh.read()


def log_figures(path):
    """The bench's figures from its command log; a failed bench or a missing or non-finite figure raises."""
    text = read_text(path)
    failed = [ln.strip() for ln in text.splitlines() if ln.startswith("lane: FAILED")]
    if failed:
        raise RecordError(f"{path}: the lane bench failed: {failed[0]}")
    figs = figure_lines.read(text)
    missing = [n for n in FIGURES if n not in figs]
    if missing:
        raise RecordError(f"{path}: the bench printed no {', '.join(missing)}")
    for n in FIGURES:
        if not math.isfinite(figs[n]):
            raise RecordError(f"{path}: {n} is not finite")
    for n in INTEGERS:
        if figs[n] != int(figs[n]):
            raise RecordError(f"{path}: {n} = {figs[n]} is not a whole number")
        figs[n] = int(figs[n])
    return figs


def header(path, corner):
    """The corner's name, temperature and parameters from signoff's header of the run."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != f"* {corner}":
        raise RecordError(f"{path}: not the header of corner {corner} (first line {lines[:1]})")
    out = {"corner": corner}
    try:
        out.update(netlist.params("\n".join(lines[1:])))
    except netlist.NetlistError as exc:
        raise RecordError(f"{path}: {exc}") from exc
    for line in lines[1:]:
        if line.strip().lower().startswith(".temp"):
            out["temp"] = line.split()[1]
    for name in ("temp",) + HEADER_PARAMS:
        if name not in out:
            raise RecordError(f"{path}: no {name}")
        try:
            out[name] = float(out[name])
        except ValueError as exc:
            raise RecordError(f"{path}: {name} = {out[name]!r} is not a number") from exc
    return out


def model_out(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as exc:
        raise RecordError(f"{path} can't be read: {exc}") from exc
    try:
        ev, st, ln = data["evaluate"], data["settings"], data["lane"]
        out = {"channel": ev["channel"], "ctle_setting": ev["ctle_setting"], "ser": float(ev["ser"]),
               "ser_bound": float(ev["ser_bound"]), "noise_rms_v": float(ev["noise_rms_v"]),
               "jitter_ui": float(ev["jitter_ui"]), "eye_th_in_mv": float(ev["eye_th_in_mv"]),
               "eye_flash_mv": float(ev["eye_flash_mv"]), "span": int(st["span"]),
               "ffe": [int(t) for t in st["ffe"]], "d1": int(st["d1"]), "phase_code": int(st["phase_code"]),
               "trims": [int(t) for t in st["trims"]], "phase_s": float(ln["phase_s"])}
    except (KeyError, TypeError, ValueError) as exc:
        raise RecordError(f"{path}: a setting or figure is missing or garbled ({exc!r})") from exc
    if len(out["ffe"]) != 5 or len(out["trims"]) != 28:
        raise RecordError(f"{path}: five FFE taps and 28 trims are needed")
    for k in ("ser", "ser_bound", "noise_rms_v", "jitter_ui", "eye_th_in_mv", "eye_flash_mv", "phase_s"):
        if not math.isfinite(out[k]):
            raise RecordError(f"{path}: {k} is not finite")
    return out


def piece_decks(folder, channel=CHANNEL, setting=CHANNEL):
    """The pieces' decks lane0 .. lane<n-1>: each must hold the run's channel alone (the short one here; any of
    the bench channels for docs/make_mid_channels.py, which reads its runs' decks through this) and drive rx_lane's
    `long` port for its CTLE setting (at vsup for the long one, at 0 for the short). Returns the number of pieces."""
    n = 0
    while os.path.isdir(os.path.join(folder, f"lane{n}")):
        n += 1
    if n == 0:
        raise RecordError(f"{folder} holds no piece of the transistor lane (lane0)")
    port = "vsup" if setting == "long" else "0"
    for c in range(n):
        path = os.path.join(folder, f"lane{c}", "run.sp")
        lines = read_text(path).splitlines()
        if not lines or not lines[0].startswith(f"* Idryx lane: PAM4 PRBS7, {channel} channel,"):
            raise RecordError(f"{path}: not a lane deck of the {channel} channel ({lines[:1]})")
        inc = [ln for ln in lines if ln.lower().startswith(".include") and "/channels/" in ln]
        if len(inc) != 1 or not inc[0].endswith(f"/channels/chan_{channel}.sp"):
            raise RecordError(f"{path}: includes {inc}, not the {channel} channel alone")
        xch = [ln.split() for ln in lines if ln.startswith("Xch ")]
        if len(xch) != 1 or xch[0][-1] != f"chan_{channel}":
            raise RecordError(f"{path}: the channel instance is not chan_{channel}")
        xlane = [ln.split() for ln in lines if ln.startswith("Xlane ")]
        if len(xlane) != 1 or len(xlane[0]) < 8 or xlane[0][7] != port:
            raise RecordError(f"{path}: rx_lane's long port is not at {port} (the {setting} setting)")
    return n


def read_therm(path, n_cycles):
    """replay/therm.hex: 28 latch bits a capture cycle (bit 7*s + i: slice s, comparator i)."""
    rows = []
    for k, line in enumerate(read_text(path).splitlines(), 1):
        if not re.fullmatch(r"[0-9a-fA-F]{7}", line.strip()):
            raise RecordError(f"{path}:{k}: unparsed line {line[:20]!r}")
        w = int(line, 16)
        rows.append([(w >> b) & 1 for b in range(28)])
    if len(rows) != n_cycles:
        raise RecordError(f"{path}: {len(rows)} capture cycles, not {n_cycles}")
    return np.array(rows, dtype=int)


def replay_count(folder, figs, n_pieces):
    """The counts of a lane run folder again, from its replay's files: the RTL checker's counts against the log's
    checker_* figures, the counted window against the log's window_first_word and window_last_word, and the bit
    errors at the design's fixed latency over that window (lane.window_count on the replay's decisions) against
    the log's bit_errors and bits_checked; the log's symbols_simulated against the pieces run. Shared with
    docs/make_mid_channels.py. Returns dict(own, seq, decisions, first, last, lag, n_cycles)."""
    length = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    if figs["symbols_simulated"] != n_pieces * length:
        raise RecordError(f"symbols_simulated = {figs['symbols_simulated']}, but {n_pieces} pieces of {length} "
                          "symbols ran")
    n_run = lane.SKIP_SYMBOLS + n_pieces * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    n_cycles = n_run // 4 + (-(n_run // 4)) % (WORD // 4)
    try:
        rtl = replay.read_output(os.path.join(folder, "replay", "replay.txt"), n_cycles * 4 // WORD)
    except replay.ReplayError as exc:
        raise RecordError(str(exc)) from exc
    chk = (int(rtl["bit_errors"]), int(rtl["bits_checked"]), int(rtl["lost_words"]))
    logged = (figs["checker_bit_errors"], figs["checker_bits_checked"], figs["checker_lost_lock_words"])
    if chk != logged:
        raise RecordError(f"the replay's checker counted {chk[0]} / {chk[1]} with {chk[2]} lost-lock words, the "
                          f"log {logged[0]} / {logged[1]} with {logged[2]}")
    seq = np.asarray(prbs.prbs7_symbols(n_run, seed=lanespec.PRBS_SEED_LANE))
    try:
        first, last = lane.counted_window(n_pieces)
    except lane.BenchError as exc:
        raise RecordError(str(exc)) from exc
    if (first, last) != (figs["window_first_word"], figs["window_last_word"]):
        raise RecordError(f"the log's window is words {figs['window_first_word']}..{figs['window_last_word']}, "
                          f"{n_pieces} pieces count words {first}..{last}")
    lag = figs["latency_symbols"]
    dec = rtl["decisions"]
    try:
        own = lane.window_count(seq, dec, list(range(first, last + 1)), first, last, lag=lag)
    except lane.BenchError as exc:
        raise RecordError(str(exc)) from exc
    if (own["bit_errors"], own["bits_checked"]) != (figs["bit_errors"], figs["bits_checked"]):
        raise RecordError(f"the decisions give {own['bit_errors']} / {own['bits_checked']} bit errors at latency "
                          f"{lag}, the log {figs['bit_errors']} / {figs['bits_checked']}")
    return {"own": own, "seq": seq, "decisions": dec, "first": first, "last": last, "lag": lag,
            "n_cycles": n_cycles}


def symbol_errors(folder, figs, n_pieces):
    """Counts again, from the replay's files, the bit errors at the design's fixed latency in the counted
    window and checks the RTL checker's counts (replay_count), and lists each symbol error: the symbol, its slice,
    the level sent and decided, and the data slicers (k = -2, 0, +2) whose latch lies on the wrong side of the
    level sent. Returns (count, errors)."""
    got = replay_count(folder, figs, n_pieces)
    therm = read_therm(os.path.join(folder, "replay", "therm.hex"), got["n_cycles"])
    seq, dec, lag = got["seq"], got["decisions"], got["lag"]
    errors = []
    for n in range(got["first"] * WORD, (got["last"] + 1) * WORD - lag):
        if dec[n + lag] == seq[n]:
            continue
        s = n % 4
        bits = therm[n // 4, 7 * s: 7 * s + 7]
        level = 2 * int(seq[n]) - 3
        wrong = [k for i, k in DATA_SLICERS.items() if bits[i] != int(level > k)]
        errors.append({"symbol": n, "slice": s, "sent": level, "decided": 2 * int(dec[n + lag]) - 3,
                       "slicers": wrong, "latches": "".join(str(b) for b in bits)})
    return got["own"], errors


def gather(run, corner):
    folder = os.path.join(run, "spec", "lane", corner)
    if not os.path.isdir(folder):
        raise RecordError(f"{folder} is missing: no lane run at {corner} in {run}")
    try:
        prov = provenance.read(folder)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from None
    figs = log_figures(os.path.join(folder, "command.log"))
    head = header(os.path.join(folder, "header.spice"), corner)
    mo = model_out(os.path.join(folder, "model_out.json"))
    n_pieces = piece_decks(folder)
    if mo["channel"] != CHANNEL or mo["ctle_setting"] != CHANNEL:
        raise RecordError(f"model_out.json: the model ran the {mo['channel']} channel in the {mo['ctle_setting']} "
                          f"setting, not the {CHANNEL} one")
    agree = [("span_code", figs["span_code"], mo["span"]), ("phase_code", figs["phase_code"], mo["phase_code"]),
             ("dfe_tap", figs["dfe_tap"], mo["d1"]),
             ("trim_abs_max", figs["trim_abs_max"], max(abs(t) for t in mo["trims"]))]
    agree += [(f"ffe_tap{i}", figs[f"ffe_tap{i}"], t) for i, t in enumerate(mo["ffe"])]
    for name, a, b in agree:
        if a != b:
            raise RecordError(f"{name}: {a} in the log, {b} in model_out.json")
    near = [("model_eye_th_in_mv", figs["model_eye_th_in_mv"], mo["eye_th_in_mv"], 6e-4),
            ("model_eye_flash_mv", figs["model_eye_flash_mv"], mo["eye_flash_mv"], 6e-4),
            ("sample_phase_ps", figs["sample_phase_ps"], mo["phase_s"] * 1e12, 6e-3),
            ("mismatch_sigma_mv", figs["mismatch_sigma_mv"], head["vtsigma"] * 1e3, 6e-4),
            ("noise_rms (V)", mo["noise_rms_v"], head["noise_rms"], 1e-12),
            ("jitter_ui", mo["jitter_ui"], head["jitter_ui"], 1e-12)]
    for name, a, b, tol in near:
        if abs(a - b) > tol:
            raise RecordError(f"{name}: {a} and {b} disagree (the log, model_out.json and the header)")
    if figs["mismatch_seed"] != lanespec.MISMATCH_SEED:
        raise RecordError(f"mismatch_seed = {figs['mismatch_seed']}, not the lane's {lanespec.MISMATCH_SEED}")
    if not 0 <= figs["bit_errors"] <= figs["bits_checked"] or figs["bits_checked"] <= 0:
        raise RecordError(f"bit_errors = {figs['bit_errors']} of bits_checked = {figs['bits_checked']}")
    if figs["bits_simulated"] != 2 * figs["symbols_simulated"]:
        raise RecordError("bits_simulated is not twice symbols_simulated")
    own, errors = symbol_errors(folder, figs, n_pieces)
    return {"figs": figs, "head": head, "model": mo, "pieces": n_pieces, "errors": errors, "folder": folder,
            "prov": prov}


def slicer(k):
    return f"{k:+d}" if k else "0"


def fmt_ser(x):
    return "0" if x == 0 else f"{x:.2g}"


def document(rec, run, sim_exit=None, wall_s=None):
    f, h, m = rec["figs"], rec["head"], rec["model"]
    corner = h["corner"]
    cmd = (f"IDRYX_LANE_CHANNEL=short signoff sim signoff/idryx.toml lane --corner {corner} --out {run}")
    where = f"corner {corner} ({corner} models, {h['vdd']:g} V, {h['temp']:g} °C)"
    tr = "transistors (schematic, pre-layout)"
    lines = [
        "# The short channel: the model and the transistor lane",
        "",
        f"Generated by `docs/make_short.py` (`make short`) from the run folder `{run}`, which `{cmd}` made at "
        f"{provenance.describe(rec['prov'])}; do not edit by hand.",
        "",
        "## The run",
        "",
        f"The lane bench (`benches/lane.py`) with `IDRYX_LANE_CHANNEL=short`, at {where}, schematic: every "
        "block of rx_lane in transistors, pre-layout, nothing extracted. The bench transmitter's PAM4 PRBS7 "
        "goes through the short channel (`channels/chan_short.sp`) into rx_lane in the CTLE's short setting "
        f"(its `long` port at 0; the RTL's CTRL.ctle_long = 0). Every device of rx_lane carries its threshold "
        f"offset drawn by its hierarchical name (seed {f['mismatch_seed']}, {f['mismatch_sigma_mv']:g} mV sigma; "
        "`benchlib/mismatch.py`), the same draw as the long-channel lane's. The 28 comparators' thresholds are "
        "measured in transistors at their own references and the short setting's CTLE output common mode (at "
        "trim code 0, then at two probes of codes from which each comparator's trim scale is measured); the "
        "model's comparators are fitted there, and the RTL (Icarus) calibrates each comparator at its reference "
        "through the calibration pair and trains itself from reset around that model on the short channel; its "
        "trims, span, taps and sampling phase are the transistor lane's. The lane ran as "
        f"{rec['pieces']} contiguous pieces of one PRBS7 run side by side ({f['symbols_simulated']} symbols, "
        f"{f['bits_simulated']} bits simulated with each piece's settling and tail); its SR latches went "
        "through the RTL's receive datapath (capture, FFE, DFE, PRBS7 checker) in Icarus.",
        "",
        f"The model's figures assume {m['noise_rms_v'] * 1e3:g} mV rms of noise at the pad and "
        f"{m['jitter_ui']:g} UI rms of sampling jitter; the transistor transients are noise-free (ngspice's "
        "devices are silent in transient), and a count of a few hundred bits proves no low error rate.",
        "",
    ]
    parts = []
    if wall_s is not None:
        parts.append(f"took {wall_s / 60:.0f} minutes (wall clock)")
    if sim_exit is not None:
        parts.append(f"ended with exit code {sim_exit}")
    said = f"The signoff command {' and '.join(parts)}. " if parts else ""
    lines += [f"{said}Its own table (`{run}/spec/table.md`) judges these figures under the lane bench's rows, "
              "which are the long channel's (prbs_long_tt, prbs_long, eye_agreement and their bit counts): "
              "they are no verdict on this channel, for which the specification has no transistor row.", ""]
    lines += ["## Bits", "", "| Figure | Value | Source |", "|---|---|---|",
              f"| bit errors / bits at the design's fixed latency ({f['latency_symbols']} symbols), every symbol "
              f"of the counted words {f['window_first_word']}..{f['window_last_word']} (the gated count) | "
              f"**{f['bit_errors']} / {f['bits_checked']}** | {tr}, RTL's decisions |",
              f"| bit errors / bits compared by the RTL's PRBS7 checker on the same words (less its seed and "
              f"lock words), its lost-lock words | {f['checker_bit_errors']} / {f['checker_bits_checked']}, "
              f"{f['checker_lost_lock_words']} | {tr}, RTL |",
              f"| symbols / bits simulated | {f['symbols_simulated']} / {f['bits_simulated']} | {tr} |",
              f"| CPU seconds a simulated bit (the transients) | {f['cpu_s_per_bit']:.2f} | ngspice |", ""]
    errs = rec["errors"]
    if errs:
        lines += [f"The lane made **{f['bit_errors']} bit errors** in the {f['bits_checked']} bits of the counted "
                  f"window at the design's fixed latency ({len(errs)} symbol errors). Each symbol error "
                  "(transistors, schematic): its slice, the level sent and decided, the data slicers (k = -2, "
                  "0, +2 of seven thresholds k = -3 .. +3) whose latch lay on the wrong side of the level "
                  "sent, and the slice's seven latches (k = -3 first).", "",
                  "| Symbol | Slice | Sent | Decided | Data slicers wrong | Latches |", "|---|---|---|---|---|---|"]
        for e in errs:
            wrong = ", ".join(slicer(k) for k in e["slicers"]) or "none"
            lines.append(f"| {e['symbol']} | {e['slice']} | {e['sent']:+d} | {e['decided']:+d} | {wrong} | "
                         f"{e['latches']} |")
        tally = {}
        for e in errs:
            for k in e["slicers"]:
                tally[(e["slice"], k)] = tally.get((e["slice"], k), 0) + 1
        if tally:
            lines += ["", "Symbol errors by data slicer: " + "; ".join(
                f"slice {s}'s {slicer(k)} slicer {n}" for (s, k), n in sorted(tally.items(), key=lambda x: -x[1])) + "."]
        lines.append("")
    else:
        lines += ["No symbol error in the counted window (transistors, schematic).", ""]
    lines += ["## Eyes", "",
              "Smallest of the three PAM4 eye heights at the RTL's sampling phase: the model's noise-free over "
              "the PRBS7's patterns, the transistors' over the counted symbols.", "",
              "| Node | Model | Transistors (schematic, pre-layout) |", "|---|---|---|",
              f"| track-and-hold input (the CTLE's output) | {f['model_eye_th_in_mv']:.1f} mV | "
              f"{f['eye_th_in_mv']:.1f} mV |",
              f"| flash (the held nodes, 0.8 UI after sampling) | {f['model_eye_flash_mv']:.1f} mV | "
              f"{f['eye_flash_mv']:.1f} mV (the smallest slice's own: {f['eye_flash_slice_min_mv']:.1f} mV) |", "",
              "The levels' linearity, PAM4's level separation mismatch ratio over the counted symbols "
              "(transistors, schematic): from the level means at the track-and-hold input "
              f"{f['rlm_th_in']:.3f}, of the worst slice's held samples {f['rlm_held_min']:.3f}; from the levels "
              "fitted with the neighbours' ISI taken out (one symbol ahead, three behind) "
              f"{f['rlm_fit_th_in']:.3f} and {f['rlm_fit_held_min']:.3f}.", "",
              f"Model against transistors at the track-and-hold input: {f['eye_height_error_pct']:.1f} %. The "
              "CTLE's input pair under the lane's signal (transistors, schematic): least Vds less vdssat "
              f"{f['ctle_pair_headroom_mv']:.1f} mV (negative: out of saturation), Vds {f['ctle_pair_vds_min_mv']:.1f} "
              f"mV against a vdssat of {f['ctle_pair_vdsat_mv']:.1f} mV at that instant; its common-mode loop's "
              f"devices at least {f['ctle_loop_headroom_mv']:.1f} mV.", "",
              "## The model's SER estimate", "",
              "| Figure | Value | Source |", "|---|---|---|",
              f"| SER estimate at the RTL's settings and the comparator offsets measured in this lane's transistors, "
              f"{m['noise_rms_v'] * 1e3:g} mV rms noise, {m['jitter_ui']:g} UI rms jitter | "
              f"**{fmt_ser(m['ser'])}** | model |",
              f"| its bound with the DFE's error propagation | {fmt_ser(m['ser_bound'])} | model |", "",
              "## Settings", "",
              "| Figure | Value | Source |", "|---|---|---|",
              f"| channel; CTLE setting | short; short | the bench's |",
              f"| corner | {corner}: {h['vdd']:g} V, {h['temp']:g} °C, wire load {h['cwire'] * 1e15:g} fF a net | "
              "signoff's header |",
              f"| device mismatch: seed; sigma a device | {f['mismatch_seed']}; {f['mismatch_sigma_mv']:g} mV | "
              "the bench's draw |",
              "| FFE taps (64 = 1.0), tap0 the pre-cursor, tap1 the main | " + ", ".join(str(f[f"ffe_tap{i}"]) for i in range(5)) +
              " | RTL on the model |",
              f"| DFE tap d1 | {f['dfe_tap']} | RTL on the model |",
              f"| span code | {f['span_code']} | RTL on the model |",
              f"| phase code; sampling instant after a symbol's launch | {f['phase_code']}; "
              f"{f['sample_phase_ps']:.1f} ps | RTL on the model |",
              f"| training: symbols from reset to the sequencer's done | {f['rtl_training_symbols']} | "
              "RTL on the model |",
              f"| worst comparator threshold before trim (slice input) | {f['worst_untrimmed_mv']:.1f} mV | "
              f"{tr} |",
              f"| largest trim code; worst offset left after the trims | {f['trim_abs_max']}; "
              f"{f['trim_residue_worst_model_mv']:.1f} mV | RTL on the model; model |", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the signoff sim output folder (build/short)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "short_channel.md"))
    ap.add_argument("--sim-exit", type=int)
    ap.add_argument("--wall-s", type=float)
    a = ap.parse_args(argv)
    rec = gather(a.run, a.corner)
    run = os.path.relpath(a.run, ROOT) if os.path.isabs(a.run) else a.run
    text = document(rec, run, a.sim_exit, a.wall_s)
    with open(a.doc, "w") as fh:
        fh.write(text + "\n")
    f = rec["figs"]
    print(f"make_short: {a.doc}: {f['bit_errors']} bit errors in {f['bits_checked']}, eyes "
          f"{f['eye_th_in_mv']:.1f} / {f['eye_flash_mv']:.1f} mV, RLM {f['rlm_th_in']:.3f} / {f['rlm_held_min']:.3f}, "
          f"SER estimate {fmt_ser(rec['model']['ser'])}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as exc:
        sys.stderr.write(f"make_short: FAILED: {exc}\n")
        sys.exit(1)

#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of docs/mid_channels.md: the record of the transistor lane on the two channels between the short and
the long one, mid6 and mid8 (6 and 8 dB at 4 GHz), each in the CTLE's long and short setting (`make
mid-channels`).

    .venv/bin/python docs/make_mid_channels.py RUNS_FOLDER [--corner tt] [--doc docs/mid_channels.md]

RUNS_FOLDER (build/mid) holds one run folder a run of RUNS, named <channel>_<setting> (mid6_long, mid6_short,
mid8_long, mid8_short), each the output folder of `IDRYX_LANE_CHANNEL=<channel> IDRYX_LANE_SETTING=<setting>
signoff sim signoff/idryx.toml lane --corner tt --out RUNS_FOLDER/<channel>_<setting>`, and beside it that
command's output <channel>_<setting>.log, whose last line the Makefile writes: `signoff sim exit N, wall S s`
(the command's exit code and wall-clock seconds). From each run's lane folder RUN/spec/lane/CORNER it reads:
  - provenance.json: the commit that the run was made from and whether its tree had uncommitted changes
    (benchlib/provenance.py); the four runs must come from one tree (same_run), which the page names;
  - command.log: the bench's `name = number` figures (FIGURES below: the counts, the eyes eye_th_in_mv and
    eye_flash_slice_min_mv, the level-mismatch ratios rlm_th_in and rlm_held_min, the settings); a missing
    figure, one that does not parse as a number or is not finite, or a count that is not a whole number fails;
    and the bench's line "lane: <channel> channel, <setting> CTLE setting", which must name the run's. A
    "lane: FAILED" line after the figures (the RTL's checker lost its lock, say) is the bench's own verdict and
    is reported on the page for that run, never dropped;
  - header.spice: the corner that signoff ran (its first line `* CORNER`, .temp, vdd);
  - model_out.json: the channel and CTLE setting that the model ran (evaluate.channel, evaluate.ctle_setting),
    which must be the run's, and the settings that the RTL found (span, phase code, taps), which must be the
    log's;
  - lane<c>/run.sp, each piece's transient deck: it must include and instantiate the run's channel alone and
    drive rx_lane's `long` port for the run's setting (the supply for long, 0 for short);
  - replay/replay.txt: the RTL's decisions and its checker's counts (benches/replay.py's file): the bit errors at
    the design's fixed latency over the counted window are counted again from the decisions and must be the
    log's bit_errors / bits_checked, and the checker's counts must be the log's checker_* figures.
A run folder or log that is missing, a figure that is missing or garbled, or any disagreement between these files
fails: nothing is written and the generator exits non-zero.
"""
import argparse
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, netlist, provenance  # noqa: E402
from model import lanespec  # noqa: E402
from docs import make_short  # noqa: E402

CHANNELS = ("mid6", "mid8")
RUNS = tuple((c, s) for c in CHANNELS for s in lanespec.CTLE_SETTINGS)     # (channel, setting), the page's order
INTEGERS = ("bit_errors", "bits_checked", "window_first_word", "window_last_word", "checker_bit_errors",
            "checker_bits_checked", "checker_lost_lock_words", "symbols_simulated", "bits_simulated",
            "latency_symbols", "mismatch_seed", "span_code", "phase_code", "ffe_tap0", "ffe_tap1", "ffe_tap2",
            "ffe_tap3", "ffe_tap4", "dfe_tap", "rtl_training_finished", "lane_pieces_run")
FIGURES = INTEGERS + ("eye_th_in_mv", "eye_flash_slice_min_mv", "rlm_th_in", "rlm_held_min", "model_eye_th_in_mv",
                      "sample_phase_ps", "mismatch_sigma_mv", "cpu_s_per_bit")
EXIT_LINE = re.compile(r"signoff sim exit (\d+), wall (\d+) s")
WORD = lanespec.WORD_SYMBOLS


# One error class and the run-folder readers shared with the short channel's record (docs/make_short.py):
# read_text, piece_decks for any channel and setting, and the replay's recount (make_short.replay_count).
RecordError = make_short.RecordError
read_text = make_short.read_text
piece_decks = make_short.piece_decks


def run_name(channel, setting):
    return f"{channel}_{setting}"


def command(channel, setting, corner, out):
    return (f"IDRYX_LANE_CHANNEL={channel} IDRYX_LANE_SETTING={setting} signoff sim signoff/idryx.toml lane "
            f"--corner {corner} --out {out}")


def log_figures(path, channel, setting):
    """(figures, the bench's failure lines) from its command log: every figure of FIGURES present and finite, the
    whole numbers whole, and the bench's channel line naming the run's channel and setting."""
    text = read_text(path)
    lines = text.splitlines()
    failed = [ln.strip()[len("lane: "):] for ln in lines if ln.startswith("lane: FAILED")]
    figs = {}
    for n, name, val in figure_lines.assignments(lines):
        v = figure_lines.number(val)
        if v is None:
            raise RecordError(f"{path}: the line {lines[n - 1]!r} is not a figure")
        if name in figs and figs[name] != v:
            raise RecordError(f"{path}: {name} is printed twice with different values")
        figs[name] = v
    missing = [n for n in FIGURES if n not in figs]
    if missing:
        raise RecordError(f"{path}: the bench printed no {', '.join(missing)}"
                          + (f" (the bench failed: {failed[0]})" if failed else ""))
    for n in FIGURES:
        if not math.isfinite(figs[n]):
            raise RecordError(f"{path}: {n} is not finite")
    for n in INTEGERS:
        if figs[n] != int(figs[n]):
            raise RecordError(f"{path}: {n} = {figs[n]} is not a whole number")
        figs[n] = int(figs[n])
    said = set()
    for ln in lines:
        m = re.match(r"lane: (\S+) channel, (\S+) CTLE setting[;,]", ln.strip())
        if m:
            said.add(m.groups())
    if said != {(channel, setting)}:
        raise RecordError(f"{path}: the bench's log names {sorted(said) or 'no'} channel and setting, not the "
                          f"{channel} channel in the {setting} setting")
    return figs, failed


def exit_line(path):
    """(exit code, wall seconds) from the last line of a run's output log (the Makefile's)."""
    lines = read_text(path).rstrip("\n").splitlines()
    m = EXIT_LINE.fullmatch(lines[-1].strip()) if lines else None
    if not m:
        raise RecordError(f"{path}: its last line is not `signoff sim exit N, wall S s` ({lines[-1:]!r})")
    return int(m.group(1)), int(m.group(2))


def header(path, corner):
    """The corner's temperature and supply from signoff's header of the run."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != f"* {corner}":
        raise RecordError(f"{path}: not the header of corner {corner} (first line {lines[:1]})")
    try:
        params = netlist.params("\n".join(lines[1:]))
    except netlist.NetlistError as exc:
        raise RecordError(f"{path}: {exc}") from exc
    temp = [ln.split()[1] for ln in lines[1:] if ln.strip().lower().startswith(".temp") and len(ln.split()) > 1]
    try:
        return {"corner": corner, "vdd": float(params["vdd"]), "temp": float(temp[0])}
    except (KeyError, IndexError, ValueError) as exc:
        raise RecordError(f"{path}: no temperature or supply ({exc!r})") from exc


def model_out(path):
    try:
        data = json.loads(read_text(path))
        ev, st = data["evaluate"], data["settings"]
        out = {"channel": ev["channel"], "ctle_setting": ev["ctle_setting"], "span": int(st["span"]),
               "ffe": [int(t) for t in st["ffe"]], "d1": int(st["d1"]), "phase_code": int(st["phase_code"]),
               "eye_th_in_mv": float(ev["eye_th_in_mv"])}
    except json.JSONDecodeError as exc:
        raise RecordError(f"{path} can't be read: {exc}") from exc
    except (KeyError, TypeError, ValueError) as exc:
        raise RecordError(f"{path}: a setting or figure is missing or garbled ({exc!r})") from exc
    if len(out["ffe"]) != 5:
        raise RecordError(f"{path}: five FFE taps are needed")
    return out


def recount(folder, figs, n_pieces):
    """The bit errors at the design's fixed latency over the counted window, counted again from the replay's
    decisions, and the RTL checker's counts against the log's (make_short.replay_count), with the log's
    lane_pieces_run and bits_simulated against the pieces run. Returns the symbol errors [(symbol, slice, sent
    level, decided level)]."""
    if figs["lane_pieces_run"] != n_pieces:
        raise RecordError(f"lane_pieces_run = {figs['lane_pieces_run']}, but {n_pieces} pieces ran")
    if figs["bits_simulated"] != 2 * figs["symbols_simulated"]:
        raise RecordError("bits_simulated is not twice symbols_simulated")
    got = make_short.replay_count(folder, figs, n_pieces)
    seq, dec, lag = got["seq"], got["decisions"], got["lag"]
    return [(n, n % 4, 2 * int(seq[n]) - 3, 2 * int(dec[n + lag]) - 3)
            for n in range(got["first"] * WORD, (got["last"] + 1) * WORD) if dec[n + lag] != seq[n]]


def gather_run(runs, channel, setting, corner):
    """One run's record (module docstring), checked."""
    name = run_name(channel, setting)
    run = os.path.join(runs, name)
    folder = os.path.join(run, "spec", "lane", corner)
    if not os.path.isdir(folder):
        raise RecordError(f"{folder} is missing: no lane run of the {channel} channel in the {setting} setting at "
                          f"{corner} in {runs}")
    try:
        prov = provenance.read(folder)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from None
    sim_exit, wall_s = exit_line(os.path.join(runs, name + ".log"))
    figs, failed = log_figures(os.path.join(folder, "command.log"), channel, setting)
    head = header(os.path.join(folder, "header.spice"), corner)
    mo = model_out(os.path.join(folder, "model_out.json"))
    if (mo["channel"], mo["ctle_setting"]) != (channel, setting):
        raise RecordError(f"{folder}/model_out.json: the model ran the {mo['channel']} channel in the "
                          f"{mo['ctle_setting']} setting, not the {channel} channel in the {setting} one")
    agree = [("span_code", figs["span_code"], mo["span"]), ("phase_code", figs["phase_code"], mo["phase_code"]),
             ("dfe_tap", figs["dfe_tap"], mo["d1"])]
    agree += [(f"ffe_tap{i}", figs[f"ffe_tap{i}"], t) for i, t in enumerate(mo["ffe"])]
    for what, a, b in agree:
        if a != b:
            raise RecordError(f"{folder}: {what} is {a} in the log, {b} in model_out.json")
    if abs(figs["model_eye_th_in_mv"] - mo["eye_th_in_mv"]) > 6e-4:
        raise RecordError(f"{folder}: model_eye_th_in_mv {figs['model_eye_th_in_mv']} in the log, "
                          f"{mo['eye_th_in_mv']} in model_out.json")
    if not 0 <= figs["bit_errors"] <= figs["bits_checked"] or figs["bits_checked"] <= 0:
        raise RecordError(f"{folder}: bit_errors = {figs['bit_errors']} of bits_checked = {figs['bits_checked']}")
    n_pieces = piece_decks(folder, channel, setting)
    try:
        errors = recount(folder, figs, n_pieces)
    except RecordError as exc:
        raise RecordError(f"{folder}: {exc}") from None
    return {"channel": channel, "setting": setting, "name": name, "figs": figs, "failed": failed, "head": head,
            "prov": prov, "pieces": n_pieces, "errors": errors, "sim_exit": sim_exit, "wall_s": wall_s}


def gather(runs, corner):
    recs = [gather_run(runs, c, s, corner) for c, s in RUNS]
    try:
        prov = provenance.same_run(r["prov"] for r in recs)
    except provenance.ProvenanceError as exc:
        raise RecordError(str(exc)) from None
    heads = {(r["head"]["vdd"], r["head"]["temp"]) for r in recs}
    seeds = {(r["figs"]["mismatch_seed"], r["figs"]["mismatch_sigma_mv"]) for r in recs}
    if len(heads) != 1 or len(seeds) != 1:
        raise RecordError(f"the runs differ in their corner's supply and temperature {sorted(heads)} or their "
                          f"mismatch draw {sorted(seeds)}")
    return {"runs": recs, "prov": prov, "corner": corner}


def channel_line(channel):
    """The committed channel's loss at 4 GHz and length (channels/chan_<channel>.json)."""
    path = os.path.join(ROOT, "channels", f"chan_{channel}.json")
    try:
        rec = json.loads(read_text(path))
        return (f"`chan_{channel}` ({rec['target_loss_db']:g} dB at 4 GHz: {rec['achieved_loss_db']['fit']:.2f} dB "
                f"for its ladder fit; {rec['description']['length_m']:.4f} m of the bench channels' stripline)")
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise RecordError(f"{path} can't give the channel's loss and length ({exc!r})") from exc


def fmt_errors(errors):
    if not errors:
        return "none"
    return "; ".join(f"symbol {n} (slice {s}): {sent:+d} sent, {got:+d} decided" for n, s, sent, got in errors)


def document(rec, runs):
    corner = rec["corner"]
    r0 = rec["runs"][0]
    h, f0 = r0["head"], r0["figs"]
    tr = "transistors (schematic, pre-layout)"
    lines = [
        "# The mid channels: the transistor lane between the short and the long channel",
        "",
        f"Generated by `docs/make_mid_channels.py` (`make mid-channels`) from the run folders `{runs}/<channel>_"
        f"<setting>`, which the commands below made at {provenance.describe(rec['prov'])}; do not edit by hand.",
        "",
        "## The runs",
        "",
        f"The lane bench (`benches/lane.py`) at corner {corner} ({corner} models, {h['vdd']:g} V, {h['temp']:g} °C), "
        "schematic: every block of rx_lane in transistors, pre-layout, nothing extracted, on the two bench "
        f"channels between the short (4 dB at 4 GHz) and the long (10 dB) one: {channel_line('mid6')} and "
        f"{channel_line('mid8')}. They have no CTLE setting of their own, so each ran in both: the long setting "
        "(rx_lane's `long` port at the supply, the RTL's CTRL.ctle_long at its reset, 1) and the short one (the "
        "port at 0; the host writes CTRL.ctle_long = 0). In each run the 28 comparators' thresholds are measured "
        "in transistors at their own references and that setting's CTLE output common mode, the RTL (Icarus) "
        "trains itself from reset around the model fitted to them on that channel in that setting, and its trims, "
        "span, taps and sampling phase are the transistor lane's; every device of rx_lane carries its threshold "
        f"offset drawn by its hierarchical name (seed {f0['mismatch_seed']}, {f0['mismatch_sigma_mv']:g} mV sigma), "
        + ("the same draw as the sign-off run's lane" if f0["mismatch_seed"] == lanespec.MISMATCH_SEED else
           f"not the sign-off run's seed {lanespec.MISMATCH_SEED}")
        + ". The SR latches of the contiguous pieces of one PRBS7 run went "
        "through the RTL's receive datapath (capture, FFE, DFE, PRBS7 checker) in Icarus; the bit errors are "
        "counted at the design's fixed latency over every symbol of the counted words, and counted again here "
        "from the RTL's decisions.",
        "",
        "The transistor transients are noise-free (ngspice's devices are silent in transient), and a count of a "
        "few hundred bits proves no low error rate. Each command's own table (`<run folder>/spec/table.md`) "
        "judges these figures under the lane bench's rows, which are the long channel's: they are no verdict on "
        "these channels, for which the specification has no row.",
        "",
        "| Run | Command | Exit code; wall clock |",
        "|---|---|---|",
    ]
    for r in rec["runs"]:
        cmd = command(r["channel"], r["setting"], corner, runs + "/" + r["name"])
        lines.append(f"| {r['channel']}, {r['setting']} setting | `{cmd}` | {r['sim_exit']}; "
                     f"{r['wall_s'] / 60:.0f} min |")
    lines += ["", "## Bits, eyes and level mismatch", "",
              "Bit errors / bits: the gated count (every symbol of the counted words at the design's fixed latency) "
              "and the RTL's PRBS7 checker's on the same words (less its seed and lock words). Eyes: the smallest of "
              "the three PAM4 eye heights at the RTL's sampling phase over the counted symbols, at the track-and-hold "
              "input (the CTLE's output, all four slices pooled) and at the flash (the held nodes 0.8 UI after "
              "sampling, the smallest slice's own). RLM: the ratio level mismatch at the track-and-hold input "
              "(rlm_th_in) and the smallest at the held nodes (rlm_held_min), as the lane bench defines and prints "
              f"them. All {tr}.", "",
              "| Channel | CTLE setting | Bit errors / bits | Checker: errors / bits, lost-lock words | Eye, track-and-"
              "hold input (model) | Eye, flash, smallest slice | RLM, track-and-hold input | RLM, held nodes, "
              "smallest |",
              "|---|---|---|---|---|---|---|---|"]
    for r in rec["runs"]:
        f = r["figs"]
        lines.append(f"| {r['channel']} | {r['setting']} | **{f['bit_errors']} / {f['bits_checked']}** | "
                     f"{f['checker_bit_errors']} / {f['checker_bits_checked']}, {f['checker_lost_lock_words']} | "
                     f"{f['eye_th_in_mv']:.1f} mV ({f['model_eye_th_in_mv']:.1f} mV) | "
                     f"{f['eye_flash_slice_min_mv']:.1f} mV | {f['rlm_th_in']:.3f} | {f['rlm_held_min']:.3f} |")
    lines += ["", "## Settings", "",
              "What the RTL found on the model (RTL on the model) and the lane then used.", "",
              "| Channel | CTLE setting | Training finished | Span code | Phase code; sampling instant | FFE taps "
              "(64 = 1.0) | DFE tap | Pieces; symbols simulated | CPU s a bit |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in rec["runs"]:
        f = r["figs"]
        lines.append(f"| {r['channel']} | {r['setting']} | {'yes' if f['rtl_training_finished'] else '**no**'} | "
                     f"{f['span_code']} | {f['phase_code']}; {f['sample_phase_ps']:.1f} ps | "
                     + ", ".join(str(f[f'ffe_tap{i}']) for i in range(5))
                     + f" | {f['dfe_tap']} | {r['pieces']}; {f['symbols_simulated']} | {f['cpu_s_per_bit']:.2f} |")
    lines += ["", "## Findings", ""]
    for r in rec["runs"]:
        said = [f"symbol errors: {fmt_errors(r['errors'])}"]
        if r["failed"]:
            said.append("the bench failed after its figures: " + "; ".join(f"`{x}`" for x in r["failed"]))
        if not r["figs"]["rtl_training_finished"]:
            said.append("the RTL's training did not finish, and the lane ran at the settings it was left with")
        if r["sim_exit"] != 0:
            said.append(f"the signoff command ended with exit code {r['sim_exit']}")
        lines.append(f"- {r['channel']}, {r['setting']} setting: " + "; ".join(said) + ".")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", help="the folder of the four run folders and their logs (build/mid)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "mid_channels.md"))
    a = ap.parse_args(argv)
    rec = gather(a.runs, a.corner)
    runs = os.path.relpath(a.runs, ROOT) if os.path.isabs(a.runs) else a.runs
    text = document(rec, runs.rstrip("/"))
    with open(a.doc, "w") as fh:
        fh.write(text)
    for r in rec["runs"]:
        f = r["figs"]
        print(f"make_mid_channels: {r['channel']}, {r['setting']} setting: {f['bit_errors']} bit errors in "
              f"{f['bits_checked']}, eyes {f['eye_th_in_mv']:.1f} / {f['eye_flash_slice_min_mv']:.1f} mV, RLM "
              f"{f['rlm_th_in']:.3f} / {f['rlm_held_min']:.3f}")
    print(f"make_mid_channels: wrote {a.doc}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as exc:
        sys.stderr.write(f"make_mid_channels: FAILED: {exc}\n")
        sys.exit(1)

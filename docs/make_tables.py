#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of the pages made from one sign-off run's folder (`make docs`): the datasheet's generated tables
(docs/datasheet.md, each between its lines `<!-- generated NAME: begin -->` and `<!-- generated NAME: end -->`),
docs/offsets.md, the model's table at tt in model/README.md (between `<!-- generated model table: begin
-->` and its end line), and the front page's results table in README.md (between `<!-- generated results
table: begin -->` and its end line).

    .venv/bin/python docs/make_tables.py RUN_FOLDER [--datasheet docs/datasheet.md] [--model-readme model/README.md]
        [--readme README.md] [--config signoff/idryx.toml]

(docs/offsets.md is written beside the datasheet.)

RUN_FOLDER is a `signoff run signoff/idryx.toml` output folder (build/signoff/idryx). The run's commit and
whether its tree had uncommitted changes come from the folder itself (benchlib/provenance.py: every command
bench's point holds a provenance.json, all of one tree), never from an argument, and each page and section
says them in its first line. It reads:
  - report.json: the run's verdict and its spec check (a missing or garbled report, or one without them, fails),
    and whether the run had the release bars (its `release`, true for `signoff run --release`), which each
    page and section says in its first line with the verdict; a report without `release` is said to hold
    none ("not recorded"), and one whose `release` is neither true nor false fails;
  - the `name = number` lines of the command benches' logs: the lane and model benches at tt, ss and ff
    (spec/lane/CORNER/command.log, spec/model/CORNER/command.log), the power and flow benches at tt
    (spec/power/tt/command.log, spec/flow/tt/command.log), the logic bench at tt (spec/logic/tt/command.log,
    with its closed_loop.json and unreachable.json);
  - the deck benches' logs at tt, ss and ff: rl, ctle and comparator (spec/BENCH/CORNER/run.log), and th, clk
    and ladder, which no row reads on its own and which run inside the model bench as its block simulations
    (spec/model/CORNER/blocks/BENCH/run.log, the same bench decks);
  - the lane bench's tables (spec/lane/CORNER/offset_table.md) and the model's output at tt
    (spec/model/tt/model_out.json);
  - for README.md's results table, the configuration (signoff/idryx.toml and the locked limits that it
    includes): each [[spec]] row's figure (BENCH.NAME), limit, unit, corners and stretch flag, and each
    [[bench]]'s kind (deck or command); then each row's figure at each of its corners from that bench's log
    (spec/BENCH/CORNER/command.log, or run.log for a deck), its worst over the corners, and the run's
    judgement as report.json gives it (a judged row's spec item; a stretch row, which gates nothing, by the
    spec check's note on it, if any); the generator judges no row itself. A row that the run did not judge, a
    judged row that the configuration lacks, or a row without its text in ROW_TEXT fails;
  - for the datasheet's energy line and the offsets page, the same configuration's limits of the rows on
    power.energy_long_pj_per_bit, power.energy_short_pj_per_bit and lane.worst_trimmed_mv (limit_words).
A missing point, log, figure or section marker fails, and then nothing is written.
"""
import argparse
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import figure_lines, provenance  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BEGIN, END = "<!-- generated tables: begin -->", "<!-- generated tables: end -->"
SECTIONS = ("tables", "front-end table", "sampler table", "flash table", "logic table")   # docs/datasheet.md's
MODEL_SECTION = "model table"                                                            # model/README.md's
CONFIG_FILE = "signoff/idryx.toml"


class TablesError(RuntimeError):
    """The run folder can't give the pages: a point, log, figure, report section or marker is missing."""


def markers(name):
    return f"<!-- generated {name}: begin -->", f"<!-- generated {name}: end -->"


def replace_section(text, name, new, where):
    """text with its one section NAME (its begin line to its end line) replaced by new (which holds both lines)."""
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TablesError(f"{where} has no single generated section {name!r} ({begin} ... {end})")
    a, b = text.index(begin), text.index(end) + len(end)
    return text[:a] + new + text[b:]


def read_report(run):
    """report.json: its verdict and its spec check (status and items); fails when either is missing."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as fh:
            rep = json.load(fh)
    except FileNotFoundError:
        raise TablesError(f"{path} is missing: no sign-off run to read") from None
    except (OSError, ValueError) as exc:
        raise TablesError(f"{path} is garbled: {exc}") from None
    if not isinstance(rep, dict) or not isinstance(rep.get("verdict"), str):
        raise TablesError(f"{path} holds no verdict")
    spec = rep.get("checks", {}).get("spec") if isinstance(rep.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("status"), str) or not spec.get("items"):
        raise TablesError(f"{path} holds no spec check: the run's rows did not run")
    if "release" in rep and not isinstance(rep["release"], bool):
        raise TablesError(f"{path}: release = {json.dumps(rep['release'])} is neither true nor false")
    return rep


def release_of(rep):
    """Whether the run had the release bars (`signoff run --release`: nothing may be open), as its report.json
    records it: signoff writes `release`, true or false, beside the verdict. None where the report holds no
    `release` (a report cut without it); read_report, which read `rep`, has failed a value other than true or
    false."""
    return rep.get("release")


def run_words(rep):
    """The run as a generated section's first line names it: its command, with `--release` or without as its
    report.json records, and its verdict; "not recorded" where the report does not say, never a guess."""
    release, verdict = release_of(rep), rep["verdict"]
    if release is None:
        return (f"a sign-off run of `{CONFIG_FILE}` (the release bars, `--release`: not recorded, its report.json "
                f"does not say; verdict {verdict})")
    if release:
        return (f"the sign-off run `signoff run {CONFIG_FILE} --release` (with the release bars, as its "
                f"report.json records; verdict {verdict})")
    return (f"the sign-off run `signoff run {CONFIG_FILE}` (without the release bars, as its report.json "
            f"records; verdict {verdict})")


def made_by(prov, rep, what=""):
    """A generated section's first line: the generator, the run (whether it had the release bars, and its
    verdict: run_words) and its tree."""
    return (f"Generated by `docs/make_tables.py` from {run_words(rep)} at {provenance.describe(prov)}{what}; "
            f"do not edit by hand.")


def figures(path):
    if not os.path.isfile(path):
        raise TablesError(f"{path} is missing: the run lacks that point or its log")
    with open(path, errors="replace") as fh:
        return figure_lines.read(fh)


def row(label, figs, fmt, source):
    cells = []
    for c in CORNERS:
        try:
            cells.append(fmt(figs[c]))
        except KeyError as exc:
            raise TablesError(f"{label}: the {c} run printed no {exc}") from exc
    return f"| {label} | " + " | ".join(cells) + f" | {source} |"


def limit_words(rows, figure):
    """How a page names the limit of the specification's row on `figure` (BENCH.NAME), from the configuration's
    rows (read_config): "limit 12 mV", or "stretch 0.55" for a stretch row ("at least" for a min row). One row
    must read that figure."""
    found = [r for r in rows if f"{r['bench']}.{r['figure']}" == figure]
    if len(found) != 1:
        raise TablesError(f"{len(found)} rows of the configuration read {figure}: one is needed")
    r = found[0]
    word = "stretch" if r["stretch"] else "limit"
    return with_unit(f"{word} {'at least ' if r['side'] == 'min' else ''}{r['limit']:g}", r["unit"])


def tables(run, prov, rep, rows):
    lane = {c: figures(os.path.join(run, "spec", "lane", c, "command.log")) for c in CORNERS}
    model = {c: figures(os.path.join(run, "spec", "model", c, "command.log")) for c in CORNERS}
    taps = lambda f, ch="": ", ".join(f"{int(f['ffe_tap%d%s' % (i, ch)])}" for i in range(5))   # noqa: E731
    sci = lambda x: f"{x:.2g}"                                                                      # noqa: E731
    head = "| Figure | tt | ss | ff | Source |\n|---|---|---|---|---|"
    out = [BEGIN, made_by(prov, rep, " (schematic; every block in transistors, the logic in RTL)"),
           "", "### The transistor lane (lane bench: long channel, long setting, PAM4 PRBS7, every device with its drawn mismatch, the RTL's trims)", "", head]
    out.append(row("bit errors / bits at the design's fixed latency, every symbol of the counted window (gated)",
                   lane, lambda f: f"{int(f['bit_errors'])} / {int(f['bits_checked'])}", "transistors, RTL's decisions"))
    out.append(row("bit errors / bits counted by the RTL's PRBS7 checker on the same words; its lost-lock words",
                   lane, lambda f: f"{int(f['checker_bit_errors'])} / {int(f['checker_bits_checked'])}; "
                   f"{int(f['checker_lost_lock_words'])}", "transistors, RTL"))
    out.append(row("smallest PAM4 eye height at the track-and-hold input", lane,
                   lambda f: f"{f['eye_th_in_mv']:.1f} mV", "transistors"))
    out.append(row("smallest PAM4 eye height at the flash (held nodes, 0.8 UI after sampling)", lane,
                   lambda f: f"{f['eye_flash_mv']:.1f} mV", "transistors"))
    out.append(row("the model's eye at the track-and-hold input, same phase", lane,
                   lambda f: f"{f['model_eye_th_in_mv']:.1f} mV", "model"))
    out.append(row("model against transistors (eye_agreement)", lane,
                   lambda f: f"{f['eye_height_error_pct']:.1f} %", "both"))
    out.append(row("span code; phase code; sampling instant after a symbol's launch", lane,
                   lambda f: f"{int(f['span_code'])}; {int(f['phase_code'])}; {f['sample_phase_ps']:.1f} ps",
                   "RTL on the model"))
    out.append(row("FFE taps (64 = 1.0); DFE tap", lane, lambda f: f"{taps(f)}; {int(f['dfe_tap'])}",
                   "RTL on the model"))
    out.append(row("device mismatch: seed; sigma a device", lane,
                   lambda f: f"{int(f['mismatch_seed'])}; {f['mismatch_sigma_mv']:.0f} mV", "the bench's draw"))
    out.append(row("worst comparator threshold error at its reference before trim (slice input); largest trim "
                   "code", lane, lambda f: f"{f['worst_untrimmed_mv']:.1f} mV; {int(f['trim_abs_max'])}",
                   "transistors; RTL on the model"))
    out.append(row("worst comparator threshold error at its reference after the logic's trims (offset_trimmed)",
                   lane, lambda f: f"{f['worst_trimmed_mv']:.2f} mV", "transistors; RTL on the model"))
    out.append(row("CPU seconds a simulated bit (the transients)", lane,
                   lambda f: f"{f['cpu_s_per_bit']:.2f}", "ngspice"))
    out += ["", "### The model (model bench: the RTL trained around the model, drawn comparator offsets)", "",
            head]
    for ch in ("long", "short"):
        out.append(row(f"{ch} channel: SER estimate (2 mV rms, 0.02 UI rms)", model,
                       lambda f, ch=ch: sci(f[f"ser_{ch}"]), "model"))
        out.append(row(f"{ch} channel: symbol errors in the bit-by-bit count", model,
                       lambda f, ch=ch: f"{int(f[f'count_symbol_errors_{ch}'])} in "
                                        f"{int(f[f'count_symbols_{ch}'])}", "model"))
        out.append(row(f"{ch} channel: training, symbols from reset to error-free", model,
                       lambda f, ch=ch: (f"{int(f[f'training_symbols_{ch}'])}" if f"training_symbols_{ch}" in f
                                         else "did not finish"), "RTL on the model"))
        out.append(row(f"{ch} channel: phase code; against the eye centre", model,
                       lambda f, ch=ch: f"{int(f[f'phase_code_{ch}'])}; "
                                        f"{f[f'mm_minus_eye_centre_ps_{ch}']:+.1f} ps", "RTL on the model"))
        out.append(row(f"{ch} channel: span; FFE taps; DFE tap", model,
                       lambda f, ch=ch: f"{int(f[f'span_code_{ch}'])}; {taps(f, '_' + ch)}; "
                                        f"{int(f[f'dfe_tap_{ch}'])}", "RTL on the model"))
        out.append(row(f"{ch} channel: worst offset left after the RTL's trims", model,
                       lambda f, ch=ch: f"{f[f'trim_residue_worst_mv_{ch}']:.1f} mV", "model"))
    power = figures(os.path.join(run, "spec", "power", "tt", "command.log"))
    groups = (("ctle", "CTLE"), ("th", "track-and-holds (4)"), ("cmp", "comparators with trim and SR latches (28)"),
              ("ladder", "reference ladder"), ("clk", "local clock buffers (8)"), ("ctl", "static control lines"),
              ("bias", "bias_gen (not in the row)"), ("pad", "pad and termination (not in the row)"))
    out += ["", "### Energy (power bench, tt: the lane with one sensed supply a block group, 64 PRBS7 symbols "
            "after settling)", "", "| Group | long setting, long channel | short setting, short channel |",
            "|---|---|---|"]
    for key, label in groups:
        out.append(f"| {label} | {power[f'power_long_{key}_uw']:.1f} uW ({power[f'share_long_{key}_pct']:.1f} %) | "
                   f"{power[f'power_short_{key}_uw']:.1f} uW ({power[f'share_short_{key}_pct']:.1f} %) |")
    out.append(f"| **energy a bit (the row's blocks)** | **{power['energy_long_pj_per_bit']:.3f} pJ/b** "
               f"({limit_words(rows, 'power.energy_long_pj_per_bit')}) | "
               f"**{power['energy_short_pj_per_bit']:.3f} pJ/b** ({limit_words(rows, 'power.energy_short_pj_per_bit')}) |")
    out.append(f"| all groups | {power['energy_long_total_pj_per_bit']:.3f} pJ/b | "
               f"{power['energy_short_total_pj_per_bit']:.3f} pJ/b |")
    flow = figures(os.path.join(run, "spec", "flow", "tt", "command.log"))
    try:
        out += ["", "### The logic's layout (flow bench: the stock OpenROAD flow, asap7, routed and timed by the "
                "flow's own final report, both corners with the 5 % derate)", "", "| Figure | Value |", "|---|---|",
                f"| standard cells (no fill or tap cells); their area; the die | {int(flow['cells'])}; "
                f"{flow['cell_area_um2']:.0f} um2; {flow['die_area_um2']:.0f} um2 |",
                f"| detailed-route violations | {int(flow['route_violations'])} |",
                f"| worst setup slack, slow; fast | {flow['setup_slack_slow_ns']:.3f} ns; "
                f"{flow['setup_slack_fast_ns']:.3f} ns |",
                f"| worst hold slack, slow; fast | {flow['hold_slack_slow_ns']:.3f} ns; "
                f"{flow['hold_slack_fast_ns']:.3f} ns |",
                f"| clocks in force; derate | {flow['word_clock_period_ns']:.1f} ns, "
                f"{flow['capture_clock_period_ns']:.1f} ns; {flow['derate_pct']:.0f} % |",
                f"| the flow's wall and CPU seconds (its step logs); the detailed route's CPU seconds a cell | "
                f"{flow['wall_s']:.0f} s, {flow['cpu_s']:.0f} s; {flow['route_cpu_s_per_cell']:.3f} |"]
    except KeyError as exc:
        raise TablesError(f"the flow bench's log printed no {exc}") from exc
    out.append(END)
    return "\n".join(out)


def offsets_doc(run, prov, rep, rows):
    """docs/offsets.md: the lane bench's table of every comparator at each corner, as the run wrote it."""
    out = ["# Comparator offsets with fixed-seed mismatch, each comparator at its own reference", "",
           made_by(prov, rep, " (the lane bench, schematic)") + " Each threshold is the slice's "
           "differential input at which the comparator's latch turns to 1 with the ladder at the span code in "
           "use, found by bisection in transistors with every device of the slice, the ladder and the follower "
           "bias at its drawn threshold offset (benches/slices.py); its error is its distance from its target, "
           "the calibration pair's voltage at the slice input. The row offset_trimmed is the largest trimmed "
           "error of the 28. The same measurement at tt for nine mismatch seeds, and the transistor "
           "lane at the worst of them: the seeds page (docs/seeds.md, `make seeds`), from its own run folders.", ""]
    for c in CORNERS:
        path = os.path.join(run, "spec", "lane", c, "offset_table.md")
        if not os.path.isfile(path):
            raise TablesError(f"{path} is missing")
        figs = figures(os.path.join(run, "spec", "lane", c, "command.log"))
        out += [f"## {c}", "",
                f"Span code {int(figs['offsets_span_code'])}: worst untrimmed error {figs['worst_untrimmed_mv']:.1f} "
                f"mV, worst trimmed error {figs['worst_trimmed_mv']:.2f} mV ({limit_words(rows, 'lane.worst_trimmed_mv')}), "
                f"trimmed rms "
                f"{figs['trimmed_rms_mv']:.2f} mV; trim scales {figs['trim_scale_min']:.3f} to "
                f"{figs['trim_scale_max']:.3f}.", "", open(path).read().strip(), ""]
    return "\n".join(out)


def deck_log(run, bench):
    """Where a deck bench's log lies at CORNER: its own point (spec/BENCH/CORNER/run.log) where a row ran it,
    else the model bench's block simulation of the same deck (spec/model/CORNER/blocks/BENCH/run.log)."""
    if os.path.isdir(os.path.join(run, "spec", bench)):
        return os.path.join("spec", bench, "CORNER", "run.log")
    return os.path.join("spec", "model", "CORNER", "blocks", bench, "run.log")


def deck(run, bench, corner):
    """A deck bench's figures at a corner (deck_log)."""
    return figures(os.path.join(run, deck_log(run, bench).replace("CORNER", corner)))


def corner_table(title, rows, run, prov, rep, name, note):
    """A generated section of one table with a column a corner: rows are (label, deck bench, format)."""
    figs = {}
    out = [markers(name)[0], made_by(prov, rep, note), "", f"| {title} | tt | ss | ff | Bench |", "|---|---|---|---|---|"]
    for label, bench, fmt in rows:
        for c in CORNERS:
            if (bench, c) not in figs:
                figs[(bench, c)] = deck(run, bench, c)
        source = f"`{bench}` ({os.path.dirname(deck_log(run, bench))})"
        out.append(row(label, {c: figs[(bench, c)] for c in CORNERS}, fmt, source))
    out.append(markers(name)[1])
    return "\n".join(out)


def signed(x, nd=1):
    return f"{x:+.{nd}f}".replace("-", "\u2212")


CODES = (-32, -16, -8, -1, 1, 8, 16, 31)


def code(x):
    """A trim code as printed: a whole number with a minus sign (no plus)."""
    if x != int(x):
        raise TablesError(f"trim code {x} is not a whole number")
    return str(int(x)).replace("-", "\u2212")


def code_name(k):
    return f"cmp_thr_code_{'m' if k < 0 else 'p'}{abs(k)}_mv"


def blocks_doc(run, prov, rep):
    """The datasheet's front-end, sampler and flash tables: {section name: text}."""
    nominal = " (schematic, nominal devices, each bench deck at each corner of the run)"
    front = [
        ("differential return loss at the pad, worst 10 MHz to 4 GHz", "rl",
         lambda f: f"{f['min_return_loss_db']:.1f} dB"),
        ("termination centre-tap common mode (2 \u00d7 2 \u00d7 25 \u03a9, the CTLE's gates on the taps between; set by the CTLE's common-mode loop)", "ctle", lambda f: f"{f['term_vcm_v']:.3f} V"),
        ("CTLE boost at 4 GHz over dc, long / short setting", "ctle",
         lambda f: f"{f['boost_long_db']:.2f} dB / {f['boost_short_db']:.2f} dB"),
        ("CTLE dc gain from its inputs (the taps), long / short", "ctle",
         lambda f: f"{signed(f['dc_gain_long_db'], 2)} dB / {signed(f['dc_gain_short_db'], 2)} dB"),
        ("CTLE peak frequency, long setting", "ctle", lambda f: f"{f['peak_freq_long_ghz']:.2f} GHz"),
        ("CTLE output common mode (AC-coupled outputs, biased at 0.7157 vdd), long / short; supply current", "ctle",
         lambda f: f"{f['out_cm_v']:.3f} V / {f['out_cm_short_v']:.3f} V; {f['ctle_supply_ua'] / 1e3:.2f} mA"),
    ]
    sampler = [
        ("track-and-hold dc gain (input to hold node)", "th", lambda f: f"{f['th_gain']:.3f}"),
        ("track-mode \u22123 dB bandwidth", "th", lambda f: f"{f['th_bw_ghz']:.1f} GHz"),
        ("held common mode (input at 0.50 V)", "th", lambda f: f"{f['th_cm_v']:.3f} V"),
        ("effective sampling instant after ck's falling 50 % crossing", "th",
         lambda f: f"{signed(f['th_aperture_ps'])} ps"),
        ("settling to 1 mV after that crossing", "th", lambda f: f"{f['th_settle_ps']:.1f} ps"),
        ("supply current a slice", "th", lambda f: f"{f['th_supply_ua']:.0f} \u00b5A"),
        ("the calibration pair's transfer through the track-and-hold (cal = 1) against the signal path's, "
         "pair +0.1 V, input \u22120.1 V", "th", lambda f: f"{signed(f['th_cal_residual_mv'], 4)} mV"),
        ("clk_buf delay, falling / rising output (track-and-hold clock), pin to pin", "clk",
         lambda f: f"{f['clk_delay_fall_ps']:.1f} ps / {f['clk_delay_rise_ps']:.1f} ps"),
        ("skew between out and outb (track-and-hold clock: 48 fins on out, 24 on outb)", "clk",
         lambda f: f"{f['clk_out_outb_skew_ps']:.1f} ps"),
        ("output fall / rise time, track-and-hold clock; comparator strobe (42 fins)", "clk",
         lambda f: f"{f['clk_out_fall_ps']:.1f} / {f['clk_out_rise_ps']:.1f} ps; "
                   f"{f['clk_stb_fall_ps']:.1f} / {f['clk_stb_rise_ps']:.1f} ps"),
        ("comparator strobe delay, rising", "clk", lambda f: f"{f['clk_stb_delay_rise_ps']:.1f} ps"),
        ("supply current a buffer at 2 GHz (track-and-hold clock)", "clk",
         lambda f: f"{f['clk_supply_ua']:.1f} \u00b5A"),
    ]
    flash = [
        ("decision time, ck to output, \u00b12 mV, trim code 0", "comparator",
         lambda f: f"{f['cmp_decision_ps']:.1f} ps"),
        ("ck to SR-latch output", "comparator", lambda f: f"{f['cmp_q_ps']:.1f} ps"),
        ("kickback on a 15 fF held input", "comparator", lambda f: f"{f['cmp_kick_mv']:.1f} mV"),
        ("trim step (mean of codes \u22128..+8); threshold at +8 / \u22128", "comparator",
         lambda f: f"{f['cmp_trim_step_mv']:.1f} mV; {signed(f['cmp_thr_p8_mv'])} / {signed(f['cmp_thr_m8_mv'])} mV"),
        ("trim mean step over the whole range, (thr(+31) \u2212 thr(\u221232)) / 63", "comparator",
         lambda f: f"{f['trim_mean_step_mv']:.2f} mV"),
        ("most negative DNL at the trim's major carries, in mean steps (the step from code c to c + 1)",
         "comparator", lambda f: f"{signed(f['trim_dnl_min_lsb'], 2)} at {code(f['trim_dnl_min_from_code'])} \u2192 "
                                 f"{code(f['trim_dnl_min_from_code'] + 1)}"),
        ("most negative DNL of any of the 63 steps, in mean steps (above \u22121: every step rises)", "comparator",
         lambda f: f"{signed(f['trim_dnl_any_min_lsb'], 2)}"),
        ("threshold at code 0 (no mismatch)", "comparator", lambda f: f"{signed(f['cmp_thr0_mv'])} mV"),
        ("threshold against trim code (all 64 codes searched): " + ", ".join(signed(k, 0) for k in CODES),
         "comparator", lambda f: " / ".join(signed(f[code_name(k)]) for k in CODES) + " mV"),
        ("supply current, comparator and latch at 2 GHz", "comparator",
         lambda f: f"{f['cmp_supply_ua']:.1f} \u00b5A"),
        ("ladder centre tap t4", "ladder", lambda f: f"{f['span3_t4_v']:.3f} V"),
        ("full scale t7 \u2212 t1 at span codes 0..3", "ladder",
         lambda f: " / ".join(f"{(f[f'span{s}_t7_v'] - f[f'span{s}_t1_v']) * 1e3:.0f}" for s in range(4)) + " mV"),
        ("tap spread with zero = 1", "ladder", lambda f: f"{f['zero_spread_mv']:.2g} mV"),
        ("ladder string current", "ladder", lambda f: f"{f['ladder_supply_ua']:.0f} \u00b5A"),
    ]
    return {"front-end table": corner_table("Figure", front, run, prov, rep, "front-end table", nominal),
            "sampler table": corner_table("Figure", sampler, run, prov, rep, "sampler table", nominal),
            "flash table": corner_table("Figure", flash, run, prov, rep, "flash table", nominal)}


def read_json(path):
    try:
        with open(path) as fh:
            return json.load(fh)
    except FileNotFoundError:
        raise TablesError(f"{path} is missing") from None
    except (OSError, ValueError) as exc:
        raise TablesError(f"{path} is garbled: {exc}") from None


def logic_doc(run, prov, rep):
    """The datasheet's logic bench table (spec/logic/tt: RTL in Icarus, closed around the model)."""
    point = os.path.join(run, "spec", "logic", "tt")
    f = figures(os.path.join(point, "command.log"))
    loop, unreach = read_json(os.path.join(point, "closed_loop.json")), read_json(os.path.join(point, "unreachable.json"))
    try:
        rows = [
            ("training from reset, long channel (the closed loop around the model, tt block data)",
             f"{int(loop['training_symbols'])} symbols to the sequencer's done; then "
             f"{int(f['closed_loop_bit_errors'])} bit errors in {int(f['closed_loop_bits_checked'])} checked; "
             f"span {int(loop['span'])}, phase code {int(loop['phase_code'])}"),
            ("calibration that can't succeed (one comparator put beyond its trim range)",
             f"flagged {int(f['cal_unreachable_flagged'])}: failure cause {int(unreach['cause'])} naming comparator "
             f"{int(unreach['fail_index'])}, at symbol {int(unreach['fail_symbols'])} from reset "
             f"(word {int(unreach['fail_symbols']) // 16})"),
            ("outputs unknown after reset (Icarus)",
             f"{int(f['unknown_outputs_after_reset'])} of {int(f['output_bits'])} output bits"),
            ("failed checks of the self-checking bench", f"{int(f['failures'])}"),
        ]
    except (KeyError, TypeError, ValueError) as exc:
        raise TablesError(f"{point}: the logic bench's figure {exc} is missing or garbled") from None
    begin, end = markers("logic table")
    out = [begin, made_by(prov, rep, " (the logic bench, spec/logic/tt: the RTL in Icarus)"), "",
           "| Figure | Value | Source |", "|---|---|---|"]
    out += [f"| {a} | {b} | `logic` bench (RTL) |" for a, b in rows]
    out.append(end)
    return "\n".join(out)


def model_doc(run, prov, rep):
    """model/README.md's table at tt: the model point of the run (spec/model/tt), both channels."""
    point = os.path.join(run, "spec", "model", "tt")
    f = figures(os.path.join(point, "command.log"))
    mo = read_json(os.path.join(point, "model_out.json"))
    ev = {}
    for ch in ("long", "short"):
        try:
            ev[ch] = mo["runs"][ch]["evaluate"]
        except (KeyError, TypeError):
            raise TablesError(f"{point}/model_out.json holds no runs.{ch}.evaluate") from None
    rows = [
        ("noise at the hold node (whole band)", lambda ch, e: f"{e['noise_at_hold_v'] * 1e3:.2f} mV"),
        ("training (the RTL around the model): symbols from reset to error-free",
         lambda ch, e: f"{int(f[f'training_symbols_{ch}'])}" if f.get(f"training_done_{ch}") == 1 else "did not finish"),
        ("phase code at the end of the RTL's training (its Mueller-Muller lock); sampling instant after a symbol's launch",
         lambda ch, e: f"{int(f[f'phase_code_{ch}'])}; {f[f'phase_ps_{ch}']:.1f} ps"),
        ("the detector's rest point from the phase in hand, at the final taps",
         lambda ch, e: f"{e['mm_detector_rest_from_phase_code']:.1f}"),
        ("that instant against the eye centre: hold node; track-and-hold input",
         lambda ch, e: f"{e['phase_minus_eye_centre_ps']:+.1f} ps; {e['phase_minus_eye_centre_th_in_ps']:+.1f} ps"),
        ("smallest eye at that instant: flash; track-and-hold input",
         lambda ch, e: f"{f[f'eye_flash_mv_{ch}']:.1f} mV; {f[f'eye_th_in_mv_{ch}']:.1f} mV"),
        ("smallest eye at the centres: flash; track-and-hold input",
         lambda ch, e: f"{e['eye_flash_mv_at_centre']:.1f} mV; {e['eye_th_in_mv_at_centre']:.1f} mV"),
        ("span code, FFE, DFE",
         lambda ch, e: f"{int(f[f'span_code_{ch}'])}, [" + ", ".join(str(int(f[f'ffe_tap{i}_{ch}'])) for i in range(5))
                       + f"], {int(f[f'dfe_tap_{ch}'])}"),
        ("trim residue (28 drawn offsets, the RTL's trims)", lambda ch, e: f"at most {f[f'trim_residue_worst_mv_{ch}']:.2f} mV"),
        ("the RTL's PRBS7 check after training",
         lambda ch, e: f"{int(f[f'rtl_bit_errors_{ch}'])} bit errors in {int(f[f'rtl_bits_checked_{ch}'])} bits"),
        ("ser estimate (bound with error propagation)",
         lambda ch, e: f"{f[f'ser_{ch}']:.2g} ({f[f'ser_bound_{ch}']:.2g})"),
        ("bit-by-bit count at the same settings",
         lambda ch, e: f"{int(f[f'count_symbol_errors_{ch}'])} symbol errors in {int(f[f'count_symbols_{ch}'])}"),
        ("seconds of the evaluation at those settings: whole; SER estimate; count (in the run, beside its other points)",
         lambda ch, e: f"{e['time_s']['total_s']:.1f} s; {e['time_s']['ser_statistical_s']:.1f} s; "
                       f"{e['time_s']['ser_count_s']:.1f} s"),
    ]
    begin, end = markers(MODEL_SECTION)
    out = [begin, made_by(prov, rep, f": its model point at tt (spec/model/tt: the model bench, the blocks simulated "
                                     f"in schematic transistors at tt with nominal devices, drawn comparator offsets, "
                                     f"the RTL trained around the model on each channel), "
                                     f"{f['noise_rms_v'] * 1e3:g} mV rms of noise and {f['jitter_ui']:g} UI rms of "
                                     f"jitter"), "",
           "| | long channel, long setting | short channel, short setting |", "|---|---|---|"]
    for label, fmt in rows:
        cells = []
        for ch in ("long", "short"):
            try:
                cells.append(fmt(ch, ev[ch]))
            except (KeyError, TypeError) as exc:
                raise TablesError(f"{point}: {label}: no {exc} for the {ch} channel") from None
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    out.append(end)
    return "\n".join(out)


# ---------------------------------------------------------------- README.md's results table

README_SECTION = "results table"                                                         # README.md's
CONFIG = os.path.join(ROOT, "signoff", "idryx.toml")

# What each row of the specification measures (a short form of its `about` in signoff/idryx.limits.toml) and
# what its figure comes from: the model, the schematic (transistors, nothing extracted) or the RTL (simulated,
# or synthesised and routed by the stock flow, whose own extraction times it). {noise} and {jitter} stand for
# the corners' noise_rms and jitter_ui, read from the configuration. A row of the configuration without an
# entry here, or an entry without a row, fails the generator.
SCHEMATIC = "schematic (transistors)"
ROW_TEXT = {
    "prbs_long_tt": ("PAM4 PRBS7 bit errors after the RTL's equaliser, long channel, typical corner",
                     "schematic lane; the RTL's decisions"),
    "prbs_long_tt_bits": ("bits compared with those sent, long channel, typical corner",
                          "schematic lane; the RTL's decisions"),
    "prbs_long": ("PAM4 PRBS7 bit errors after the RTL's equaliser, long channel, every corner",
                  "schematic lane; the RTL's decisions"),
    "prbs_long_bits": ("bits compared with those sent, long channel, every corner",
                       "schematic lane; the RTL's decisions"),
    "eye_agreement": ("model against transistors: smallest PAM4 eye height at the track-and-hold input",
                      "model and schematic"),
    "flow_route_violations": ("detailed-route violations of the logic in the kit's stock OpenROAD flow",
                              "RTL, routed by the stock flow"),
    "flow_setup_slow": ("worst setup slack, slow corner, 5 % derate", "RTL, routed by the stock flow"),
    "flow_hold_slow": ("worst hold slack, slow corner, 5 % derate", "RTL, routed by the stock flow"),
    "flow_setup_fast": ("worst setup slack, fast corner, 5 % derate", "RTL, routed by the stock flow"),
    "flow_hold_fast": ("worst hold slack, fast corner, 5 % derate", "RTL, routed by the stock flow"),
    "flow_derate": ("on-chip-variation derate in the flow's constraints, as OpenSTA holds it",
                    "RTL, synthesised by the stock flow"),
    "flow_word_clock": ("period of the 500 MHz word clock in the flow's constraints",
                        "RTL, synthesised by the stock flow"),
    "flow_capture_clock": ("period of the 2 GHz capture clock in the flow's constraints",
                           "RTL, synthesised by the stock flow"),
    "return_loss": ("differential return loss at the pad, worst from 10 MHz to 4 GHz", SCHEMATIC),
    "ctle_boost_long": ("CTLE gain at 4 GHz over its dc gain, long setting", SCHEMATIC),
    "offset_trimmed": ("worst comparator threshold error after the logic's trims, all 28 at their own "
                       "references, fixed-seed mismatch", "schematic; trims by the RTL on the model"),
    "trim_monotonic": ("most negative DNL of a comparator's trim at its major carries, in mean steps",
                       SCHEMATIC),
    "energy_long": ("supply energy a bit of the CTLE, track-and-holds, comparators, trim, ladder and clock "
                    "buffers, long setting", SCHEMATIC),
    "energy_short": ("the same blocks' energy a bit, short setting", SCHEMATIC),
    "ser_long": ("estimated symbol error ratio, long channel, {noise} of noise, {jitter} of jitter",
                 "model (the corner's schematic block benches)"),
    "ser_short": ("estimated symbol error ratio, short channel, {noise} of noise, {jitter} of jitter",
                  "model (the corner's schematic block benches)"),
    "training": ("symbols from reset to error-free PRBS7, long channel", "RTL on the model"),
    "logic_failures": ("failed checks of the self-checking logic bench, closed around the model", "RTL"),
    "logic_closed_loop_errors": ("PRBS7 bit errors after the RTL trained itself around the model, long channel",
                                 "RTL on the model"),
    "logic_closed_loop_bits": ("bits that the RTL's checker compared after training", "RTL on the model"),
    "logic_cal_unreachable": ("1 when a calibration that can't succeed ends in the sequencer's failure flag",
                              "RTL on the model"),
    "logic_reset_unknown": ("outputs unknown after reset, in Icarus", "RTL"),
}

def config_parts(config):
    """The sign-off configuration's tables and those of the file that it includes (first): a list of dicts.
    The include is a path from the tree's root (the folder above signoff/), as signoff reads it."""
    def load(path):
        try:
            with open(path, "rb") as fh:
                return tomllib.load(fh)
        except FileNotFoundError:
            raise TablesError(f"{path} is missing") from None
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise TablesError(f"{path} can't be read: {exc}") from None
    cfg = load(config)
    if "include" not in cfg:
        return [cfg]
    return [load(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(config))), cfg["include"])), cfg]


def read_config(config):
    """The configuration's rows, corners and benches: (rows, corners, benches).
    rows: [{name, bench, figure, side ('max' or 'min'), limit, unit, corners, stretch}] in the files' order;
    corners: {name: params}; benches: {name: {'kind': 'deck' or 'command', 'no_corners': reason or None}}."""
    parts = config_parts(config)
    corners = {}
    for c in (c for p in parts for c in p.get("corner", [])):
        if not isinstance(c.get("name"), str) or not isinstance(c.get("params", {}), dict):
            raise TablesError(f"{config}: a [[corner]] without a name, or with garbled params: {c}")
        corners[c["name"]] = c.get("params", {})
    if not corners:
        raise TablesError(f"{config} (with its include) names no corner")
    benches = {}
    for b in (b for p in parts for b in p.get("bench", [])):
        if not isinstance(b.get("name"), str) or ("deck" in b) == ("command" in b):
            raise TablesError(f"{config}: a [[bench]] without a name, or with neither or both of deck and command")
        benches[b["name"]] = {"kind": "deck" if "deck" in b else "command", "no_corners": b.get("no_corners")}
    rows = []
    for s in (s for p in parts for s in p.get("spec", [])):
        name, figure = s.get("name"), s.get("figure")
        sides = [k for k in ("max", "min") if k in s]
        if not isinstance(name, str) or not isinstance(figure, str) or figure.count(".") != 1 or len(sides) != 1:
            raise TablesError(f"{config}: a [[spec]] row without a name, a BENCH.NAME figure or one limit: {s}")
        limit = s[sides[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)):
            raise TablesError(f"{config}: row {name}'s limit {limit!r} is not a number")
        bench, fig = figure.split(".")
        if bench not in benches:
            raise TablesError(f"{config}: row {name} reads bench {bench}, which no [[bench]] names")
        row_corners = s.get("corners", list(corners))
        if not row_corners or any(c not in corners for c in row_corners):
            raise TablesError(f"{config}: row {name}'s corners {row_corners} are not the configuration's")
        rows.append({"name": name, "bench": bench, "figure": fig, "side": sides[0], "limit": float(limit),
                     "unit": s.get("unit", ""), "corners": list(row_corners), "stretch": bool(s.get("stretch"))})
    if not rows:
        raise TablesError(f"{config} (with its include) holds no [[spec]] row")
    return rows, corners, benches


def noise_words(corners, config):
    """{noise} and {jitter} of ROW_TEXT: the corners' noise_rms and jitter_ui (one value each over the corners)."""
    out = {}
    for key, word, scale, unit in (("noise_rms", "noise", 1e3, "mV rms"), ("jitter_ui", "jitter", 1, "UI rms")):
        vals = {p.get(key) for p in corners.values()}
        v = next(iter(vals))
        if len(vals) != 1 or isinstance(v, bool) or not isinstance(v, (int, float)):
            raise TablesError(f"{config}: the corners' {key} is not one number ({sorted(map(str, vals))})")
        out[word] = f"{v * scale:g} {unit}"
    return out


def number(x):
    """A figure as the front page prints it: a whole number whole, a small one in two digits, else four."""
    if x == int(x) and abs(x) < 1e9:
        return str(int(x))
    return f"{x:.2g}" if abs(x) < 1e-3 else f"{x:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def worst_of(values, side):
    """The worst of {corner: figure} for a row with a max ('max': the largest) or a min limit ('min': the
    smallest), and the corners that hold it, in the order given."""
    if side not in ("max", "min") or not values:
        raise TablesError(f"no worst of {values} for a {side!r} limit")
    worst = (max if side == "max" else min)(values.values())
    return worst, [c for c, v in values.items() if v == worst]


def read_page(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as exc:
        raise TablesError(f"{path} can't be read: {exc}") from None


def results_doc(run, prov, rep, config):
    """README.md's results table: each row of the specification with its limit (the sign-off configuration's)
    and its worst figure over the row's corners, read from the benches' logs in the run folder
    (spec/BENCH/CORNER/command.log, or run.log for a deck bench), and the run's judgement of it as report.json
    gives it: a judged row's spec item (pass: met, fail: not met), a stretch row's note in the spec check
    ("stretch row NAME, met ..." or "not met ..."; a stretch row of which the report says nothing is printed so).
    The generator judges nothing itself. A judged row without its item, or an item of a row that the
    configuration lacks, fails. The worst and its corner are the logs' (signoff's item names the first corner
    where the margins tie in double precision, e.g. a max row far below its limit)."""
    rows, corners, benches = read_config(config)
    words = noise_words(corners, config)
    names = [r["name"] for r in rows]
    if set(ROW_TEXT) != set(names):
        raise TablesError(f"the generator's row texts and {config}'s rows differ: "
                          f"no text for {sorted(set(names) - set(ROW_TEXT))}, "
                          f"no row for {sorted(set(ROW_TEXT) - set(names))}")
    items = {}
    for it in rep["checks"]["spec"]["items"]:
        if not isinstance(it, dict) or not isinstance(it.get("name"), str) or not isinstance(it.get("status"), str):
            raise TablesError(f"report.json: a spec item without its name or status: {it}")
        items[it["name"]] = it
    unknown = sorted(set(items) - set(names))
    if unknown:
        raise TablesError(f"report.json judged rows that {config} does not hold: {', '.join(unknown)}")
    notes = rep["checks"]["spec"].get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(n, str) for n in notes):
        raise TablesError("report.json: the spec check's notes are not a list of texts")
    begin, end = markers(README_SECTION)
    out, judged, met, stretch = [], 0, 0, []
    for r in rows:
        name, kind = r["name"], benches[r["bench"]]["kind"]
        values = {}
        for c in r["corners"]:
            log = os.path.join(run, "spec", r["bench"], c, "command.log" if kind == "command" else "run.log")
            figs = figures(log)
            if r["figure"] not in figs:
                raise TablesError(f"{log} printed no {r['figure']} (row {name})")
            values[c] = figs[r["figure"]]
        worst, at = worst_of(values, r["side"])
        item = items.get(name)
        if item is not None:
            status = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
        elif r["stretch"]:
            said = [m.group(1) for m in (re.match(rf"stretch row {re.escape(name)}, (met|not met)\b", n) for n in notes)
                    if m]
            if len(said) > 1:
                raise TablesError(f"report.json's notes judge stretch row {name} more than once")
            status = said[0] if said else "not judged in the run's report"
        else:
            raise TablesError(f"report.json holds no spec item for row {name}: the run did not judge it")
        if r["stretch"]:
            stretch.append(f"{name} {status}")
        else:
            judged += 1
            met += item["status"] == "pass"
        if benches[r["bench"]]["no_corners"]:
            where = "one run, no corner"
        elif len(r["corners"]) == 1:
            where = f"{r['corners'][0]} (the row's only corner)"
        elif len(at) > 1:
            where = ", ".join(at) + " (equal)"
        else:
            where = at[0]
        what, source = ROW_TEXT[name]
        limit = with_unit(f"{'at most' if r['side'] == 'max' else 'at least'} {r['limit']:g}", r["unit"])
        label = f"`{name}`" + (" (stretch: gates nothing)" if r["stretch"] else "")
        out.append(f"| {label} | {what.format(**words)} | {limit} | **{with_unit(number(worst), r['unit'])}**: "
                   f"{status} | {where} | {source} | `{r['bench']}` |")
    faults = rep["checks"].get("faults")
    if isinstance(faults, dict) and isinstance(faults.get("items"), list):
        caught = sum(isinstance(f, dict) and f.get("status") == "pass" for f in faults["items"])
        said = f"the planted faults: {caught} of {len(faults['items'])} caught"
    else:
        said = "the report holds no faults part"
    head = [begin, made_by(prov, rep, " (each row's worst figure over its corners from the benches' logs in the run "
                                      "folder, its limit from the sign-off configuration, the run's judgement from "
                                      "its report.json)"),
            f"Rows judged: {judged}, met: {met}" + (f"; stretch rows: {', '.join(stretch)}" if stretch else "")
            + f"; {said}.", "",
            "| Row | What it is | Limit | Worst figure | Corner of the worst | From | Bench |",
            "|---|---|---|---|---|---|---|"]
    return "\n".join(head + out + [end])


def pages(run, datasheet, model_readme, readme, config=CONFIG):
    """{path: new text} of every page that the run makes; raises TablesError before anything is written."""
    rep = read_report(run)
    try:
        prov = provenance.run_of(run)
    except provenance.ProvenanceError as exc:
        raise TablesError(str(exc)) from None
    try:
        rows, _, _ = read_config(config)
        sections = {"tables": tables(run, prov, rep, rows), **blocks_doc(run, prov, rep),
                    "logic table": logic_doc(run, prov, rep)}
        offsets = offsets_doc(run, prov, rep, rows)
        model = model_doc(run, prov, rep)
        results = results_doc(run, prov, rep, config)
    except KeyError as exc:
        raise TablesError(f"the run printed no {exc}") from None
    text = open(datasheet).read()
    for name in SECTIONS:
        text = replace_section(text, name, sections[name], datasheet)
    model_page = replace_section(open(model_readme).read(), MODEL_SECTION, model, model_readme)
    front = replace_section(read_page(readme), README_SECTION, results, readme)
    return {datasheet: text, os.path.join(os.path.dirname(datasheet), "offsets.md"): offsets + "\n",
            model_readme: model_page, readme: front}, prov


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--datasheet", default=os.path.join(ROOT, "docs", "datasheet.md"))
    ap.add_argument("--model-readme", default=os.path.join(ROOT, "model", "README.md"))
    ap.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    ap.add_argument("--config", default=CONFIG)
    args = ap.parse_args(argv)
    out, prov = pages(args.run, args.datasheet, args.model_readme, args.readme, args.config)
    for path, text in out.items():
        with open(path, "w") as fh:
            fh.write(text)
    print(f"make_tables: {', '.join(os.path.relpath(p) for p in out)} from {args.run} at "
          f"{provenance.describe(prov)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TablesError as exc:
        sys.stderr.write(f"make_tables: FAILED: {exc}\n")
        sys.exit(1)

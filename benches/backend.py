# SPDX-License-Identifier: Apache-2.0
"""The logic and the model at one corner: the part that the model bench and the lane bench share.

At the corner in hand (block data from its block simulations), the RTL (idryx_rx in Icarus, model/cosim.py)
trains itself from reset around the model's lane (model/frontend.py's LaneModel), and the model's figures are
then taken at the settings that the RTL ended with (model/link.py's evaluate):

  model bench  - the held response fitted to the afe_th bench's samples (held_figures: its coefficients and
                 residual; the model's long setting carries it, model/held.py);
               - long channel, long CTLE setting, the 28 comparator offsets drawn by model/offsets.py (not
                 measured: the lane bench measures the lane's, this bench keeps its own draw at 33 mV
                 sigma, lanespec.CMP_OFFSET_SIGMA_V, the first cut's estimate): training_symbols
                 (symbols from reset to the sequencer's first error-free check), and ser_long at the
                 RTL's span, taps, phase and trims;
               - short channel, short CTLE setting (the host writes CTRL.ctle_long = 0), the same offsets:
                 ser_short at the RTL's settings there.
                 The long channel's loop also writes its training trace into the run folder (TRACE_FILE:
                 model/cosim.py's trace, a row every cosim.TRACE_EVERY_WORDS words from reset), which
                 docs/make_training.py draws; the trace changes none of the bench's figures.
  lane bench   - long channel, long setting, with the transistor lane's comparators as the bench measured
                 them with device mismatch at their own references (benches/slices.py; offsets a span code,
                 trim scales, the slices' gains): the span, taps, phase and trims that the transistor lane
                 then uses and whose thresholds the bench measures, and the model's eyes at that phase (for
                 eye_agreement); or the channel and CTLE setting that the lane bench's knobs name (any of
                 lanespec.CHANNELS in either setting: the host writes CTRL.ctle_long = 0 for the short one).

By default (must_finish) a closed loop must end in the sequencer's done with no error counted after it: one
that fails or times out raises BackendError. The lane bench asks for must_finish=False: it runs the lane at
the settings the RTL was left with and prints rtl_training_finished = 0. The model bench judges the training
itself: a loop that did not reach done prints `training_done_CHANNEL = 0` and no `training_symbols` (so the
training row fails on a missing figure, never on a made-up one), and its SER is still taken at the settings
that the RTL was left with.
"""
import json
import os

from model import blocks, cosim, frontend, lanespec, link, offsets, regmap

TRAINING_LIMIT = 100000            # symbols: the specification's training row
WORDS_AFTER_DONE = 64              # words run after train_done with the RTL's checker counting (2048 bits)
CTRL = regmap.addr("CTRL")         # the register CTRL's address (model/regmap.py, the register map)
CTRL_SHORT = regmap.word("CTRL", ctle_long=0)   # CTRL's word with ctle_long = 0, every other field at its reset
TRACE_FILE = "training_long.csv"   # the model bench's training trace of the long channel, in its run folder


class BackendError(RuntimeError):
    """A closed loop of the RTL around the model did not complete."""


def train(work, name, inputs, figures, params, channel, offsets_v, seed, reg_writes=(), must_finish=True,
          trim_scale=None, pair_gains=None, trace_csv=None, setting=None):
    """One closed loop; returns its results (model/cosim.py) with the settings in evaluate's form and
    `finished` (done, no failure, no error after done). With must_finish, an unfinished loop raises.
    trace_csv: where the loop writes its training trace (None: none); setting: the CTLE setting that
    reg_writes put the lane in (None: the channel's own), for the model lane's start phase."""
    curve = offsets.trim_curve(figures)
    folder = os.path.join(work, "cosim_" + name)
    os.makedirs(folder, exist_ok=True)
    res = cosim.run_closed_loop(inputs, figures, params, channel, offsets_v, curve, seed,
                                max_words=TRAINING_LIMIT // 16 + WORDS_AFTER_DONE + 64,
                                out_json=os.path.join(folder, "result.json"), build_dir=os.path.join(folder, "build"),
                                words_after_done=WORDS_AFTER_DONE, reg_writes=reg_writes,
                                trim_scale=trim_scale, pair_gains=pair_gains, trace_csv=trace_csv, setting=setting)
    res["finished"] = bool(res.get("done") and not res.get("fail") and res.get("training_symbols") is not None
                           and int(res.get("bit_errors", 1)) == 0)
    if must_finish and not res["finished"]:
        raise BackendError(f"the RTL's training ({name}) did not finish clean: done {res.get('done')}, fail "
                           f"{res.get('fail')}, cause {res.get('cause')}, step {res.get('step')}, "
                           f"{res.get('bit_errors')} bit errors after done")
    res["settings"] = link.cosim_settings(res)
    with open(os.path.join(folder, "settings.json"), "w") as fh:
        json.dump(res["settings"], fh, indent=1)
    return res


def held_figures(inputs, figures):
    """The held response's figures (model/held.py's Fit.figures: its coefficients a slice, its rms residual and
    the linear model's, the tests that chose its terms, the outer level ratio and the fitted samples' eyes), from
    the afe_th bench's samples among the model's inputs; BackendError where the inputs hold none or no fit can
    be made."""
    try:
        blk = blocks.load_inputs(inputs, figures)
    except (ValueError, KeyError, FileNotFoundError) as exc:
        raise BackendError(f"the model's inputs: {exc}") from exc
    if "held_fit" not in blk:
        raise BackendError(f"the model's inputs hold no afe_th samples ({blocks.AFE_TH_FILE})")
    return blk["held_fit"].figures()


def model_figures(work, inputs, figures, params, say=lambda m: None):
    """The model bench's figures (dict name -> number) and the two closed loops' results."""
    off = offsets.draw_offsets()
    out, runs = held_figures(inputs, figures), {}
    for channel, seed, writes in (("long", lanespec.RNG_COSIM_LONG, ()),
                                  ("short", lanespec.RNG_COSIM_SHORT, ((CTRL, CTRL_SHORT),))):
        say(f"RTL training around the model, {channel} channel")
        trace = os.path.join(work, TRACE_FILE) if channel == "long" else None
        res = train(work, channel, inputs, figures, params, channel, off, seed, writes, must_finish=False,
                    trace_csv=trace)
        say(f"model at the RTL's settings, {channel} channel")
        ev = link.evaluate(inputs, figures, channel, params, res["settings"], off)
        runs[channel] = {"cosim": res, "evaluate": ev}
        st = res["settings"]
        out[f"ser_{channel}"] = float(ev["ser"])
        out[f"ser_bound_{channel}"] = float(ev["ser_bound"])
        out[f"ser_count_{channel}"] = float(ev["ser_count"])
        out[f"count_symbols_{channel}"] = int(ev["count_symbols"])
        out[f"count_symbol_errors_{channel}"] = int(ev["count_symbol_errors"])
        out[f"training_done_{channel}"] = int(res["finished"])
        if res["finished"]:
            out[f"training_symbols_{channel}"] = int(res["training_symbols"])
        else:
            say(f"the RTL's training did not finish clean on the {channel} channel: cause {res.get('cause')}, "
                f"step {res.get('step')}, {res.get('bit_errors')} bit errors after done")
        out[f"span_code_{channel}"] = int(st["span"])
        out[f"phase_code_{channel}"] = int(st["phase_code"])
        out[f"phase_ps_{channel}"] = float(ev["phase_s"]) * 1e12
        out[f"mm_minus_eye_centre_ps_{channel}"] = (float(ev["phase_s"]) - float(ev["eye_centre_phase_s"])) * 1e12
        for i, t in enumerate(st["ffe"]):
            out[f"ffe_tap{i}_{channel}"] = int(t)
        out[f"dfe_tap_{channel}"] = int(st["d1"])
        out[f"eye_th_in_mv_{channel}"] = float(ev["eye_th_in_mv"])
        out[f"eye_flash_mv_{channel}"] = float(ev["eye_flash_mv"])
        out[f"trim_residue_worst_mv_{channel}"] = float(ev["trim_residue_worst_mv"])
        out[f"rtl_bits_checked_{channel}"] = int(res["bits_checked"])
        out[f"rtl_bit_errors_{channel}"] = int(res["bit_errors"])
    if "training_symbols_long" in out:
        out["training_symbols"] = out["training_symbols_long"]
    out["noise_rms_v"] = float(params["noise_rms"])
    out["jitter_ui"] = float(params["jitter_ui"])
    out["noise_at_hold_v"] = float(runs["long"]["evaluate"]["noise_at_hold_v"])
    return out, runs


def lane_settings(work, inputs, figures, params, say=lambda m: None, offsets_v=None, channel="long", name=None,
                  must_finish=True, trim_scale=None, pair_gains=None, setting=None):
    """The transistor lane's settings: the RTL trained on the model with the lane's comparators.

    `offsets_v`: the 28 input-referred offsets of the transistor lane's comparators as measured at this
    corner (benchlib/mismatch.py's bisections), or (4 span codes, 28) measured at the references, or None for
    nominal devices (all zero); `trim_scale`, `pair_gains`: the model lane's (model/frontend.py). `channel`: one
    of lanespec.CHANNELS; `setting`: the CTLE setting, long or short (default the channel's own: long for long,
    short for short; mid6 and mid8 have none and need it). In the short setting the host writes CTRL.ctle_long
    = 0 first, as in the model bench; in the long one it writes nothing (the register's reset, 1). `name`: the
    closed loop's folder (cosim_NAME), by default lane (the long channel in the long setting), lane_short (the
    short in the short) or lane_<channel>_<setting>.
    Returns (settings, evaluate's result at them, the closed loop's result)."""
    try:
        setting = lanespec.own_setting(channel, setting)
    except ValueError as exc:
        raise BackendError(str(exc)) from exc
    try:
        off = [0.0] * offsets.N_CMP if offsets_v is None else frontend.check_offsets(offsets_v).tolist()
    except ValueError as exc:
        raise BackendError(str(exc)) from exc
    writes = () if setting == "long" else ((CTRL, CTRL_SHORT),)
    what = "no mismatch" if offsets_v is None else "their measured offsets"
    say(f"RTL training around the model with the transistor lane's comparators ({what}), {channel} channel, "
        f"{setting} CTLE setting")
    if name is None:
        name = {("long", "long"): "lane", ("short", "short"): "lane_short"}.get((channel, setting),
                                                                                f"lane_{channel}_{setting}")
    res = train(work, name, inputs, figures, params, channel, off, lanespec.RNG_COSIM_LANE, writes,
                must_finish=must_finish, trim_scale=trim_scale, pair_gains=pair_gains, setting=setting)
    ev = link.evaluate(inputs, figures, channel, params, res["settings"], off, n_count=0, setting=setting,
                       trim_scale=trim_scale, pair_gains=pair_gains)
    return res["settings"], ev, res

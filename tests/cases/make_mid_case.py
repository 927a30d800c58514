#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Generator of tests/cases/mid_runs/: the four run folders of `make mid-channels` (mid6 and mid8, each in the
long and the short CTLE setting), written by the project with known figures (no simulation), for
docs/make_mid_channels.py's tests.

    .venv/bin/python tests/cases/make_mid_case.py

For each run <channel>_<setting> it writes <channel>_<setting>/spec/lane/tt/ as `IDRYX_LANE_CHANNEL=<channel>
IDRYX_LANE_SETTING=<setting> signoff sim signoff/idryx.toml lane --corner tt` leaves it, cut to what the
generator reads: provenance.json (a known commit, abc1234, of a clean tree), command.log (the bench's channel
line and figures, every figure distinct from run to run), header.spice (corner tt), model_out.json (the
settings and the model's eye), four piece decks lane0/run.sp to lane3/run.sp (the lines that name the channel
and the CTLE setting) and replay/replay.txt (the RTL's decisions and its checker's counts); and beside the folder
the command's output <channel>_<setting>.log with the Makefile's last line. Every symbol is decided right but in
mid8_short, where two planted symbol errors in the counted window (PLANTED: symbols 40 and 101, each decided one
level up) give 2 bit errors, the checker lost one word's lock, and the bench's log ends in its failure line.
"""
import json
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from benches import lane  # noqa: E402
from model import lanespec, prbs  # noqa: E402

DEST = os.path.join(ROOT, "tests", "cases", "mid_runs")
PIECES = 4
PLANTED = {"mid8_short": (40, 101)}
PROVENANCE = {"commit": "abc1234", "dirty": False, "ngspice": "ngspice-45 : Circuit level simulation program",
              "kit": {"release": "000000a", "model_files": 4, "models_sha256": "0" * 64},
              "python": {"version": "3.11.0", "packages": {"numpy": "0.0.0"}}}
# per run: (eye_th_in_mv, eye_flash_slice_min_mv, rlm_th_in, rlm_held_min, model_eye_th_in_mv, span, phase code,
# FFE taps, DFE tap, wall seconds)
RUN_FIGURES = {
    "mid6_long": (141.234, 88.765, 0.987, 0.951, 150.123, 3, 2, [-3, 66, 2, 0, 0], 4, 2404),
    "mid6_short": (118.567, 73.421, 0.962, 0.933, 125.456, 2, 11, [-1, 62, 4, -1, 0], 9, 2346),
    "mid8_long": (112.876, 70.109, 0.975, 0.944, 120.789, 2, -4, [-4, 70, 1, 1, 0], 6, 2471),
    "mid8_short": (61.432, 31.258, 0.914, 0.871, 70.246, 1, 17, [0, 58, 6, -2, 1], 14, 2528),
}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def one_run(channel, setting):
    name = f"{channel}_{setting}"
    dest = os.path.join(DEST, name, "spec", "lane", "tt")
    eye_in, eye_fl, rlm_in, rlm_held, model_eye, span, phase, ffe, d1, wall = RUN_FIGURES[name]
    length = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    n_run = lane.SKIP_SYMBOLS + PIECES * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    seq = np.asarray(prbs.prbs7_symbols(n_run, seed=lanespec.PRBS_SEED_LANE))
    dec = seq.copy()
    planted = PLANTED.get(name, ())
    for n in planted:
        assert seq[n] < 3, "a planted error decides one level up"
        dec[n] += 1
    n_cycles = n_run // 4 + (-(n_run // 4)) % (lanespec.WORD_SYMBOLS // 4)
    n_words = n_cycles * 4 // lanespec.WORD_SYMBOLS
    dec = np.concatenate([dec, np.repeat(dec[-1:], n_words * 16 - len(dec))])
    first, last = lane.counted_window(PIECES)
    errors = int(lane.window_count(seq, dec, list(range(first, last + 1)), first, last)["bit_errors"])
    assert errors == len(planted)                  # one level up is one bit under the Gray map
    lost = 1 if planted else 0
    rows = [f"dec {w} {sum(int(dec[16 * w + j]) << (2 * j) for j in range(16)):08x}" for w in range(n_words)]
    rows.append(f"chk 1 {errors} 320 {lost}")
    write(os.path.join(dest, "replay", "replay.txt"), "\n".join(rows) + "\n")
    figures = {
        "bit_errors": errors, "bits_checked": 2 * 16 * (last - first + 1), "window_first_word": first,
        "window_last_word": last, "checker_bit_errors": errors, "checker_bits_checked": 320,
        "checker_lost_lock_words": lost, "symbols_simulated": PIECES * length, "bits_simulated": 2 * PIECES * length,
        "cpu_s_per_bit": 2.5 + len(name) / 100, "lane_pieces_run": PIECES, "mismatch_seed": 7001,
        "mismatch_sigma_mv": 15.000, "eye_th_in_mv": eye_in, "eye_flash_mv": eye_fl + 5,
        "eye_flash_slice_min_mv": eye_fl, "rlm_th_in": rlm_in, "rlm_held_min": rlm_held,
        "model_eye_th_in_mv": model_eye, "span_code": span, "phase_code": phase,
        "sample_phase_ps": 3500.0 + phase * 1.953125,
        "latency_symbols": 0, **{f"ffe_tap{i}": t for i, t in enumerate(ffe)}, "dfe_tap": d1,
        "rtl_training_finished": 1, "rtl_training_symbols": 50000 + phase,
    }
    log = ["lane: block simulations at tt, the ctle bench with the lane's mismatch",
           f"lane: {channel} channel, {setting} CTLE setting; mismatch seed 7001, sigma 15.0 mV"]
    log += [f"{k} = {v}" for k, v in figures.items()]
    if planted:
        log.append("lane: FAILED: BenchError: the RTL's PRBS7 checker lost its lock inside the counted window "
                   f"({lost} lost-lock words)")
    write(os.path.join(dest, "command.log"), "\n".join(log) + "\n")
    write(os.path.join(dest, "provenance.json"), json.dumps(PROVENANCE, indent=1, sort_keys=True) + "\n")
    write(os.path.join(dest, "header.spice"),
          "* tt\n.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n"
          ".param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n.param vtsigma=0.015\n"
          ".param noise_rms=0.002\n.param jitter_ui=0.02\n")
    out = {"settings": {"span": span, "ffe": ffe, "d1": d1, "phase_code": phase, "trims": [0] * 28},
           "evaluate": {"channel": channel, "ctle_setting": setting, "eye_th_in_mv": model_eye + 1e-4}}
    write(os.path.join(dest, "model_out.json"), json.dumps(out, indent=1) + "\n")
    port = "vsup" if setting == "long" else "0"
    for c in range(PIECES):
        write(os.path.join(dest, f"lane{c}", "run.sp"),
              f"* Idryx lane: PAM4 PRBS7, {channel} channel, rx_lane in transistors\n"
              f".include $ROOT/channels/chan_{channel}.sp\n.include $ROOT/circuits/rx_afe.sp\n"
              f"Vsup vsup 0 {{vdd}}\nXch txp txn padp padn chan_{channel}\n"
              f"Xlane padp padn ck0 ck1 ck2 ck3 {port} 0 vsup 0 0 q0_0 q0_1\n+ vsup 0 rx_lane\n.end\n")
    write(os.path.join(DEST, name + ".log"),
          f"SIGNOFF {'FAIL' if planted else 'PASS'} (the case's stand-in for signoff's output)\n"
          f"signoff sim exit {1 if planted else 0}, wall {wall} s\n")


def main():
    shutil.rmtree(DEST, ignore_errors=True)
    for channel in ("mid6", "mid8"):
        for setting in ("long", "short"):
            one_run(channel, setting)
    write(os.path.join(DEST, "README.md"),
          "# The mid channels' lane run folders (written, not simulated)\n\n"
          "Written by `.venv/bin/python tests/cases/make_mid_case.py`; do not edit by hand. It holds what `make "
          "mid-channels` leaves in `build/mid`: for each of mid6 and mid8 in the long and the short CTLE setting, "
          "the run folder's `spec/lane/tt/` cut to what `docs/make_mid_channels.py` reads, and the command's output "
          "log with the Makefile's last line, with known figures, none of them from a simulation (commit abc1234, "
          "a clean tree). Every symbol is decided right but in mid8_short, where two planted symbol errors (symbols "
          "40 and 101, each decided one level up) give 2 bit errors, the checker lost one word's lock and the "
          "bench's log ends in its failure line. Read by `tests/test_make_mid_channels.py`.\n")


if __name__ == "__main__":
    main()

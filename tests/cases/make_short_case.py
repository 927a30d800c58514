#!/usr/bin/env python3
"""Generator of tests/cases/short_run/: a small run folder of the short-channel lane bench, written by the
project with known figures (no simulation), for docs/make_short.py's tests.

    .venv/bin/python tests/cases/make_short_case.py

It writes spec/lane/tt/ as `IDRYX_LANE_CHANNEL=short signoff sim signoff/idryx.toml lane --corner tt` leaves
it, cut to what docs/make_short.py reads: provenance.json (a known commit, abc1234, of a clean tree; the
other keys as benchlib/provenance.py writes them, with made-up versions), command.log (the bench's figures,
every one a distinct value),
header.spice (corner tt), model_out.json (the settings and the model's figures that are read), four piece decks
lane0/run.sp to lane3/run.sp (the lines that name the channel and the CTLE setting), and replay/therm.hex and
replay/replay.txt: the latch bits and decisions of a lane that decides every symbol of the PRBS7 run right but
two, both in the counted window (ERRORS: slice 2's +2 data slicer reads a +3 as below it, slice 1's 0 slicer
reads a -1 as above it), so 2 bit errors at the fixed latency.
"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from benches import lane  # noqa: E402
from model import lanespec, prbs  # noqa: E402

DEST = os.path.join(ROOT, "tests", "cases", "short_run", "spec", "lane", "tt")
PIECES = 4
# (slice, level sent, data slicer k) of each planted symbol error: the first counted symbol that fits
ERRORS = ((2, 3, 2), (1, -1, 0))

FIGURES = {
    "bit_errors": 2, "bits_checked": 384, "window_first_word": 1, "window_last_word": 12,
    "checker_bit_errors": 2, "checker_bits_checked": 320, "checker_lost_lock_words": 0,
    "symbols_simulated": 272, "bits_simulated": 544, "cpu_s_per_bit": 2.718, "mismatch_seed": 7001,
    "mismatch_sigma_mv": 15.000, "worst_untrimmed_mv": 64.321, "trim_residue_worst_model_mv": 3.456,
    "ctle_pair_headroom_mv": 41.00, "ctle_pair_vds_min_mv": 160.00, "ctle_pair_vdsat_mv": 119.00,
    "ctle_loop_headroom_mv": 63.00, "eye_flash_slice_min_mv": 77.123, "rlm_th_in": 0.9123, "rlm_held_min": 0.8765,
    "rlm_fit_th_in": 0.9456, "rlm_fit_held_min": 0.9321,
    "eye_th_in_mv": 121.234, "eye_flash_mv": 98.765, "model_eye_th_in_mv": 126.111,
    "model_eye_flash_mv": 105.222, "eye_height_error_pct": 4.02, "span_code": 2, "phase_code": 9,
    "sample_phase_ps": 3512.34, "latency_symbols": 0, "ffe_tap0": -2, "ffe_tap1": 61, "ffe_tap2": 3,
    "ffe_tap3": -1, "ffe_tap4": 0, "dfe_tap": 5, "trim_abs_max": 17, "rtl_training_symbols": 55123,
}


PROVENANCE = {"commit": "abc1234", "dirty": False, "ngspice": "ngspice-45 : Circuit level simulation program",
              "kit": {"release": "000000a", "model_files": 4, "models_sha256": "0" * 64},
              "python": {"version": "3.11.0", "packages": {"numpy": "0.0.0"}}}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def main():
    length = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    assert FIGURES["symbols_simulated"] == PIECES * length
    n_run = lane.SKIP_SYMBOLS + PIECES * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    seq = np.asarray(prbs.prbs7_symbols(n_run, seed=lanespec.PRBS_SEED_LANE))
    levels = 2 * seq - 3
    ks = np.arange(-3, 4)
    therm = (levels[:, None] >= ks[None, :]).astype(int)       # a latch at a level's own threshold reads 1
    therm[:, [1, 3, 5]] = (levels[:, None] > ks[None, [1, 3, 5]]).astype(int)
    first, count = lane.SKIP_SYMBOLS, PIECES * lane.COUNT_PER_CHUNK
    planted = []
    for s, level, k in ERRORS:
        n = next(n for n in range(first, first + count) if n % 4 == s and levels[n] == level and n not in planted)
        therm[n, 3 + k] ^= 1
        planted.append(n)
    dec = therm[:, [1, 3, 5]].sum(axis=1)                        # level index from the data slicers
    cycles = lane.to_cycles(therm)
    weights = 1 << np.arange(28, dtype=np.int64)
    write(os.path.join(DEST, "replay", "therm.hex"),
          "".join(f"{int(w):07x}\n" for w in (cycles.astype(np.int64) * weights).sum(axis=1)))
    n_words = cycles.shape[0] * 4 // lanespec.WORD_SYMBOLS
    dec = np.concatenate([dec, np.repeat(dec[-1:], n_words * 16 - len(dec))])
    rows = []
    for w in range(n_words):
        val = sum(int(dec[16 * w + j]) << (2 * j) for j in range(16))
        rows.append(f"dec {w} {val:08x}")
    rows.append(f"chk 1 {FIGURES['checker_bit_errors']} {FIGURES['checker_bits_checked']} "
                f"{FIGURES['checker_lost_lock_words']}")
    write(os.path.join(DEST, "replay", "replay.txt"), "\n".join(rows) + "\n")
    log = ["lane: block simulations at tt, the ctle bench with the lane's mismatch",
           "lane: short channel, short CTLE setting"] + [f"{k} = {v}" for k, v in FIGURES.items()]
    write(os.path.join(DEST, "command.log"), "\n".join(log) + "\n")
    write(os.path.join(DEST, "provenance.json"), json.dumps(PROVENANCE, indent=1, sort_keys=True) + "\n")
    write(os.path.join(DEST, "header.spice"),
          "* tt\n.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n"
          ".param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n.param vtsigma=0.015\n"
          ".param noise_rms=0.002\n.param jitter_ui=0.02\n")
    trims = [0] * 28
    trims[5], trims[12] = 17, -9
    ffe = [FIGURES[f"ffe_tap{i}"] for i in range(5)]
    settings = {"span": FIGURES["span_code"], "ffe": ffe, "d1": FIGURES["dfe_tap"],
                "phase_code": FIGURES["phase_code"], "trims": trims}
    out = {"settings": settings,
           "evaluate": {"channel": "short", "ctle_setting": "short", "ser": 3.4e-15, "ser_bound": 7.8e-15,
                        "noise_rms_v": 0.002, "jitter_ui": 0.02, "eye_th_in_mv": 126.1114,
                        "eye_flash_mv": 105.2219, "trim_residue_worst_mv": 3.456},
           "cosim": {"training_symbols": FIGURES["rtl_training_symbols"]},
           "lane": {"phase_s": 3512.34e-12, "span_code": FIGURES["span_code"], "trims": trims, "ffe": ffe,
                    "d1": FIGURES["dfe_tap"]}}
    write(os.path.join(DEST, "model_out.json"), json.dumps(out, indent=1) + "\n")
    for c in range(PIECES):
        write(os.path.join(DEST, f"lane{c}", "run.sp"),
              "* Idryx lane: PAM4 PRBS7, short channel, rx_lane in transistors\n"
              ".include $ROOT/channels/chan_short.sp\n.include $ROOT/circuits/rx_afe.sp\n"
              "Vsup vsup 0 {vdd}\nXch txp txn padp padn chan_short\n"
              "Xlane padp padn ck0 ck1 ck2 ck3 0 0 vsup 0 0 q0_0 q0_1\n+ vsup 0 rx_lane\n.end\n")
    print(f"planted symbol errors at {planted}")


if __name__ == "__main__":
    main()

# SPDX-License-Identifier: Apache-2.0
"""The equaliser's adaptation case: codes of the long channel with the CTLE in its SHORT setting.

Model (model/responses.py's linear lane, typical corner's block data in tests/cases/blocks_tt/): bench TX,
the long channel's fit, the CTLE's short-setting ac response, the track-and-hold, sampled at the model's
first-cut phase (model.responses.choose_phase) with the span code of model.responses.choose_span, Gaussian
noise of 2 mV rms at the hold node and jitter 0.02 UI rms, then the 3-bit flash (model.responses.flash).
The noise is this case's choice (the case is about ISI; the corner's noise through the front end is the SER
bench's business). The CTLE's short setting leaves the long channel's post-cursor tail in the codes, so the
frozen reset taps make errors.

`python -m benches.logic.eq_case` prints the figures of docs/equaliser.md; with `--write FOLDER` it writes
the case's codes (tests/cases/eq_long_ctle_short/), which tests/test_equaliser.py and the RTL bench
(benches/logic/test_datapath.py) read, so that they do not move when the link model does.
"""
import os

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
BLOCKS = os.path.join(ROOT, "tests", "cases", "blocks_tt")
NOISE_HOLD_V = 0.002           # V rms at the hold node (the case's choice, see above)
JITTER_UI = 0.02
CASE_DIR = os.path.join(ROOT, "tests", "cases", "eq_long_ctle_short")
PRBS_SEED = 0x15
RNG_SEED = 21


def hold_pulse(channel="long", ctle="short", folder=BLOCKS):
    """(p, dp, d2p, tau, thresholds, sigma, h): the hold node's pulse response, phase, flash thresholds."""
    import json
    from model import blocks, responses

    with open(os.path.join(folder, "figures.json")) as fh:
        figures = json.load(fh)
    blk = blocks.load_inputs(folder, figures)
    h_afe = responses.measured_response(*blk["afe_" + ctle])
    h_th = responses.measured_response(*blk["th"])
    h_ch = responses.channel_response(responses.load_s21(channel))

    def h_hold(f):
        return responses.tx_response(f) * h_ch(f) * h_afe(f) * h_th(f)

    _, p, dp, d2p = responses.pulse_response(h_hold)
    responses.check_settled(p, "the hold node's")
    sym_eye, settle = responses.eye_symbols(p)
    tau, _, _, _ = responses.choose_phase(p, sym_eye, settle)
    main_v = float(np.interp(tau, np.arange(responses.NFFT) * responses.DT, p))
    thr_all = blk["thresholds"]
    span = responses.choose_span(thr_all[:, 6], 3 * responses.LEVEL_V * main_v)
    sigma = NOISE_HOLD_V
    return p, dp, d2p, tau, thr_all[span], sigma, span


def codes(nsym, channel="long", ctle="short", prbs_seed=PRBS_SEED, rng_seed=RNG_SEED, folder=BLOCKS,
          thr_scale=1.0):
    """(sent level indices, codes 0..7) of nsym PRBS7 symbols through the case's lane.

    thr_scale scales the seven flash thresholds of the chosen span (1: the ladder's; a diagnostic of the
    flash's full scale, e.g. 1.2 for an outermost threshold of 288 mV where the ladder's largest span gives
    240 mV: no span code gives it)."""
    from model import responses
    from model.prbs import prbs7_symbols

    if not (np.isfinite(thr_scale) and thr_scale > 0):
        raise ValueError(f"thr_scale must be a positive number, got {thr_scale}")
    p, dp, d2p, tau, thr, sigma, _ = hold_pulse(channel, ctle, folder)
    sym = np.asarray(prbs7_symbols(nsym, prbs_seed))
    r = responses.sampled(sym, p, dp, d2p, tau, JITTER_UI * responses.UI, sigma, np.random.default_rng(rng_seed))
    return sym, responses.flash(r, np.asarray(thr) * thr_scale)


def train_first_cut(codes, nsym, leak_every=2, word=16):
    """The first cut's LMS, for the record (design-failure note "Model: one-symbol sign-sign LMS with
    1-LSB steps"): one update a word from its first symbol, 1 LSB steps, a leak of 1 LSB toward the reset
    taps every leak_every-th update (0: none), word-exact (the update in force from the next word).
    Returns (ffe, d1, trace) with a row of taps after each word."""
    from model import equaliser as eq

    v = eq.code_values(codes)
    vp = np.concatenate([np.zeros(3, np.int64), v, np.zeros(1, np.int64)])
    taps = [0, 64, 0, 0, 0, 0]
    reset = [0, 64, 0, 0, 0, 0]
    prev, trace = -3, []
    for w, n0 in enumerate(range(0, nsym, word)):
        new = list(taps)
        for n in range(n0, min(nsym, n0 + word)):
            window = [int(vp[4 - i + n]) for i in range(5)]
            z = sum(t * x for t, x in zip(taps[:5], window)) - taps[5] * prev
            s = int(eq.slice_level(z))
            if n == n0:
                e = eq.sign(z - eq.G * s)
                new = [eq.sat(t - e * eq.sign(x)) for t, x in zip(taps[:5], window)]
                new.append(eq.sat(taps[5] + e * eq.sign(prev)))
                if leak_every and (w + 1) % leak_every == 0:
                    new = [t - eq.sign(t - r) for t, r in zip(new, reset)]
            prev = s
        taps = new
        trace.append(list(taps))
    return taps[:5], taps[5], np.array(trace, dtype=np.int64)


def errors(codes, sent, ffe, d1, skip=20):
    """Symbol errors of the frozen-tap equaliser after `skip` symbols."""
    from model import equaliser as eq

    return int(np.count_nonzero(eq.equalise(codes, ffe, d1)[skip:] != np.asarray(sent)[skip:]))


N_TRAIN = 20000
N_CHECK = 40000
CHECK_PRBS_SEED, CHECK_RNG_SEED = 0x2A, 22


def _write_digits(path, digits, what):
    with open(path, "w") as fh:
        fh.write(f"# generated by benches/logic/eq_case.py --write (model/responses.py's linear lane); do not edit\n"
                 f"# {what}: {len(digits)} digits, 80 a line\n")
        s = "".join(str(int(d)) for d in digits)
        for i in range(0, len(s), 80):
            fh.write(s[i:i + 80] + "\n")


def read_digits(path):
    """The digits of a case file (comment lines start with #)."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"case file {path} is missing (python -m benches.logic.eq_case --write ...)")
    with open(path) as fh:
        s = "".join(line.strip() for line in fh if not line.startswith("#"))
    if not s or not s.isdigit():
        raise ValueError(f"{path} holds no digits or a non-digit")
    return np.array([int(c) for c in s], dtype=np.int64)


FILES = {"train_sent": "train_sent.txt", "train_codes": "train_codes.txt",
         "check_sent": "check_sent.txt", "check_codes": "check_codes.txt"}
N_TRAIN_STORED = 3 * N_TRAIN


def write_case(folder=CASE_DIR):
    os.makedirs(folder, exist_ok=True)
    s1, c1 = codes(N_TRAIN_STORED)
    s2, c2 = codes(N_CHECK, prbs_seed=CHECK_PRBS_SEED, rng_seed=CHECK_RNG_SEED)
    _write_digits(os.path.join(folder, FILES["train_sent"]), s1,
                  f"sent level indices 0..3, PRBS7 seed {PRBS_SEED:#x}, long channel, CTLE short")
    _write_digits(os.path.join(folder, FILES["train_codes"]), c1, f"flash codes 0..7 of them, noise seed {RNG_SEED}")
    _write_digits(os.path.join(folder, FILES["check_sent"]), s2,
                  f"sent level indices 0..3, PRBS7 seed {CHECK_PRBS_SEED:#x}, long channel, CTLE short")
    _write_digits(os.path.join(folder, FILES["check_codes"]), c2,
                  f"flash codes 0..7 of them, noise seed {CHECK_RNG_SEED}")


def load_case(folder=CASE_DIR):
    """{'train_sent', 'train_codes', 'check_sent', 'check_codes'}: the stored case, checked."""
    out = {k: read_digits(os.path.join(folder, f)) for k, f in FILES.items()}
    if out["train_sent"].size != out["train_codes"].size or out["check_sent"].size != out["check_codes"].size:
        raise ValueError("a case's sent symbols and codes differ in length")
    if out["train_sent"].max() > 3 or out["check_sent"].max() > 3 or out["train_codes"].max() > 7:
        raise ValueError("a case's level indices must be 0..3 and its codes 0..7")
    return out


def main(argv=None):
    """Prints the case's figures (docs/equaliser.md): reset taps, adapted taps, the first cut."""
    import sys

    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--write"]:
        write_case(argv[1] if len(argv) > 1 else CASE_DIR)
        return
    from model import equaliser as eq
    from model import responses

    for channel, ctle in (("long", "short"), ("short", "long"), ("long", "long"), ("short", "short")):
        p, _, _, tau, thr, sigma, span = hold_pulse(channel, ctle)
        j0, c = responses.cursors(p, tau)
        cur = c[-j0 - 1:-j0 + 5] * responses.LEVEL_V * 1e3
        if (channel, ctle) == ("long", "short"):
            case = load_case()
            sent, cod = case["train_sent"][:N_TRAIN], case["train_codes"][:N_TRAIN]
            s2, c2 = case["check_sent"], case["check_codes"]
        else:
            sent, cod = codes(N_TRAIN, channel, ctle)
            s2, c2 = codes(N_CHECK, channel, ctle, CHECK_PRBS_SEED, CHECK_RNG_SEED)
        ffe, d1, tr, dec = eq.train(cod, [0, 64, 0, 0, 0], 0, N_TRAIN)
        print(f"{channel} channel, CTLE {ctle}: span {span}, phase {tau * 1e12:.1f} ps, cursors -1..+4 (mV): "
              + " ".join(f"{x:.1f}" for x in cur))
        print(f"  reset taps: {errors(c2, s2, [0, 64, 0, 0, 0], 0)} symbol errors in {N_CHECK - 20}")
        print(f"  adapted over {N_TRAIN} symbols: FFE {ffe}, d1 {d1}: {errors(c2, s2, ffe, d1)} symbol errors; "
              f"training errors in its last {N_TRAIN // 2}: {int(np.count_nonzero(dec[N_TRAIN // 2:] != sent[N_TRAIN // 2:]))}")
        if (channel, ctle) == ("long", "short"):
            sent3, cod3 = case["train_sent"], case["train_codes"]
            for leak in (2, 0):
                f1, dd, tr1 = train_first_cut(cod3, 3 * N_TRAIN, leak_every=leak)
                errs = [errors(c2, s2, list(tr1[k // 16 - 1][:5]), int(tr1[k // 16 - 1][5]))
                        for k in (10000, 20000, 40000, 60000)]
                lo, hi = tr1[625:].min(0), tr1[625:].max(0)
                print(f"  first cut (leak every {leak} updates): errors with its taps after 10k/20k/40k/60k "
                      f"symbols {errs}; taps ranged {[int(x) for x in lo]} .. {[int(x) for x in hi]} after 10k")
            f3, d3, tr3, _ = eq.train(cod3, [0, 64, 0, 0, 0], 0, 3 * N_TRAIN)
            errs = [errors(c2, s2, list(tr3[k // 16 - 1][1:6]), int(tr3[k // 16 - 1][6]))
                    for k in (10000, 20000, 40000, 60000)]
            print(f"  this LMS over 60k: errors after 10k/20k/40k/60k {errs}; taps ranged "
                  f"{[int(x) for x in tr3[625:, 1:].min(0)]} .. {[int(x) for x in tr3[625:, 1:].max(0)]} after 10k")


if __name__ == "__main__":
    main()

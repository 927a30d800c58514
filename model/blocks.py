# SPDX-License-Identifier: Apache-2.0
"""Readers of the block simulations' outputs, for the link model.

The lane bench runs the block benches at one corner and hands the model one folder with their data
files and a dict of their printed figures:
  afe_ac_long.txt, afe_ac_short.txt  wrdata of V(CTLE out, diff) / V(source EMF, diff) with a 50 ohm a leg
                                     source (pad, termination, CTLE): frequency, real, imaginary
  th_ac.txt                          wrdata of the track-and-hold's track-mode transfer, input diff to
                                     hold node diff: frequency, real, imaginary
  afe_th_held.txt                    the afe_th bench's held samples (benches/afe_th.py: a row a symbol of its
                                     record, n, level index, slice, held V, fitted 0/1), with its figure
                                     afe_th_phase_ps (the instant after each launch it sampled at); load_inputs
                                     fits the model's held response to them (model/frontend.py's fit_held)
  figures  th_gain, th_bw_ghz, th_aperture_ps, clk_delay_fall_ps, span{0..3}_t{1..7}_v (volts),
           cmp_decision_ps, cmp_q_ps and the comparator bench's trim curve cmp_thr_code_L_mv
           (model/offsets.py)
Everything missing or malformed raises, with one exception: a folder without afe_th_held.txt gives the linear
model (no held response; the committed block data of tests/cases were made before the afe_th bench). The
model and lane benches run that bench at every corner and fail where it wrote no samples (benches/corner.py).
"""
import os

import numpy as np

from model import lanespec, offsets
from model.measure import read_wrdata

AC_FILES = {"afe_long": "afe_ac_long.txt", "afe_short": "afe_ac_short.txt", "th": "th_ac.txt"}
SCALAR_FIGURES = ("th_gain", "th_bw_ghz", "th_aperture_ps", "clk_delay_fall_ps", "cmp_decision_ps", "cmp_q_ps")
N_SPANS = lanespec.N_SPANS        # the ladder bench's span codes 0..3 (the CTRL register's span field)

# The block benches that the model and the lane bench run at a corner, the figures that each must print
# and the data files that each must write: the one list of them (benches/corner.py runs what it names).
BLOCK_BENCHES = ("ctle", "th", "clk", "ladder", "comparator", "afe_th")
# The block benches whose decks Python writes (benches/<name>.py) from the results of others, and the benches
# each reads: they run once those have (benches/corner.py).
DECK_INPUTS = {"afe_th": ("ctle", "th", "clk")}
AFE_TH_FILE = "afe_th_held.txt"    # the afe_th bench's held samples (benches/afe_th.py; model/held.py fits them)
BLOCK_FIGURES = {
    "ctle": ["boost_long_db", "boost_short_db", "out_cm_v", "term_vcm_v"],
    "th": ["th_gain", "th_bw_ghz", "th_aperture_ps", "th_cm_v"],
    "clk": ["clk_delay_fall_ps"],
    "ladder": [f"span{c}_t{t}_v" for c in range(N_SPANS) for t in range(1, 8)],
    "comparator": ["cmp_decision_ps", "cmp_q_ps", "cmp_trim_step_mv"] + offsets.trim_figure_names(),
    "afe_th": ["afe_th_done"],
}
BLOCK_FILES = {"ctle": list(AC_FILES.values())[:2], "th": [AC_FILES["th"]], "clk": [], "ladder": [],
               "comparator": [], "afe_th": [AFE_TH_FILE]}


TRACK_DELAY_BAND_HZ = (1e7, 1e9)   # the band whose mean group delay is the track-and-hold's tracking delay


def track_delay_s(freq, h, band=TRACK_DELAY_BAND_HZ):
    """The track-and-hold's tracking delay (s): the mean group delay -d(phase)/d(omega) of its track-mode
    transfer h(freq) over `band`, where it is flat (a first-order track pole of 12 GHz gives 13.3 ps). At
    least three points must lie in the band, and the delay must be positive."""
    d = group_delay_s(freq, h, band)
    if not d > 0:
        raise ValueError(f"the track-and-hold's group delay is {d:.3e} s: not a delay")
    return d


def group_delay_s(freq, h, band=TRACK_DELAY_BAND_HZ):
    """The mean group delay -d(phase)/d(omega) (s) of the transfer h(freq) over `band`, of any sign (zero
    for a flat transfer); at least three points must lie in the band."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 3 or np.any(np.diff(f) <= 0):
        raise ValueError("the transfer needs rising frequencies, one value each")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)):
        raise ValueError("the transfer is not finite")
    keep = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"fewer than three points of the transfer lie in {band[0]:.3g}..{band[1]:.3g} Hz")
    phase = np.unwrap(np.angle(h))
    gd = -np.gradient(phase, 2 * np.pi * f)
    return float(np.mean(gd[keep]))


def bench_clock_fall_s(t_sample, figures):
    """The one definition of the sampling instant: the 50 % falling crossing of a slice's bench clock phase
    that makes the track-and-hold hold the model's held sample at `t_sample` (s).

    The model's held sample at t is the input through the track-and-hold's track-mode response at t
    (model/frontend.py: p_hold = p_in * H_th), so it carries the tracking delay d (track_delay_s). The th
    bench's th_aperture_ps is referred to the input: gain times the input at (crossing + aperture) equals
    the held value, and that input reaches the hold node d later. The switch therefore holds the model's
    sample at t when its ck pin crosses at t - aperture - d, and the bench edge is clk_delay_fall_ps (the
    clock buffer, as the lane loads the bench phase) ahead of that:
        t_fall = t_sample - clk_delay_fall - th_aperture - th_track_delay."""
    for name in ("clk_delay_fall_ps", "th_aperture_ps", "th_track_delay_ps"):
        figure(figures, name)
    return float(t_sample) - (figure(figures, "clk_delay_fall_ps") + figure(figures, "th_aperture_ps")
                              + figure(figures, "th_track_delay_ps")) * 1e-12


def ladder_figure_names():
    return [f"span{c}_t{t}_v" for c in range(N_SPANS) for t in range(1, 8)]


def read_ac(path, min_points=20):
    """A wrdata ac file (frequency, real, imaginary) -> (f, H complex), checked.

    The frequencies must be positive, finite and strictly increasing, with at least min_points rows.
    """
    f, d = read_wrdata(path, 2)
    if f.size < min_points:
        raise ValueError(f"{path}: {f.size} frequency points, need {min_points}")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and increasing")
    h = d[:, 0] + 1j * d[:, 1]
    if np.any(h == 0):
        raise ValueError(f"{path}: a zero response point")
    return f, h


def figure(figures, name):
    """One figure as a finite float; raises when it is missing or not a number."""
    if name not in figures:
        raise KeyError(f"block figure {name} is missing")
    val = float(figures[name])
    if not np.isfinite(val):
        raise ValueError(f"block figure {name} is not finite")
    return val


def ladder_thresholds(figures):
    """Differential flash thresholds, volts, shape (4 spans, 7 comparators k = -3..3).

    T[span, k+3] = t(4+k) - t(4-k), from the ladder's taps span{c}_t{1..7}_v.
    """
    taps = np.array([[figure(figures, f"span{c}_t{t}_v") for t in range(1, 8)] for c in range(N_SPANS)])
    thr = np.array([[taps[c, 3 + k] - taps[c, 3 - k] for k in range(-3, 4)] for c in range(N_SPANS)])
    if np.any(np.diff(thr, axis=1) <= 0):
        raise ValueError("the ladder's thresholds must rise with k at every span")
    return thr


def read_held(path):
    """The afe_th bench's held samples (AFE_TH_FILE): {'n', 'level', 'slice', 'held', 'fitted'} arrays, a row a
    symbol of its record. The symbols must run 0, 1, ..., the levels be 0..3, each slice n mod 4, the held
    values finite and at least one row fitted; a missing file, an unparsed line or a broken rule raises."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"held samples {path} are missing")
    rows = []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            if not line.strip() or line.startswith("#"):
                continue
            tok = line.split()
            try:
                if len(tok) != 5:
                    raise ValueError
                rows.append((int(tok[0]), int(tok[1]), int(tok[2]), float(tok[3]), int(tok[4])))
            except ValueError:
                raise ValueError(f"{path}:{lineno}: unparsed line: {line.strip()[:60]}") from None
    if not rows:
        raise ValueError(f"{path}: no held samples")
    n, level, sl, held, fitted = (np.array(c) for c in zip(*rows))
    if not np.array_equal(n, np.arange(n.size)):
        raise ValueError(f"{path}: the symbols must run 0, 1, 2, ... a row each")
    if not np.all(np.isin(level, np.arange(4))) or not np.array_equal(sl, n % lanespec.N_SLICES):
        raise ValueError(f"{path}: levels must be 0..3 and each symbol's slice n mod {lanespec.N_SLICES}")
    if not np.all(np.isfinite(held)) or not np.all(np.isin(fitted, (0, 1))) or not np.any(fitted == 1):
        raise ValueError(f"{path}: held values must be finite, fitted 0 or 1 and some row fitted")
    return {"n": n, "level": level, "slice": sl, "held": held, "fitted": fitted.astype(bool)}


def load_inputs(folder, figures):
    """The block simulations' results: {'afe_long': (f, H), 'afe_short': (f, H), 'th': (f, H),
    'thresholds': (4, 7) array, 'trim_curve': (64,) threshold shift (V) against trim code -32..31,
    the scalar figures, and, where the folder holds the afe_th bench's samples, 'held_samples' (read_held),
    'held_phase_s', 'held_fit' (model.held.Fit) and 'held' (its HeldResponse, the long setting's)}."""
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"model input folder {folder} is missing")
    out = {key: read_ac(os.path.join(folder, name)) for key, name in AC_FILES.items()}
    for name in SCALAR_FIGURES:
        out[name] = figure(figures, name)
    out["thresholds"] = ladder_thresholds(figures)
    out["trim_curve"] = offsets.trim_curve(figures)
    path = os.path.join(folder, AFE_TH_FILE)
    if os.path.exists(path):
        from model import frontend

        out["held_samples"] = read_held(path)
        out["held_phase_s"] = figure(figures, "afe_th_phase_ps") * 1e-12
        out["held_fit"] = frontend.fit_held(out, out["held_samples"], out["held_phase_s"])
        out["held"] = out["held_fit"].response
    return out

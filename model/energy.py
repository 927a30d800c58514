# SPDX-License-Identifier: Apache-2.0
"""Average supply power over a window of whole clock periods, and energy per bit (the power bench's measure).

A supply is an ngspice voltage source; ngspice gives its current i(V) as the current that flows into its
positive terminal through the source, so a source that delivers power to the circuit has i < 0 and delivers
p(t) = -v(t) * i(t). The average power over a window [t0, t1] is the integral of p over the window divided
by its length, the integral taken by the trapezoid rule on the simulator's own time points, with the
waveform interpolated linearly at the window's two ends (no resampling inside it).

The window must hold whole clock periods (500 ps, the quarter-rate clock of Idryx: the lane's activity
repeats each period only when the data does, but every clock edge of the lane falls in it equally often),
and must lie inside the waveform; anything else raises ValueError. Energy per bit is the average power
divided by the line rate, 16 Gb/s (8 GBd PAM4, two bits a symbol).

Every function raises ValueError (or FileNotFoundError) on input that it cannot measure: a missing or
garbled waveform file, a window outside the waveform or of a fractional count of periods, a time axis that
does not increase, a non-finite value. A check that can't run never returns a pass or a zero.
"""
import os

import numpy as np

from model import lanespec, measure

PERIOD = lanespec.CLOCK_PERIOD                                    # 500 ps
BIT_RATE = lanespec.SYMBOL_RATE * lanespec.BITS_PER_SYMBOL        # 16e9 bit/s
WHOLE_TOL = 1e-6                                                  # periods: how close to whole a window must be


def window(t_start, n_periods, period=PERIOD):
    """The window [t_start, t_start + n_periods * period]; n_periods a whole number, at least 1."""
    if isinstance(n_periods, bool) or int(n_periods) != n_periods or n_periods < 1:
        raise ValueError(f"a window holds a whole number of periods (at least 1), not {n_periods!r}")
    if not np.isfinite(t_start) or not period > 0:
        raise ValueError("the window's start and the period must be finite, the period positive")
    return float(t_start), float(t_start) + int(n_periods) * float(period)


def periods_in(t0, t1, period=PERIOD):
    """The whole number of periods in [t0, t1]; raises unless t1 > t0 and (t1 - t0) / period is whole."""
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"the window [{t0!r}, {t1!r}] is empty or reversed")
    n = (t1 - t0) / period
    if abs(n - round(n)) > WHOLE_TOL or round(n) < 1:
        raise ValueError(f"the window [{t0:.6e}, {t1:.6e}] s holds {n:.6f} periods of {period:.3e} s, "
                         f"not a whole number")
    return int(round(n))


def _in_window(t, y, t0, t1):
    """Time points of the waveform inside [t0, t1], with the ends interpolated."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    yw = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return tw, yw


def _check_waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape or t.size < 2:
        raise ValueError(f"a waveform needs matching one-dimensional time and value arrays of 2 points or "
                         f"more (got {t.shape} and {y.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("the waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the waveform's time axis does not increase")
    return t, y


def average_power(t, i_source, v_source, t0, t1, period=PERIOD):
    """Average power (W) that a supply source delivers over [t0, t1] (whole periods, inside the waveform).

    `i_source`: the source's current as ngspice gives it (into its positive terminal), at times `t`;
    `v_source`: its voltage, a number (a DC supply) or an array at the same times. A source that delivers
    power gives a positive figure, one that absorbs power a negative one (never the absolute value)."""
    t, i = _check_waveform(t, i_source)
    if np.ndim(v_source) == 0:
        if not np.isfinite(v_source):
            raise ValueError("the supply voltage is not finite")
        p = -float(v_source) * i
    else:
        _, v = _check_waveform(t, v_source)
        p = -v * i
    periods_in(t0, t1, period)
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"the window [{t0:.6e}, {t1:.6e}] s lies outside the waveform "
                         f"[{t[0]:.6e}, {t[-1]:.6e}] s")
    tw, pw = _in_window(t, p, t0, t1)
    return float(np.trapezoid(pw, tw) / (t1 - t0))


def energy_per_bit_pj(power_w, bit_rate=BIT_RATE):
    """Energy per bit in pJ of an average power (W) at the line rate (16 Gb/s)."""
    if not np.isfinite(power_w) or not bit_rate > 0:
        raise ValueError("the power must be finite and the bit rate positive")
    return float(power_w) / float(bit_rate) * 1e12


def read_currents(path, names):
    """Reads an ngspice wrdata file of supply currents, written with wr_singlescale and wr_vecnames: a
    header `time i(A) i(B) ...` and one line a time point. Returns (t, {name: current}) for each source
    name in `names` (each must be in the header, once).

    The parsing is model.measure.read_wrdata's (a missing file, an unparsed line, NaN, a wrong column
    count raise); the header line must also start with the scale and name only currents."""
    names = [n.lower() for n in names]
    if not names:
        raise ValueError("no supply named")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"wrdata file {path} is missing")
    with open(path) as fh:
        head = [h.lower() for h in fh.readline().split()]
    if len(head) < 2 or head[0] != "time" or not all(h.startswith("i(") and h.endswith(")") for h in head[1:]):
        raise ValueError(f"{path}: header {head[:4]} is not `time i(...) ...`")
    cols = [h[2:-1] for h in head[1:]]
    for n in names:
        if cols.count(n) != 1:
            raise ValueError(f"{path}: the header names i({n}) {cols.count(n)} times, not once")
    t, data = measure.read_wrdata(path, len(cols))
    _check_waveform(t, data[:, 0])
    return t, {n: data[:, cols.index(n)] for n in names}


def supply_powers(path, names, vdd, t0, t1, period=PERIOD):
    """Average power (W) of each DC supply source in `names` (all at `vdd`) over [t0, t1] from one wrdata
    file (read_currents)."""
    t, cur = read_currents(path, names)
    return {n: average_power(t, cur[n.lower()], vdd, t0, t1, period) for n in names}

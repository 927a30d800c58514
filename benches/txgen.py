# SPDX-License-Identifier: Apache-2.0
"""Idryx bench transmitter (bench code, not IP): SPICE text for a PAM4 source behind 50 ohm and 150 fF.

tx_netlist(symbols, ...) takes PAM4 levels (-3, -1, +1, +3; model.prbs.symbol_levels turns level indices
0..3 into these, and an index 0 or 2 passed by mistake raises) and returns element lines (no .subckt)
to paste into a bench deck:

    V<name>p <name>_ep 0 PWL(...)      leg EMF, +L/3 * swing_ppd/2 for PAM4 level L in -3, -1, +1, +3
    V<name>n <name>_en 0 PWL(...)      leg EMF, the negative of the p leg (common mode 0 V)
    R<name>p <name>_ep <name>_op 50    source resistance, 50 ohm a leg (100 ohm differential)
    R<name>n <name>_en <name>_on 50
    C<name>p <name>_op 0 150f          TX pad and ESD capacitance, a leg to ground
    C<name>n <name>_on 0 150f
    C<name>acp <name>_op <name>p 10n   AC-coupling capacitor, a leg: outputs <name>p <name>n
    C<name>acn <name>_on <name>n 10n   (txp txn for the default name "tx") feed the channel

Levels: into a matched 100 ohm differential load the swing is swing_ppd peak to peak (0.8 Vppd by
default, levels -0.4, -0.133, +0.133, +0.4 V differential), so the source EMF is twice that
(1.6 Vppd, +-0.8 V differential at levels -3 and +3).
Timing: symbol k (k = 0, 1, ...) starts at t0 + k*ui with a linear edge of `edge` (0-100 %) from the
previous symbol's level; before t0 both legs sit at 0 V (the PAM4 mid level, differential 0). The
level of symbol k is flat from t0 + k*ui + edge to t0 + (k+1)*ui. symbol_times gives the starts.
The outputs have no DC path of their own: the load (the channel and the receiver's termination) gives it.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchlib import netlist  # noqa: E402
from model import lanespec  # noqa: E402

PAM4_LEVELS = lanespec.PAM4_LEVELS
R_SOURCE = lanespec.TX_R
C_PAD = lanespec.TX_C
C_AC = lanespec.TX_C_AC
UI, EDGE, SWING = lanespec.UI, lanespec.TX_EDGE, lanespec.TX_SWING_PPD


def symbol_times(n, ui=UI, t0=100e-12):
    """Start time of each of n symbols: t0 + k*ui (the start of its edge)."""
    if int(n) != n or n < 0:
        raise ValueError("n must be a non-negative integer")
    return t0 + ui * np.arange(int(n))


def _levels(symbols):
    s = np.asarray(symbols)
    if s.ndim != 1 or s.size == 0:
        raise ValueError("symbols must be a non-empty 1-D sequence")
    if not np.all(np.isin(s, PAM4_LEVELS)):
        raise ValueError("symbols must be PAM4 levels -3, -1, +1, +3")
    return s.astype(float)


def pwl_points(symbols, ui=UI, t0=100e-12, edge=EDGE, swing_ppd=SWING):
    """(t, v_p, v_n) breakpoints of the two legs' EMF."""
    lv = _levels(symbols)
    if not (0 < edge < ui):
        raise ValueError("need 0 < edge < ui")
    if t0 < 0 or swing_ppd <= 0:
        raise ValueError("need t0 >= 0 and swing_ppd > 0")
    amp = lv / 3.0 * swing_ppd / 2.0          # leg EMF; differential EMF = 2 amp = L/3 * swing_ppd
    starts = symbol_times(len(lv), ui, t0)
    t = [0.0] if t0 > 0 else []
    v = [0.0] if t0 > 0 else []
    prev = 0.0
    for ts, a in zip(starts, amp):
        if not t or ts > t[-1]:
            t.append(ts)
            v.append(prev)
        t.append(ts + edge)
        v.append(a)
        prev = a
    t = np.asarray(t)
    vp = np.asarray(v)
    return t, vp, -vp


def _pwl_text(src, node, t, v):
    pairs = ["%.12g %.9g" % (ti, vi) for ti, vi in zip(t, v)]
    lines = ["%s %s 0 PWL(" % (src, node)]
    for i in range(0, len(pairs), 6):
        lines.append("+ " + "  ".join(pairs[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def tx_netlist(symbols, ui=UI, t0=100e-12, edge=EDGE, swing_ppd=SWING, name="tx"):
    """SPICE element lines of the bench transmitter for a sequence of PAM4 levels (-3, -1, +1, +3)."""
    if not re.match(r"^[A-Za-z][A-Za-z0-9_]*$", name):
        raise ValueError("name must be a SPICE identifier")
    t, vp, vn = pwl_points(symbols, ui, t0, edge, swing_ppd)
    n = name
    out = [
        "* bench transmitter %s (benches/txgen.py): %d PAM4 symbols, UI %.4g s, first edge at %.4g s," % (
            n, len(symbols), ui, t0),
        "* %.4g s linear edges, %.4g Vppd into a matched 100 ohm load (EMF %.4g Vppd), 50 ohm and 150 fF a leg,"
        % (edge, swing_ppd, 2 * swing_ppd),
        "* 10 nF AC coupling a leg to %sp %sn" % (n, n),
        _pwl_text("V%sp" % n, "%s_ep" % n, t, vp),
        _pwl_text("V%sn" % n, "%s_en" % n, t, vn),
        "R%sp %s_ep %s_op %g" % (n, n, n, R_SOURCE),
        "R%sn %s_en %s_on %g" % (n, n, n, R_SOURCE),
        "C%sp %s_op 0 %g" % (n, n, C_PAD),
        "C%sn %s_on 0 %g" % (n, n, C_PAD),
        "C%sacp %s_op %sp %g" % (n, n, n, C_AC),
        "C%sacn %s_on %sn %g" % (n, n, n, C_AC),
    ]
    return "\n".join(out) + "\n"


def parse_pwl(text):
    """Parse the PWL voltage sources of SPICE text: {source name: (node+, node-, t array, v array)}, its cards
    read by benchlib/netlist.py. Raises ValueError on an unparsed PWL (odd count, non-numbers, times not
    increasing) or a garbled card (netlist.NetlistError is a ValueError)."""
    out = {}
    for line in netlist.logical_lines(text):
        m = re.match(r"^(V\S*)\s+(\S+)\s+(\S+)\s+PWL\s*\((.*)\)\s*$", line, re.I)
        if not m:
            continue
        vals = m.group(4).split()
        if len(vals) % 2 or not vals:
            raise ValueError("%s: PWL needs (t, v) pairs" % m.group(1))
        try:
            arr = np.array([float(x) for x in vals]).reshape(-1, 2)
        except ValueError:
            raise ValueError("%s: PWL value is not a number" % m.group(1))
        if np.any(np.diff(arr[:, 0]) <= 0):
            raise ValueError("%s: PWL times must increase" % m.group(1))
        out[m.group(1)] = (m.group(2), m.group(3), arr[:, 0], arr[:, 1])
    return out

# SPDX-License-Identifier: Apache-2.0
"""Generate the four bench channels: chan_short, chan_mid6, chan_mid8 and chan_long, each as .sp and .json.

    python channels/make_channels.py --out DIR [--plot PNG]

From each physical description below (channels/rlgc.py gives the line model), the line length is solved so
that the description's differential insertion loss at 4 GHz equals the target (rounded to 0.1 mm), an RLGC
ladder plus lossless T line is fitted (rlgc.fit_ladder), and the ngspice subcircuit and the json record
are written. Generation is deterministic (fixed frequency grids, fixed iteration counts, no random
numbers), but a least-squares fit's element values are not reproducible to a few parts in a million across
CPUs, so `compare_dirs` holds two generated sets equal by what the channels do: each subcircuit is the one its
record generates, the records agree in structure and description, and the two fits' S21 (magnitude and
phase, 10 MHz to 16 GHz) and pulse responses agree within the tolerances RESPONSE_TOL.
--plot draws the four channels' |S21| (description and fit) to 16 GHz into a PNG (about 800 x 500 pixels).

All four channels use the same stripline cross-section; only the length differs. The short channel's length
stands in for a package route plus a short board route of the same total loss. The sign-off's two are the
short (4 dB at 4 GHz) and the long (10 dB) channel; the two between them, mid6 (6 dB) and mid8 (8 dB), are
board routes of intermediate length on which the transistor lane can be run in either CTLE setting (they have
no setting of their own: the lane bench's IDRYX_LANE_SETTING names it).
"""
import argparse
import json
import math
import os
import re
import sys

import numpy as np
import scipy.optimize

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from channels import rlgc  # noqa: E402

LOSS_FREQ = 4e9
COMPARE_RTOL = 1e-6          # the description's numbers (inputs and the solved length): equal to this
SP_RTOL = 1e-9               # a subcircuit against the one its own record generates (the same numbers)
# Two fits of one channel are the same channel when their responses agree within these (a fit moved by
# 1e-5 relative in an element moves S21 by about 1e-4 dB; a section changed by 1 % moves it by 100 times more):
RESPONSE_TOL = {
    "s21_db": 1e-3,          # |S21| in dB, 10 MHz to 16 GHz
    "s21_deg": 0.05,         # phase of S21 in degrees, 10 MHz to 16 GHz (9 fs of delay at 16 GHz; an
                             # inductance moved by 5e-6 moves the long channel's phase by 0.007 degree)
    "pulse_rel": 1e-4,       # every sample of the 125 ps pulse response, relative to its peak
}
RESPONSE_F = (10e6, 16e9, 401)

# The stripline cross-section, one leg of the pair in the odd mode (numbers are typical of a board, not
# taken from any one product):
BASE = {
    # 50 ohm odd mode, so 100 ohm differential: the usual target for a high-speed differential pair
    "z0_odd_ohm": 50.0,
    # a mid-loss epoxy laminate: laminate data sheets of that class give Dk about 3.6 to 3.8 and
    # Df about 0.009 to 0.012 at 1 GHz; 3.7 and 0.010 are taken here
    "dk": 3.7,
    "df": 0.010,
    "f_ref_hz": 1e9,
    # Djordjevic-Sarkar poles from 10 kHz (10^4) to 1 THz (10^12): the usual wideband choice
    "ds_m1": 4,
    "ds_m2": 12,
    # 5 mil (127 um) trace of half-ounce copper (17.5 um): common for inner-layer differential pairs
    "width_m": 127e-6,
    "thickness_m": 17.5e-6,
    # annealed copper, 5.8e7 S/m
    "sigma_s_per_m": 5.8e7,
    "roughness": "none (smooth very-low-profile foil assumed; rough foil would add loss)",
}

CHANNELS = {
    "short": {"target_loss_db": 4.0,
              "purpose": "short channel: stands in for a package plus a short board route"},
    "mid6": {"target_loss_db": 6.0,
             "purpose": "intermediate channel between the short and the long one: a board route of about 13 inches"},
    "mid8": {"target_loss_db": 8.0,
             "purpose": "intermediate channel between the short and the long one: a board route of about 17 inches"},
    "long": {"target_loss_db": 10.0,
             "purpose": "long channel: a board route of about 21 inches"},
}


def description(name):
    """The physical description of channel NAME (a key of CHANNELS), length solved for the target loss."""
    spec = CHANNELS[name]
    desc = dict(BASE, name="chan_" + name, purpose=spec["purpose"])

    def err(length):
        s21 = rlgc.description_s21(dict(desc, length_m=length), [LOSS_FREQ])
        return rlgc.insertion_loss_db(s21)[0] - spec["target_loss_db"]

    length = scipy.optimize.brentq(err, 1e-3, 5.0, xtol=1e-9)
    desc["length_m"] = round(length, 4)
    desc["length_rule"] = "solved so the description's Sdd21 at 4 GHz is the target, rounded to 0.1 mm"
    return desc


def build(name):
    desc = description(name)
    fit = rlgc.fit_ladder(desc)
    il_desc = float(rlgc.insertion_loss_db(rlgc.description_s21(desc, [LOSS_FREQ]))[0])
    il_fit = float(rlgc.insertion_loss_db(rlgc.ladder_s21(fit, [LOSS_FREQ]))[0])
    f = np.logspace(7, math.log10(8e9), 201)
    sd, sl = rlgc.description_s21(desc, f), rlgc.ladder_s21(fit, f)
    rec = {
        "generated_by": "channels/make_channels.py (do not edit; regenerate with --out channels)",
        "name": "chan_" + name,
        "description": desc,
        "derived": {k: float(v) for k, v in rlgc.line_constants(desc).items()},
        "n_sections": fit["n_sections"],
        "t_delay_s": fit["t_delay_s"],
        "loss_freq_hz": LOSS_FREQ,
        "target_loss_db": CHANNELS[name]["target_loss_db"],
        "achieved_loss_db": {"description": il_desc, "fit": il_fit},
        "fit_error_10mhz_8ghz": {
            "max_abs_db": float(np.max(np.abs(20 * np.log10(np.abs(sl) / np.abs(sd))))),
            "max_abs_phase_deg": float(np.max(np.abs(np.angle(sl / sd, deg=True)))),
            "max_abs_complex": float(np.max(np.abs(sl - sd))),
        },
        "fit": fit,
    }
    return rec


def _fmt(v):
    return "%.10e" % v


def netlist(rec):
    """The ngspice subcircuit text of a channel record."""
    name = rec["name"]
    fit = rec["fit"]
    sec = fit["section"]
    n = fit["n_sections"]
    d = rec["description"]
    out = [
        "* %s: Idryx bench channel, %g dB differential insertion loss at 4 GHz (target)" % (
            name, rec["target_loss_db"]),
        "* GENERATED by channels/make_channels.py from the description in %s.json; do not edit." % name,
        "* Regenerate: python channels/make_channels.py --out channels",
        "* SPDX-License-Identifier: Apache-2.0",
        "* Bench part, not IP: plain R, L, C values and an ideal lossless T line.",
        "* Physical line: 100 ohm differential stripline, %.4f m, Dk %g, Df %g at %g GHz, %g um x %g um copper."
        % (d["length_m"], d["dk"], d["df"], d["f_ref_hz"] / 1e9, d["width_m"] * 1e6, d["thickness_m"] * 1e6),
        "* Achieved: description %.3f dB, fit %.3f dB at 4 GHz." % (
            rec["achieved_loss_db"]["description"], rec["achieved_loss_db"]["fit"]),
        "* Topology: two identical uncoupled 50 ohm legs (odd mode; coupling folded into the values), each",
        "* %d identical sections (series R0 + L0 + %d R||L skin branches, then shunt C0 + %d R+C dielectric"
        % (n, len(sec["skin_r"]), len(sec["diel_r"])),
        "* branches to ground) followed by a lossless T line, 50 ohm, td = %s s (the bulk delay)."
        % _fmt(fit["t_delay_s"]),
        "* Ports: inp inn (near end) outp outn (far end); ground is node 0.",
        "",
        ".subckt %s_sec a b" % name,
    ]
    if not sec["skin_r"]:
        raise ValueError("a section needs at least one skin branch")
    out.append("R0 a s0 %s" % _fmt(sec["r0"]))
    out.append("L0 s0 s1 %s" % _fmt(sec["l0"]))
    node = "s1"
    for i, (r, l) in enumerate(zip(sec["skin_r"], sec["skin_l"]), start=1):
        nxt = "b" if i == len(sec["skin_r"]) else "s%d" % (i + 1)
        out.append("RS%d %s %s %s" % (i, node, nxt, _fmt(r)))
        out.append("LS%d %s %s %s" % (i, node, nxt, _fmt(l)))
        node = nxt
    out.append("C0 b 0 %s" % _fmt(sec["c0"]))
    for i, (r, c) in enumerate(zip(sec["diel_r"], sec["diel_c"]), start=1):
        out.append("RD%d b d%d %s" % (i, i, _fmt(r)))
        out.append("CD%d d%d 0 %s" % (i, i, _fmt(c)))
    out.append(".ends %s_sec" % name)
    out.append("")
    out.append(".subckt %s_leg in out" % name)
    prev = "in"
    for i in range(1, n + 1):
        nxt = "m" if i == n else "n%d" % i
        out.append("X%d %s %s %s_sec" % (i, prev, nxt, name))
        prev = nxt
    out.append("T1 m 0 out 0 z0=%s td=%s rel=10" % (_fmt(fit["t_z0_ohm"]), _fmt(fit["t_delay_s"])))
    out.append(".ends %s_leg" % name)
    out.append("")
    out.append(".subckt %s inp inn outp outn" % name)
    out.append("XP inp outp %s_leg" % name)
    out.append("XN inn outn %s_leg" % name)
    out.append(".ends %s" % name)
    return "\n".join(out) + "\n"


def write_all(out_dir):
    os.makedirs(out_dir, exist_ok=True)
    recs = {}
    for name in CHANNELS:
        rec = build(name)
        recs[name] = rec
        with open(os.path.join(out_dir, "chan_%s.json" % name), "w") as fh:
            json.dump(rec, fh, indent=1)
            fh.write("\n")
        with open(os.path.join(out_dir, "chan_%s.sp" % name), "w") as fh:
            fh.write(netlist(rec))
    return recs


def plot(recs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(10e6, 16e9, 801)
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for name, colour in (("short", "tab:blue"), ("mid6", "tab:green"), ("mid8", "tab:orange"), ("long", "tab:red")):
        rec = recs[name]
        sd = rlgc.description_s21(rec["description"], f)
        sl = rlgc.ladder_s21(rec["fit"], f)
        ax.plot(f / 1e9, 20 * np.log10(np.abs(sd)), color=colour, lw=2.5, alpha=0.5,
                label="%s: description (%.4f m)" % (rec["name"], rec["description"]["length_m"]))
        ax.plot(f / 1e9, 20 * np.log10(np.abs(sl)), color=colour, lw=1, ls="--",
                label="%s: ladder fit, N = %d" % (rec["name"], rec["n_sections"]))
    ax.axvline(4, color="k", lw=0.8, ls=":")
    ax.text(4.1, -2, "4 GHz", fontsize=9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Sdd21| (dB, 100 ohm)")
    ax.set_xlim(0, 16)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("Idryx bench channels, analytic (channels/make_channels.py --plot)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _close(a, b, rtol):
    return a == b or abs(a - b) <= rtol * max(abs(a), abs(b))


def _compare_json(a, b, rtol, where):
    if isinstance(a, dict) and isinstance(b, dict):
        if set(a) != set(b):
            raise AssertionError("%s: keys differ: %s" % (where, sorted(set(a) ^ set(b))))
        for k in a:
            _compare_json(a[k], b[k], rtol, where + "/" + k)
    elif isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            raise AssertionError("%s: lengths differ" % where)
        for i, (x, y) in enumerate(zip(a, b)):
            _compare_json(x, y, rtol, "%s[%d]" % (where, i))
    elif isinstance(a, bool) or isinstance(b, bool) or isinstance(a, str) or isinstance(b, str) or a is None:
        if a != b:
            raise AssertionError("%s: %r != %r" % (where, a, b))
    elif isinstance(a, (int, float)) and isinstance(b, (int, float)):
        if not _close(float(a), float(b), rtol):
            raise AssertionError("%s: %r != %r (rtol %g)" % (where, a, b, rtol))
    else:
        raise AssertionError("%s: types differ (%r, %r)" % (where, a, b))


def _tokens(text):
    return [line.split() for line in text.splitlines()]


def _compare_sp(a, b, rtol, where):
    la, lb = _tokens(a), _tokens(b)
    if len(la) != len(lb):
        raise AssertionError("%s: %d lines against %d" % (where, len(la), len(lb)))
    for i, (ta, tb) in enumerate(zip(la, lb), start=1):
        if ta and ta[0].startswith("*"):
            continue            # comment lines carry rounded figures; the values are checked below
        if len(ta) != len(tb):
            raise AssertionError("%s:%d: token counts differ" % (where, i))
        for x, y in zip(ta, tb):
            kx, vx = x.split("=", 1) if "=" in x else ("", x)
            ky, vy = y.split("=", 1) if "=" in y else ("", y)
            if kx != ky:
                raise AssertionError("%s:%d: %r != %r" % (where, i, x, y))
            if _NUM.match(vx) and _NUM.match(vy):
                if not _close(float(vx), float(vy), rtol):
                    raise AssertionError("%s:%d: %s != %s (rtol %g)" % (where, i, x, y, rtol))
            elif vx != vy:
                raise AssertionError("%s:%d: %r != %r" % (where, i, x, y))


def compare_response(fit_a, fit_b, tol=RESPONSE_TOL, where="fit"):
    """Raise AssertionError unless two ladder fits give the same S21 (magnitude and phase over RESPONSE_F)
    and the same pulse response, within `tol`; returns the worst figures."""
    f = np.logspace(math.log10(RESPONSE_F[0]), math.log10(RESPONSE_F[1]), RESPONSE_F[2])
    sa, sb = rlgc.ladder_s21(fit_a, f), rlgc.ladder_s21(fit_b, f)
    if not (np.all(np.isfinite(sa)) and np.all(np.isfinite(sb))):
        raise AssertionError("%s: a non-finite S21" % where)
    worst = {"s21_db": float(np.max(np.abs(20 * np.log10(np.abs(sb) / np.abs(sa))))),
             "s21_deg": float(np.max(np.abs(np.angle(sb / sa, deg=True))))}
    _, pa = rlgc.fft_pulse_response(lambda x: rlgc.ladder_s21(fit_a, x), 1e-12, 16384)
    _, pb = rlgc.fft_pulse_response(lambda x: rlgc.ladder_s21(fit_b, x), 1e-12, 16384)
    worst["pulse_rel"] = float(np.max(np.abs(pb - pa)) / np.max(np.abs(pa)))
    for key, lim in tol.items():
        if not worst[key] <= lim:
            raise AssertionError("%s: %s differs by %.3g (tolerance %g)" % (where, key, worst[key], lim))
    return worst


def _structure(a, b, where):
    """Same keys, list lengths, strings, booleans and integers; floats are not compared here."""
    if isinstance(a, dict) and isinstance(b, dict):
        if sorted(a) != sorted(b):
            raise AssertionError("%s: keys differ" % where)
        for k in a:
            _structure(a[k], b[k], "%s/%s" % (where, k))
    elif isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            raise AssertionError("%s: lengths differ (%d, %d)" % (where, len(a), len(b)))
        for i, (x, y) in enumerate(zip(a, b)):
            _structure(x, y, "%s[%d]" % (where, i))
    elif isinstance(a, float) and isinstance(b, float):
        if not (math.isfinite(a) and math.isfinite(b)):
            raise AssertionError("%s: not finite" % where)
    elif type(a) is not type(b) or a != b:
        raise AssertionError("%s: %r != %r" % (where, a, b))


def compare_dirs(dir_a, dir_b, rtol=COMPARE_RTOL, tol=RESPONSE_TOL):
    """Raise AssertionError unless the generated channel sets in dir_a and dir_b are the same channels:
    in each folder every subcircuit is the one its record generates (numbers to SP_RTOL, other tokens
    exactly, .sp comment lines skipped); the two records agree in structure and their descriptions to
    rtol; and the two fits' responses agree within `tol` (compare_response). A missing file raises
    FileNotFoundError."""
    for name in CHANNELS:
        recs = []
        for d in (dir_a, dir_b):
            with open(os.path.join(d, "chan_%s.json" % name)) as fh:
                rec = json.load(fh)
            with open(os.path.join(d, "chan_%s.sp" % name)) as fh:
                _compare_sp(fh.read(), netlist(rec), SP_RTOL, "%s/chan_%s.sp" % (d, name))
            recs.append(rec)
        _structure(recs[0], recs[1], "chan_%s.json" % name)
        _compare_json(recs[0]["description"], recs[1]["description"], rtol, "chan_%s.json/description" % name)
        compare_response(recs[0]["fit"], recs[1]["fit"], tol, "chan_%s" % name)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="directory for chan_{short,mid6,mid8,long}.{sp,json}")
    ap.add_argument("--plot", help="also draw |S21| of the four channels into this PNG")
    args = ap.parse_args(argv)
    recs = write_all(args.out)
    for name, rec in recs.items():
        print("%s: length %.4f m, N %d, td %.4g s, loss at 4 GHz %.3f dB (description) %.3f dB (fit), "
              "target %g dB; fit error 10 MHz-8 GHz %.3f dB, %.2f deg" % (
                  rec["name"], rec["description"]["length_m"], rec["n_sections"], rec["t_delay_s"],
                  rec["achieved_loss_db"]["description"], rec["achieved_loss_db"]["fit"],
                  rec["target_loss_db"], rec["fit_error_10mhz_8ghz"]["max_abs_db"],
                  rec["fit_error_10mhz_8ghz"]["max_abs_phase_deg"]))
    if args.plot:
        plot(recs, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())

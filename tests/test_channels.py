# SPDX-License-Identifier: Apache-2.0
"""Tests of the bench channels: channels/rlgc.py, channels/make_channels.py and the committed
channels/chan_{short,mid6,mid8,long}.{sp,json}.

Tolerances (stated here, used below):
- insertion loss of each fit at 4 GHz within 0.5 dB of its target (4, 6, 8 and 10 dB), the description's
  within 0.05 dB;
- fit against description, 10 MHz to 8 GHz: |S21| within 0.1 dB and phase within 1 degree;
- ngspice .ac of the generated subcircuit against ladder_s21: |dS21| <= 1e-5 + 1e-4 |S21|
  (the netlist carries 11 significant digits, ngspice prints 9);
- ngspice .tran pulse response (125 ps, 10 ps edges, 50 ohm source and load a leg, 1 ps steps) against
  an FFT of ladder_s21: peak within 2 %, peak time within 3 ps, every sample within 2 % of the peak;
- committed files against a fresh regeneration, by what the channels do (a least-squares fit's element
  values are not reproducible to 1e-6 across CPUs): each subcircuit is its record's, the records agree in
  structure and description, and the fits' |S21| within 0.001 dB, phase within 0.05 degree (10 MHz to
  16 GHz) and pulse responses within 1e-4 of the peak (make_channels.RESPONSE_TOL).
"""
import json
import math
import os
import shutil

import numpy as np
import pytest

from benchlib import spice
from channels import make_channels, rlgc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAN_DIR = os.path.join(ROOT, "channels")
NAMES = ("short", "mid6", "mid8", "long")
TARGET = {"short": 4.0, "mid6": 6.0, "mid8": 8.0, "long": 10.0}
PULSE = dict(peak_tol=0.02, time_tol=3e-12, sample_tol=0.02)
T_STOP = 10e-9
DT = 1e-12


@pytest.fixture(scope="module", params=NAMES)
def rec(request):
    return rlgc.load_fit(request.param)


def _name(rec):
    return rec["name"].split("_", 1)[1]


def test_loss_at_4ghz(rec):
    target = TARGET[_name(rec)]
    assert rec["target_loss_db"] == target
    il_fit = rlgc.insertion_loss_db(rlgc.ladder_s21(rec["fit"], [4e9]))[0]
    il_desc = rlgc.insertion_loss_db(rlgc.description_s21(rec["description"], [4e9]))[0]
    assert abs(il_fit - target) <= 0.5
    assert abs(il_desc - target) <= 0.05            # the length was solved for it
    assert il_fit == pytest.approx(rec["achieved_loss_db"]["fit"], abs=1e-6)


def test_fit_against_description(rec):
    f = np.logspace(7, math.log10(8e9), 301)
    sd = rlgc.description_s21(rec["description"], f)
    sl = rlgc.ladder_s21(rec["fit"], f)
    db = 20 * np.log10(np.abs(sl) / np.abs(sd))
    ph = np.angle(sl / sd, deg=True)
    assert np.max(np.abs(db)) <= 0.1
    assert np.max(np.abs(ph)) <= 1.0


def test_channels_share_the_cross_section_and_lengths_rise_with_loss():
    """The four channels are one stripline cross-section (make_channels.BASE) at four lengths: every description
    field but the name, purpose and length is the same; the length and the loss at 4 GHz rise in the order
    short, mid6, mid8, long, and the mid channels' loss lies 2 dB from each neighbour's (within 0.1 dB)."""
    assert set(make_channels.CHANNELS) == set(NAMES)
    recs = [rlgc.load_fit(n) for n in NAMES]
    own = {"name", "purpose", "length_m"}
    for n, r in zip(NAMES, recs):
        d = r["description"]
        assert d["name"] == r["name"] == "chan_" + n
        assert {k: v for k, v in d.items() if k not in own} == \
            {k: v for k, v in recs[0]["description"].items() if k not in own}
        assert {k: v for k, v in d.items() if k not in own and k != "length_rule"} == make_channels.BASE
    lengths = [r["description"]["length_m"] for r in recs]
    losses = [float(rlgc.insertion_loss_db(rlgc.ladder_s21(r["fit"], [4e9]))[0]) for r in recs]
    assert lengths == sorted(lengths) and len(set(lengths)) == 4
    assert np.all(np.abs(np.diff(losses) - 2.0) <= 0.1), losses
    # at one cross-section the loss in dB at 4 GHz is nearly proportional to the length: mid6 and mid8 lie at
    # 6/10 and 8/10 of the long channel's length, within 1 %
    for n, frac in (("mid6", 0.6), ("mid8", 0.8)):
        assert lengths[NAMES.index(n)] == pytest.approx(frac * lengths[-1], rel=0.01)


def test_fit_check_has_teeth():
    """The other channel's fit, or a fit with its series resistance doubled, misses the tolerance; so do the
    two mid channels' fits swapped (2 dB apart at 4 GHz), and the loss check at 4 GHz fails on either."""
    short, long_ = rlgc.load_fit("short"), rlgc.load_fit("long")
    f = np.logspace(7, math.log10(8e9), 301)
    sd = rlgc.description_s21(long_["description"], f)
    for fit in (short["fit"], dict(long_["fit"], section=dict(long_["fit"]["section"],
                                                              r0=2 * long_["fit"]["section"]["r0"]))):
        sl = rlgc.ladder_s21(fit, f)
        db = 20 * np.log10(np.abs(sl) / np.abs(sd))
        ph = np.angle(sl / sd, deg=True)
        assert np.max(np.abs(db)) > 0.1 or np.max(np.abs(ph)) > 1.0
    mid6, mid8 = rlgc.load_fit("mid6"), rlgc.load_fit("mid8")
    for rec_, other in ((mid6, mid8), (mid8, mid6)):
        sd = rlgc.description_s21(rec_["description"], f)
        sl = rlgc.ladder_s21(other["fit"], f)
        assert np.max(np.abs(20 * np.log10(np.abs(sl) / np.abs(sd)))) > 0.1
        il = rlgc.insertion_loss_db(rlgc.ladder_s21(other["fit"], [4e9]))[0]
        assert abs(il - TARGET[_name(rec_)]) > 0.5


def test_differential_s21_is_the_leg_s21(rec):
    """Two identical uncoupled legs: Sdd21 (skrf mixed-mode) equals one leg's S21 at 50 ohm."""
    f = np.logspace(7, 10, 31)
    _, leg21 = rlgc._abcd_s11_s21(rlgc.ladder_leg_abcd(rec["fit"], f))
    assert np.allclose(rlgc.ladder_s21(rec["fit"], f), leg21, rtol=1e-9, atol=1e-12)
    # a matched 50 ohm lossless T line alone: |S21| = 1 and phase -w td
    fit = {"section": {"r0": 0, "l0": 0, "skin_r": [], "skin_l": [], "c0": 0, "diel_r": [], "diel_c": []},
           "n_sections": 1, "t_delay_s": 1e-9, "t_z0_ohm": 50.0}
    s = rlgc.ladder_s21(fit, [0.25e9])
    assert s[0] == pytest.approx(np.exp(-1j * 2 * np.pi * 0.25), abs=1e-9)


def test_description_is_causal(rec):
    """The description's pulse response has no precursor before the fastest arrival (length/c at
    sqrt(eps_inf)): a loss without its dispersion would show one."""
    n = 16384
    t, v = rlgc.fft_pulse_response(lambda f: rlgc.description_s21(rec["description"], f), DT, n)
    d = rec["description"]
    t_fast = 100e-12 + d["length_m"] * math.sqrt(rec["derived"]["eps_inf"]) / rlgc.C0_LIGHT
    pre = np.abs(v[t < 0.95 * t_fast - 10e-12])
    assert np.max(pre) < 2e-3 * np.max(v)


def _run_ngspice(path, deck):
    """The project's one ngspice runner (benchlib.spice), which judges the log; no kit model is needed."""
    spice.run(str(path), deck, kit=False, timeout=900)
    log = (path / "run.log").read_text()
    assert os.path.exists(path / "out.txt"), log
    return np.loadtxt(path / "out.txt"), log


def _bench(rec, sources, analysis):
    sp = os.path.join(CHAN_DIR, "%s.sp" % rec["name"])
    return (
        "channel check %s\n.include %s\n%s"
        "RSP sp inp 50\nRSN sn inn 50\nX1 inp inn outp outn %s\nRLP outp 0 50\nRLN outn 0 50\n"
        ".control\n%s\nset wr_singlescale\nwrdata out.txt vd\n.endc\n.end\n" % (
            rec["name"], sp, sources, rec["name"], analysis))


def test_ngspice_ac_matches_ladder_s21(rec, tmp_path):
    deck = _bench(rec, "VP sp 0 dc 0 ac 0.5\nVN sn 0 dc 0 ac -0.5\n",
                  "ac dec 20 1e7 1.6e10\nlet vd = 2*(v(outp)-v(outn))")
    d, _ = _run_ngspice(tmp_path, deck)
    assert d.shape[0] >= 64 and d.shape[1] == 3
    f, s_ng = d[:, 0], d[:, 1] + 1j * d[:, 2]
    assert f[0] == pytest.approx(1e7) and f[-1] >= 1.5e10
    s_an = rlgc.ladder_s21(rec["fit"], f)
    assert np.all(np.abs(s_ng - s_an) <= 1e-5 + 1e-4 * np.abs(s_an))


def _ngspice_pulse(rec, path):
    pulse = "pulse(0 %s 100p 10p 10p 115p 1)"
    deck = _bench(rec, "VP sp 0 dc 0 %s\nVN sn 0 dc 0 %s\n" % (pulse % "0.5", pulse % "-0.5"),
                  "tran 1p %gn 0 1p\nlinearize v(outp) v(outn)\nlet vd = v(outp)-v(outn)" % (T_STOP * 1e9))
    d, _ = _run_ngspice(path, deck)
    assert d[-1, 0] == pytest.approx(T_STOP, abs=1e-13), "transient did not reach its end"
    return d[:, 0], d[:, 1]


def test_ngspice_pulse_matches_fft(rec, tmp_path):
    t, v_ng = _ngspice_pulse(rec, tmp_path)
    n = 16384
    t_ref, v_ref = rlgc.fft_pulse_response(lambda f: rlgc.ladder_s21(rec["fit"], f), DT, n, amplitude=1.0,
                                           width=125e-12, edge=10e-12, delay=100e-12)
    m = len(t)
    assert np.allclose(t, t_ref[:m], atol=1e-16)
    ok, figs = rlgc.compare_pulse(t, v_ref[:m], v_ng, **PULSE)
    assert ok, figs
    # the same comparison must fail for a response too high, too low or one UI early or late
    ui = 125
    for bad in (2 * v_ng, 0.5 * v_ng, np.concatenate([np.zeros(ui), v_ng[:-ui]]),
                np.concatenate([v_ng[ui:], np.zeros(ui)])):
        ok, figs = rlgc.compare_pulse(t, v_ref[:m], bad, **PULSE)
        assert not ok, figs


def test_compare_pulse_known_signal():
    t = np.arange(4000) * 1e-12
    ref = np.exp(-0.5 * ((t - 1.5e-9) / 60e-12) ** 2)
    ok, figs = rlgc.compare_pulse(t, ref, ref.copy(), **PULSE)
    assert ok and figs["peak_err_rel"] == 0 and figs["t_peak_err"] == 0
    ok, _ = rlgc.compare_pulse(t, ref, 1.01 * ref, **PULSE)
    assert ok
    for bad, what in ((2 * ref, "peak_err_rel"), (0.5 * ref, "peak_err_rel"),
                      (np.roll(ref, 125), "t_peak_err"), (np.roll(ref, -125), "t_peak_err"),
                      (np.roll(ref, 5), "t_peak_err")):
        ok, figs = rlgc.compare_pulse(t, ref, bad, **PULSE)
        assert not ok and abs(figs[what]) > 0
    assert rlgc.compare_pulse(t, ref, np.roll(ref, 125))[1]["t_peak_err"] == pytest.approx(125e-12)
    assert rlgc.compare_pulse(t, ref, np.roll(ref, -125))[1]["t_peak_err"] == pytest.approx(-125e-12)
    # a bump away from the peak fails on the sample error alone
    bump = ref + 0.05 * np.exp(-0.5 * ((t - 2.5e-9) / 30e-12) ** 2)
    ok, figs = rlgc.compare_pulse(t, ref, bump, **PULSE)
    assert not ok and figs["max_sample_err_rel"] == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(ValueError):
        rlgc.compare_pulse(t, ref, ref[:-1])
    with pytest.raises(ValueError):
        rlgc.compare_pulse(t, -ref, ref)
    with pytest.raises(ValueError):
        rlgc.compare_pulse(t, ref, np.where(t > 1e-9, np.nan, ref))


def test_fft_pulse_known_answer():
    """A lossless matched line of delay 1 ns: the far end is the EMF pulse halved, 1 ns late."""
    n, dt = 8192, 1e-12
    t, v = rlgc.fft_pulse_response(lambda f: np.exp(-2j * np.pi * f * 1e-9), dt, n, amplitude=1.0,
                                   width=125e-12, edge=10e-12, delay=100e-12, fmax=1 / (2 * dt))
    assert np.max(v) == pytest.approx(0.5, abs=2e-3)
    assert np.interp(1.1e-9 + 5e-12, t, v) == pytest.approx(0.25, abs=5e-3)     # middle of the rising edge
    assert np.interp(1.1e-9 + 67.5e-12, t, v) == pytest.approx(0.5, abs=2e-3)
    assert abs(np.interp(1.05e-9, t, v)) < 5e-3 and abs(np.interp(1.3e-9, t, v)) < 5e-3


def test_committed_files_equal_regeneration(tmp_path):
    out = tmp_path / "gen"
    make_channels.write_all(str(out))
    make_channels.compare_dirs(CHAN_DIR, str(out))


def test_regeneration_check_allows_fit_noise_and_catches_a_changed_channel(tmp_path):
    """A fit whose elements moved by a few parts in a million (as across CPUs) passes; a section changed by
    1 %, a subcircuit that is not its record's, or a changed structure fails; a missing file raises."""
    good = tmp_path / "good"
    shutil.copytree(CHAN_DIR, good)

    def edit(folder, name, fn, regenerate_sp=True):
        path = folder / ("chan_%s.json" % name)
        rec = json.loads(path.read_text())
        fn(rec)
        path.write_text(json.dumps(rec))
        if regenerate_sp:
            (folder / ("chan_%s.sp" % name)).write_text(make_channels.netlist(rec))

    def scale(key, factor, index=None):
        def fn(rec):
            sec = rec["fit"]["section"]
            if index is None:
                sec[key] *= factor
            else:
                sec[key][index] *= factor
        return fn

    edit(good, "short", scale("diel_r", 1 + 7e-6, 3))            # the shift that was seen across hosts
    edit(good, "long", scale("l0", 1 - 5e-6))
    make_channels.compare_dirs(CHAN_DIR, str(good))
    for key, index in (("r0", None), ("c0", None), ("diel_r", 3)):
        bad = tmp_path / ("bad_" + key)
        shutil.copytree(CHAN_DIR, bad)
        edit(bad, "long", scale(key, 1.01, index))
        with pytest.raises(AssertionError):
            make_channels.compare_dirs(CHAN_DIR, str(bad))
    bad = tmp_path / "bad_sp"                                     # .sp edited without its record
    shutil.copytree(CHAN_DIR, bad)
    sp = (bad / "chan_long.sp").read_text()
    line = next(ln for ln in sp.splitlines() if ln.startswith("L0 "))
    (bad / "chan_long.sp").write_text(sp.replace(line, line.replace("s0 s1", "s1 s0")))
    with pytest.raises(AssertionError):
        make_channels.compare_dirs(CHAN_DIR, str(bad))
    bad = tmp_path / "bad_n"
    shutil.copytree(CHAN_DIR, bad)
    edit(bad, "short", lambda rec: rec.update(n_sections=rec["n_sections"] + 1), regenerate_sp=False)
    with pytest.raises(AssertionError):
        make_channels.compare_dirs(CHAN_DIR, str(bad))
    os.remove(bad / "chan_short.json")
    with pytest.raises(FileNotFoundError):
        make_channels.compare_dirs(CHAN_DIR, str(bad))


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rlgc.load_fit("medium")
    with pytest.raises(FileNotFoundError):
        rlgc.load_fit("long", str(tmp_path))
    (tmp_path / "chan_long.json").write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        rlgc.load_fit("long", str(tmp_path))
    rec = rlgc.load_fit("long")
    del rec["fit"]["section"]["skin_r"]
    (tmp_path / "chan_long.json").write_text(json.dumps(rec))
    with pytest.raises(KeyError):
        rlgc.load_fit("long", str(tmp_path))


def test_json_record_contents(rec):
    for key in ("description", "fit", "n_sections", "t_delay_s", "target_loss_db", "achieved_loss_db"):
        assert key in rec
    d = rec["description"]
    for key in ("length_m", "z0_odd_ohm", "dk", "df", "width_m", "thickness_m", "sigma_s_per_m"):
        assert key in d
    assert rec["n_sections"] == rec["fit"]["n_sections"] >= 1
    assert rec["fit"]["section_phase_rad_at_16ghz"] <= 1.2 * 2 * math.pi / 20
    sec = rec["fit"]["section"]
    vals = [sec["r0"], sec["l0"], sec["c0"]] + sec["skin_r"] + sec["skin_l"] + sec["diel_r"] + sec["diel_c"]
    assert all(v > 0 for v in vals)


def test_plot_exists_and_is_small():
    path = os.path.join(ROOT, "docs", "channel_loss.png")
    with open(path, "rb") as fh:
        head = fh.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
    assert 600 <= w <= 1000 and 350 <= h <= 650
    assert os.path.getsize(path) < 200_000

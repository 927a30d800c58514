# SPDX-License-Identifier: Apache-2.0
"""The afe_th block bench's own parts: its record, its deck (what it holds, where its clocks fall), the strobe
instants and the held values read at them from synthetic waveforms with known answers, the samples file it
writes. No ngspice."""
import os
import re

import numpy as np
import pytest

from benches import afe_th, txgen
from benches.corner import BenchError
from model import blocks, frontend, lanespec

from test_link import synthetic_inputs

UI = lanespec.UI
VDD = 0.7
FIG = {"clk_delay_fall_ps": 24.0, "th_aperture_ps": -17.0, "th_track_delay_ps": 14.5}


def test_the_record():
    sym, fitted = afe_th.record()
    assert sym.size == afe_th.N_SETTLE + afe_th.N_FIT + afe_th.N_TAIL
    assert int(fitted.sum()) == afe_th.N_FIT and not fitted[:afe_th.N_SETTLE].any()
    assert not fitted[-afe_th.N_TAIL:].any()
    assert set(np.unique(sym)) == {0, 1, 2, 3}
    for s in range(4):                                      # every slice holds every level among the fitted
        assert set(sym[fitted & (np.arange(sym.size) % 4 == s)]) == {0, 1, 2, 3}


def test_the_deck_holds_the_lane_s_slices_and_places_its_clocks():
    sym, _ = afe_th.record()
    phase = 3.5469e-9
    text, t_sample0, tstop = afe_th.deck(sym, phase, FIG, VDD, ".include h\n.include c\n")
    assert t_sample0 == pytest.approx(afe_th.T0 + phase)
    assert tstop == pytest.approx(afe_th.T0 + (sym.size - 1) * UI + phase + 1.5 * UI)
    lines = text.splitlines()
    th = [ln for ln in lines if ln.startswith("Xth")]
    assert len(th) == 4 and all(ln.split()[-1] == "th_slice" for ln in th)
    assert [ln.split()[1:3] for ln in th] == [["cp", "cn"]] * 4                 # the CTLE outputs, shared
    assert all(ln.split()[7] == "0" for ln in th)                               # cal = 0
    for s in range(4):                                                          # as adc_slice: phase s samples,
        assert f"Xck{s} ck{s} sck{s} sckb{s} vsup 0 clk_buf" in lines          # phase s+3 strobes
        assert f"Xstb{s} ck{(s + 3) % 4} stb{s} stbb{s} vsup 0 clk_buf" in lines
        assert any(ln.startswith(f"Xff{s} hp{s} hn{s} stb{s} ") for ln in lines)
    front = text[text.index(".subckt afe_th_flash_front"):text.index(".ends afe_th_flash_front")]
    devices = [ln for ln in front.splitlines() if ln.startswith("N")]
    assert len(devices) == 7 * 9
    assert sum(" hp " in ln and "pmos_slvt nfin=4" in ln for ln in devices) == 7       # the seven NP1 on hp
    assert sum(" stb " in ln for ln in devices) == 14                                   # seven clock inverters
    assert all("asej={jn_area(" in ln for ln in devices)
    # the transmitter's full swing, the long channel, the long setting, the lane's simulation control
    assert "0.8 Vppd" in text and "chan_long" in text and "Xafe padp padn cp cn vsup nbth vsup 0 0 rx_afe" in lines
    assert re.search(r"\.options klu method=trap .*gminsteps=0", text)
    assert len(txgen.parse_pwl(text)["Vtxp"][2]) >= 2 * sym.size
    # the bench phases: phase s falls at bench_clock_fall_s(t_sample0) + s UI (mod 500 ps)
    t_fall0 = blocks.bench_clock_fall_s(t_sample0, FIG)
    assert t_fall0 == pytest.approx(t_sample0 - 21.5e-12)
    for s in range(4):
        v1, v2, td, tr, tf, pw, per = (float(x) for x in re.search(
            rf"Vck{s} cks{s} 0 PULSE\(([^)]*)\)", text).group(1).split())
        assert (v1, v2) == (VDD, 0.0)
        assert (td + tr / 2 - (t_fall0 + s * UI)) % per == pytest.approx(0.0, abs=1e-15)
        # every phase high (tracking, strobed) until its first fall at or after CLOCK_LEAD_PERIODS periods
        # before the first sample's: the first sample's phase falls then, the others one to three UI later
        t_clocks = t_fall0 - afe_th.CLOCK_LEAD_PERIODS * per
        assert t_clocks - 1e-15 <= td + tr / 2 < t_clocks + per
        assert td + tr / 2 == pytest.approx(t_clocks + s * UI, abs=1e-15)
    assert re.search(r"\.tran 1\.000e-12 \S+ 0 2\.750e-12", text)                # the step ceiling, 2.75 ps


def waves(n_symbols, t_sample0, strobe_after, held_of, dt=1e-12, cm=0.23):
    """Synthetic waveforms on a 1 ps grid: slice s's strobe rises (20 ps, 0 to vdd) strobe_after[s] after each
    of its samples (symbols n = s mod 4 at t_sample0 + n UI) and falls 250 ps later; its hold pair holds
    held_of(n) about cm from its sample to its next."""
    t = np.arange(0.0, t_sample0 + (n_symbols + 4) * UI, dt)
    w = np.zeros((t.size, 12))
    for s in range(4):
        stb = np.zeros(t.size)
        hd = np.zeros(t.size)
        for n in range(s, n_symbols + 4, 4):
            ts = t_sample0 + n * UI
            r = ts + strobe_after[s]
            stb += np.clip((t - (r - 10e-12)) / 20e-12, 0, 1) * (t < r + 240e-12)
            stb += np.clip(1 - (t - (r + 240e-12)) / 20e-12, 0, 1) * (t >= r + 240e-12) * (t < r + 260e-12)
            inside = (t >= ts) & (t < ts + 4 * UI)
            hd[inside] = held_of(n) if n < n_symbols else 0.0
        w[:, 3 * s] = cm + hd / 2
        w[:, 3 * s + 1] = cm - hd / 2
        w[:, 3 * s + 2] = np.clip(stb, 0, 1) * VDD
    return t, w


def test_the_held_value_is_read_at_each_slice_s_own_strobe():
    n = 24
    t0 = 0.6e-9
    after = [126e-12, 127e-12, 128e-12, 131e-12]
    t, w = waves(n, t0, after, lambda k: 0.01 * (k - 11.5))
    t_strobe, held, cm = afe_th.held_samples(t, w, t0, n, VDD)
    assert held == pytest.approx(0.01 * (np.arange(n) - 11.5), abs=1e-9)       # its own symbol's, not a neighbour's
    assert cm == pytest.approx(np.full(n, 0.23), abs=1e-9)
    want = t0 + np.arange(n) * UI + np.array(after)[np.arange(n) % 4]
    assert t_strobe == pytest.approx(want, abs=0.05e-12)
    # a strobe that never rises after a sample, and garbled waveforms, fail
    w2 = w.copy()
    w2[:, 3 * 2 + 2] = VDD
    with pytest.raises(BenchError):
        afe_th.held_samples(t, w2, t0, n, VDD)
    with pytest.raises(BenchError):
        afe_th.held_samples(t, w[:, :11], t0, n, VDD)
    w3 = w.copy()
    w3[100, 0] = np.nan
    with pytest.raises(BenchError):
        afe_th.held_samples(t, w3, t0, n, VDD)


def test_rising_crossing_known_answer_and_no_falling_edge():
    t = np.arange(0, 100e-12, 1e-12)
    y = np.clip((t - 40.3e-12) / 10e-12, 0, 1) * VDD                          # crosses vdd/2 at 45.3 ps
    assert afe_th.rising_crossing(t, y, VDD / 2, 0, 100e-12) == pytest.approx(45.3e-12, abs=1e-16)
    with pytest.raises(BenchError):
        afe_th.rising_crossing(t, VDD - y, VDD / 2, 0, 100e-12)                 # only a falling edge
    with pytest.raises(BenchError):
        afe_th.rising_crossing(t, y, VDD / 2, 50e-12, 100e-12)                  # not in the window


def test_the_samples_file_reads_back(tmp_path):
    sym, fitted = afe_th.record()
    held = np.linspace(-0.2, 0.2, sym.size)
    path = str(tmp_path / blocks.AFE_TH_FILE)
    afe_th.write_held(path, sym, held, fitted)
    got = blocks.read_held(path)
    assert np.array_equal(got["level"], sym) and np.array_equal(got["fitted"], fitted)
    assert np.array_equal(got["slice"], np.arange(sym.size) % 4)
    assert got["held"] == pytest.approx(held, rel=1e-8)


def test_the_sampling_phase_is_the_linear_model_s_start_phase(tmp_path):
    folder = str(tmp_path)
    fig = synthetic_inputs(folder)
    got = afe_th.sampling_phase_s({"ctle": folder, "th": folder})
    assert got == frontend.FrontEnd(blocks.load_inputs(folder, fig), "long").peak_s["long"]
    os.remove(os.path.join(folder, "th_ac.txt"))
    with pytest.raises(BenchError):
        afe_th.sampling_phase_s({"ctle": folder, "th": folder})

# SPDX-License-Identifier: Apache-2.0
"""Tests of model/frontend.py: the whole-band noise integral, periodic samples, the comparators'
thresholds, and LaneModel's capture cycles (bits, controls, phase, cal, zero, trims, bad input)."""
import time

import numpy as np
import pytest

from model import blocks, frontend, lanespec, link, measure, offsets, responses
from model.prbs import prbs7_symbols

from test_link import F_AC, single_pole, synthetic_inputs

NOISE_BAND = lanespec.NOISE_BAND_HZ


def measured(h):
    return responses.measured_response(F_AC, h(F_AC))


def test_noise_bandwidth_of_a_single_pole():
    # integral of |2 / (1 + j f/fp)|^2 to f_max, plus the high-band extension (|H| as f^-2 beyond f_max,
    # so the product with a flat H_th falls as f^-8 in power: tail |G(f_max)|^2 f_max / 7)
    fp = 1e9
    fmax = F_AC[-1]
    h_afe, h_th = measured(single_pole(fp)), measured(lambda f: np.ones(np.shape(f)))
    got = frontend.noise_bandwidth(h_afe, h_th, F_AC[0], fmax)
    g2max = 4 / (1 + (fmax / fp) ** 2)
    want = 4 * fp * np.arctan(fmax / fp) + g2max * fmax / 7
    assert got == pytest.approx(want, rel=2e-3)
    # the one-pole's noise bandwidth pi/2 fp (to within its truncation at 32 GHz)
    assert got / 4 == pytest.approx(np.pi / 2 * fp, rel=0.03)
    sig = link.noise_gain(h_afe, h_th) * 0.002
    assert sig == pytest.approx(0.002 * np.sqrt(want / NOISE_BAND), rel=2e-3)
    assert frontend.hold_noise(0.002, h_afe, h_th, F_AC[0], fmax) == pytest.approx(sig, rel=1e-12)


def test_noise_above_nyquist_is_counted():
    # a front end with gain to 20 GHz: the whole band carries about 5 times the power of 0..4 GHz
    fp = 20e9
    h_afe, h_th = measured(single_pole(fp)), measured(lambda f: np.ones(np.shape(f)))
    whole = link.noise_gain(h_afe, h_th)
    nyq = link.noise_gain_nyquist(h_afe, h_th)
    fmax = F_AC[-1]
    want = np.sqrt((4 * fp * np.arctan(fmax / fp) + 4 / (1 + (fmax / fp) ** 2) * fmax / 7) / NOISE_BAND)
    assert whole == pytest.approx(want, rel=0.01)
    assert (whole / nyq) ** 2 == pytest.approx(5.45, rel=0.02)     # against 0..4 GHz alone
    with pytest.raises(ValueError):
        link.noise_gain(single_pole(fp), h_th)          # not a measured response: no span known
    with pytest.raises(ValueError):
        frontend.noise_bandwidth(h_afe, h_th, 1e9, 1e8)


def test_periodic_samples_cursor_direction():
    # a pulse with main cursor 1 at tau and a post-cursor 0.3 one UI later: mu_m = a_m + 0.3 a_{m-1}
    p = np.zeros(responses.NFFT)
    tau = 40 * responses.DT
    p[40] = 1.0
    p[40 + responses.OVERSAMPLE] = 0.3
    p[40 - responses.OVERSAMPLE] = -0.1          # a pre-cursor: -0.1 a_{m+1}
    a = np.arange(1.0, 8.0)
    mu = frontend.periodic_samples(a, p, tau)
    np.testing.assert_allclose(mu, a + 0.3 * np.roll(a, 1) - 0.1 * np.roll(a, -1), atol=1e-12)


def test_comparator_thresholds_layout():
    curve = offsets.trim_curve({f"cmp_thr_code_{offsets.trim_label(c)}_mv": 4.0 * c
                                for c in offsets.TRIM_CODES_MEASURED})
    ladder = np.arange(-3, 4) * 0.02
    off = np.zeros(28)
    off[7 * 2 + 5] = 0.01                          # slice 2, comparator 5
    trims = np.zeros(28, int)
    trims[7 * 1 + 0] = -3                          # slice 1, comparator 0: -12 mV
    th = frontend.comparator_thresholds(ladder, off, trims, curve)
    assert th.shape == (4, 7)
    assert th[2, 5] == pytest.approx(ladder[5] + 0.01)
    assert th[1, 0] == pytest.approx(ladder[0] - 0.012)
    assert th[0, 3] == pytest.approx(0.0) and th[3, 6] == pytest.approx(ladder[6])
    np.testing.assert_array_equal(frontend.ladder_for(np.ones((4, 7)), 2, True), np.zeros(7))
    with pytest.raises(ValueError):
        frontend.ladder_for(np.ones((4, 7)), 4, False)


# ------------------------------------------------------------------ LaneModel on a synthetic front end

@pytest.fixture(scope="module")
def synth(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("synth"))
    fig = synthetic_inputs(folder)
    blk = blocks.load_inputs(folder, fig)
    fe = frontend.FrontEnd(blk, "long", s21=lambda f: np.ones(np.shape(f)))
    return blk, fig, fe


def lane(synth, noise=0.0, jitter=0.0, off=None, cmp_noise=0.0, seed=1, prbs_seed=0x7F):
    blk, fig, fe = synth
    off = np.zeros(28) if off is None else off
    return frontend.LaneModel(blk, fig, "long", {"noise_rms": noise, "jitter_ui": jitter}, off, blk["trim_curve"],
                              seed, prbs_seed=prbs_seed, cmp_noise_v=cmp_noise, frontend=fe)


def test_lane_bits_decode_to_the_sent_symbols(synth):
    lm = lane(synth)
    zeros = np.zeros(28, int)
    codes = []
    for _ in range(64):
        therm = lm.cycle(1, 2, 0, 0, zeros, 0).reshape(4, 7)
        codes.extend(measure.therm_to_code(therm))
    sent = lm.sent
    assert sent.size == 256
    np.testing.assert_array_equal(sent, np.asarray(prbs7_symbols(256, 0x7F)))
    # span 2: outer threshold 0.8 V on levels at about +-0.8 and +-0.27 V: code // 2 is the level index
    np.testing.assert_array_equal(np.asarray(codes) // 2, sent)


def test_lane_phase_code_moves_the_sampling_instant(synth):
    lm = lane(synth)
    assert lm.tau(5) - lm.tau(0) == pytest.approx(5 * lanespec.UI / 64)
    assert lm.tau(-128) == pytest.approx(lm.start_phase_s - 2 * lanespec.UI)
    # the start is the hold node's pulse peak of the channel's own setting
    blk, fig, fe = synth
    assert lm.start_phase_s == pytest.approx(fe.peak_s["long"])
    # one UI later (64 codes) symbol n is sampled at (n+1) UI + start: its bits are symbol n+1's at code 0
    a = lane(synth)
    b = lane(synth)
    zeros = np.zeros(28, int)
    ta = np.array([a.cycle(1, 2, 0, 0, zeros, 0) for _ in range(40)]).reshape(-1, 7)
    tb = np.array([b.cycle(1, 2, 0, 0, zeros, 64) for _ in range(40)]).reshape(-1, 7)
    np.testing.assert_array_equal(tb[:-1], ta[1:])
    assert not np.array_equal(tb, ta)


def test_lane_phase_step_and_range_are_lanespec_s_at_the_time_of_use(synth, monkeypatch):
    """LaneModel reads the phase code's step and range from model/lanespec.py (their one home) when it runs."""
    lm = lane(synth)
    zeros = np.zeros(28, int)
    lm.cycle(1, 2, 0, 0, zeros, 127)
    with pytest.raises(ValueError, match="-128..127"):
        lm.cycle(1, 2, 0, 0, zeros, 128)
    monkeypatch.setattr(lanespec, "PHASE_STEP", 2 * lanespec.PHASE_STEP)
    monkeypatch.setattr(lanespec, "PHASE_MIN", -5)
    monkeypatch.setattr(lanespec, "PHASE_MAX", 5)
    assert lm.tau(5) - lm.tau(0) == pytest.approx(10 * lanespec.UI / 64)
    lm.cycle(1, 2, 0, 0, zeros, 5)
    with pytest.raises(ValueError, match="-5..5"):
        lm.cycle(1, 2, 0, 0, zeros, 6)


def test_lane_cal_and_zero(synth):
    off = np.linspace(-0.05, 0.05, 28)
    off[13] = 0.0001
    lm = lane(synth, off=off)
    zeros = np.zeros(28, int)
    bits = lm.cycle(1, 2, 1, 1, zeros, 0)
    # shorted inputs against threshold 0 + offset: 1 where the offset is negative
    np.testing.assert_array_equal(bits, (off < 0).astype(int))
    # a trim of the opposite sign (4 mV a code in the synthetic curve) cancels a 0.01 V offset
    off2 = np.full(28, 0.0101)
    lm2 = lane(synth, off=off2)
    np.testing.assert_array_equal(lm2.cycle(1, 2, 1, 1, np.full(28, -2), 0), np.zeros(28))   # 10.1 - 8 > 0
    np.testing.assert_array_equal(lm2.cycle(1, 2, 1, 1, np.full(28, -3), 0), np.ones(28))    # 10.1 - 12 < 0
    # zero = 1 with the signal: every comparator of a slice at 0, so a slice's seven bits agree
    lm3 = lane(synth)
    for _ in range(8):
        therm = lm3.cycle(1, 3, 1, 0, zeros, 0).reshape(4, 7)
        assert np.all(therm == therm[:, :1])
    assert lm3.sent.size == 32


def test_lane_noise_sigma(synth):
    # the hold noise drawn is sigma_hold: the fraction of centre-comparator flips on a zero-mean record
    blk, fig, fe = synth
    lm = lane(synth, noise=0.002, seed=3)
    assert lm.sigma["long"] == pytest.approx(fe.hold_noise(0.002, "long"))
    rng = np.random.default_rng(5)
    tabs = (np.zeros(127), np.zeros(127), np.zeros(127))
    r = frontend.draw_samples(tabs, np.arange(200000), 0.0, lm.sigma["long"], rng)
    assert r.std() == pytest.approx(lm.sigma["long"], rel=0.01)
    r = frontend.draw_samples((np.zeros(127), np.full(127, 1e9), np.zeros(127)), np.arange(200000), 2e-12,
                              0.0, rng)
    assert r.std() == pytest.approx(2e-3, rel=0.01)          # jitter * slope


def test_lane_bad_input_raises(synth):
    lm = lane(synth)
    zeros = np.zeros(28, int)
    for args in ((2, 2, 0, 0, zeros, 0), (1, 4, 0, 0, zeros, 0), (1, 2, 0, 0, zeros, 128),
                 (1, 2, 0, 0, np.full(28, 32), 0), (1, 2, 0, 0, zeros[:27], 0), (1, 2, 0, 3, zeros, 0),
                 (1, 2, 0, 0, zeros, 1.5)):
        with pytest.raises(ValueError):
            lm.cycle(*args)
    blk, fig, fe = synth
    with pytest.raises(ValueError):
        frontend.LaneModel(blk, fig, "long", {"noise_rms": 0.002}, np.zeros(28), blk["trim_curve"], 1,
                           frontend=fe)
    with pytest.raises(ValueError):
        frontend.LaneModel(blk, fig, "long", {"noise_rms": 0.002, "jitter_ui": 0.0}, np.zeros(27),
                           blk["trim_curve"], 1, frontend=fe)
    with pytest.raises(ValueError):
        frontend.FrontEnd(blk, "medium")


def test_lane_cycle_is_fast(synth):
    lm = lane(synth, noise=0.002, jitter=0.02, off=offsets.draw_offsets(), cmp_noise=0.0018)
    trims = np.zeros(28, int)
    lm.cycle(1, 2, 0, 0, trims, 0)
    t0 = time.perf_counter()
    for i in range(2000):
        lm.cycle(1, 2, 0, 0, trims, (i // 100) % 5)
    per = (time.perf_counter() - t0) / 2000
    assert per < 1e-3, f"{per * 1e6:.0f} us a cycle"


def test_lane_calibration_pair_per_span_offsets_and_trim_scale(synth):
    blk, fig, fe = synth
    thr = np.asarray(blk["thresholds"], dtype=float)
    gains = np.array([0.9, 0.95, 1.0, 1.05])
    zeros = np.zeros(28, int)
    # no offsets: with ksel at comparator j the held pair is g_s * T_j / G0, above T_j for j > 3 where
    # g_s > G0 and below it where g_s < G0 (T_j > 0); comparators below j decide 1, above j decide 0
    lm = frontend.LaneModel(blk, fig, "long", {"noise_rms": 0.0, "jitter_ui": 0.0}, np.zeros(28), blk["trim_curve"],
                            1, cmp_noise_v=0.0, frontend=fe, pair_gains=gains)
    for j in range(7):
        np.testing.assert_allclose(lm.pair(2, 1 << j), gains * thr[2, j] / lanespec.CAL_G0)
        therm = lm.cycle(1, 2, 0, 1, zeros, 0, ksel=1 << j).reshape(4, 7)
        for s in range(4):
            held = gains[s] * thr[2, j] / lanespec.CAL_G0
            np.testing.assert_array_equal(therm[s], (held > thr[2]).astype(int))
    # ksel with no line or two lines high: the pair is 0 (all comparators above 0 read 0, below read 1)
    np.testing.assert_array_equal(lm.pair(2, 0), np.zeros(4))
    np.testing.assert_array_equal(lm.pair(2, 0b101), np.zeros(4))
    with pytest.raises(ValueError):
        lm.pair(2, 128)
    # offsets a span code: span 1's and span 3's differ, each used at its own span
    off = np.zeros((4, 28))
    off[1, 10] = 0.02
    off[3, 10] = -0.02
    lm2 = frontend.LaneModel(blk, fig, "long", {"noise_rms": 0.0, "jitter_ui": 0.0}, off, blk["trim_curve"], 1,
                             cmp_noise_v=0.0, frontend=fe)
    assert lm2.theta(1, 0, zeros)[1, 3] == pytest.approx(thr[1, 3] + 0.02)
    assert lm2.theta(3, 0, zeros)[1, 3] == pytest.approx(thr[3, 3] - 0.02)
    assert lm2.theta(0, 0, zeros)[1, 3] == pytest.approx(thr[0, 3])
    # a trim scale of 2 doubles the comparator's shift a code, 0.5 halves it
    scale = np.ones(28)
    scale[4], scale[5] = 2.0, 0.5
    trims = np.full(28, 8)
    lm3 = frontend.LaneModel(blk, fig, "long", {"noise_rms": 0.0, "jitter_ui": 0.0}, np.zeros(28),
                             blk["trim_curve"], 1, cmp_noise_v=0.0, frontend=fe, trim_scale=scale)
    sh = offsets.trim_shift(blk["trim_curve"], trims)[0]
    th3 = lm3.theta(2, 0, trims)
    assert th3[0, 4] - thr[2, 4] == pytest.approx(2 * sh)
    assert th3[0, 5] - thr[2, 5] == pytest.approx(0.5 * sh)
    assert th3[0, 6] - thr[2, 6] == pytest.approx(sh)
    for bad in (np.zeros(27), np.zeros((3, 28)), np.full(28, np.nan)):
        with pytest.raises(ValueError):
            frontend.check_offsets(bad)
    for bad in (np.zeros(28), -np.ones(28), np.ones(27)):
        with pytest.raises(ValueError):
            frontend.check_scale(bad)

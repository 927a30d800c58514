# SPDX-License-Identifier: Apache-2.0
"""Tests of model/link.py and model/blocks.py: pulse responses, span choice, the whole model on a
synthetic front end, and missing inputs."""
import json
import os

import numpy as np
import pytest

from model import blocks, equaliser, frontend, link, offsets, responses

F_AC = np.logspace(7, np.log10(32e9), 176)       # 10 MHz to 32 GHz, 50 points a decade


def single_pole(fp):
    return lambda f: 1 / (1 + 1j * np.asarray(f) / fp)


def analytic_single_pole_pulse(t, tau, ui):
    """Response of 1/(1 + s tau) to a unit pulse on [0, ui]."""
    t = np.asarray(t)
    rise = 1 - np.exp(-np.clip(t, 0, None) / tau)
    fall = (1 - np.exp(-ui / tau)) * np.exp(-np.clip(t - ui, 0, None) / tau)
    return np.where(t < 0, 0.0, np.where(t < ui, rise, fall))


def test_pulse_response_of_a_single_pole():
    fp = 5e9
    tau = 1 / (2 * np.pi * fp)
    t, p, dp, _ = responses.pulse_response(single_pole(fp))
    want = analytic_single_pole_pulse(t, tau, link.UI)
    win = t < 2e-9
    assert np.abs(p[win] - want[win]).max() < 0.01 * want.max()
    # the peak at the end of the symbol, 1 - exp(-UI/tau) (a factor 2 or a missing dt would show)
    assert p.max() == pytest.approx(1 - np.exp(-link.UI / tau), rel=0.01)
    # derivative: (1/tau) exp(-t/tau) inside the symbol
    k = np.argmin(np.abs(t - 60e-12))
    assert dp[k] == pytest.approx(np.exp(-t[k] / tau) / tau, rel=0.06)   # Gibbs of the ideal edges


def test_pulse_response_delay_sign():
    fp, td = 5e9, 300e-12
    tau = 1 / (2 * np.pi * fp)
    t, p, _, _ = responses.pulse_response(lambda f: single_pole(fp)(f) * np.exp(-2j * np.pi * f * td))
    want = analytic_single_pole_pulse(t - td, tau, link.UI)
    assert np.abs(p[t < 3e-9] - want[t < 3e-9]).max() < 0.01 * want.max()
    assert abs(t[np.argmax(p)] - (td + link.UI)) < 3 * responses.DT


def test_measured_response_interpolation():
    fp, td = 6e9, 40e-12
    h_true = lambda f: single_pole(fp)(f) * np.exp(-2j * np.pi * np.asarray(f) * td)
    h = responses.measured_response(F_AC, h_true(F_AC))
    f = np.linspace(20e6, 30e9, 500)
    np.testing.assert_allclose(h(f), h_true(f), rtol=2e-3, atol=2e-3)
    # dc: the magnitude of the lowest point, phase 0; above 32 GHz falling
    assert h(np.array([0.0]))[0] == pytest.approx(1.0, rel=1e-3)
    hi = np.abs(h(np.array([32e9, 64e9])))
    assert hi[1] == pytest.approx(hi[0] / 4, rel=1e-6)
    # an inverting response keeps its sign at dc
    hn = responses.measured_response(F_AC, -h_true(F_AC))
    assert hn(np.array([0.0]))[0].real == pytest.approx(-1.0, rel=1e-3)


def test_tx_response():
    h = responses.tx_response(np.array([0.0, 1e9, 1 / responses.TX_EDGE]))
    assert h[0] == pytest.approx(1.0)
    assert abs(h[2]) < 1e-12                     # sinc null of the 15 ps edge
    pole = 1 / (2 * np.pi * 25 * 150e-15)
    assert abs(responses.tx_response(np.array([pole]), edge=0)[0]) == pytest.approx(2 ** -0.5, rel=1e-9)


@pytest.mark.parametrize("outer,codes", [([0.06, 0.09, 0.12, 0.15], (1, 3, 0)),
                                         ([0.15, 0.12, 0.09, 0.06], (2, 0, 3))])
def test_choose_span_both_orders(outer, codes):
    assert responses.choose_span(outer, 0.100) == codes[0]
    assert responses.choose_span(outer, 0.149) == codes[1]
    assert responses.choose_span(outer, 0.020) == codes[2]
    with pytest.raises(ValueError):
        responses.choose_span(outer, float("nan"))


# ------------------------------------------------------------------ the whole model, synthetic front end

def write_ac(path, f, h):
    with open(path, "w") as fh:
        for fi, hi in zip(f, h):
            fh.write(f" {fi:.8e}\t{hi.real:.8e}\t{hi.imag:.8e}\t\n")


def ladder_figures(outer_spans, centre=0.22):
    """Uniform ladders: T_k = k * outer / 3, t(4+k) = centre + T_k / 2."""
    fig = {}
    for c, outer in enumerate(outer_spans):
        for k in range(-3, 4):
            fig[f"span{c}_t{4 + k}_v"] = centre + k * outer / 3 / 2
    return fig


FP_SYNTH = 8e9       # a one-pole AFE: its pulse peaks at the end of the symbol, where Mueller-Muller locks


def synthetic_inputs(folder, gain=1.0, fp=FP_SYNTH):
    """A synthetic front end: the AFE gain * 1/(1 + j f/fp) in both settings (flat with fp = None), the
    track-and-hold flat; uniform ladders; a linear trim curve of 4 mV a code."""
    os.makedirs(folder, exist_ok=True)
    afe = np.full(F_AC.shape, gain, dtype=complex)
    if fp is not None:
        afe = afe * single_pole(fp)(F_AC)
    for name in ("afe_ac_long.txt", "afe_ac_short.txt", "th_ac.txt"):
        write_ac(os.path.join(folder, name), F_AC, afe if name != "th_ac.txt" else np.ones(F_AC.shape))
    fig = ladder_figures([0.4, 0.6, 0.8, 1.0])
    fig.update(th_gain=1.0, th_bw_ghz=100.0, th_aperture_ps=0.0, clk_delay_fall_ps=20.0,
               cmp_decision_ps=40.0, cmp_q_ps=47.0, cmp_trim_step_mv=4.0)
    fig.update(trim_figures(4.0))
    return fig


def trim_figures(step_mv):
    """A linear trim curve: threshold = step * code."""
    return {f"cmp_thr_code_{offsets.trim_label(c)}_mv": step_mv * c for c in offsets.TRIM_CODES_MEASURED}


PARAMS = {"noise_rms": 0.002, "jitter_ui": 0.02}


def test_flat_front_end_no_loss(tmp_path):
    fig = synthetic_inputs(str(tmp_path))
    out = link.run_model(str(tmp_path), fig, channel="long", corner_params=PARAMS,
                         s21=lambda f: np.ones(np.shape(f)), n_train=4000, n_check=6000)
    spacing = 2 * responses.LEVEL_V * 1e3                 # 533 mV between adjacent levels
    assert out["model_bit_errors"] == 0 and out["model_bits_checked"] >= 2 * 5900
    assert out["eye_flash_mv"] == pytest.approx(spacing, rel=0.03)
    assert out["eye_th_in_mv"] == pytest.approx(spacing, rel=0.03)
    assert out["span_code"] == 2                     # outer level 0.8 V at the flash
    # an 8 GHz pole: the pulse peaks at the end of the symbol and its 15 ps edge (about 130 ps), where
    # both neighbours' cursors vanish: Mueller-Muller locks at the eye's centre
    assert 110e-12 < out["phase_s"] < 145e-12
    assert abs(out["phase_s"] - out["eye_centre_phase_s"]) <= 4e-12
    assert out["eye_flash_mv_at_centre"] == pytest.approx(spacing, rel=0.03)
    assert out["ffe"][1] in range(50, 81) and all(abs(t) <= 8 for i, t in enumerate(out["ffe"]) if i != 1)
    json.dumps(out)                                  # the result is plain JSON


def test_flat_front_end_span_follows_gain(tmp_path):
    # half the gain: outer level 0.4 V, span 0 (given first) or, reversed, span 3
    fig = synthetic_inputs(str(tmp_path), gain=0.5)
    kw = dict(channel="long", corner_params=PARAMS, s21=lambda f: np.ones(np.shape(f)), n_train=2000,
              n_check=2000)
    assert link.run_model(str(tmp_path), fig, **kw)["span_code"] == 0
    fig.update(ladder_figures([1.0, 0.8, 0.6, 0.4]))
    out = link.run_model(str(tmp_path), fig, **kw)
    assert out["span_code"] == 3 and out["model_bit_errors"] == 0


def test_missing_or_garbled_input_raises(tmp_path):
    fig = synthetic_inputs(str(tmp_path))
    kw = dict(channel="long", corner_params=PARAMS, s21=lambda f: np.ones(np.shape(f)), n_train=500,
              n_check=500)
    os.remove(tmp_path / "th_ac.txt")
    with pytest.raises(FileNotFoundError):
        link.run_model(str(tmp_path), fig, **kw)
    synthetic_inputs(str(tmp_path))
    bad = dict(fig)
    del bad["span2_t7_v"]
    with pytest.raises(KeyError):
        link.run_model(str(tmp_path), bad, **kw)
    with pytest.raises(ValueError):
        link.run_model(str(tmp_path), fig, channel="long", corner_params={"noise_rms": 0.002},
                       s21=kw["s21"])
    with open(tmp_path / "afe_ac_long.txt", "a") as fh:
        fh.write("3.3e10 nan-ish 0\n")
    with pytest.raises(ValueError):
        link.run_model(str(tmp_path), fig, **kw)
    with pytest.raises(FileNotFoundError):
        link.run_model(str(tmp_path / "nowhere"), fig, **kw)


def test_ladder_thresholds():
    thr = blocks.ladder_thresholds(ladder_figures([0.06, 0.09, 0.12, 0.15]))
    np.testing.assert_allclose(thr[1], [-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09], atol=1e-12)
    fig = ladder_figures([0.06, 0.09, 0.12, 0.15])
    fig["span1_t7_v"], fig["span1_t1_v"] = fig["span1_t1_v"], fig["span1_t7_v"]     # swapped taps
    with pytest.raises(ValueError):
        blocks.ladder_thresholds(fig)


# ------------------------------------------------------------------ Mueller-Muller timing and the SER in the model

def test_equalise_word_matches_the_whole_record():
    rng = np.random.default_rng(11)
    codes = rng.integers(0, 8, 16 * 6)
    ffe, d1 = [3, 60, -5, 2, 1], 4
    want_s = 2 * equaliser.equalise(codes, ffe, d1) - 3
    want_y = equaliser.ffe_output(equaliser.code_values(codes), ffe)
    sd, want_e = equaliser.dfe_decide(want_y, d1)
    np.testing.assert_array_equal(sd, want_s)
    prev = int(equaliser.LEVELS[equaliser.RESET_PREV_INDEX])
    v = equaliser.code_values(codes)
    for w in range(5):
        lo = 16 * w - 3
        win = v[max(lo, 0):16 * (w + 1) + 1]
        if lo < 0:
            win = np.concatenate([np.zeros(-lo, np.int64), win])
        y, s, e = link.equalise_word(win, ffe, d1, prev)
        prev = int(s[-1])
        np.testing.assert_array_equal(y, want_y[16 * w:16 * (w + 1)])
        np.testing.assert_array_equal(s, want_s[16 * w:16 * (w + 1)])
        np.testing.assert_array_equal(e, want_e[16 * w:16 * (w + 1)])


@pytest.fixture(scope="module")
def slow_pole(tmp_path_factory):
    """A one-pole AFE at 3 GHz: a pulse with a long post-cursor, whose Mueller-Muller lock (equal first
    pre- and post-cursors) lies a few ps after the peak."""
    folder = str(tmp_path_factory.mktemp("slowpole"))
    fig = synthetic_inputs(folder, fp=3e9)
    blk = blocks.load_inputs(folder, fig)
    from model import frontend
    fe = frontend.FrontEnd(blk, "long", s21=lambda f: np.ones(np.shape(f)))
    return folder, fig, blk, fe


def test_mm_locks_where_pre_and_post_cursors_are_equal(slow_pole):
    from model import frontend
    from model.prbs import prbs7_symbols

    folder, fig, blk, fe = slow_pole
    p = fe.p_hold["long"]
    tau0 = fe.peak_s["long"]
    t = np.arange(responses.NFFT) * responses.DT
    codes = np.arange(-40, 41)
    diff = np.array([np.interp(tau0 + c * link.PHASE_STEP + link.UI, t, p) -
                     np.interp(tau0 + c * link.PHASE_STEP - link.UI, t, p) for c in codes])
    k = np.flatnonzero(np.diff(np.sign(diff)) != 0)[0]
    want = codes[k] + diff[k] / (diff[k] - diff[k + 1])      # the zero of g(+1) - g(-1), in codes
    theta = frontend.comparator_thresholds(blk["thresholds"][1], np.zeros(28), np.zeros(28, int),
                                           blk["trim_curve"])
    lev = np.asarray(prbs7_symbols(127, 0x15))
    locks = []
    # decision-directed: each start inside the noise-free eye (open from about -25 to +8 codes here)
    for start in (-15, 8):
        ph, m, _ = link.mm_lock(fe, "long", lev, tau0, theta, 0.001, 0.0, 0.0, [0, 64, 0, 0, 0], 0, 1500,
                                np.random.default_rng(2), start_code=start)
        code, first, spread, drift = link.lock_summary(ph)
        locks.append(code)
        assert first < 1000 and spread < 2
        # it moved toward the lock from either side: later from the early start, earlier from the late one
        assert np.sign(code - start) == np.sign(want - start)
    for code in locks:
        assert abs(code - want) <= 2, (locks, want)


def test_mm_detector_scan_rests_where_pre_and_post_cursors_are_equal(slow_pole):
    # the same pulse: the noise-free detector's rest point from phase_code 0 is the zero of g(+1) - g(-1)
    from model import frontend
    from model.prbs import prbs7_symbols

    folder, fig, blk, fe = slow_pole
    p, tau0 = fe.p_hold["long"], fe.peak_s["long"]
    t = np.arange(responses.NFFT) * responses.DT
    codes = np.arange(-40, 41)
    diff = np.array([np.interp(tau0 + c * link.PHASE_STEP + link.UI, t, p) -
                     np.interp(tau0 + c * link.PHASE_STEP - link.UI, t, p) for c in codes])
    k = np.flatnonzero(np.diff(np.sign(diff)) != 0)[0]
    want = codes[k] + diff[k] / (diff[k] - diff[k + 1])
    theta = frontend.comparator_thresholds(blk["thresholds"][1], np.zeros(28), np.zeros(28, int),
                                           blk["trim_curve"])
    lev = np.asarray(prbs7_symbols(127, 0x7F))
    c, m = link.mm_detector_scan(fe, "long", lev, tau0, theta, [0, 64, 0, 0, 0], codes=range(-40, 41))
    zero = link.mm_stable_zero(c, m, 0)
    assert zero is not None and abs(zero - want) <= 2, (zero, want)


DELTA_MM = 0.03
THETA_MM = np.tile(2 * DELTA_MM * np.arange(-3, 4), (4, 1))


@pytest.mark.parametrize("side", ["post", "pre"])
def test_mm_detector_mean_known_answer_both_sides(side):
    # x_n = 2 delta s_n + delta/2 s_(n-1) (post) or s_(n+1) (pre): the 3-bit code is v_n = 2 s_n + sgn(s_(n-1))
    # (or sgn(s_(n+1))), so with the reset taps z_n = 64 v_n and e_n = sign(z_n - 128 s_n) = sgn(s_(n-1))
    # (or sgn(s_(n+1))): m_n = |s_(n-1)| - sgn(s_(n-2)) s_n for a post-cursor and
    # sgn(s_(n+1)) s_(n-1) - |s_n| for a pre-cursor, about +2 and -2 (E|s| = 2).
    from scipy.special import ndtr

    from model.prbs import prbs7_symbols

    lev = np.asarray(prbs7_symbols(127, 0x7F))
    s = 2 * lev - 3
    L = 508
    n = np.arange(L)
    sl = s[n % 127]
    sgn = np.sign
    if side == "post":
        mu = 2 * DELTA_MM * s + DELTA_MM / 2 * np.roll(s, 1)
        nb = sl[(n - 1) % L]                         # the neighbour whose ISI the sample carries
        want = np.mean(np.abs(sl[(n - 1) % L]) - sgn(sl[(n - 2) % L]) * sl)
    else:
        mu = 2 * DELTA_MM * s + DELTA_MM / 2 * np.roll(s, -1)
        nb = sl[(n + 1) % L]
        want = np.mean(sgn(sl[(n + 1) % L]) * sl[(n - 1) % L] - np.abs(sl))
    got = link.mm_detector_mean(mu, lev, THETA_MM, [0, 64, 0, 0, 0])
    assert got == pytest.approx(want, rel=1e-12)
    assert (got > 1.5) if side == "post" else (got < -1.5)
    # a DFE tap enters through z = y - d1 s_(n-1): with the post-cursor, d1 = 32 turns e_n where
    # |s_(n-1)| = 3 (z - 128 s_n = 64 sgn(s_(n-1)) - 32 s_(n-1))
    if side == "post":
        e32 = sgn(nb) * np.where(np.abs(nb) == 3, -1, 1)
        want32 = np.mean(e32 * sl[(n - 1) % L] - e32[(n - 1) % L] * sl)
        assert link.mm_detector_mean(mu, lev, THETA_MM, [0, 64, 0, 0, 0], d1=32) == pytest.approx(want32,
                                                                                               rel=1e-12)
        assert abs(want32 - want) > 1
    # half the main tap puts the targets beyond the levels: every e_n = -sgn(s_n), no timing left in it
    e_half = -sgn(sl)
    want_half = np.mean(e_half * sl[(n - 1) % L] - e_half[(n - 1) % L] * sl)
    assert link.mm_detector_mean(mu, lev, THETA_MM, [0, 32, 0, 0, 0]) == pytest.approx(want_half, abs=1e-12)
    assert abs(want_half) < 0.1
    # noise-averaged codes: a spread of a tenth of the distance to the nearest threshold changes nothing
    # (Phi(-10)); a wider spread shrinks the sign-sign mean (its gain) and keeps its sign: with the reset taps
    # e_n is the data-level comparator's bit, E[e_n] = 2 Phi(delta/2 nb / sd) - 1
    assert link.mm_detector_mean(mu, lev, THETA_MM, [0, 64, 0, 0, 0], sd=DELTA_MM / 20) == \
        pytest.approx(want, rel=1e-9)
    sd = DELTA_MM / 2
    ee = 2 * ndtr(DELTA_MM / 2 * nb / sd) - 1
    want_wide = np.mean(ee * sl[(n - 1) % L] - ee[(n - 1) % L] * sl)
    wide = link.mm_detector_mean(mu, lev, THETA_MM, [0, 64, 0, 0, 0], sd=sd)
    assert wide == pytest.approx(want_wide, rel=1e-9)
    assert np.sign(wide) == np.sign(want) and 0.5 * abs(want) < abs(wide) < abs(want) - 0.1
    for bad in (-0.001, np.nan, np.r_[0.0, np.full(126, 0.01)]):
        with pytest.raises(ValueError):
            link.mm_detector_mean(mu, lev, THETA_MM, [0, 64, 0, 0, 0], sd=bad)
    with pytest.raises(ValueError):
        link.mm_detector_mean(mu[:100], lev, THETA_MM, [0, 64, 0, 0, 0])
    with pytest.raises(ValueError):
        link.mm_detector_mean(mu, lev, THETA_MM, [0, 64, 0, 0, 0], d1=200)


def test_mm_detector_mean_with_noise_agrees_with_a_count():
    # Other taps and d1, a spread that moves codes: the PMF computation against a count of the same
    # sign-sign detector on drawn samples (independent Gaussian samples through the sorted thresholds,
    # decisions equal to the symbols sent), 2000 periods.
    from model.prbs import prbs7_symbols

    lev = np.asarray(prbs7_symbols(127, 0x15))
    s = 2 * lev - 3
    mu = 2 * DELTA_MM * s + 0.3 * DELTA_MM * np.roll(s, 1) - 0.1 * DELTA_MM * np.roll(s, -1)
    ffe, d1, sd = [-4, 70, -9, 3, 1], 5, DELTA_MM / 3
    got = link.mm_detector_mean(mu, lev, THETA_MM, ffe, sd=sd, d1=d1)
    rng = np.random.default_rng(17)
    L, reps = 508, 2000
    n = np.arange(L)
    sl = s[n % 127]
    th = np.sort(THETA_MM[0])
    total = 0.0
    for _ in range(reps // 100):
        x = mu[n % 127][None, :] + sd * rng.standard_normal((100, L))
        v = 2 * (x[:, :, None] > th).sum(axis=2) - 7
        y = sum(t * np.roll(v, i - 1, axis=1) for i, t in enumerate(ffe))       # v_(n+1-i)
        e = np.sign(y - 128 * sl - d1 * np.roll(sl, 1))
        m = e * np.roll(sl, 1) - np.roll(e, 1, axis=1) * sl
        total += m.mean() * 100
    count = total / reps
    assert abs(got - count) < 0.02, (got, count)
    assert abs(got) > 0.1


def test_mm_stable_zero_either_side_and_none():
    codes = np.arange(-10, 11)
    falling = 5.0 - codes                     # + early of +5, - late of it: the loop rests at +5
    assert link.mm_stable_zero(codes, falling, 0) == pytest.approx(5.0)
    assert link.mm_stable_zero(codes, falling, 8) == pytest.approx(5.0)
    assert link.mm_stable_zero(codes, falling - 0.5, 0) == pytest.approx(4.5)
    assert link.mm_stable_zero(codes, -3.0 - codes, 0) == pytest.approx(-3.0)
    assert link.mm_stable_zero(codes, np.full(21, 2.0), 0) is None          # no rest inside the scan
    for bad in ((codes[::-1], falling), (codes, falling[:5]), (codes, np.where(codes == 3, np.nan, falling))):
        with pytest.raises(ValueError):
            link.mm_stable_zero(*bad, 0)
    with pytest.raises(ValueError):
        link.mm_stable_zero(codes, falling, 40)


def test_run_model_mm_noise_and_ser(slow_pole):
    folder, fig, blk, fe = slow_pole
    out = link.run_model(folder, fig, channel="long", corner_params=PARAMS, s21=lambda f: np.ones(np.shape(f)),
                         n_train=4000, n_check=20000, n_mm_words=800, n_count=100000)
    for key in ("span_code", "ffe", "d1", "phase_s", "eye_th_in_mv", "eye_flash_mv", "model_bit_errors",
                "model_bits_checked", "ser", "ser_long", "ser_count", "ser_bound", "start_phase_s",
                "mm_phase_code", "eye_centre_phase_s", "trims", "offsets_v"):
        assert key in out
    assert out["phase_s"] == pytest.approx(out["start_phase_s"] + out["mm_phase_code"] * link.PHASE_STEP)
    # the whole-band noise convention
    assert out["noise_at_hold_v"] == pytest.approx(
        PARAMS["noise_rms"] * np.sqrt(out["noise_bandwidth_hz"] / 4e9), rel=1e-9)
    assert out["noise_at_hold_v"] > out["noise_at_hold_nyquist_only_v"]
    # a channel with ISI left: about 1e-3, where the estimate and the count of 10^5 symbols must agree
    assert 1e-4 < out["ser"] < 1e-2
    assert out["ser_count"] == pytest.approx(out["ser"], rel=0.6)
    assert out["ser_bound"] >= out["ser"]
    json.dumps(out)


class _FakeFrontEnd:
    """tables() whose noise-free samples give a smallest eye of 1 - |tau - t_best| / 100 ps."""

    def __init__(self, t_best):
        self.t_best = t_best

    def tables(self, setting, tau, levels, node="hold"):
        lev = np.asarray(levels)
        open_ = 1.0 - abs(tau - self.t_best) / 100e-12
        mu = (2 * lev - 3) * 1.0 + np.where(lev % 2 == 0, 0.5, -0.5) * (1 - open_) * 2
        return mu, np.zeros(lev.size), np.zeros(lev.size)


@pytest.mark.parametrize("t_best", [90e-12, 160e-12])
def test_eye_centre_picks_the_largest_eye_either_side(t_best):
    from model.prbs import prbs7_symbols

    lev = np.asarray(prbs7_symbols(127, 0x7F))
    tau0 = 125e-12
    tc, eye, taus, eyes = link.eye_centre(_FakeFrontEnd(t_best), "long", lev, tau0)
    assert abs(tc - t_best) <= link.PHASE_STEP / 2 + 1e-15
    assert eye == pytest.approx(eyes.max()) and eye > eyes[0] and eye > eyes[-1]


def test_lock_summary():
    ph = np.concatenate([np.arange(0, -10, -1), np.full(90, -10), np.tile([-11, -10, -9, -10], 25)])
    code, first, spread, drift = link.lock_summary(ph)
    assert code == -10 and first == 7 and spread < 1 and drift < 0.5


# ------------------------------------------------------------------ the model's figures at given settings (evaluate)

CASE_TT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "blocks_tt")
N_COUNT_TEST = 100000


def settings_of(out):
    """run_model's own settings in evaluate's form."""
    return {"span": out["span_code"], "ffe": out["ffe"], "d1": out["d1"], "phase_code": out["mm_phase_code"],
            "trims": out["trims"]}


@pytest.fixture(scope="module")
def tt_long():
    """run_model on the typical corner's block data, long channel (its own lock, taps and trims)."""
    with open(os.path.join(CASE_TT, "figures.json")) as fh:
        fig = json.load(fh)
    out = link.run_model(CASE_TT, fig, channel="long", corner_params=PARAMS, n_count=N_COUNT_TEST)
    return fig, out


def test_evaluate_at_run_models_settings_gives_its_figures(tt_long):
    fig, out = tt_long
    ev = link.evaluate(CASE_TT, fig, "long", PARAMS, settings_of(out), out["offsets_v"], n_count=N_COUNT_TEST)
    for key in ("phase_s", "start_phase_s", "eye_th_in_mv", "eye_flash_mv", "eye_centre_phase_s",
                "eye_th_in_mv_at_centre", "eye_flash_mv_at_centre", "ser", "ser_long", "ser_bound",
                "ser_count", "count_symbol_errors", "count_symbols", "noise_at_hold_v", "noise_rms_v",
                "jitter_ui", "trim_residue_worst_mv", "outer_level_flash_v", "thresholds_v"):
        assert ev[key] == out[key], key
    assert ev["ser_method"] == out["ser_method"] and ev["ctle_setting"] == "long"
    assert ev["phase_s"] == pytest.approx(ev["start_phase_s"] + out["mm_phase_code"] * link.PHASE_STEP)
    assert ev["count_symbols"] == N_COUNT_TEST - link.SKIP
    # the run's eye is a real one (the README's tt table: 104.5 mV at the flash, 90.1 mV at the input)
    assert 60 < ev["eye_flash_mv"] < 160 and 60 < ev["eye_th_in_mv"] < 160
    json.dumps(ev)


@pytest.mark.parametrize("move", [24, -24])
def test_evaluate_far_from_the_lock_is_worse(tt_long, move):
    fig, out = tt_long
    st = dict(settings_of(out), phase_code=out["mm_phase_code"] + move)
    ev = link.evaluate(CASE_TT, fig, "long", PARAMS, st, out["offsets_v"], n_count=N_COUNT_TEST)
    assert ev["phase_s"] == pytest.approx(out["phase_s"] + move * link.PHASE_STEP)
    assert ev["eye_flash_mv"] < out["eye_flash_mv"] - 15
    assert ev["ser"] > 100 * max(out["ser"], 1e-12)
    assert ev["ser_bound"] >= ev["ser"]
    # the eye centre is the phase's, not the settings': the same scan either way
    assert ev["eye_centre_phase_s"] == out["eye_centre_phase_s"]
    if ev["ser"] > 0.01:
        # both resolve there: the count of 10^5 symbols at those settings agrees with the estimate
        assert ev["ser_count"] == pytest.approx(ev["ser"], rel=0.05)


def test_evaluate_uses_lane_models_start_phase_and_noise(tt_long):
    """The short CTLE setting on the long channel: phase_code 0 stays at LaneModel's start phase (the long
    setting's pulse peak) and the noise is the short setting's, as LaneModel samples it."""
    from model import frontend

    fig, out = tt_long
    st = dict(settings_of(out), phase_code=0)
    ev = link.evaluate(CASE_TT, fig, "long", PARAMS, st, out["offsets_v"], n_count=0, setting="short")
    blk = blocks.load_inputs(CASE_TT, fig)
    lane = frontend.LaneModel(blk, fig, "long", PARAMS, out["offsets_v"], blk["trim_curve"], 0)
    assert ev["phase_s"] == ev["start_phase_s"] == lane.start_phase_s == out["start_phase_s"]
    assert ev["ctle_setting"] == "short"
    assert ev["noise_at_hold_v"] == lane.sigma["short"] != lane.sigma["long"]
    assert ev["noise_at_hold_v"] < out["noise_at_hold_v"]       # 5.2 mV against 7.6 mV at tt
    assert "count_symbols" not in ev and "ser" in ev


@pytest.mark.parametrize("channel", ["mid6", "mid8"])
def test_a_mid_channel_runs_in_the_setting_named_from_its_own_fit(channel):
    """The mid channels load their own committed fit (|S21| at 4 GHz: 6 and 8 dB) and run in the CTLE setting
    named, phase code 0 at that setting's pulse peak (they have no setting of their own); without a setting
    the model, the co-simulation's lane and evaluate refuse them."""
    from model import frontend, lanespec
    loss = -20 * np.log10(abs(responses.load_s21(channel)(np.array([4e9]))[0]))
    assert loss == pytest.approx({"mid6": 6.0, "mid8": 8.0}[channel], abs=0.05)
    with open(os.path.join(CASE_TT, "figures.json")) as fh:
        fig = json.load(fh)
    blk, fe = link.load_lane(CASE_TT, fig, channel)
    _, fe_long = link.load_lane(CASE_TT, fig, "long")
    # more loss than the short channel, less than the long: the long setting's main cursor lies between
    peak = {n: float(np.max(link.load_lane(CASE_TT, fig, n)[1].p_hold["long"])) for n in ("short", "long")}
    assert peak["long"] < float(np.max(fe.p_hold["long"])) < peak["short"]
    st = dict(RESET, span=3)
    for setting in lanespec.CTLE_SETTINGS:
        lane = frontend.LaneModel(blk, fig, channel, PARAMS, np.zeros(28), blk["trim_curve"], 0, frontend=fe,
                                  setting=setting)
        assert lane.start_phase_s == fe.peak_s[setting]
        ev = link.evaluate(CASE_TT, fig, channel, PARAMS, st, np.zeros(28), n_count=0, setting=setting)
        assert (ev["channel"], ev["ctle_setting"]) == (channel, setting)
        assert ev["start_phase_s"] == ev["phase_s"] == fe.peak_s[setting]
        assert ev["noise_at_hold_v"] == lane.sigma[setting]
    assert fe.peak_s["long"] != fe.peak_s["short"]
    with pytest.raises(ValueError, match="no CTLE setting of its own"):
        frontend.LaneModel(blk, fig, channel, PARAMS, np.zeros(28), blk["trim_curve"], 0, frontend=fe)
    with pytest.raises(ValueError, match="no CTLE setting of its own"):
        link.evaluate(CASE_TT, fig, channel, PARAMS, st, np.zeros(28), n_count=0)
    with pytest.raises(ValueError, match="no CTLE setting of its own"):
        link.run_model(CASE_TT, fig, channel=channel, corner_params=PARAMS)
    with pytest.raises(ValueError):
        link.evaluate(CASE_TT, fig, channel, PARAMS, st, np.zeros(28), n_count=0, setting="mid")
    with pytest.raises(ValueError):
        link.load_lane(CASE_TT, fig, "mid7")


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("flat"))
    return folder, synthetic_inputs(folder)


FLAT = lambda f: np.ones(np.shape(f))     # noqa: E731  (a lossless channel)
RESET = {"span": 2, "ffe": [0, 64, 0, 0, 0], "d1": 0, "phase_code": 0, "trims": [0] * 28}


def test_evaluate_known_answer_on_a_flat_front_end(flat):
    """An 8 GHz one-pole AFE, a lossless channel: at the pulse peak (phase_code 0) the eye is the level
    spacing, 533 mV, and nothing errs; before the pulse has risen (60 codes, 117 ps early) the eye is shut."""
    folder, fig = flat
    ev = link.evaluate(folder, fig, "long", PARAMS, RESET, np.zeros(28), n_count=20000, s21=FLAT)
    spacing = 2 * responses.LEVEL_V * 1e3
    assert ev["eye_flash_mv"] == pytest.approx(spacing, rel=0.03)
    assert ev["eye_th_in_mv"] == pytest.approx(spacing, rel=0.03)
    assert ev["ser"] < 1e-12 and ev["count_symbol_errors"] == 0
    # the whole-band noise of 2 / (1 + j f / 8 GHz) with the f^-2 extension above 32 GHz: 6.70 mV
    assert ev["noise_at_hold_v"] == pytest.approx(6.70e-3, rel=0.02)
    early = link.evaluate(folder, fig, "long", PARAMS, dict(RESET, phase_code=-60), np.zeros(28),
                          n_count=20000, s21=FLAT)
    assert early["eye_flash_mv"] < 0 and early["ser"] > 0.1
    assert early["ser_count"] == pytest.approx(early["ser"], rel=0.1)


@pytest.mark.parametrize("worst_at", [0, 27])
def test_evaluate_trim_residue_worst_either_end(flat, worst_at):
    """With every trim at 0 the residue is the offset itself: the worst of the 28, wherever it stands and
    whatever its sign; a trim code moves it by the curve (4 mV a code here)."""
    folder, fig = flat
    off = np.full(28, 0.003)
    off[worst_at] = -0.011
    off[27 - worst_at] = 0.007
    ev = link.evaluate(folder, fig, "long", PARAMS, RESET, off, n_count=0, s21=FLAT)
    assert ev["trim_residue_worst_mv"] == pytest.approx(11.0)
    trims = [0] * 28
    trims[worst_at] = 3                                    # -11 mV + 12 mV = +1 mV: the worst is now 7 mV
    ev = link.evaluate(folder, fig, "long", PARAMS, dict(RESET, trims=trims), off, n_count=0, s21=FLAT)
    assert ev["trim_residue_worst_mv"] == pytest.approx(7.0)
    assert ev["trim_residue_v"][worst_at] == pytest.approx(0.001)


@pytest.mark.parametrize("change", [
    {"ffe": [0, 200, 0, 0, 0]}, {"ffe": [0, 64, 0, 0]}, {"ffe": [0, 64.5, 0, 0, 0]}, {"d1": -200},
    {"trims": [0] * 27}, {"trims": [0] * 27 + [32]}, {"span": 4}, {"span": -1}, {"span": True},
    {"phase_code": 200}, {"phase_code": 1.5}])
def test_evaluate_bad_settings_raise(flat, change):
    folder, fig = flat
    with pytest.raises(ValueError):
        link.evaluate(folder, fig, "long", PARAMS, dict(RESET, **change), np.zeros(28), n_count=0, s21=FLAT)


def test_evaluate_missing_or_garbled_inputs_raise(flat):
    folder, fig = flat
    kw = dict(n_count=0, s21=FLAT)
    st = dict(RESET)
    del st["d1"]
    with pytest.raises(KeyError):
        link.evaluate(folder, fig, "long", PARAMS, st, np.zeros(28), **kw)
    with pytest.raises(ValueError):
        link.evaluate(folder, fig, "long", PARAMS, RESET, np.zeros(27), **kw)
    with pytest.raises(ValueError):
        link.evaluate(folder, fig, "long", PARAMS, RESET, [0.0] * 27 + [float("nan")], **kw)
    with pytest.raises(ValueError):
        link.evaluate(folder, fig, "long", PARAMS, RESET, np.zeros(28), setting="medium", **kw)
    with pytest.raises(ValueError):
        link.evaluate(folder, fig, "long", {"noise_rms": 0.002}, RESET, np.zeros(28), **kw)
    with pytest.raises(ValueError):
        link.evaluate(folder, fig, "middle", PARAMS, RESET, np.zeros(28), **kw)
    with pytest.raises(FileNotFoundError):
        link.evaluate(os.path.join(folder, "nowhere"), fig, "long", PARAMS, RESET, np.zeros(28), **kw)


def test_cosim_settings():
    res = {"span": 1, "taps": [1, 60, -2, 0, 3], "d1": -4, "phase_code": -12, "trims": list(range(-14, 14)),
           "done": 1}
    st = link.cosim_settings(res)
    assert st == {"span": 1, "ffe": [1, 60, -2, 0, 3], "d1": -4, "phase_code": -12, "trims": list(range(-14, 14))}
    with pytest.raises(KeyError):
        link.cosim_settings({k: v for k, v in res.items() if k != "taps"})
    with pytest.raises(ValueError):
        link.cosim_settings(dict(res, trims=res["trims"][:27]))


# ------------------------------------------------------------------ the short channel at the RTL's settings
# The settings that the RTL's closed loop ended with around the model on the short channel, short CTLE
# setting (the model bench at tt, typical corner's block data, drawn offsets): span 2, FFE -1, 54, 0, 0, 0,
# d1 0, phase_code +22, and these 28 trims (typed in from that run).
RTL_SHORT = {"span": 2, "ffe": [-1, 54, 0, 0, 0], "d1": 0, "phase_code": 22,
             "trims": [-20, 20, -5, 4, 3, 1, 15, 1, 6, -29, -3, 2, 2, 4, 7, 2, -6, 2, -11, 1, 0, -16, -6, 3, 1,
                       -6, -20, 2]}


@pytest.mark.parametrize("code", [23, 24])
def test_short_channel_late_estimate_agrees_with_the_count(code):
    # Late in the short setting's eye the jitter's curvature term bends the samples' tail: the estimate
    # (jitter integrated through it) and the 10^6-symbol count of the same lane agree; the linearised jitter
    # was a factor of about 1000 below the count here.
    with open(os.path.join(CASE_TT, "figures.json")) as fh:
        fig = json.load(fh)
    st = dict(RTL_SHORT, phase_code=code)
    ev = link.evaluate(CASE_TT, fig, "short", PARAMS, st, offsets.draw_offsets())
    assert ev["count_symbol_errors"] > 100
    assert ev["ser_count"] == pytest.approx(ev["ser"], rel=0.2)


def test_short_channel_detector_rests_at_the_late_edge():
    # The short setting's pulse has no first pre-cursor and a small positive post-cursor across the open eye,
    # so the type-A detector's only rest point is at the eye's late edge, where the next symbol's rise makes
    # h(-1) = h(+1): about +20 codes with the reset taps (the pulse's own crossing), +21 with the RTL's taps
    # (its closed loop ended at +22). The long setting's post-cursor changes sign inside its eye instead.
    from model.prbs import prbs7_symbols

    with open(os.path.join(CASE_TT, "figures.json")) as fh:
        fig = json.load(fh)
    blk, fe = link.load_lane(CASE_TT, fig, "short")
    p, tau0 = fe.p_hold["short"], fe.peak_s["short"]
    t = np.arange(responses.NFFT) * responses.DT
    codes = np.arange(0, 41)
    diff = np.array([np.interp(tau0 + c * link.PHASE_STEP + link.UI, t, p) -
                     np.interp(tau0 + c * link.PHASE_STEP - link.UI, t, p) for c in codes])
    k = np.flatnonzero(np.diff(np.sign(diff)) != 0)[0]
    want = codes[k] + diff[k] / (diff[k] - diff[k + 1])
    assert 18 < want < 24
    assert np.all(diff[:k + 1] > 0)                      # "early" over the whole eye before it
    lev = np.asarray(prbs7_symbols(127, 0x7F))
    from model import frontend
    theta = frontend.comparator_thresholds(blk["thresholds"][2], offsets.draw_offsets(), RTL_SHORT["trims"],
                                           blk["trim_curve"])
    c, m = link.mm_detector_scan(fe, "short", lev, tau0, theta, [0, 64, 0, 0, 0], codes=range(-20, 41))
    assert abs(link.mm_stable_zero(c, m, 0) - want) <= 2
    c, m = link.mm_detector_scan(fe, "short", lev, tau0, theta, RTL_SHORT["ffe"], codes=range(-20, 41))
    assert abs(link.mm_stable_zero(c, m, 0) - RTL_SHORT["phase_code"]) <= 1.5
    # the same with the corner's noise and jitter averaging the codes
    sigma = fe.hold_noise(PARAMS["noise_rms"], "short")
    c, m = link.mm_detector_scan(fe, "short", lev, tau0, theta, RTL_SHORT["ffe"], codes=range(-20, 41),
                                 sigma=sigma, jitter_s=PARAMS["jitter_ui"] * link.UI, cmp_noise=0.0018)
    assert abs(link.mm_stable_zero(c, m, 0) - RTL_SHORT["phase_code"]) <= 1.5
    # "early" all across the open eye (the first cut's margin of 15 in y's units, Delta/64, is 15/64 in the
    # error signs' units: at the reset taps the y-based detector's output is 64 times this one's)
    assert np.all(m[(c >= -8) & (c <= 16)] > 15 / 64)


def test_front_end_tracking_delay_and_the_input_eye_instant(tmp_path):
    # the track-and-hold a single pole of 12 GHz: its tracking delay 1 / (2 pi 12 GHz) = 13.3 ps; the input's
    # eye is read that much before the held one (figures_at), and a flat track-and-hold has none
    fig = synthetic_inputs(str(tmp_path))
    write_ac(os.path.join(str(tmp_path), "th_ac.txt"), F_AC, single_pole(12e9)(F_AC))
    blk = blocks.load_inputs(str(tmp_path), fig)
    fe = frontend.FrontEnd(blk, "long", s21=lambda f: np.ones(np.shape(f)))
    assert fe.track_delay_s == pytest.approx(1 / (2 * np.pi * 12e9), rel=0.02)
    from model.prbs import prbs7_symbols, PRBS7_PERIOD
    lev = np.asarray(prbs7_symbols(PRBS7_PERIOD, responses.SEED_EYE))
    tau = 60e-12
    got = link.figures_at(fe, "long", tau, tau, np.zeros((4, 7)), 0.0, 0.0, 0.0, [0, 64, 0, 0, 0], 0, 0,
                          ser=False)
    assert got["eye_th_in_mv"] == pytest.approx(link.periodic_eye(fe, "long", tau - fe.track_delay_s, lev, "in")
                                                * 1e3, abs=1e-9)
    assert got["eye_th_in_late_mv"] == pytest.approx(link.periodic_eye(fe, "long", tau, lev, "in") * 1e3, abs=1e-9)
    assert abs(got["eye_th_in_mv"] - got["eye_th_in_late_mv"]) > 1.0
    flat = frontend.FrontEnd(blocks.load_inputs(*_flat(tmp_path)), "long", s21=lambda f: np.ones(np.shape(f)))
    assert flat.track_delay_s == 0.0


def _flat(tmp_path):
    folder = os.path.join(str(tmp_path), "flat")
    return folder, synthetic_inputs(folder)


def test_mm_passes_that_end_unconverged_are_flagged_and_fail_the_command_line(tmp_path, monkeypatch):
    """The span at the lock and the span the lock ran with agree (mm_converged 1), or the passes run out first
    (0): then run_model still returns the last pass's figures, and the command line fails after writing them."""
    folder = str(tmp_path)
    fig = synthetic_inputs(folder)
    kw = dict(channel="long", corner_params=PARAMS, s21=lambda f: np.ones(np.shape(f)), n_train=2000,
              n_check=2000, n_mm_words=200, n_count=0, ser=False)
    out = link.run_model(folder, fig, **kw)
    assert out["mm_converged"] == 1 and len(out["mm_passes"]) == 1
    real = link.span_at
    calls = []

    def alternating(p_hold, thresholds, tau, *held):
        # the span at each lock differs from the one the pass ran with: 2, 3, 2, 3, ...
        calls.append(tau)
        span, level = real(p_hold, thresholds, tau, *held)
        return (2 + len(calls) // 2 % 2 if len(calls) <= 2 * link.MM_PASSES else span), level

    monkeypatch.setattr(link, "span_at", alternating)
    out = link.run_model(folder, fig, **kw)
    assert out["mm_converged"] == 0 and len(out["mm_passes"]) == link.MM_PASSES
    assert "mm_converged = 0" in link.report(out)
    # the command line: its JSON written, then a failure
    with open(tmp_path / "fig.json", "w") as fh:
        json.dump(fig, fh)
    run = link.run_model
    monkeypatch.setattr(link, "run_model", lambda inputs, figures, channel, corner_params, **more: run(
        inputs, figures, channel=channel, corner_params=corner_params, s21=kw["s21"], n_train=2000, n_check=2000,
        n_mm_words=200, n_count=0, ser=False, **more))
    calls.clear()
    argv = ["--inputs", folder, "--figures", str(tmp_path / "fig.json"), "--out", str(tmp_path / "o.json"),
            "--noise-rms", "0.002", "--jitter-ui", "0.02"]
    with pytest.raises(SystemExit) as exc:
        link.main(argv)
    assert exc.value.code == 1 and json.load(open(tmp_path / "o.json"))["mm_converged"] == 0
    monkeypatch.setattr(link, "span_at", real)
    link.main(argv)                                        # converged: no exit
    assert json.load(open(tmp_path / "o.json"))["mm_converged"] == 1

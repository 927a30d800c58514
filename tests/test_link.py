"""Tests of model/link.py and model/blocks.py: pulse responses, span choice, the whole model on a
synthetic front end, and missing inputs."""
import json
import os

import numpy as np
import pytest

from model import blocks, link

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
    t, p, dp, _ = link.pulse_response(single_pole(fp))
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
    t, p, _, _ = link.pulse_response(lambda f: single_pole(fp)(f) * np.exp(-2j * np.pi * f * td))
    want = analytic_single_pole_pulse(t - td, tau, link.UI)
    assert np.abs(p[t < 3e-9] - want[t < 3e-9]).max() < 0.01 * want.max()
    assert abs(t[np.argmax(p)] - (td + link.UI)) < 3 * link.DT


def test_measured_response_interpolation():
    fp, td = 6e9, 40e-12
    h_true = lambda f: single_pole(fp)(f) * np.exp(-2j * np.pi * np.asarray(f) * td)
    h = link.measured_response(F_AC, h_true(F_AC))
    f = np.linspace(20e6, 30e9, 500)
    np.testing.assert_allclose(h(f), h_true(f), rtol=2e-3, atol=2e-3)
    # dc: the magnitude of the lowest point, phase 0; above 32 GHz falling
    assert h(np.array([0.0]))[0] == pytest.approx(1.0, rel=1e-3)
    hi = np.abs(h(np.array([32e9, 64e9])))
    assert hi[1] == pytest.approx(hi[0] / 4, rel=1e-6)
    # an inverting response keeps its sign at dc
    hn = link.measured_response(F_AC, -h_true(F_AC))
    assert hn(np.array([0.0]))[0].real == pytest.approx(-1.0, rel=1e-3)


def test_tx_response():
    h = link.tx_response(np.array([0.0, 1e9, 1 / link.TX_EDGE]))
    assert h[0] == pytest.approx(1.0)
    assert abs(h[2]) < 1e-12                     # sinc null of the 15 ps edge
    pole = 1 / (2 * np.pi * 25 * 150e-15)
    assert abs(link.tx_response(np.array([pole]), edge=0)[0]) == pytest.approx(2 ** -0.5, rel=1e-9)


@pytest.mark.parametrize("outer,codes", [([0.06, 0.09, 0.12, 0.15], (1, 3, 0)),
                                         ([0.15, 0.12, 0.09, 0.06], (2, 0, 3))])
def test_choose_span_both_orders(outer, codes):
    assert link.choose_span(outer, 0.100) == codes[0]
    assert link.choose_span(outer, 0.149) == codes[1]
    assert link.choose_span(outer, 0.020) == codes[2]
    with pytest.raises(ValueError):
        link.choose_span(outer, float("nan"))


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


def synthetic_inputs(folder, gain=1.0):
    os.makedirs(folder, exist_ok=True)
    flat = np.full(F_AC.shape, gain, dtype=complex)
    for name in ("afe_ac_long.txt", "afe_ac_short.txt", "th_ac.txt"):
        write_ac(os.path.join(folder, name), F_AC, flat if name != "th_ac.txt" else np.ones(F_AC.shape))
    fig = ladder_figures([0.4, 0.6, 0.8, 1.0])
    fig.update(th_gain=1.0, th_bw_ghz=100.0, th_aperture_ps=0.0, clk_delay_fall_ps=20.0)
    return fig


PARAMS = {"noise_rms": 0.002, "jitter_ui": 0.02}


def test_flat_front_end_no_loss(tmp_path):
    fig = synthetic_inputs(str(tmp_path))
    out = link.run_model(str(tmp_path), fig, channel="long", corner_params=PARAMS,
                         s21=lambda f: np.ones(np.shape(f)), n_train=4000, n_check=6000)
    spacing = 2 * link.LEVEL_V * 1e3                 # 533 mV between adjacent levels
    assert out["model_bit_errors"] == 0 and out["model_bits_checked"] >= 2 * 5900
    assert out["eye_flash_mv"] == pytest.approx(spacing, rel=0.03)
    assert out["eye_th_in_mv"] == pytest.approx(spacing, rel=0.03)
    assert out["span_code"] == 2                     # outer level 0.8 V at the flash
    # the eye's centre: the symbol occupies 0..125 ps plus the 15 ps edge (centre near 70 ps)
    assert 40e-12 < out["phase_s"] < 100e-12
    assert out["ffe"][1] in range(56, 73) and all(abs(t) <= 8 for i, t in enumerate(out["ffe"]) if i != 1)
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

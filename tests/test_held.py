# SPDX-License-Identifier: Apache-2.0
"""Tests of model/held.py (the held response and its fit) and of its use in the model: the fit on synthetic
data with known coefficients, its choice of terms and of one set a slice, the inputs that must fail, the tables'
mapping, the identity leaving the model as it was, the span on the compressed level, the held samples' reader
and the gain by which the calibration pair enters."""
import os

import numpy as np
import pytest

from model import blocks, frontend, held, link, responses
from model.prbs import prbs7_symbols

from test_link import PARAMS, synthetic_inputs

A = responses.LEVEL_V * 0.35            # a level's main cursor at the hold node: about 93 mV, like the lane's


def record(n=127, seed=0x7F, isi=(0.0, 1.0, -0.08, -0.07, -0.02), rng_seed=1):
    """x (V): a PRBS7 record through a pulse of these cursors (pre, main, posts) times A, with a small random
    spread; its level indices and slices n mod 4."""
    lev = np.asarray(prbs7_symbols(n, seed))
    a = (2 * lev - 3).astype(float)
    x = np.zeros(n)
    for j, c in enumerate(isi):
        x += c * A * np.roll(a, j - 1)
    x += np.random.default_rng(rng_seed).normal(0, 2e-3, n)
    return x, lev, np.arange(n) % 4


def poly(x, o=0.0, g1=1.0, g2=0.0, g3=0.0):
    return o + g1 * x + g2 * x ** 2 + g3 * x ** 3


@pytest.mark.parametrize("g3", [-1.5, 1.2])
def test_the_fit_finds_known_odd_coefficients_of_either_sign(g3):
    x, lev, sl = record()
    y = poly(x, g1=1.013, g3=g3)
    f = held.fit(x, y, sl, lev)
    assert not f.per_slice and not f.even
    for s in range(4):
        o, g1, g2, g3_got = f.response.coef[s]
        assert (o, g2) == (0.0, 0.0)
        assert g1 == pytest.approx(1.013, rel=1e-9)
        assert g3_got == pytest.approx(g3, rel=1e-9)       # not g3 / 2, not 2 g3, not -g3
    assert f.rms_residual_v < 1e-12
    assert f.rms_linear_v == pytest.approx(np.sqrt(np.mean((y - x) ** 2)))
    assert f.figures()["held_g3_per_v2_slice2"] == pytest.approx(g3, rel=1e-9)
    # the outer level spacing over the inner one: (f(3a) - f(a)) / (f(a) - f(-a))
    want = (poly(3 * A, g1=1.013, g3=g3) - poly(A, g1=1.013, g3=g3)) / (2 * poly(A, g1=1.013, g3=g3))
    assert f.outer_ratio(A) == pytest.approx(want, rel=1e-9)
    assert (f.outer_ratio(A) < 1) == (g3 < 0)


def test_a_factor_of_two_in_the_cubic_is_caught():
    x, lev, sl = record()
    f = held.fit(x, poly(x, g3=-1.0), sl, lev)
    g = held.fit(x, poly(x, g3=-2.0), sl, lev)
    assert g.response.coef[0, 3] == pytest.approx(2 * f.response.coef[0, 3], rel=1e-9)
    assert abs(f.response.coef[0, 3] + 1.0) < 1e-6 and abs(g.response.coef[0, 3] + 2.0) < 1e-6


def test_even_terms_and_slice_sets_where_the_data_say_so():
    x, lev, sl = record()
    # an offset of 4 mV and a square term: kept (significant, moves a value by more than 0.5 mV)
    f = held.fit(x, poly(x, o=4e-3, g2=0.3, g3=-1.0), sl, lev)
    assert f.even and not f.per_slice
    assert f.response.coef[1] == pytest.approx([4e-3, 1.0, 0.3, -1.0], rel=1e-6, abs=1e-9)
    # a tiny square term (0.5 mV at the outer level would be 0.006 / V; this is 0.002): dropped
    f = held.fit(x, poly(x, g2=0.002, g3=-1.0) + np.random.default_rng(3).normal(0, 1e-4, x.size), sl, lev)
    assert not f.even and f.response.coef[0, 0] == f.response.coef[0, 2] == 0.0
    # slice 2's gain 3 % higher: one set a slice, each found
    g1 = np.where(sl == 2, 1.03, 1.0)
    f = held.fit(x, g1 * x - 1.0 * x ** 3, sl, lev)
    assert f.per_slice and not f.even
    assert [f.response.gain(s) for s in range(4)] == pytest.approx([1.0, 1.0, 1.03, 1.0], rel=1e-9)
    # slices alike but for a misfit far below the tolerance: one set serves the four
    f = held.fit(x, x - 1.0 * x ** 3 + np.where(sl == 1, 1e-5, 0.0), sl, lev)
    assert not f.per_slice


def test_the_identity():
    x, lev, sl = record()
    f = held.fit(x, x.copy(), sl, lev)
    assert f.response.coef == pytest.approx(held.HeldResponse.identity().coef, abs=1e-12)
    assert f.rms_residual_v < 1e-12 and f.rms_linear_v == 0.0
    ident = held.HeldResponse.identity()
    assert ident.is_identity()
    mu, slope, curv = np.linspace(-0.3, 0.3, 8), np.linspace(1e9, -2e9, 8), np.linspace(5e19, 1e20, 8)
    got = ident.tables(mu, slope, curv)
    for a, b in zip(got, (mu, slope, curv)):
        assert np.array_equal(a, b)                          # exactly: the model unchanged
    assert ident.half_swing(0.27) == 0.27


@pytest.mark.parametrize("bad", ["few", "level", "nan", "shape", "slice", "merges", "empty"])
def test_a_fit_that_cannot_be_made_fails(bad):
    x, lev, sl = record()
    y = poly(x, g3=-1.0)
    if bad == "few":
        keep = np.arange(x.size) < 44                        # 11 samples a slice
        x, y, sl, lev = x[keep], y[keep], sl[keep], lev[keep]
    elif bad == "level":
        keep = ~((sl == 3) & (lev == 0))                     # slice 3 never holds the lowest level
        x, y, sl, lev = x[keep], y[keep], sl[keep], lev[keep]
    elif bad == "nan":
        y[17] = np.nan
    elif bad == "shape":
        y = y[:-1]
    elif bad == "slice":
        sl = sl + 1
    elif bad == "merges":
        y = poly(x, g3=-100.0)                               # saturates at 58 mV, inside the inner levels:
                                                             # the two upper levels merge
    elif bad == "empty":
        x = y = sl = lev = np.array([])
    with pytest.raises(ValueError):
        held.fit(x, y, sl, lev)


def test_bad_responses_raise():
    with pytest.raises(ValueError):
        held.HeldResponse(np.ones((3, 4)))
    c = held.HeldResponse.identity().coef
    c[2, 1] = 0.0
    with pytest.raises(ValueError):
        held.HeldResponse(c)
    c = held.HeldResponse.identity().coef
    c[0, 3] = np.inf
    with pytest.raises(ValueError):
        held.HeldResponse(c)
    with pytest.raises(ValueError):
        held.HeldResponse.identity().tables(np.zeros(127), np.zeros(127), np.zeros(127))   # not whole cycles


def test_the_tables_map_each_slice_to_second_order_in_the_jitter():
    coef = np.array([[0.0, 1.0, 0.0, -1.2], [1e-3, 0.98, 0.1, -1.0], [0.0, 1.02, 0.0, -1.4], [-2e-3, 1.0, 0.0, -0.8]])
    h = held.HeldResponse(coef)
    rng = np.random.default_rng(5)
    mu, slope, curv = rng.uniform(-0.3, 0.3, 8), rng.uniform(-3e9, 3e9, 8), rng.uniform(-1e20, 1e20, 8)
    mu2, slope2, curv2 = h.tables(mu, slope, curv)
    s = np.arange(8) % 4
    for d in (1e-12, 2e-12):
        exact = h.value(mu + d * slope + d * d / 2 * curv, s)
        taylor = mu2 + d * slope2 + d * d / 2 * curv2
        assert np.max(np.abs(exact - taylor)) < 1e-4 * (d / 1e-12) ** 3
    assert mu2[2] == pytest.approx(1.02 * mu[2] - 1.4 * mu[2] ** 3)          # entry 2: slice 2's
    assert mu2[5] == pytest.approx(1e-3 + 0.98 * mu[5] + 0.1 * mu[5] ** 2 - mu[5] ** 3)   # entry 5: slice 1's


# ------------------------------------------------------------------ the held response in the model

FLAT = lambda f: np.ones(np.shape(f))     # noqa: E731  (a lossless channel)
RESET = {"span": 2, "ffe": [0, 64, 0, 0, 0], "d1": 0, "phase_code": 0, "trims": [0] * 28}


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("flat_held"))
    return folder, synthetic_inputs(folder)


def with_held(monkeypatch, response):
    """blocks.load_inputs, as the model's users call it, giving `response` as the block data's held one."""
    real = blocks.load_inputs

    def load(folder, figures):
        out = real(folder, figures)
        out["held"] = response
        return out

    monkeypatch.setattr(blocks, "load_inputs", load)


def test_the_identity_leaves_the_model_as_it_was(flat, monkeypatch):
    folder, fig = flat
    off = np.random.default_rng(2).normal(0, 0.01, 28)
    before = link.evaluate(folder, fig, "long", PARAMS, RESET, off, n_count=20000, s21=FLAT)
    with_held(monkeypatch, held.HeldResponse.identity())
    after = link.evaluate(folder, fig, "long", PARAMS, RESET, off, n_count=20000, s21=FLAT)
    # to the rounding of the tables' sums, which run over 508 rows where they ran over 127
    for key in ("eye_flash_mv", "eye_th_in_mv", "eye_centre_phase_s", "eye_flash_mv_at_centre", "ser", "ser_bound",
                "mm_detector_zero_code", "outer_level_flash_v", "mm_detector_scan_mean", "eye_scan_flash_mv"):
        assert after[key] == pytest.approx(before[key], rel=1e-12, abs=1e-15), key
    assert after["count_symbol_errors"] == before["count_symbol_errors"]
    assert after["eye_flash_mv"] != pytest.approx(before["eye_flash_mv"] * 0.99, rel=1e-3)
    # the co-simulation's lane: the same bits, cycle by cycle
    blk = blocks.load_inputs(folder, fig)
    fe = frontend.FrontEnd(blk, "long", FLAT)
    assert fe.pattern(np.arange(4).repeat(32)[:127]).size == 508
    lanes = [frontend.LaneModel(b, fig, "long", PARAMS, off, b["trim_curve"], 7, s21=FLAT)
             for b in (dict(blk, held=None), blk)]
    for _ in range(50):
        got = [ln.cycle(1, 2, 0, 0, [0] * 28, 3) for ln in lanes]
        assert np.array_equal(got[0], got[1])
    assert np.array_equal(lanes[0].sent, lanes[1].sent)
    assert np.array_equal(lanes[0].pair_gains, lanes[1].pair_gains)


def test_compression_closes_the_outer_eye_and_moves_the_span(flat, monkeypatch):
    folder, fig = flat
    c = held.HeldResponse.identity().coef
    c[:, 3] = -0.5                                          # f(x) = x - 0.5 x^3
    with_held(monkeypatch, held.HeldResponse(c))
    ev = link.evaluate(folder, fig, "long", PARAMS, RESET, np.zeros(28), n_count=0, s21=FLAT)
    a = responses.LEVEL_V
    f = lambda v: v - 0.5 * v ** 3                          # noqa: E731
    assert ev["eye_flash_mv"] == pytest.approx((f(3 * a) - f(a)) * 1e3, rel=0.03)      # 287 mV, not 533
    assert ev["eye_th_in_mv"] == pytest.approx(2 * a * 1e3, rel=0.03)                 # the input stays linear
    assert ev["outer_level_flash_v"] == pytest.approx(f(3 * a), rel=0.02)             # 0.544 V, not 0.8
    # the span on the compressed outer level: the ladder's outer 0.6 V (span 1), not 0.8 V (span 2)
    fe = frontend.FrontEnd(blocks.load_inputs(folder, fig), "long", FLAT)
    tau = fe.peak_s["long"]
    assert link.span_at(fe.p_hold["long"], blocks.ladder_thresholds(fig), tau)[0] == 2
    assert link.span_at(fe.p_hold["long"], blocks.ladder_thresholds(fig), tau, fe.held["long"])[0] == 1
    # the short setting is not measured, nor the other channels: linear
    assert fe.held["short"] is None
    for ch in ("short", "mid6", "mid8"):
        other = frontend.FrontEnd(dict(blocks.load_inputs(folder, fig), held=held.HeldResponse(c)), ch, FLAT)
        assert other.held == {"long": None, "short": None}, ch
        assert other.pattern(np.arange(127) % 4).size == 127
    ev_s = link.evaluate(folder, fig, "long", PARAMS, RESET, np.zeros(28), n_count=0, s21=FLAT, setting="short")
    assert ev_s["eye_flash_mv"] == pytest.approx(2 * a * 1e3, rel=0.03)


def test_the_pair_enters_by_the_track_and_hold_s_gain_not_the_held_response_s(flat):
    """The calibration pair enters by the track-and-hold's own gain (by default the th bench's |H_th(0)|, else
    the lane bench's measured ones), whatever the held response's linear term, which carries compression."""
    folder, fig = flat
    c = held.HeldResponse.identity().coef
    c[:, 1] = [1.0, 1.01, 0.99, 1.05]
    blk = blocks.load_inputs(folder, fig)
    fe = frontend.FrontEnd(dict(blk, held=held.HeldResponse(c)), "long", FLAT)
    g_th = float(np.abs(fe.h_th(np.array([1.0]))[0]))
    assert fe.th_dc_gain == g_th
    lane = frontend.LaneModel(dict(blk, held=held.HeldResponse(c)), fig, "long", PARAMS, np.zeros(28),
                              blk["trim_curve"], 0, s21=FLAT)
    assert np.array_equal(lane.pair_gains, np.full(4, g_th))
    assert lane.pair(3, 1 << 6)[3] == pytest.approx(g_th * blk["thresholds"][3, 6] / 0.955)
    measured = [0.950, 0.958, 0.955, 0.952]
    lane = frontend.LaneModel(blk, fig, "long", PARAMS, np.zeros(28), blk["trim_curve"], 0, s21=FLAT,
                              pair_gains=measured)
    assert lane.pair(3, 1 << 6) == pytest.approx(np.array(measured) * blk["thresholds"][3, 6] / 0.955)


# ------------------------------------------------------------------ the bench's samples in the block data

def write_samples(path, x_fn, n=137, fitted=(8, 135), phase_s=None):
    lev = np.asarray(prbs7_symbols(n, 0x7F))
    with open(path, "w") as fh:
        fh.write("# test samples\n")
        for k in range(n):
            fh.write(f"{k} {lev[k]} {k % 4} {x_fn(k):.9e} {int(fitted[0] <= k < fitted[1])}\n")
    return lev


def test_the_held_samples_reader_and_the_fit_in_the_block_data(tmp_path):
    folder = str(tmp_path)
    fig = synthetic_inputs(folder)
    assert "held" not in blocks.load_inputs(folder, fig)          # no samples: the linear model
    blk = blocks.load_inputs(folder, fig)
    fe = frontend.FrontEnd(blk, "long", FLAT)
    phase = fe.peak_s["long"]
    lev = np.asarray(prbs7_symbols(137, 0x7F))
    x = responses.sampled(lev, fe.p_hold["long"], fe.dp_hold["long"], fe.d2p_hold["long"], phase)
    write_samples(os.path.join(folder, blocks.AFE_TH_FILE), lambda k: 0.97 * x[k] - 0.3 * x[k] ** 3)
    samples = blocks.read_held(os.path.join(folder, blocks.AFE_TH_FILE))
    f = frontend.fit_held(blk, samples, phase, s21=FLAT)
    assert f.n_samples == 127 and not f.per_slice
    assert f.response.coef[0] == pytest.approx([0.0, 0.97, 0.0, -0.3], rel=1e-6, abs=1e-9)
    assert f.extra["held_eye_fit_mv"] == pytest.approx(f.extra["held_eye_bench_mv"], rel=1e-6)
    assert f.extra["held_eye_linear_mv"] > f.extra["held_eye_bench_mv"]
    # through load_inputs: the bench's instant is a figure, its channel the long one
    fe_long = frontend.FrontEnd(blk, "long")
    phase = fe_long.peak_s["long"]
    x_long = responses.sampled(lev, fe_long.p_hold["long"], fe_long.dp_hold["long"], fe_long.d2p_hold["long"], phase)
    write_samples(os.path.join(folder, blocks.AFE_TH_FILE), lambda k: 1.01 * x_long[k] - 0.5 * x_long[k] ** 3)
    with pytest.raises(KeyError):
        blocks.load_inputs(folder, fig)                           # no afe_th_phase_ps
    got = blocks.load_inputs(folder, dict(fig, afe_th_phase_ps=phase * 1e12))
    assert isinstance(got["held"], held.HeldResponse) and got["held_fit"].n_samples == 127
    assert got["held"].coef[3] == pytest.approx([0.0, 1.01, 0.0, -0.5], rel=1e-5, abs=1e-9)
    # the last fitted symbol's pre-cursor beyond the record
    write_samples(os.path.join(folder, blocks.AFE_TH_FILE), lambda k: x[k], fitted=(8, 137))
    with pytest.raises(ValueError):
        frontend.fit_held(blk, blocks.read_held(os.path.join(folder, blocks.AFE_TH_FILE)), fe.peak_s["long"],
                          s21=FLAT)


@pytest.mark.parametrize("garble", ["columns", "word", "order", "slice", "level", "nan", "unfitted", "empty"])
def test_garbled_held_samples_raise(tmp_path, garble):
    path = str(tmp_path / "h.txt")
    write_samples(path, lambda k: 0.01 * k, n=20, fitted=(0, 20))
    rows = open(path).read().splitlines()
    head, body = rows[0], rows[1:]
    if garble == "columns":
        body[3] += " 7"
    elif garble == "word":
        body[3] = body[3].replace(" 3 ", " x ", 1) if " 3 " in body[3] else "3 x 3 0.1 1"
    elif garble == "order":
        body[3], body[4] = body[4], body[3]
    elif garble == "slice":
        t = body[5].split()
        body[5] = " ".join(t[:2] + ["0"] + t[3:])
    elif garble == "level":
        t = body[5].split()
        body[5] = " ".join(t[:1] + ["4"] + t[2:])
    elif garble == "nan":
        t = body[5].split()
        body[5] = " ".join(t[:3] + ["nan"] + t[4:])
    elif garble == "unfitted":
        body = [" ".join(r.split()[:4] + ["0"]) for r in body]
    elif garble == "empty":
        body = []
    open(path, "w").write("\n".join([head] + body) + "\n")
    with pytest.raises(ValueError):
        blocks.read_held(path)
    with pytest.raises(FileNotFoundError):
        blocks.read_held(str(tmp_path / "none.txt"))


# ------------------------------------------------------------------ the delay

UI_S = 125e-12


def pulse_x(lev, d):
    """Linear values d after the instant through a smooth pulse: main cursor A at d = 0, falling on both sides
    (50 ps wide), a post-cursor of 0.1 A, so that the ISI's pattern moves with d."""
    a = (2 * np.asarray(lev) - 3).astype(float)
    p = lambda t: A * (np.exp(-(t / 60e-12) ** 2) + 0.12 * np.exp(-((t - UI_S) / 80e-12) ** 2))  # noqa: E731
    return sum(p(d + j * UI_S) * np.roll(a, j) for j in (-1, 0, 1, 2))


@pytest.mark.parametrize("d0", [-13e-12, 7.5e-12])
def test_the_delay_is_found_either_way(d0):
    lev = np.asarray(prbs7_symbols(127, 0x7F))
    sl = np.arange(127) % 4
    y = poly(pulse_x(lev, d0), g1=1.02, g3=-2.5)
    f = held.fit_delayed(lambda d: pulse_x(lev, d), y, sl, lev)
    assert f.response.delay_s == pytest.approx(d0, abs=0.05e-12)            # not -d0, not 2 d0
    assert f.response.coef[0] == pytest.approx([0.0, 1.02, 0.0, -2.5], rel=1e-4, abs=1e-9)
    assert f.rms_residual_v < 1e-5 < f.rms_no_delay_v
    assert f.figures()["held_delay_ps"] == pytest.approx(d0 * 1e12, abs=0.05)


def test_no_delay_where_the_data_do_not_say_so_and_a_delay_beyond_the_scan_fails():
    lev = np.asarray(prbs7_symbols(127, 0x7F))
    sl = np.arange(127) % 4
    f = held.fit_delayed(lambda d: pulse_x(lev, d), poly(pulse_x(lev, 0.0), g3=-2.0), sl, lev)
    assert f.response.delay_s == 0.0 and abs(f.delay_found_s) < 0.05e-12
    with pytest.raises(ValueError, match="scan's end"):
        held.fit_delayed(lambda d: pulse_x(lev, d), poly(pulse_x(lev, 55e-12), g3=-2.0), sl, lev)


def test_the_delay_moves_the_model_s_tables(flat, monkeypatch):
    folder, fig = flat
    blk = blocks.load_inputs(folder, fig)
    lin = frontend.FrontEnd(blk, "long", FLAT)
    d = held.HeldResponse(held.HeldResponse.identity().coef, delay_s=-10e-12)
    fe = frontend.FrontEnd(dict(blk, held=d), "long", FLAT)
    lev = fe.pattern(prbs7_symbols(127, 0x7F))
    tau = fe.peak_s["long"]
    got = fe.tables("long", tau, lev)
    want = lin.tables("long", tau - 10e-12, lev)
    for g, w in zip(got, want):
        assert g == pytest.approx(w, rel=1e-12, abs=1e-18)
    assert not np.allclose(got[0], lin.tables("long", tau, lev)[0])
    # the track-and-hold input takes the delay too (the CTLE's lag), and no compression
    assert fe.tables("long", tau, lev, node="in")[0] == pytest.approx(
        lin.tables("long", tau - 10e-12, lev, node="in")[0], rel=1e-12, abs=1e-18)
    assert link.span_at(fe.p_hold["long"], blk["thresholds"], tau, d)[1] == pytest.approx(
        3 * responses.LEVEL_V * np.interp(tau - 10e-12, np.arange(responses.NFFT) * responses.DT, fe.p_hold["long"]))


# ------------------------------------------------------------------ the cursor terms

def neighbours_of(lev):
    """The symbol values s_(n-j) of each sample's neighbours j in held.CURSORS (0 beyond the record)."""
    s = (2 * np.asarray(lev) - 3).astype(float)
    n = np.arange(s.size)
    cols = []
    for j in held.CURSORS:
        k = n - j
        cols.append(np.where((k >= 0) & (k < s.size), s[np.clip(k, 0, s.size - 1)], 0.0))
    return np.stack(cols, axis=1)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_the_cursor_terms_are_found_with_their_signs(sign):
    x, lev, sl = record()
    z = neighbours_of(lev)
    c = sign * np.array([2.0e-3, -1.5e-3, 0.8e-3])                    # volts a unit of symbol
    y = poly(x, g1=1.01, g3=-1.2) + z @ c
    f = held.fit(x, y, sl, lev, neighbours=z)
    assert f.with_cursors and not f.even and not f.per_slice and f.p_cursors < 1e-6
    assert f.response.cursors == pytest.approx(c, rel=1e-6)          # not 2 c, not -c, not shifted by a symbol
    assert f.response.coef[0] == pytest.approx([0.0, 1.01, 0.0, -1.2], rel=1e-6, abs=1e-9)
    assert f.rms_residual_v < 1e-9
    figs = f.figures()
    assert figs["held_cursor_pre1_mv"] == pytest.approx(sign * 2.0, rel=1e-6)
    assert figs["held_cursor_post1_mv"] == pytest.approx(sign * -1.5, rel=1e-6)
    assert figs["held_cursor_post2_mv"] == pytest.approx(sign * 0.8, rel=1e-6)
    assert figs["held_fit_cursor_terms"] == 1
    # without the neighbours the same data leave them out (and the residual shows them)
    g = held.fit(x, y, sl, lev)
    assert not g.with_cursors and g.p_cursors == 1.0 and not np.any(g.response.cursors)
    assert g.rms_residual_v > 1e-3


def test_no_cursor_terms_where_the_data_do_not_say_so():
    x, lev, sl = record()
    z = neighbours_of(lev)
    y = poly(x, g3=-1.0) + z @ np.array([2e-5, 0.0, -1e-5]) + np.random.default_rng(4).normal(0, 1e-4, x.size)
    f = held.fit(x, y, sl, lev, neighbours=z)
    assert not f.with_cursors and not np.any(f.response.cursors) and f.p_cursors < 1.0


@pytest.mark.parametrize("bad", ["shape", "value", "nan"])
def test_garbled_neighbours_fail(bad):
    x, lev, sl = record()
    z = neighbours_of(lev)
    if bad == "shape":
        z = z[:, :2]
    elif bad == "value":
        z[5, 1] = 2.0
    else:
        z[5, 1] = np.nan
    with pytest.raises(ValueError):
        held.fit(x, poly(x, g3=-1.0), sl, lev, neighbours=z)
    with pytest.raises(ValueError):
        held.HeldResponse(held.HeldResponse.identity().coef, cursors=[1e-3, np.nan, 0.0])
    with pytest.raises(ValueError):
        held.HeldResponse(held.HeldResponse.identity().coef, cursors=[1e-3, 0.0])


def test_the_tables_add_the_cursor_terms_of_the_periodic_pattern():
    lev = np.array([0, 3, 1, 2, 2, 0, 3, 1])
    s = 2 * lev - 3
    c = np.array([1e-3, -2e-3, 0.5e-3])
    h = held.HeldResponse(held.HeldResponse.identity().coef, cursors=c)
    mu, slope, curv = np.linspace(-0.2, 0.2, 8), np.full(8, 1e9), np.full(8, 1e19)
    got = h.tables(mu, slope, curv, levels=lev)
    # entry m: s_(m+1) c_pre1 + s_(m-1) c_post1 + s_(m-2) c_post2, the pattern periodic
    want = np.array([mu[m] + c[0] * s[(m + 1) % 8] + c[1] * s[(m - 1) % 8] + c[2] * s[(m - 2) % 8]
                     for m in range(8)])
    assert got[0] == pytest.approx(want, rel=1e-12, abs=1e-15)
    assert np.array_equal(got[1], slope) and np.array_equal(got[2], curv)      # no slope of their own
    with pytest.raises(ValueError):
        h.tables(mu, slope, curv)                                                # the levels are needed
    assert not h.is_identity() and held.HeldResponse.identity().is_identity()


def test_the_cursor_terms_in_the_model_s_tables_and_the_fit_from_the_bench_s_samples(flat, tmp_path):
    folder, fig = flat
    blk = blocks.load_inputs(folder, fig)
    lin = frontend.FrontEnd(blk, "long", FLAT)
    c = np.array([3e-3, -1e-3, 0.0])
    fe = frontend.FrontEnd(dict(blk, held=held.HeldResponse(held.HeldResponse.identity().coef, cursors=c)),
                           "long", FLAT)
    lev = fe.pattern(prbs7_symbols(127, 0x7F))
    tau = fe.peak_s["long"]
    s = 2 * lev - 3
    m = np.arange(lev.size)
    want = lin.tables("long", tau, lev)[0] + c[0] * s[(m + 1) % lev.size] + c[1] * s[(m - 1) % lev.size]
    assert fe.tables("long", tau, lev)[0] == pytest.approx(want, rel=1e-12, abs=1e-15)
    # the fit finds them from the bench's samples (fit_held: the record's own neighbours, zero before it)
    phase = lin.peak_s["long"]
    lv = np.asarray(prbs7_symbols(137, 0x7F))
    x = responses.sampled(lv, lin.p_hold["long"], lin.dp_hold["long"], lin.d2p_hold["long"], phase)
    zz = neighbours_of(lv)
    path = os.path.join(str(tmp_path), blocks.AFE_TH_FILE)
    write_samples(path, lambda k: 0.98 * x[k] - 0.4 * x[k] ** 3 + zz[k] @ np.array([1.5e-3, 0.7e-3, -0.6e-3]))
    f = frontend.fit_held(blk, blocks.read_held(path), phase, s21=FLAT)
    assert f.with_cursors and f.response.cursors == pytest.approx([1.5e-3, 0.7e-3, -0.6e-3], rel=1e-5)
    assert f.response.coef[2] == pytest.approx([0.0, 0.98, 0.0, -0.4], rel=1e-5, abs=1e-9)
    assert f.extra["held_eye_fit_mv"] == pytest.approx(f.extra["held_eye_bench_mv"], rel=1e-6)


@pytest.mark.parametrize("small", [1, 3])
def test_the_bench_s_smallest_slice_eye_is_picked_in_either_order(flat, tmp_path, small):
    folder, fig = flat
    blk = blocks.load_inputs(folder, fig)
    lin = frontend.FrontEnd(blk, "long", FLAT)
    phase = lin.peak_s["long"]
    lv = np.asarray(prbs7_symbols(137, 0x7F))
    x = responses.sampled(lv, lin.p_hold["long"], lin.dp_hold["long"], lin.d2p_hold["long"], phase)
    path = os.path.join(str(tmp_path), blocks.AFE_TH_FILE)
    write_samples(path, lambda k: (0.95 if k % 4 == small else 1.0) * x[k])
    f = frontend.fit_held(blk, blocks.read_held(path), phase, s21=FLAT)
    fitted = np.arange(8, 135)
    from model import measure
    eyes = measure.slice_eye_heights(np.where(fitted % 4 == small, 0.95, 1.0) * x[fitted], lv[fitted], fitted % 4)
    assert int(np.argmin(eyes)) == small
    assert f.extra["held_eye_bench_mv"] == pytest.approx(eyes[small] * 1e3, rel=1e-9)
    assert f.extra["held_eye_bench_mv"] < 0.97 * f.extra["held_eye_linear_mv"]


def test_record_neighbours_by_hand():
    """model/frontend.py's record_neighbours on a record of known levels, worked by hand (CURSORS -1, 1, 2: the
    next symbol, the previous one, the one before it; 0 beyond the record's ends): a shifted or reversed
    neighbour, or a wrong level-to-value map, fails; the test helper neighbours_of agrees with it."""
    from model import frontend
    assert held.CURSORS == (-1, 1, 2)
    lev = [0, 3, 1, 2]                      # values -3, +3, -1, +1
    want = np.array([[3.0, 0.0, 0.0],
                     [-1.0, -3.0, 0.0],
                     [1.0, 3.0, -3.0],
                     [0.0, -1.0, 3.0]])
    assert np.array_equal(frontend.record_neighbours(lev), want)
    assert np.array_equal(neighbours_of(lev), want)

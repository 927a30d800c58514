"""benches/offset.py: the bisection, the worst, the held offsets, the slice deck's timing (no ngspice)."""
import numpy as np
import pytest

from benches import offset


def fake_run(thresholds_v, flip=False):
    """A slice whose comparator i decides 1 when the slice input is above thresholds_v[i]; `flip` swaps
    the sense (a swapped latch output)."""
    calls = []

    def run(folder, s, values, trims7, vcm, vdd, alters, cells=None):
        calls.append(list(values))
        v = np.asarray(values[1:], float)
        q = (v[:, None] > np.asarray(thresholds_v)[None, :]).astype(int)
        if flip:
            q = 1 - q
        held = 0.95 * v - 0.004
        return held, q
    return run, calls


def test_bisection_finds_each_threshold_with_its_sign(monkeypatch, tmp_path):
    true = np.array([0.031, -0.052, 0.0, 0.0104, -0.1207, 0.2, -0.0003])
    run, calls = fake_run(true)
    monkeypatch.setattr(offset, "run_slice", run)
    thr, g = offset.bisect_slice(str(tmp_path), "t", 0, [0] * 7, 0.5, 0.7, [], gain=True)
    assert np.all(np.abs(thr - true) <= 2 * offset.SEARCH_V / 2 ** offset.BISECT_STEPS)
    assert g == pytest.approx(0.95, rel=1e-9)
    assert len(calls) == offset.BISECT_STEPS
    # step 0: warm-up, the two gain cycles, then the seven midpoints (all 0); later steps: warm-up + 7
    assert calls[0][:3] == [0.0, offset.GAIN_V, -offset.GAIN_V] and len(calls[0]) == 10
    assert all(len(c) == 8 for c in calls[1:])


def test_a_swapped_latch_sense_gives_wrong_thresholds(monkeypatch, tmp_path):
    true = np.array([0.031, -0.052, 0.0, 0.0104, -0.1207, 0.1, -0.0003])
    run, _ = fake_run(true, flip=True)
    monkeypatch.setattr(offset, "run_slice", run)
    with pytest.raises(offset.OffsetError):           # every threshold runs to an end of the search
        offset.bisect_slice(str(tmp_path), "t", 0, [0] * 7, 0.5, 0.7, [], gain=False)


def test_a_threshold_outside_the_search_fails(monkeypatch, tmp_path):
    true = np.array([0.0, 0.0, 0.0, 0.6, 0.0, 0.0, 0.0])
    run, _ = fake_run(true)
    monkeypatch.setattr(offset, "run_slice", run)
    with pytest.raises(offset.OffsetError):
        offset.bisect_slice(str(tmp_path), "t", 0, [0] * 7, 0.5, 0.7, [], gain=False)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert offset.worst_abs([0.002, -0.009, 0.005]) == pytest.approx(0.009)
    assert offset.worst_abs([-0.009, 0.002, 0.005][::-1]) == pytest.approx(0.009)
    assert offset.worst_abs([0.011, -0.003]) == pytest.approx(0.011)
    assert offset.worst_abs([-0.003, 0.011]) == pytest.approx(0.011)
    for bad in ([], [0.001, float("nan")]):
        with pytest.raises(offset.OffsetError):
            offset.worst_abs(bad)


def test_held_offsets_scale_each_slice_by_its_own_gain():
    thr = np.arange(28) * 1e-3
    g = np.array([0.9, 1.0, 0.5, 0.8])
    off = offset.held_offsets(thr, g)
    assert off[3] == pytest.approx(0.9 * 3e-3)
    assert off[7] == pytest.approx(1.0 * 7e-3)
    assert off[20] == pytest.approx(0.5 * 20e-3)
    assert off[27] == pytest.approx(0.8 * 27e-3)


def pwl_at(src_line, t):
    vals = [float(x) for x in src_line.split("PWL(")[1].rstrip(")").split()]
    ts, vs = vals[0::2], vals[1::2]
    return np.interp(t, ts, vs)


def test_each_cycle_samples_its_own_value_and_reads_after_its_strobe(monkeypatch):
    monkeypatch.setattr(offset.lane, "header_and_cells", lambda: "")
    values = [0.0, 0.01, -0.02, 0.03]
    text = offset.slice_deck(2, values, [0, 1, -1, 31, -32, 5, 0], 0.5, 0.7, ["alter @n.x.n1[delvtrand]=1e-3"])
    lines = text.splitlines()
    vp = next(l for l in lines if l.startswith("Vinp "))
    vn = next(l for l in lines if l.startswith("Vinn "))
    edges = offset.cycle_edges(len(values))
    for j, e in enumerate(edges):
        # in the 100 ps before each sampling edge the slice input holds that cycle's value
        for dt in (0.0, 50e-12, 100e-12):
            assert pwl_at(vp, e - dt) - pwl_at(vn, e - dt) == pytest.approx(values[j], abs=1e-12)
    # the slice's clock falls at each edge, the strobe phase rises 125 ps after it
    ck = next(l for l in lines if l.startswith("Vcckin "))
    st = next(l for l in lines if l.startswith("Vcstbin "))
    td_ck = float(ck.split("PULSE(")[1].split()[2])
    td_st = float(st.split("PULSE(")[1].split()[2])
    assert (td_ck + offset.EDGE / 2) == pytest.approx(edges[0])
    assert ((td_st + offset.EDGE / 2) - edges[0]) % 500e-12 == pytest.approx(375e-12)
    # trims: comparator 3 at +31 -> bits 0..4 high, 5 low; comparator 4 at -32 -> only bit 5
    xl = next(l for l in lines if l.startswith("Xlane "))
    nodes = xl.split()[13:13 + 42]
    assert nodes[18:24] == ["vsup"] * 5 + ["0"]
    assert nodes[24:30] == ["0"] * 5 + ["vsup"]
    assert "alter @n.x.n1[delvtrand]=1e-3" in lines
    # latches read READ_Q after each counted edge
    assert f"meas tran q3_6 find v(q6) at={edges[3] + offset.READ_Q:.6e}" in lines


def test_a_latch_between_the_rails_fails(monkeypatch, tmp_path):
    def figs(folder, text, expect):
        out = {k: 0.0 for k in expect}
        out["q1_2"] = 0.35
        return out
    monkeypatch.setattr(offset.lane, "run_ngspice", figs)
    monkeypatch.setattr(offset.lane, "header_and_cells", lambda: "")
    with pytest.raises(offset.OffsetError):
        offset.run_slice(str(tmp_path), 0, [0.0, 0.01], [0] * 7, 0.5, 0.7, [])


def flat_curve(step_v=0.004):
    return np.arange(-32, 32) * step_v


def test_trim_scale_is_the_measured_shift_over_the_bench_s():
    curve = flat_curve(0.0035)
    thr0 = np.zeros(28)
    codes = np.zeros(28, int)
    codes[0], codes[1], codes[2] = 10, -8, 1          # nominal shifts +35 mV, -28 mV, 3.5 mV
    gains = np.array([0.9, 1.0, 1.0, 1.0])
    thr1 = np.zeros(28)
    thr1[0] = 0.035 * 1.25 / 0.9                        # 1.25 times the bench's shift, at the held node
    thr1[1] = -0.028 * 0.8 / 0.9
    thr1[2] = 0.0035 * 2.5 / 0.9                        # would be 2.5, but 3.5 mV is under the measuring floor
    s, held = offset.trim_scales(thr0, thr1, gains, codes, curve)
    assert held == 0
    assert s[0] == pytest.approx(1.25)
    assert s[1] == pytest.approx(0.8)
    assert s[3] == 1.0
    # a shift of the wrong sign (a trim that pulls the wrong way) or a factor over 2 is held at the bound
    bad = thr1.copy()
    bad[0] = -bad[0]
    s, held = offset.trim_scales(thr0, bad, gains, codes, curve)
    assert held == 1 and s[0] == offset.SCALE_MIN
    bad[0] = 0.035 * 2.2 / 0.9
    bad[1] = -0.028 * 0.3 / 0.9
    s, held = offset.trim_scales(thr0, bad, gains, codes, curve)
    assert held == 2 and s[0] == offset.SCALE_MAX and s[1] == offset.SCALE_MIN
    bad[5] = float("nan")
    with pytest.raises(offset.OffsetError):
        offset.trim_scales(thr0, bad, gains, codes, curve)


def test_scaled_offsets_cross_zero_where_the_scaled_comparator_does():
    """off/scale + shift(code) changes sign at the code where off + scale*shift(code) does."""
    curve = flat_curve(0.0039)
    for off, scale in ((0.0871, 1.27), (-0.0633, 0.78), (0.021, 1.0)):
        codes = np.arange(-32, 32)
        a = np.sign(off + scale * curve)
        b = np.sign(off / scale + curve)
        assert np.array_equal(a, b)


@pytest.mark.parametrize("channel", ["long", "short"])
def test_both_calibration_rounds_train_on_the_channel_asked(monkeypatch, channel):
    """trims_for_lane's two closed loops train on the channel given (long by default): the short-channel
    lane's trims come from the RTL trained in the short setting."""
    asked = []

    def settings(work, inputs, figures, params, say=None, offsets_v=None, channel="long", name=None,
                 must_finish=True):
        asked.append((name, channel))
        return {"trims": [0] * 28}, {}, {"finished": True}

    monkeypatch.setattr(offset.offsets, "trim_curve", lambda figures: flat_curve(0.0035))
    monkeypatch.setattr(offset.backend, "lane_settings", settings)
    monkeypatch.setattr(offset, "thresholds", lambda *a, **k: (np.zeros(28), np.ones(4)))
    offset.trims_for_lane("w", "i", {}, {}, np.zeros(28), np.ones(4), 0.5, 0.7, "", 7001, 0.015,
                          channel=channel)
    assert asked == [("round1", channel), ("lane", channel)]
    asked.clear()
    offset.trims_for_lane("w", "i", {}, {}, np.zeros(28), np.ones(4), 0.5, 0.7, "", 7001, 0.015)
    assert asked == [("round1", "long"), ("lane", "long")]

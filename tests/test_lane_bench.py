# SPDX-License-Identifier: Apache-2.0
"""The lane bench's own measurements: the bench clock placement, the wrdata reader and the capture of the
SR latches at each slice's capture time. Synthetic waveforms with known answers; no ngspice."""
import json
import os
import re

import numpy as np
import pytest

from benches import corner, lane, references
from model import measure

UI = lane.UI
VDD = 0.7


def pulse_crossings(line):
    """50 % falling and rising crossings (mod the period) of a bench clock's PULSE(v1 v2 td tr tf pw per)
    line, which starts high (v1 = vdd, v2 = 0): its first edge, at td, falls."""
    m = re.search(r"PULSE\(([^)]*)\)", line)
    v1, v2, td, tr, tf, pw, per = (float(x) for x in m.group(1).split())
    assert (v1, v2) == (VDD, 0.0), "a bench clock must start high (track) at t = 0"
    assert td > 0
    fall50 = (td + tr / 2) % per
    rise50 = (td + tr + pw + tf / 2) % per
    return fall50, rise50, per


@pytest.mark.parametrize("t_fall0", [3.517e-9, 3.2e-9, 0.05e-9])
def test_clock_phases_fall_where_asked(t_fall0):
    lines = [ln for ln in lane.clock_sources(t_fall0, VDD, 10e-9).splitlines() if ln.startswith("Vck")]
    assert len(lines) == 4
    for s, ln in enumerate(lines):
        fall50, rise50, per = pulse_crossings(ln)
        assert per == pytest.approx(4 * UI)
        want = (t_fall0 + s * UI) % per
        assert fall50 == pytest.approx(want, abs=1e-15), f"phase {s} falls at the wrong time"
        # 50 % duty: the rising crossing is half a period away, not at the falling edge's place
        assert (fall50 - rise50) % per == pytest.approx(per / 2, abs=1e-15)
    # each phase is one UI later than the one before (not earlier: a swapped order fails)
    falls = [pulse_crossings(ln)[0] for ln in lines]
    for s in range(1, 4):
        assert (falls[s] - falls[s - 1]) % (4 * UI) == pytest.approx(UI, abs=1e-15)


def pulse_value(line, t):
    """The value of a PULSE(v1 v2 td tr tf pw per) source at time t (ngspice's definition)."""
    v1, v2, td, tr, tf, pw, per = (float(x) for x in re.search(r"PULSE\(([^)]*)\)", line).group(1).split())
    if t < td:
        return v1
    x = (t - td) % per
    if x < tr:
        return v1 + (v2 - v1) * x / tr
    if x < tr + pw:
        return v2
    if x < tr + pw + tf:
        return v2 + (v1 - v2) * (x - tr - pw) / tf
    return v1


def test_clocks_start_high_and_keep_their_waveform():
    """At t = 0 (the operating point) every phase is high: every track-and-hold tracks. After its first
    fall each phase is a 50 % square wave whose low part is the 250 ps after its falling crossing."""
    t_fall0 = 3.517e-9
    lines = [ln for ln in lane.clock_sources(t_fall0, VDD, 10e-9).splitlines() if ln.startswith("Vck")]
    for s, ln in enumerate(lines):
        assert pulse_value(ln, 0.0) == VDD, f"phase {s} starts low"
        fall50 = t_fall0 + s * UI
        for k in range(-4, 2):
            f = fall50 + k * 4 * UI
            if f - 20e-12 < 0:
                continue
            assert pulse_value(ln, f + 50e-12) == 0.0          # low just after its fall
            assert pulse_value(ln, f + 2 * UI - 50e-12) == 0.0
            assert pulse_value(ln, f + 2 * UI + 50e-12) == VDD  # high after its rise, 250 ps later
            assert pulse_value(ln, f - 50e-12) == VDD


BENCH = {"term_vcm_v": 0.4516, "out_cm_v": 0.5008}


def op_figures(vcm, cm, t0=0.0):
    return {"op_time_s": t0, "op_term_vcm_v": vcm, "op_out_cm_v": cm, "lane_tran_done": 1.0}


def test_operating_point_check_passes_a_converged_start():
    got = lane.check_operating_point(op_figures(0.45162, 0.50078), BENCH)
    assert got["op_term_vcm_v"] == pytest.approx(0.45162)
    assert got["op_term_vcm_dev_v"] == pytest.approx(0.00002, abs=1e-9)
    assert got["op_out_cm_dev_v"] == pytest.approx(-0.00002, abs=1e-9)
    # just inside the 5 mV on either side, each figure
    lane.check_operating_point(op_figures(0.4516 + 0.0049, 0.5008 - 0.0049), BENCH)
    lane.check_operating_point(op_figures(0.4516 - 0.0049, 0.5008 + 0.0049), BENCH)
    assert lane.OP_TOL_V == 0.005


@pytest.mark.parametrize("vcm, cm", [
    (0.396, 0.5008),          # the tt fallback's centre tap (56 mV low)
    (0.340, 0.5524),          # the ff fallback's (against tt figures here: both off)
    (0.4516, 0.5111),         # the tt fallback's CTLE common mode (10 mV high)
    (0.4516 + 0.0055, 0.5008),  # 5.5 mV high, centre tap
    (0.4516 - 0.0055, 0.5008),  # 5.5 mV low
    (0.4516, 0.5008 + 0.0055),
    (0.4516, 0.5008 - 0.0055),
])
def test_operating_point_check_fails_a_start_off_the_bench(vcm, cm):
    with pytest.raises(lane.BenchError):
        lane.check_operating_point(op_figures(vcm, cm), BENCH)


def test_operating_point_check_compares_with_the_bench_at_the_corner():
    """The same lane figures pass against the bench they match and fail against another corner's."""
    ff = {"term_vcm_v": 0.4742, "out_cm_v": 0.5146}
    lane.check_operating_point(op_figures(0.4742, 0.5146), ff)
    with pytest.raises(lane.BenchError):
        lane.check_operating_point(op_figures(0.4742, 0.5146), BENCH)
    with pytest.raises(lane.BenchError):
        lane.check_operating_point(op_figures(0.4516, 0.5008), ff)


@pytest.mark.parametrize("drop", ["op_time_s", "op_term_vcm_v", "op_out_cm_v"])
def test_operating_point_check_fails_without_a_probe(drop):
    op = op_figures(0.4516, 0.5008)
    del op[drop]
    with pytest.raises(lane.BenchError):
        lane.check_operating_point(op, BENCH)
    op = op_figures(0.4516, 0.5008)
    op[drop] = float("nan")
    with pytest.raises(lane.BenchError):
        lane.check_operating_point(op, BENCH)


@pytest.mark.parametrize("drop", ["term_vcm_v", "out_cm_v"])
def test_operating_point_check_fails_without_the_bench_figure(drop):
    bench = dict(BENCH)
    del bench[drop]
    with pytest.raises(lane.BenchError):
        lane.check_operating_point(op_figures(0.4516, 0.5008), bench)


def test_operating_point_check_fails_on_a_later_point():
    """Figures from after t = 0 (once the clocks and the TX run) are not the operating point."""
    with pytest.raises(lane.BenchError):
        lane.check_operating_point(op_figures(0.4516, 0.5008, t0=1e-12), BENCH)


def test_lane_run_without_the_op_figures_fails(tmp_path, monkeypatch):
    """The lane deck's run must print the operating-point figures: a log without them fails the bench."""
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'lane_tran_done = 1'\necho 'op_time_s = 0'\necho 'op_out_cm_v = 0.5'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(lane.BenchError):
        corner.run_ngspice(str(tmp_path / "run"), "* t\n", ["lane_tran_done", *lane.OP_FIGURES])


def test_lane_deck_prints_the_operating_point_from_existing_nets(monkeypatch):
    """The deck prints the op figures from the transient's first point, on nets that rx_lane and rx_afe
    have: the termination's centre tap vcm inside rx_afe instance Xafe, the CTLE outputs cp and cn."""
    monkeypatch.setattr(lane, "header_and_cells", lambda: "")
    text, _, _ = lane.lane_deck(np.zeros(10, dtype=int), {"phase_s": 3.5e-9, "span_code": 3, "trims": [0] * 28},
                                {"clk_delay_fall_ps": 23.0, "th_aperture_ps": -16.0, "th_track_delay_ps": 17.0}, VDD)
    for name in lane.OP_FIGURES:
        assert f"print {name}" in text
    assert "let op_time_s = time[0]" in text
    assert "let op_term_vcm_v = v(xlane.xafe.vcm)[0]" in text
    assert "let op_out_cm_v = (v(xlane.cp)[0] + v(xlane.cn)[0]) / 2" in text
    assert text.index("print op_out_cm_v") < text.index("linearize")   # before the grid is changed
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    lane_sp = open(os.path.join(root, "circuits", "rx_lane.sp")).read().lower()
    afe_sp = open(os.path.join(root, "circuits", "rx_afe.sp")).read().lower()
    assert re.search(r"^xafe padp padn cp cn ", lane_sp, re.M)
    assert re.search(r"^xterm padp padn vcm ", afe_sp, re.M)


def test_op_log_lines_reads_the_stepping_and_fails_without_a_log(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nother\n"
                                      "Note: Dynamic gmin stepping completed\n")
    assert lane.op_log_lines(str(tmp_path)) == ["Note: Starting dynamic gmin stepping",
                                                "Note: Dynamic gmin stepping completed"]
    with pytest.raises(lane.BenchError):
        lane.op_log_lines(str(tmp_path / "none"))


def write_table(path, t, cols, names):
    with open(path, "w") as fh:
        fh.write(" ".join(["time"] + names) + "\n")
        for i in range(len(t)):
            fh.write(" ".join(f"{x:.10e}" for x in [t[i]] + [c[i] for c in cols]) + "\n")


def synthetic_piece(folder, codes, t_sample0, tstop, held, cm_ctle=0.5, cm_hold=0.23):
    """Latches that show symbol n's code in slice n mod 4 from 1.2 to 4.8 UI after its sample (each slice's
    next symbol takes over after that, so a capture two UI early or late reads another symbol's code),
    and 0 in between; held values `held` for 0.5..1.5 UI after each sample in the symbol's slice, 0
    elsewhere; the CTLE output passes through `held` at each sampling instant. Common modes as given
    (a biased lane: 0.5 V at the CTLE output, 0.23 V held)."""
    t = np.arange(0, tstop + 1e-12, 1e-12)
    q = np.zeros((len(t), 28))
    an = np.zeros((len(t), 10))
    for n, c in enumerate(codes):
        ts = t_sample0 + n * UI
        s = n % 4
        win = (t >= ts + 1.2 * UI) & (t < ts + 4.8 * UI)
        bits = np.array([1 if i < c else 0 for i in range(7)])
        q[win, 7 * s: 7 * s + 7] = bits * VDD
        hwin = (t >= ts + 0.5 * UI) & (t < ts + 1.5 * UI)
        an[hwin, 2 + 2 * s] = held[n] / 2
        an[hwin, 3 + 2 * s] = -held[n] / 2
    an[:, 0] = np.interp(t, t_sample0 + np.arange(len(codes)) * UI, held) / 2
    an[:, 1] = -an[:, 0]
    an[:, :2] += cm_ctle
    an[:, 2:] += cm_hold
    write_table(os.path.join(folder, "lane_q.txt"), t, list(q.T), [f"v(q{s}_{i})" for s in range(4) for i in range(7)])
    write_table(os.path.join(folder, "lane_analog.txt"), t, list(an.T), [f"c{i}" for i in range(10)])
    # the CTLE's probes (lane.TAIL_NAMES): node levels, then each device's vdssat; NIN's headroom the pair's
    # least (0.61 - 0.19 - 0.30 = 0.12 V), NPT's the loop's least (0.70 - 0.45 - 0.20 = 0.05 V)
    lv = {"sp": 0.20, "sn": 0.19, "dp": 0.61, "dn": 0.60, "ot": 0.45, "da": 0.21, "db": 0.22, "pe": 0.40,
          "pb": 0.47, "sc": 0.05, "sd": 0.05, "sf": 0.65, "vcm": 0.37, "vdd": 0.70}
    sat = {d: 0.05 for d in lane.HEAD_DEVICES}
    sat.update(nin=0.30, npt=0.20)
    vals = [lv[n] for n in lane.TAIL_NAMES[:len(lv)]] + [sat[n[4:]] for n in lane.TAIL_NAMES[len(lv):]]
    write_table(os.path.join(folder, "lane_tail.txt"), t, [np.full_like(t, v) for v in vals],
                list(lane.TAIL_PROBES))


def test_capture_reads_each_slice_at_its_time(tmp_path):
    rng = np.random.default_rng(3)
    codes = rng.integers(0, 8, size=24)
    held = rng.uniform(-0.2, 0.2, size=24)
    t_sample0 = 1.0e-9
    n = len(codes)
    tstop = t_sample0 + (n - 1) * UI + 5 * UI
    synthetic_piece(str(tmp_path), codes, t_sample0, tstop, held)
    n_idx, therm, got, vin, vhold, tail = lane.capture(str(tmp_path), np.zeros(n, dtype=int), t_sample0, tstop,
                                                       VDD)
    (h_pair, d_pair, vds_pair, sat_pair), (h_loop, d_loop, vds_loop, sat_loop) = tail
    assert d_pair == "nin" and h_pair == pytest.approx(0.12) and vds_pair == pytest.approx(0.42)
    assert sat_pair == pytest.approx(0.30)
    assert d_loop == "npt" and h_loop == pytest.approx(0.05) and vds_loop == pytest.approx(0.25)
    assert list(n_idx) == list(range(n))
    assert list(got) == list(codes)
    assert list(measure.therm_to_code(therm)) == list(codes)
    assert vhold == pytest.approx(held, abs=1e-9)
    assert vin == pytest.approx(held, abs=1e-9)
    # the input read the tracking delay earlier: a quarter UI before each instant, the CTLE output (a line
    # between the samples) lies a quarter of the way back to the previous symbol's value; the held samples stay
    d = UI / 4
    _, _, _, vin_d, vhold_d, _ = lane.capture(str(tmp_path), np.zeros(n, dtype=int), t_sample0, tstop, VDD,
                                              in_delay_s=d)
    assert vhold_d == pytest.approx(held, abs=1e-9)
    assert vin_d[1:] == pytest.approx(held[1:] - (held[1:] - held[:-1]) / 4, abs=1e-6)
    assert not np.allclose(vin_d[1:], held[1:], atol=1e-3)


def test_capture_fails_on_a_short_or_garbled_run(tmp_path):
    codes = np.arange(8)
    t_sample0 = 1.0e-9
    tstop = t_sample0 + 7 * UI + 5 * UI
    synthetic_piece(str(tmp_path), codes, t_sample0, tstop, np.zeros(8))
    with pytest.raises(lane.BenchError):                       # the run stopped before tstop
        lane.capture(str(tmp_path), np.zeros(8, dtype=int), t_sample0, tstop + 2e-9, VDD)
    with pytest.raises(lane.BenchError):                       # two steps short is short too
        lane.capture(str(tmp_path), np.zeros(8, dtype=int), t_sample0, tstop + 2.0e-12, VDD)
    # the linearized grid's last point may fall up to one step before tstop: that is a whole run
    lane.capture(str(tmp_path), np.zeros(8, dtype=int), t_sample0, tstop + 0.9e-12, VDD)
    with open(tmp_path / "lane_q.txt") as fh:
        rows = fh.read().splitlines()
    with open(tmp_path / "lane_q.txt", "w") as fh:                # a column lost
        fh.write("\n".join(r.rsplit(" ", 1)[0] for r in rows) + "\n")
    with pytest.raises(lane.BenchError):
        lane.capture(str(tmp_path), np.zeros(8, dtype=int), t_sample0, tstop, VDD)
    os.remove(tmp_path / "lane_q.txt")
    with pytest.raises(lane.BenchError):
        lane.capture(str(tmp_path), np.zeros(8, dtype=int), t_sample0, tstop, VDD)


@pytest.mark.parametrize("cm_ctle, cm_hold", [(0.0, 0.23), (0.5, 0.0), (0.7, 0.23), (1e-6, 1e-6)])
def test_capture_fails_on_an_unbiased_lane(tmp_path, cm_ctle, cm_hold):
    """A lane whose CTLE output sits at ground or at the rail, or whose slices hold nothing, fails."""
    codes = np.arange(8)
    t_sample0 = 1.0e-9
    tstop = t_sample0 + 7 * UI + 5 * UI
    synthetic_piece(str(tmp_path), codes, t_sample0, tstop, np.zeros(8), cm_ctle=cm_ctle, cm_hold=cm_hold)
    with pytest.raises(lane.BenchError):
        lane.capture(str(tmp_path), np.zeros(8, dtype=int), t_sample0, tstop, VDD)


def test_lane_deck_names_no_net_like_a_parameter(monkeypatch):
    """No net of the lane deck bears a corner parameter's name: such a net reaches rx_lane's ~200 ports
    as a literal '{name}' node in ngspice 45 (the lane then runs unpowered)."""
    monkeypatch.setattr(lane, "header_and_cells", lambda: "")
    model_out = {"phase_s": 3.5e-9, "span_code": 3, "trims": [0] * 28}
    figures = {"clk_delay_fall_ps": 23.0, "th_aperture_ps": -16.0, "th_track_delay_ps": 17.0}
    text, _, _ = lane.lane_deck(np.zeros(10, dtype=int), model_out, figures, VDD)
    joined = text.replace("\n+", " ")
    params = {"vdd", "rscale", "cscale", "cwire", "vtsigma", "noise_rms", "jitter_ui"}
    for line in joined.splitlines():
        if line[:1] in ("X", "V", "R", "C"):
            nodes = set(line.split("(")[0].split()[1:])
            assert not nodes & params, f"a net named like a parameter in: {line[:60]}"
    # the supplies, then the seven calibration-pair selects and the precharge at 0 (the lane in use, started
    # from its operating point)
    assert any(ln.startswith("Xlane") and ln.split()[-11:] == ["vsup", "0"] + ["0"] * 7 + ["0", "rx_lane"]
               for ln in joined.splitlines())


def test_ngspice_log_with_an_aborted_analysis_fails(tmp_path, monkeypatch):
    """run_ngspice reads the log: a 'timestep too small' abort fails even when ngspice exits 0."""
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'\n"
                    "echo 'run simulation(s) aborted'\necho 'x_done = 1'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(lane.BenchError):
        corner.run_ngspice(str(tmp_path / "run"), "* t\n", ["x_done"])
    fake.write_text("#!/bin/sh\necho 'other = 2'\nexit 0\n")
    with pytest.raises(lane.BenchError):                           # the expected figure is missing
        corner.run_ngspice(str(tmp_path / "run2"), "* t\n", ["x_done"])


def test_eye_plot_reads_the_run_and_fails_without_it(tmp_path):
    """docs/make_eye.py: the eye height in its title is the bench's measurement of the same samples; a
    run folder without its provenance or its files fails, and the caption names the run's tree."""
    import importlib.util

    from benchlib import provenance

    spec = importlib.util.spec_from_file_location("make_eye", os.path.join(lane.ROOT, "docs", "make_eye.py"))
    plot_eye = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot_eye)

    with pytest.raises(provenance.ProvenanceError):
        plot_eye.main(str(tmp_path / "tt"), str(tmp_path / "eye.png"))
    run = tmp_path / "tt"
    run.mkdir()
    (run / "model_out.json").write_text('{"lane": {"phase_s": 3.5e-9}}')
    with pytest.raises(provenance.ProvenanceError):                 # no provenance.json: nothing is drawn
        plot_eye.main(str(run), str(tmp_path / "eye.png"))
    prov = {"commit": "abc1234", "dirty": True, "ngspice": "ngspice-45", "kit": None, "python": {}}
    (run / "provenance.json").write_text(json.dumps(prov))
    with pytest.raises((FileNotFoundError, lane.BenchError)):
        plot_eye.main(str(run), str(tmp_path / "eye.png"))
    assert not (tmp_path / "eye.png").exists()
    text = plot_eye.caption("build/signoff/idryx/spec/lane/tt", "tt", provenance.read(str(run)))
    assert text == ("lane bench at tt (signoff run signoff/idryx.toml), commit abc1234, with changes not yet "
                    "committed;\nrun folder build/signoff/idryx/spec/lane/tt; docs/make_eye.py")


def test_trim_nets_put_each_code_on_its_comparators_lines():
    """Comparator c = 7*s + i gets its code's two's-complement bits on tr{s}_{i}_0..5, LSB first."""
    codes = [0] * 28
    codes[0], codes[9], codes[27] = 1, -1, -32
    nets = lane.trim_nets(codes).split()
    assert len(nets) == 168
    assert nets[0:6] == ["vsup", "0", "0", "0", "0", "0"]             # +1: LSB only
    assert nets[54:60] == ["vsup"] * 6                                 # -1 = 111111 (c = 9: slice 1, i = 2)
    assert nets[162:168] == ["0"] * 5 + ["vsup"]                       # -32 = 100000, the sign bit only
    assert all(n == "0" for k, n in enumerate(nets) if not (k < 6 or 54 <= k < 60 or k >= 162))
    with pytest.raises(lane.BenchError):
        lane.trim_nets([0] * 27)
    with pytest.raises(lane.BenchError):
        lane.trim_nets([32] + [0] * 27)


def test_the_run_in_symbol_order_takes_each_symbol_from_its_piece():
    """symbol_source: settling from piece 0, each counted symbol from the piece that counts it, the tail
    from the last piece; a symbol's slice is the same in its piece and in the run."""
    n_run = lane.SKIP_SYMBOLS + lane.CHUNKS * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    piece, local = lane.symbol_source(n_run)
    assert piece[0] == 0 and local[0] == 0
    edge = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK
    assert (piece[edge - 1], piece[edge]) == (0, 1)
    assert local[edge] == lane.SKIP_SYMBOLS                          # piece 1's first counted symbol
    assert piece[-1] == lane.CHUNKS - 1
    assert np.all(local % 4 == np.arange(n_run) % 4)
    length = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    assert local.max() == length - 1 and local.min() == 0
    cyc = lane.to_cycles(np.zeros((n_run, 7), dtype=int))
    assert cyc.shape[1] == 28 and (cyc.shape[0] * 4) % lane.WORD == 0


def test_pieces_default_and_asked():
    assert lane.pieces_asked({}) == lane.CHUNKS
    assert lane.pieces_asked({"IDRYX_LANE_PIECES": "6"}) == 6
    for bad in ("0", "-2", "two", "2.5", "65"):
        with pytest.raises(lane.BenchError):
            lane.pieces_asked({"IDRYX_LANE_PIECES": bad})


def test_channel_default_and_asked():
    assert lane.channel_asked({}) == "long"
    assert lane.channel_asked({"IDRYX_LANE_CHANNEL": ""}) == "long"
    assert lane.channel_asked({"IDRYX_LANE_CHANNEL": "short"}) == "short"
    assert lane.channel_asked({"IDRYX_LANE_CHANNEL": "long"}) == "long"
    assert lane.channel_asked({"IDRYX_LANE_CHANNEL": "mid6"}) == "mid6"
    assert lane.channel_asked({"IDRYX_LANE_CHANNEL": "mid8"}) == "mid8"
    for bad in ("Short", "medium", "1", " short", "mid7", "Mid6", "mid6 ", "mid", "chan_mid6", "6"):
        with pytest.raises(lane.BenchError, match="IDRYX_LANE_CHANNEL"):
            lane.channel_asked({"IDRYX_LANE_CHANNEL": bad})


def test_every_channel_the_bench_takes_is_a_committed_channel():
    """The bench's channels are channels/make_channels.py's, each with its subcircuit and record committed."""
    from channels import make_channels
    assert set(lane.lanespec.CHANNELS) == set(make_channels.CHANNELS)
    for name in lane.lanespec.CHANNELS:
        for ext in ("sp", "json"):
            assert os.path.isfile(os.path.join(lane.ROOT, "channels", f"chan_{name}.{ext}"))
    assert set(lane.lanespec.OWN_SETTING) == {"long", "short"}


def test_setting_default_and_asked():
    """Unset: the long and short channels' own settings; the mid channels have none and need it named; a named
    setting holds on every channel; a garbled one fails, naming the knob."""
    assert lane.setting_asked("long", {}) == "long"
    assert lane.setting_asked("short", {}) == "short"
    assert lane.setting_asked("long", {"IDRYX_LANE_SETTING": ""}) == "long"
    assert lane.setting_asked("short", {"IDRYX_LANE_SETTING": ""}) == "short"
    for channel in lane.lanespec.CHANNELS:
        for setting in ("long", "short"):
            assert lane.setting_asked(channel, {"IDRYX_LANE_SETTING": setting}) == setting
    for channel in ("mid6", "mid8"):
        for env in ({}, {"IDRYX_LANE_SETTING": ""}):
            with pytest.raises(lane.BenchError, match="IDRYX_LANE_SETTING is not set"):
                lane.setting_asked(channel, env)
    for bad in ("Long", "SHORT", "1", "0", " long", "long ", "mid6", "medium", "ctle_long"):
        for channel in ("long", "mid8"):
            with pytest.raises(lane.BenchError, match="IDRYX_LANE_SETTING"):
                lane.setting_asked(channel, {"IDRYX_LANE_SETTING": bad})


def test_mismatch_seed_default_and_asked():
    assert lane.seed_asked({}) == lane.lanespec.MISMATCH_SEED == 7001
    assert lane.seed_asked({"IDRYX_MISMATCH_SEED": ""}) == 7001
    assert lane.seed_asked({"IDRYX_MISMATCH_SEED": "7005"}) == 7005
    assert lane.seed_asked({"IDRYX_MISMATCH_SEED": "0"}) == 0
    for bad in ("7.5", "-3", "seven", " 7001", "7001 ", "7e3", "0x1b", "\uff17", "1" * 19):
        with pytest.raises(lane.BenchError, match="IDRYX_MISMATCH_SEED"):
            lane.seed_asked({"IDRYX_MISMATCH_SEED": bad})


def test_measure_mode_default_and_asked():
    assert lane.measure_asked({}) is None
    assert lane.measure_asked({"IDRYX_LANE_MEASURE": ""}) is None
    assert lane.measure_asked({"IDRYX_LANE_MEASURE": "offsets"}) == "offsets"
    for bad in ("Offsets", "offset", "1", "all", " offsets"):
        with pytest.raises(lane.BenchError, match="IDRYX_LANE_MEASURE"):
            lane.measure_asked({"IDRYX_LANE_MEASURE": bad})


CTLE_FIGS = {"ctle_out_offset_long_v": 0.004, "ctle_tap_offset_long_v": -0.001, "dc_gain_long_db": 6.020599913,
             "ctle_out_offset_short_v": -0.003, "ctle_tap_offset_short_v": 0.0005, "dc_gain_short_db": 0.0}


def test_the_ctle_offset_at_its_outputs_and_referred_to_its_own_input():
    got = lane.ctle_offsets(CTLE_FIGS)
    assert got["ctle_offset_long_mv"] == pytest.approx(4.0)
    # 4 mV over a gain of 2 is 2 mV at the pads, of which -1 mV comes from them: 3 mV the CTLE's own
    assert got["ctle_offset_in_long_mv"] == pytest.approx(3.0, abs=1e-6)
    assert got["ctle_offset_short_mv"] == pytest.approx(-3.0)
    assert got["ctle_offset_in_short_mv"] == pytest.approx(-3.5, abs=1e-6)


@pytest.mark.parametrize("name", sorted(CTLE_FIGS))
def test_a_missing_or_non_finite_ctle_figure_fails(name):
    with pytest.raises(lane.BenchError, match=name):
        lane.ctle_offsets({k: v for k, v in CTLE_FIGS.items() if k != name})
    with pytest.raises(lane.BenchError, match=name):
        lane.ctle_offsets(dict(CTLE_FIGS, **{name: float("nan")}))


def test_the_ctle_offset_lines_measure_both_settings_after_their_own_operating_point():
    lines = lane.CTLE_OFFSET_LINES
    assert lines[0] == "op"
    printed = [ln.split()[1] for ln in lines if ln.startswith("print ")]
    assert set(printed) <= set(lane.CTLE_OFFSET_FIGURES) and len(printed) == 4
    assert "let ctle_out_offset_long_v = v(outp_l) - v(outn_l)" in lines
    assert "let ctle_tap_offset_short_v = v(tapp_s) - v(tapn_s)" in lines
    # the deck's own nets: each node named exists in the ctle bench
    deck = open(os.path.join(lane.ROOT, "benches", "ctle.sp")).read()
    for node in re.findall(r"v\((\w+)\)", " ".join(lines)):
        assert re.search(rf"\s{node}\s", deck), node


LINEAR_CURVE = np.arange(-32, 32) * 0.004        # 4 mV a code, -128..+124 mV


def test_the_wanted_trim_code_cancels_the_untrimmed_error_at_the_scale():
    thr0 = np.zeros(28)
    tgt = np.zeros(28)
    thr0[0] = -0.020            # 20 mV low: a shift of +20 mV, code +5
    thr0[1] = 0.020             # 20 mV high: code -5 (a swapped sign would give +5)
    thr0[7] = -0.020            # slice 1 at gain 0.5: 10 mV at the held node, code +2.5
    thr0[2] = -0.020            # scale 2: code +2.5
    scale = np.ones(28)
    scale[2] = 2.0
    gains = [1.0, 0.5, 1.0, 1.0]
    w = references.wanted_trim_codes(thr0, tgt, gains, scale, LINEAR_CURVE)
    assert w[0] == pytest.approx(5) and w[1] == pytest.approx(-5)
    assert w[7] == pytest.approx(2.5) and w[2] == pytest.approx(2.5)
    assert np.all(w[[3, 4, 5, 6]] == 0) and references.trims_outside(w) == 0


def test_wanted_codes_beyond_the_trim_range_go_on_at_the_end_steps_and_are_counted():
    thr0 = np.zeros(28)
    thr0[0] = -0.200            # +200 mV: 31 + (200 - 124) / 4 = 50
    thr0[1] = 0.200             # -200 mV: -32 - (200 - 128) / 4 = -50
    thr0[2] = -0.1258           # 31.45: rounds to 31, inside
    thr0[3] = -0.1262           # 31.55: outside
    thr0[4] = 0.1298            # -32.45: inside
    thr0[5] = 0.1302            # -32.55: outside
    w = references.wanted_trim_codes(thr0, np.zeros(28), np.ones(4), np.ones(28), LINEAR_CURVE)
    assert w[0] == pytest.approx(50) and w[1] == pytest.approx(-50)
    assert w[2] == pytest.approx(31.45) and w[4] == pytest.approx(-32.45)
    assert references.trims_outside(w) == 4
    with pytest.raises(lane.BenchError):
        references.trims_outside([])
    with pytest.raises(lane.BenchError):
        references.trims_outside([0.0, float("nan")])
    with pytest.raises(lane.BenchError):
        references.wanted_trim_codes(np.zeros(27), np.zeros(28), np.ones(4), np.ones(28), LINEAR_CURVE)
    with pytest.raises(lane.BenchError):
        references.wanted_trim_codes(thr0, np.zeros(28), np.ones(4), np.zeros(28), LINEAR_CURVE)


def test_the_measured_thresholds_as_the_model_s_comparators_at_the_held_node():
    thr = np.arange(28) * 0.001
    theta = references.measured_theta(thr, [1.0, 2.0, 0.5, 1.0])
    assert theta.shape == (4, 7)
    assert theta[0, 3] == pytest.approx(0.003)          # slice 0, comparator 3: c = 3
    assert theta[1, 0] == pytest.approx(2 * 0.007)      # slice 1 at gain 2: c = 7
    assert theta[2, 6] == pytest.approx(0.5 * 0.020)    # slice 2 at gain 0.5: c = 20
    with pytest.raises(lane.BenchError):
        references.measured_theta(thr[:27], np.ones(4))
    with pytest.raises(lane.BenchError):
        references.measured_theta(thr, [1.0, 0.0, 1.0, 1.0])


def test_lane_deck_takes_the_channel_and_its_setting(monkeypatch):
    """The short deck includes and instantiates the short channel and drives rx_lane's `long` port (its
    seventh) low; the long deck, the long channel with `long` at the supply; each mid channel in either setting
    includes and instantiates that channel alone, with the port as the setting asks."""
    monkeypatch.setattr(lane, "header_and_cells", lambda: "")
    model_out = {"phase_s": 3.5e-9, "span_code": 3, "trims": [0] * 28}
    figures = {"clk_delay_fall_ps": 23.0, "th_aperture_ps": -16.0, "th_track_delay_ps": 17.0}
    cases = [("short", False, "0"), ("long", True, "vsup")]
    cases += [(ch, st, "vsup" if st else "0") for ch in ("mid6", "mid8") for st in (True, False)]
    for channel, long_setting, net in cases:
        text, _, _ = lane.lane_deck(np.zeros(10, dtype=int), model_out, figures, VDD, channel=channel,
                                    long_setting=long_setting)
        assert text.splitlines()[0] == f"* Idryx lane: PAM4 PRBS7, {channel} channel, rx_lane in transistors"
        inc = [ln for ln in text.splitlines() if ln.startswith(".include") and "/channels/" in ln]
        assert len(inc) == 1 and inc[0].endswith(f"/channels/chan_{channel}.sp")
        assert os.path.isfile(inc[0].split()[1])
        for other in set(lane.lanespec.CHANNELS) - {channel}:
            assert f"chan_{other}" not in text
        assert re.search(rf"^Xch txp txn padp padn chan_{channel}$", text, re.M)
        xlane = [ln for ln in text.splitlines() if ln.startswith("Xlane")]
        assert len(xlane) == 1 and xlane[0].split()[7] == net
    for bad in ("medium", "mid7", None):
        with pytest.raises(lane.BenchError):
            lane.lane_deck(np.zeros(10, dtype=int), model_out, figures, VDD, channel=bad)


def test_stream_follows_the_number_of_pieces():
    """Six pieces: each counted symbol comes from its own piece, in order."""
    n_pieces, count, skip = 6, lane.COUNT_PER_CHUNK, lane.SKIP_SYMBOLS
    length = skip + count + lane.TAIL_SYMBOLS
    n_run = skip + n_pieces * count + lane.TAIL_SYMBOLS
    results = []
    for c in range(n_pieces):
        n_idx = np.arange(length)
        g = c * count + n_idx                       # the run's symbol index of each local symbol
        therm = np.zeros((length, 7), dtype=int)
        results.append((n_idx, therm, None, g.astype(float), 10.0 * c + 0 * g))
    therm, vin, vhold = lane.stream(results, n_run)
    assert np.array_equal(vin, np.arange(n_run, dtype=float))
    piece = np.clip((np.arange(n_run) - skip) // count, 0, n_pieces - 1)
    assert np.array_equal(vhold, 10.0 * piece)


def test_the_ctle_bench_carries_the_lane_s_draws():
    """In the lane bench the ctle bench's CTLE, bias and track-and-hold loads get the offsets that the lane's
    own devices draw: the same device, the same offset."""
    from benchlib import mismatch
    from test_mismatch import cells_text
    cells = cells_text()
    bench = {}
    for line in lane.ctle_bench_mismatch(cells, 7001, 0.015):
        m = re.match(r"alter @n\.([a-z0-9_.]+)\[delvtrand\]=(\S+)$", line)
        assert m, line
        bench[m.group(1)] = float(m.group(2))
    lane_names = lane.lane_devices(cells)
    lane_off = {n: float(f"{mismatch.draw(7001, n, 0.015):.6e}") for n in lane_names}
    ctle_devices = [n for n in lane_names if n.startswith("xlane.xafe.xctle.")]
    assert ctle_devices
    for n in ctle_devices:
        rel = n[len("xlane.xafe.xctle"):]
        assert bench["xctle_l" + rel] == lane_off[n]
        assert bench["xctle_s" + rel] == lane_off[n]
    for n in lane_names:
        if n.startswith("xlane.xs2.xth."):
            assert bench["xth2_l" + n[len("xlane.xs2.xth"):]] == lane_off[n]
    bias = [n for n in lane_names if n.startswith("xlane.xafe.xbias.")]
    assert bias
    for n in bias:
        assert bench["xbias_l" + n[len("xlane.xafe.xbias"):]] == lane_off[n]


def test_control_lines_go_first_in_the_control_block():
    body = "V1 a 0 1\n.control\nop\nprint v(a)\n.endc"
    out = corner.with_control_lines(body, ["alter @n.x.n1[delvtrand]=1e-3"])
    assert out.splitlines()[2] == "alter @n.x.n1[delvtrand]=1e-3" and out.splitlines()[3] == "op"
    assert corner.with_control_lines(body, []) == body
    with pytest.raises(lane.BenchError):
        corner.with_control_lines("V1 a 0 1\nop", ["x"])


def test_least_headroom_picks_the_worse_device_and_instant_after_settling():
    t = np.linspace(0, 10e-9, 1001)
    vds_p = 0.20 - 0.10 * np.sin(2 * np.pi * 1e9 * t)      # least 0.10 V
    vds_n = 0.20 + 0.05 * np.sin(2 * np.pi * 1e9 * t)      # least 0.15 V
    sat_p = np.full_like(t, 0.115)
    sat_n = np.full_like(t, 0.110)
    h, name, v, s = lane.least_headroom(t, {"a": (vds_p, sat_p), "b": (vds_n, sat_n)}, 1e-9)
    assert h == pytest.approx(0.10 - 0.115, abs=1e-4) and v == pytest.approx(0.10, abs=1e-4) and s == 0.115
    assert name == "a"
    # the devices swapped: the same figure, now from the other name
    h2, name2, v2, s2 = lane.least_headroom(t, {"a": (vds_n, sat_n), "b": (vds_p, sat_p)}, 1e-9)
    assert h2 == pytest.approx(0.10 - 0.115, abs=1e-4) and s2 == 0.115 and name2 == "b"
    # a dip before the settling time does not count
    dip = vds_n.copy()
    dip[10] = 0.0
    assert lane.least_headroom(t, {"a": (dip, sat_n)}, 1e-9)[0] == pytest.approx(0.15 - 0.110, abs=1e-4)
    with pytest.raises(lane.BenchError):
        lane.least_headroom(t, {"a": (vds_p, sat_p), "b": (vds_n[:-1], sat_n[:-1])}, 0.0)
    with pytest.raises(lane.BenchError):
        lane.least_headroom(t, {"a": (vds_p * np.nan, sat_p)}, 0.0)
    with pytest.raises(lane.BenchError):
        lane.least_headroom(t, {"a": (vds_p, sat_p)}, 20e-9)
    with pytest.raises(lane.BenchError):
        lane.least_headroom(t, {}, 0.0)


def test_ctle_headroom_reads_each_device_between_its_own_nodes():
    """A PMOS's Vds is its source less its drain, an NMOS's its drain less its source; the pair and the loop
    are judged apart. Each node carries a distinct level, so a swapped node or sign moves a figure."""
    t = np.linspace(0, 1e-9, 11)
    lv = {"sp": 0.20, "sn": 0.18, "dp": 0.60, "dn": 0.55, "ot": 0.45, "da": 0.21, "db": 0.22, "pe": 0.40,
          "pb": 0.47, "sc": 0.04, "sd": 0.05, "sf": 0.66, "vcm": 0.37, "vdd": 0.70}
    cols = {n: np.full_like(t, v) for n, v in lv.items()}
    for d in lane.HEAD_DEVICES:
        cols[f"sat_{d}"] = np.full_like(t, 0.05)
    cols["sat_nin"] = np.full_like(t, 0.30)            # NIN: Vds 0.60 - 0.18 = 0.42, headroom 0.12
    cols["sat_npb"] = np.full_like(t, 0.10)            # NPB: Vds 0.45 - 0.22 = 0.23, headroom 0.13
    cols["sat_npt"] = np.full_like(t, 0.20)            # NPT: Vds 0.70 - 0.45 = 0.25, headroom 0.05
    pair, loop = lane.ctle_headroom(t, cols, 0.0)
    assert pair[1] == "nin" and pair[0] == pytest.approx(0.12) and pair[2] == pytest.approx(0.42)
    assert loop[1] == "npt" and loop[0] == pytest.approx(0.05) and loop[2] == pytest.approx(0.25)
    vds = lane.device_vds(cols)
    # the output mirrors read from their source resistors' nodes, not the rails
    assert vds["nip"] == pytest.approx(0.35) and vds["npf"] == pytest.approx(0.29) and vds["nmd"] == pytest.approx(0.32)
    assert vds["nmc"] == pytest.approx(0.36)
    assert vds["npa"] == pytest.approx(0.24) and vds["nkd"] == pytest.approx(0.47)
    assert len(lane.TAIL_PROBES) == len(lane.TAIL_NAMES)


# ---------------------------------------------------------------- the gated count's window

def test_counted_window_is_every_word_of_the_pieces_counted_symbols():
    """CHUNKS pieces of 48 counted symbols after one settling word: words 1..12, 384 bits; each word's symbols
    all come from a piece's counted part (symbol_source), none from the settling or the tail."""
    first, last = lane.counted_window(lane.CHUNKS)
    assert (first, last) == (1, 12) and lane.CHUNKS == 4
    n_run = lane.SKIP_SYMBOLS + lane.CHUNKS * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    piece, local = lane.symbol_source(n_run)
    for w in range(first, last + 1):
        g = np.arange(w * 16, (w + 1) * 16)
        assert np.all(local[g] >= lane.SKIP_SYMBOLS), f"word {w} holds settling symbols"
        assert np.all(local[g] < lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK), f"word {w} holds tail symbols"
    # the words just outside are not all counted symbols
    assert np.any(local[np.arange(0, 16)] < lane.SKIP_SYMBOLS)
    assert (last + 1) * 16 + 16 > n_run
    assert lane.counted_window(6) == (1, 18)
    words = lane.piece_words(lane.CHUNKS)
    assert words == [list(range(1, 4)), list(range(4, 7)), list(range(7, 10)), list(range(10, 13))]
    with pytest.raises(lane.BenchError):
        lane.piece_words(2, count=90)                     # not whole words
    with pytest.raises(lane.BenchError):
        lane.counted_window(2, skip=0)                    # no settling: the pipeline is not full


def known_stream(seed=5):
    """A PRBS-like run of 14 words, its decisions equal but for one bit in the first and one symbol two Gray
    bits off in the last counted word (1 and 12), and one bit in a word outside (13)."""
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 4, 16 * 14)
    dec = sent.copy()
    dec[16 + 3] = {0: 1, 1: 0, 2: 3, 3: 2}[int(sent[16 + 3])]        # one Gray bit: the first counted word
    dec[12 * 16 + 15] = {0: 2, 1: 3, 2: 0, 3: 1}[int(sent[12 * 16 + 15])]   # two bits: the last word's end
    dec[13 * 16] = {0: 1, 1: 0, 2: 3, 3: 2}[int(sent[13 * 16])]     # outside the window
    return sent, dec


def test_window_count_counts_every_word_of_the_window_at_the_fixed_latency():
    sent, dec = known_stream()
    words = [w for ws in lane.piece_words(4) for w in ws]
    got = lane.window_count(sent, dec, words, 1, 12)
    assert (got["bit_errors"], got["bits_checked"]) == (3, 384)
    assert got["per_word"][1] == 1 and got["per_word"][12] == 2 and sum(got["per_word"].values()) == 3
    # a slip of one symbol (the latency wrong by one) shows as errors
    slipped = lane.window_count(sent, np.roll(dec, 1), words, 1, 12, lag=0)
    assert slipped["bit_errors"] > 50
    # in the other order (errors only in the middle) the edges count none
    sent2, dec2 = known_stream()
    dec2[:] = sent2
    dec2[6 * 16 + 2] = {0: 1, 1: 0, 2: 3, 3: 2}[int(sent2[6 * 16 + 2])]
    got2 = lane.window_count(sent2, dec2, words, 1, 12)
    assert got2["bit_errors"] == 1 and got2["per_word"][1] == got2["per_word"][12] == 0


@pytest.mark.parametrize("words", [
    list(range(2, 13)),                   # the first word left out
    list(range(1, 12)),                   # the last word left out
    list(range(1, 7)) + list(range(6, 13)),   # a word counted twice (two pieces overlapping)
    list(range(1, 6)) + list(range(7, 13)),   # a word inside left out (a gap between pieces)
    list(range(1, 14)),                   # a word beyond the window (the tail's)
])
def test_window_count_fails_on_a_word_left_out_or_counted_twice(words):
    sent, dec = known_stream()
    with pytest.raises(lane.BenchError):
        lane.window_count(sent, dec, words, 1, 12)


def test_window_count_fails_past_the_decisions():
    sent, dec = known_stream()
    with pytest.raises(lane.BenchError):
        lane.window_count(sent, dec[:12 * 16], list(range(1, 13)), 1, 12)


def test_a_lost_lock_fails_and_a_clean_checker_passes():
    good = {"lock": 1, "lost_words": 0, "bit_errors": 2, "bits_checked": 320}
    assert lane.checker_failures(good) == []
    lost = dict(good, lost_words=2)
    msg = lane.checker_failures(lost)
    assert len(msg) == 1 and "lost its lock inside the counted window" in msg[0]
    assert len(lane.checker_failures(dict(good, lock=0))) == 1
    assert len(lane.checker_failures({"lock": 1, "bit_errors": 0, "bits_checked": 320})) == 1   # no count
    assert len(lane.checker_failures({})) >= 3


def level_case(seed=3):
    """A synthetic run for lane.level_figures: 64 symbols before the window (16..111, 96 symbols) and after it,
    every slice with every level inside it. Held levels: slice 0 at -0.3, -0.1, +0.1, +0.3 V with one level-1
    sample at +20 mV and one at -20 mV (its mean kept), slice 1 outer-compressed (-0.26, -0.1, +0.1, +0.26),
    slice 2 the same as slice 0 less the spread, +20 mV, slice 3 half slice 0's less the spread; the T/H input
    -0.26, -0.1, +0.1, +0.26 for every slice; every sample outside the window garbled (+5 V, the levels inverted
    for the input); codes 2 level + 0 or 1 (the reset taps decide the sent level)."""
    rng = np.random.default_rng(seed)
    n, window = 176, slice(16, 112)
    seq = rng.integers(0, 4, n)
    seq[16:32] = np.tile(np.arange(4), 4)                # every slice and level in the window
    means = np.array([[-0.3, -0.1, 0.1, 0.3], [-0.26, -0.1, 0.1, 0.26], [-0.28, -0.08, 0.12, 0.32],
                      [-0.15, -0.05, 0.05, 0.15]])
    idx = np.arange(n)
    vhold = means[idx % 4, seq].copy()
    ones = np.flatnonzero((idx % 4 == 0) & (seq == 1) & (idx >= 16) & (idx < 112))
    vhold[ones[0]] += 0.02
    vhold[ones[1]] -= 0.02
    vin = np.array([-0.26, -0.1, 0.1, 0.26])[seq]
    outside = (idx < 16) | (idx >= 112)
    vhold[outside] = 5.0
    vin[outside] = -vin[outside]
    codes = 2 * seq + rng.integers(0, 2, n)
    thr_t = np.array([(i - 3) * 0.05 + s * 0.001 for s in range(4) for i in range(7)])
    gains = np.array([0.9, 0.95, 1.0, 1.05])
    count = {"window": window, "vin": vin, "vhold": vhold, "codes": codes}
    return seq, count, thr_t, gains


def test_level_figures_known_answers():
    seq, count, thr_t, gains = level_case()
    got = lane.level_figures(seq, count, thr_t, gains, [0, 64, 0, 0, 0], 0)
    assert float(got["rlm_th_in"]) == pytest.approx(2 - 3 / 2.6, abs=1e-4)            # 0.8462
    rlm = [float(got[f"rlm_held_slice{s}"]) for s in range(4)]
    assert rlm == pytest.approx([1.0, 2 - 3 / 2.6, 1.0, 1.0], abs=1e-4)
    assert got["rlm_held_min"] == "0.8462"
    # the fitted levels (no ISI in this run): the same RLM, slice 0's two perturbed samples aside
    assert float(got["rlm_fit_th_in"]) == pytest.approx(2 - 3 / 2.6, abs=1e-4)
    fit = [float(got[f"rlm_fit_held_slice{s}"]) for s in range(4)]
    assert fit[1:] == pytest.approx([2 - 3 / 2.6, 1.0, 1.0], abs=1e-4)
    assert fit[0] == pytest.approx(1.0, abs=0.05)
    assert float(got["rlm_fit_held_min"]) == pytest.approx(min(fit), abs=1e-4)
    # slice 0: eye centres from the edges -210, +10, +200 mV (level 1 spans -120..-80 mV), from the means
    # -200, 0, +200; slice 1: -180, 0, +180; slice 2: -180, +20, +220; slice 3: -100, 0, +100
    want_edges = [[-210, 10, 200], [-180, 0, 180], [-180, 20, 220], [-100, 0, 100]]
    want_means = [[-200, 0, 200], [-180, 0, 180], [-180, 20, 220], [-100, 0, 100]]
    for s in range(4):
        for j in range(3):
            assert float(got[f"eye_centre_slice{s}_{j}_mv"]) == pytest.approx(want_edges[s][j], abs=1e-3)
            assert float(got[f"mean_centre_slice{s}_{j}_mv"]) == pytest.approx(want_means[s][j], abs=1e-3)
            # comparator k = 2j - 2 (bit 2j + 1) of slice s: (2j - 2) 50 mV + s mV at the slice input, times g_s
            thr = gains[s] * ((2 * j - 2) * 50 + s)
            assert float(got[f"thr_at_trims_slice{s}_{j}_mv"]) == pytest.approx(thr, abs=1e-3)
            assert float(got[f"centre_minus_thr_slice{s}_{j}_mv"]) == pytest.approx(want_edges[s][j] - thr,
                                                                                     abs=1e-3)
    # the reset taps decide every symbol with k = -2, 0, +2
    assert [got[f"slicer_moved_{j}"] for j in range(3)] == ["0", "0", "0"]
    # a DFE tap of 70 moves every boundary's comparator for every symbol (r = -70 s_prev is never 0): each count
    # is the counted symbols sent at level j or j + 1
    moved = lane.level_figures(seq, count, thr_t, gains, [0, 64, 0, 0, 0], 70)
    lev = seq[count["window"]]
    assert [int(moved[f"slicer_moved_{j}"]) for j in range(3)] == [int(np.sum((lev == j) | (lev == j + 1)))
                                                                   for j in range(3)]


def test_level_figures_fail_on_a_missing_level_or_garbled_input():
    seq, count, thr_t, gains = level_case()
    idx = np.arange(seq.size)
    # slice 2 without level 3 in the window
    seq2 = np.where((idx % 4 == 2) & (seq == 3), 2, seq)
    with pytest.raises(ValueError):
        lane.level_figures(seq2, count, thr_t, gains, [0, 64, 0, 0, 0], 0)
    nan = dict(count, vhold=np.where(idx == 40, np.nan, count["vhold"]))
    with pytest.raises(ValueError):
        lane.level_figures(seq, nan, thr_t, gains, [0, 64, 0, 0, 0], 0)
    with pytest.raises(references.BenchError):
        lane.level_figures(seq, count, thr_t[:27], gains, [0, 64, 0, 0, 0], 0)
    with pytest.raises(references.BenchError):
        lane.level_figures(seq, count, thr_t, -gains, [0, 64, 0, 0, 0], 0)
    with pytest.raises(ValueError):
        lane.level_figures(seq, dict(count, codes=count["codes"] + 1), thr_t, gains, [0, 64, 0, 0, 0], 0)


def stub_lane(tmp_path, monkeypatch, lost_words=0, finished=True, spans=(3,)):
    """lane.main() with every simulation stubbed: the RTL settles at the span codes `spans` in turn (one a
    training), its training finishes or not, its checker loses `lost_words` words. Returns the spans measured,
    the trainings' names, the seeds that the mismatch was drawn under and the transient decks built."""
    n_run = lane.SKIP_SYMBOLS + lane.CHUNKS * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    seq = np.asarray(lane.prbs.prbs7_symbols(n_run, seed=lane.PRBS_SEED))
    therm = (np.arange(7)[None, :] < np.array([1, 3, 4, 6])[seq][:, None]).astype(int)

    for k, v in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt",
                 "SIGNOFF_NOISE_RMS": "0.002", "SIGNOFF_JITTER_UI": "0.02", "SIGNOFF_CWIRE": "1.5e-16",
                 "SIGNOFF_VTSIGMA": "0.015", "SIGNOFF_NETLIST": str(tmp_path / "cells.sp")}.items():
        monkeypatch.setenv(k, v)
    (tmp_path / "cells.sp").write_text("* cells\n")
    monkeypatch.setattr(lane.sys, "argv", ["lane.py"])
    seen = {"measured": [], "trained": [], "seeds": [], "decks": 0}

    def ctle_mismatch(cells, seed, sigma):
        seen["seeds"].append(("ctle", seed))
        return []

    monkeypatch.setattr(lane, "ctle_bench_mismatch", ctle_mismatch)
    # the CTLE: 2 mV at its outputs (long), 0.5 mV at the pads, dc gain 2 (6.0206 dB): 0.5 mV its own at the input
    ctle = {"ctle_out_offset_long_v": 0.002, "ctle_tap_offset_long_v": 0.0005, "dc_gain_long_db": 6.020599913,
            "ctle_out_offset_short_v": -0.001, "ctle_tap_offset_short_v": 0.0, "dc_gain_short_db": 0.0}
    monkeypatch.setattr(lane, "start", lambda work, control: (dict(ctle, out_cm_v=0.5, clk_delay_fall_ps=23.0,
                                                                   th_track_delay_ps=17.0), str(tmp_path),
                                                              lane.Phases(work)))
    settings = {"span": 3, "trims": [0] * 28, "ffe": [0, 64, 0, 0, 0], "d1": 0, "phase_code": 0}
    ev = {"phase_s": 60e-12, "eye_th_in_mv": 100.0, "eye_th_in_late_mv": 95.0, "eye_flash_mv": 80.0, "trim_residue_worst_mv": 1.0,
          "ser": 2e-20}
    zeros = np.zeros(28)
    monkeypatch.setattr(lane.offsets, "trim_curve", lambda figures: np.linspace(-0.14, 0.14, 64))

    def at_thresholds(inputs, figures, ev, settings, theta, channel):
        assert theta.shape == (4, 7) and np.allclose(theta, 0.001)
        return {"ser": 3e-19, "margin_mv": 41.5}

    monkeypatch.setattr(references, "model_at_thresholds", at_thresholds)

    def measure(work, span, *a):
        seen["measured"].append(span)
        # second probe codes 1, the logic's trims 0: every threshold at the trims is measured in the check
        return {"span": span, "targets": zeros, "thr0": zeros, "thr0_model": zeros, "gains": np.ones(4),
                "c1": [0] * 28, "thr1": zeros, "c2": [1] * 28, "thr2": zeros, "res2": zeros + 0.00075, "scale": np.ones(28),
                "held": 0, "transients": 0}

    def train(*a, name=None, must_finish=True, **k):
        assert must_finish is False
        seen["trained"].append(name)
        st = dict(settings, span=spans[min(len(seen["trained"]), len(spans)) - 1])
        res = {"finished": finished}
        if finished:
            res["training_symbols"] = 50000
        return st, ev, res

    monkeypatch.setattr(references, "measure_span", measure)
    monkeypatch.setattr(references, "model_comparators", lambda measured, figures, span: (np.zeros((4, 28)),
                                                                                           np.ones(28), np.ones(4)))
    monkeypatch.setattr(lane.backend, "held_figures", lambda inputs, figures: {"held_fit_rms_mv": 5.25})
    monkeypatch.setattr(lane.backend, "lane_settings", train)
    def thresholds(work, tag, codes, span, centre, half, steps, run, **k):
        seen["seeds"].append((tag, run.seed))
        return {"thr": zeros + 0.001, "res": zeros + 0.001}

    monkeypatch.setattr(lane.slices, "thresholds", thresholds)
    monkeypatch.setattr(lane, "clock_delays", lambda folder, t_fall0, vdd: np.full(4, 25e-12))
    monkeypatch.setattr(lane.blocks, "bench_clock_fall_s", lambda t, figures: t)
    monkeypatch.setattr(lane, "header_and_cells", lambda: "")
    monkeypatch.setattr(lane, "lane_devices", lambda text: [])
    monkeypatch.setattr(lane.mismatch, "alter_lines", lambda *a: [])

    def piece(c):
        lo = c * lane.COUNT_PER_CHUNK
        length = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
        th = therm[lo:lo + length]
        v = np.where(seq[lo:lo + length] > 1, 0.1, -0.1) * (1 + seq[lo:lo + length])
        return np.arange(length), th, None, v, v, ((0.05, "nip", 0.1, 0.05), (0.08, "npt", 0.2, 0.12))

    def deck(*a, **k):
        seen["decks"] += 1
        return "deck", 0.0, 1.0

    monkeypatch.setattr(lane, "lane_deck", deck)
    monkeypatch.setattr(lane, "run_ngspice", lambda folder, text, expect: {})
    monkeypatch.setattr(lane, "op_log_lines", lambda folder: [])
    monkeypatch.setattr(lane, "check_operating_point", lambda op, f: {
        "op_term_vcm_v": 0.35, "op_term_vcm_dev_v": 0.0, "op_out_cm_v": 0.5, "op_out_cm_dev_v": 0.0})
    monkeypatch.setattr(lane, "capture", lambda folder, *a, **kw: piece(int(os.path.basename(folder)[4:])))
    rtl_lost = {}

    def fake_replay(cycles, ffe, d1, folder, check_words):
        dec = seq.copy()
        pad = np.full(cycles.shape[0] * 4 - dec.size, dec[-1])
        rtl_lost.update(decisions=np.concatenate([dec, pad]), lock=1, bit_errors=1, bits_checked=256,
                        lost_words=lost_words, words=cycles.shape[0] // 4)
        return rtl_lost

    monkeypatch.setattr(lane.replay, "replay", fake_replay)
    monkeypatch.setattr(lane.equaliser, "equalise", lambda codes, ffe, d1: rtl_lost["decisions"])
    return seen


def figures_printed(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_a_lost_lock_fails_the_bench_after_its_figures(tmp_path, monkeypatch, capsys):
    """main() on a stubbed run whose checker lost its lock: the figures are printed, then the bench fails
    with a message that says so."""
    stub_lane(tmp_path, monkeypatch, lost_words=2)
    with pytest.raises(lane.BenchError, match="lost its lock inside the counted window"):
        lane.main()
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert figs["bit_errors"] == "0" and figs["bits_checked"] == "384"
    assert figs["checker_bit_errors"] == "1" and figs["checker_bits_checked"] == "256"
    assert figs["checker_lost_lock_words"] == "2"
    assert (figs["window_first_word"], figs["window_last_word"]) == ("1", "12")
    assert float(figs["worst_trimmed_mv"]) == pytest.approx(1.0) and float(figs["worst_untrimmed_mv"]) == 0.0
    assert figs["rtl_training_finished"] == "1" and figs["rtl_training_symbols"] == "50000"
    assert figs["spans_measured"] == "1" and "cpu_s" in figs and "cpu_s_training" in figs


def test_a_span_the_rtl_settles_on_is_measured_and_trained_again(tmp_path, monkeypatch, capsys):
    # the nominal model settles at 3, the fitted one at 2: span 2 is measured, the RTL trained again
    seen = stub_lane(tmp_path, monkeypatch, spans=(3, 2, 2))
    lane.main()
    figs = figures_printed(capsys)
    assert seen["measured"] == [3, 2] and seen["trained"] == ["nominal", "lane0", "lane1"]
    assert figs["spans_measured"] == "2" and figs["span_code"] == "2" and figs["offsets_span_code"] == "2"


def test_only_the_nominal_model_s_span_is_measured_not_the_reset_span(tmp_path, monkeypatch, capsys):
    # the nominal model settles at 2 (the reset span is 3): span 2 alone is measured, and the fitted RTL settles
    # there too, so nothing more is measured
    seen = stub_lane(tmp_path, monkeypatch, spans=(2, 2))
    lane.main()
    figs = figures_printed(capsys)
    assert seen["measured"] == [2] and seen["trained"] == ["nominal", "lane0"]
    assert figs["span_code"] == "2" and figs["spans_measured"] == "1"


def test_a_fitted_model_that_settles_on_the_other_measured_span_is_trained_for_it(tmp_path, monkeypatch, capsys):
    seen = stub_lane(tmp_path, monkeypatch, spans=(2, 3, 3))
    lane.main()
    figs = figures_printed(capsys)
    assert sorted(seen["measured"]) == [2, 3] and seen["trained"] == ["nominal", "lane0", "lane1"]
    assert figs["span_code"] == "3" and figs["offsets_span_code"] == "3"


def test_a_training_that_did_not_finish_still_counts_the_lane_and_says_so(tmp_path, monkeypatch, capsys):
    stub_lane(tmp_path, monkeypatch, finished=False)
    lane.main()
    figs = figures_printed(capsys)
    assert figs["rtl_training_finished"] == "0" and "rtl_training_symbols" not in figs
    assert figs["bits_checked"] == "384"


def test_the_whole_lane_prints_its_pieces_the_model_at_the_measured_thresholds_and_the_ctle_offset(
        tmp_path, monkeypatch, capsys):
    seen = stub_lane(tmp_path, monkeypatch)
    lane.main()
    figs = figures_printed(capsys)
    assert figs["lane_pieces_run"] == str(lane.CHUNKS) and seen["decks"] == lane.CHUNKS
    assert figs["bits_checked"] == "384" and figs["mismatch_seed"] == "7001"
    assert float(figs["model_ser_measured_long"]) == pytest.approx(3e-19)
    assert float(figs["model_ser_fitted_long"]) == pytest.approx(2e-20)
    assert float(figs["model_margin_measured_long_mv"]) == pytest.approx(41.5)
    assert float(figs["ctle_offset_long_mv"]) == pytest.approx(2.0)
    assert float(figs["ctle_offset_in_long_mv"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figs["ctle_offset_short_mv"]) == pytest.approx(-1.0)
    assert figs["trims_wanted_outside"] == "0"
    assert float(figs["held_fit_rms_mv"]) == pytest.approx(5.25)          # the model's held response
    # the pieces' CTLE headroom (pair 50 mV at Vds 100 mV, vdssat 50 mV; loop 80 mV), the least over the pieces
    assert (figs["ctle_pair_headroom_mv"], figs["ctle_pair_vds_min_mv"], figs["ctle_pair_vdsat_mv"],
            figs["ctle_loop_headroom_mv"]) == ("50.00", "100.00", "50.00", "80.00")
    assert {s for _, s in seen["seeds"]} == {lane.lanespec.MISMATCH_SEED}
    # the levels' figures from the pieces' samples: the stub's levels -0.1, -0.2, +0.3, +0.4 V (levels 0 and 1
    # out of order) at the input and held: Vmid 0.15, ES1 = 1.4, ES2 = 0.6, RLM = 2 - 4.2
    assert figs["rlm_th_in"] == "-2.2000" and figs["rlm_held_min"] == "-2.2000"
    assert all(figs[f"rlm_held_slice{s}"] == "-2.2000" for s in range(4))
    # the check's thresholds (1 mV at the slice input, gains 1), the eyes' centres between the levels
    assert all(figs[f"thr_at_trims_slice{s}_{j}_mv"] == "1.000" for s in range(4) for j in range(3))
    assert [figs[f"eye_centre_slice0_{j}_mv"] for j in range(3)] == ["-150.000", "50.000", "350.000"]
    assert figs["centre_minus_thr_slice3_2_mv"] == "349.000"
    assert [figs[f"slicer_moved_{j}"] for j in range(3)] == ["0", "0", "0"]


def test_the_whole_lane_says_each_phase_s_progress_with_its_count(tmp_path, monkeypatch, capsys):
    stub_lane(tmp_path, monkeypatch)
    lane.main()
    err = capsys.readouterr().err.splitlines()
    for line in ("lane: training: nominal: 0 done", "lane: training: nominal at span 3: 1 done",
                 "lane: training: lane0 at span 3: 2 done",
                 "lane: check: span 3, the logic's trims: 0 of 28 thresholds, 0 transients",
                 "lane: pieces: 0 of 4 done", "lane: pieces: 4 of 4 done",
                 "lane: replay: 0 of 1 done", "lane: replay: 1 of 1 done"):
        assert line in err
    pieces = [ln for ln in err if ln.startswith("lane: pieces: ")]
    assert pieces == [f"lane: pieces: {n} of 4 done" for n in range(5)]
    assert not any(re.search(r"\w+ = \S", ln) for ln in err)          # never the `name = number` form


def test_the_measurement_only_mode_stops_after_the_trimmed_thresholds_and_counts_no_bits(
        tmp_path, monkeypatch, capsys):
    seen = stub_lane(tmp_path, monkeypatch)
    monkeypatch.setenv("IDRYX_MISMATCH_SEED", "7005")
    monkeypatch.setenv("IDRYX_LANE_MEASURE", "offsets")
    lane.main()
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert "were not run" in out and figs["lane_pieces_run"] == "0" and seen["decks"] == 0
    for name in ("bit_errors", "bits_checked", "checker_bit_errors", "checker_bits_checked", "eye_th_in_mv",
                 "cpu_s_per_bit"):
        assert name not in figs
    assert figs["mismatch_seed"] == "7005" and float(figs["worst_trimmed_mv"]) == pytest.approx(1.0)
    # every threshold the check's (its final bracket 1 mV, not the second probe's 0.75 mV): 1 + 0.5 mV
    assert float(figs["worst_trimmed_bound_mv"]) == pytest.approx(1.5)
    assert float(figs["model_margin_measured_long_mv"]) == pytest.approx(41.5)
    assert float(figs["ctle_offset_long_mv"]) == pytest.approx(2.0)
    # every draw is the asked seed's: the ctle bench's and the trimmed thresholds'
    assert ("ctle", 7005) in seen["seeds"] and ("trimmed", 7005) in seen["seeds"]
    assert {s for _, s in seen["seeds"]} == {7005}
    assert (tmp_path / "offset_table.md").is_file() and (tmp_path / "provenance.json").is_file()
    # every trim (0) differs from its second probe's code (1): the check measured all 28, and the table says so
    assert figs["trimmed_checked"] == "28" and figs["search_resolution_check_mv"] == "1.000"
    rows = [r for r in (tmp_path / "offset_table.md").read_text().splitlines() if r.startswith("| 0 |")
            or r.startswith("| 3 |")]
    assert len(rows) == 14 and all(r.endswith("| check |") for r in rows)


@pytest.mark.parametrize("knob, bad", [("IDRYX_MISMATCH_SEED", "7x"), ("IDRYX_LANE_MEASURE", "all"),
                                       ("IDRYX_LANE_CHANNEL", "medium"), ("IDRYX_LANE_PIECES", "0"),
                                       ("IDRYX_LANE_CHANNEL", "mid7"), ("IDRYX_LANE_SETTING", "Long"),
                                       ("IDRYX_LANE_SETTING", "1")])
def test_a_garbled_knob_fails_the_bench_before_any_simulation(tmp_path, monkeypatch, knob, bad):
    seen = stub_lane(tmp_path, monkeypatch)
    monkeypatch.setenv(knob, bad)
    with pytest.raises(lane.BenchError, match=knob):
        lane.main()
    assert seen["seeds"] == [] and seen["trained"] == []


@pytest.mark.parametrize("channel", ["mid6", "mid8"])
def test_a_mid_channel_without_its_setting_fails_the_bench_before_any_simulation(tmp_path, monkeypatch, channel):
    seen = stub_lane(tmp_path, monkeypatch)
    monkeypatch.setenv("IDRYX_LANE_CHANNEL", channel)
    monkeypatch.delenv("IDRYX_LANE_SETTING", raising=False)
    with pytest.raises(lane.BenchError, match="IDRYX_LANE_SETTING is not set"):
        lane.main()
    assert seen["seeds"] == [] and seen["trained"] == [] and seen["decks"] == 0


@pytest.mark.parametrize("channel, setting", [("mid6", "long"), ("mid6", "short"), ("mid8", "long"),
                                              ("mid8", "short"), ("long", "short"), ("short", None),
                                              ("long", None)])
def test_the_channel_and_setting_asked_reach_every_step(tmp_path, monkeypatch, capsys, channel, setting):
    """The knobs' channel and setting (unset: the channel's own) reach the RTL's trainings (backend.lane_settings'
    channel and setting), the slice decks' common mode (the setting's: out_cm_v or out_cm_short_v), the operating
    point's reference, every transient deck (its channel and rx_lane's `long` port) and the log's line."""
    stub_lane(tmp_path, monkeypatch)
    own = setting or channel
    monkeypatch.setenv("IDRYX_LANE_CHANNEL", channel)
    if setting is None:
        monkeypatch.delenv("IDRYX_LANE_SETTING", raising=False)
    else:
        monkeypatch.setenv("IDRYX_LANE_SETTING", setting)
    figs0 = {"ctle_out_offset_long_v": 0.002, "ctle_tap_offset_long_v": 0.0005, "dc_gain_long_db": 6.020599913,
             "ctle_out_offset_short_v": -0.001, "ctle_tap_offset_short_v": 0.0, "dc_gain_short_db": 0.0,
             "out_cm_v": 0.5, "out_cm_short_v": 0.45, "clk_delay_fall_ps": 23.0, "th_track_delay_ps": 17.0}
    monkeypatch.setattr(lane, "start", lambda work, control: (dict(figs0), str(tmp_path), lane.Phases(work)))
    trained, decks, vcms, ops = [], [], [], []
    stubbed_train = lane.backend.lane_settings

    def train(*a, **k):
        trained.append((k["channel"], k["setting"]))
        return stubbed_train(*a, **k)

    monkeypatch.setattr(lane.backend, "lane_settings", train)
    real_thresholds = lane.slices.thresholds

    def thresholds(work, tag, codes, span, centre, half, steps, run, **k):
        vcms.append(run.vcm)
        return real_thresholds(work, tag, codes, span, centre, half, steps, run, **k)

    monkeypatch.setattr(lane.slices, "thresholds", thresholds)

    def deck(symbols, model_out, figures, vdd, channel="long", long_setting=True, mismatch_lines=()):
        decks.append((channel, long_setting))
        return "deck", 0.0, 1.0

    monkeypatch.setattr(lane, "lane_deck", deck)

    def op_check(op, bench):
        ops.append(bench["out_cm_v"])
        return {"op_term_vcm_v": 0.35, "op_term_vcm_dev_v": 0.0, "op_out_cm_v": bench["out_cm_v"],
                "op_out_cm_dev_v": 0.0}

    monkeypatch.setattr(lane, "check_operating_point", op_check)
    lane.main()
    cm = {"long": 0.5, "short": 0.45}[own]
    assert trained and set(trained) == {(channel, own)}
    assert vcms and set(vcms) == {cm}
    assert ops == [cm] * lane.CHUNKS
    assert decks == [(channel, own == "long")] * lane.CHUNKS
    cap = capsys.readouterr()
    assert f"lane: {channel} channel, {own} CTLE setting;" in cap.err
    # the channel-named figures: the channel alone in its own setting, else <channel>_<setting>
    tag = channel if (channel, own) in (("long", "long"), ("short", "short")) else f"{channel}_{own}"
    figs = dict(line.split(" = ") for line in cap.out.splitlines() if " = " in line)
    for name in (f"model_ser_fitted_{tag}", f"model_ser_measured_{tag}", f"model_margin_measured_{tag}_mv"):
        assert name in figs
    assert not [n for n in figs if n.startswith("model_ser_fitted_") and n != f"model_ser_fitted_{tag}"]
    assert figs["bits_checked"] == "384"


@pytest.fixture(scope="module")
def blocks_point():
    """The model at a design point of the blocks' case (tests/cases/blocks_tt), drawn offsets, calibrated."""
    import json
    from model import link, study
    case = os.path.join(os.path.dirname(__file__), "cases", "blocks_tt")
    with open(os.path.join(case, "figures.json")) as fh:
        fig = json.load(fh)
    off = lane.offsets.draw_offsets()
    trims = [int(t) for t in lane.offsets.calibrate(off, lane.offsets.trim_curve(fig))]
    st = {"span": 3, "ffe": [1, 70, -2, 1, 0], "d1": 3, "phase_code": -10, "trims": trims}
    params = {"noise_rms": 0.002, "jitter_ui": 0.02}
    ev = link.evaluate(case, fig, "long", params, st, off, n_count=0)
    return case, fig, st, ev, study.DesignPoint(case, fig, "long", params, st, off)


def test_the_model_at_the_measured_thresholds_is_the_study_s_at_those_thresholds(blocks_point):
    case, fig, st, ev, pt = blocks_point
    # at the model's own comparators: the evaluation's SER to the last digit
    got = references.model_at_thresholds(case, fig, ev, st, pt.theta3, "long")
    assert got["ser"] == ev["ser"]
    # every threshold 10 mV higher is the signal 10 mV lower at every slice: the study's offset o_s = -10 mV
    up = references.model_at_thresholds(case, fig, ev, st, pt.theta3 + 0.010, "long")
    ref = references.study.study_ser(pt, 3, t_offset=[-0.010] * 4)
    assert up["ser"] == pytest.approx(ref["ser"], rel=1e-9)
    assert up["margin_mv"] == pytest.approx(ref["margin_mv"], abs=1e-9)
    assert up["margin_mv"] < got["margin_mv"] and up["ser"] > got["ser"]
    # one comparator moved by 40 mV towards its neighbour costs margin; a missing figure fails
    th = pt.theta3.copy()
    th[2, 3] += 0.040
    assert references.model_at_thresholds(case, fig, ev, st, th, "long")["margin_mv"] < got["margin_mv"] - 10
    with pytest.raises(lane.BenchError, match="noise_rms_v"):
        references.model_at_thresholds(case, fig, {k: v for k, v in ev.items() if k != "noise_rms_v"}, st, th, "long")
    with pytest.raises(lane.BenchError):
        references.model_at_thresholds(case, fig, ev, st, th[:3], "long")


def test_the_model_at_the_measured_thresholds_runs_in_the_training_s_setting(blocks_point):
    """On a mid channel the model at the measured thresholds is the study's in the CTLE setting that the training's
    evaluation used (its ctle_setting); an evaluation that does not say its setting fails."""
    from model import link, study
    case, fig, st, _, _ = blocks_point
    params = {"noise_rms": 0.002, "jitter_ui": 0.02}
    off = np.zeros(28)
    got = {}
    for setting in ("long", "short"):
        ev = link.evaluate(case, fig, "mid8", params, st, off, n_count=0, setting=setting)
        pt = study.DesignPoint(case, fig, "mid8", params, st, off, setting=setting)
        got[setting] = references.model_at_thresholds(case, fig, ev, st, pt.theta3, "mid8")
        ref = study.study_ser(pt, 3, theta=pt.theta3)
        assert got[setting]["ser"] == pytest.approx(ref["ser"], rel=1e-12)
        assert got[setting]["margin_mv"] == pytest.approx(ref["margin_mv"], abs=1e-12)
        assert pt.setting == setting
    assert got["long"]["margin_mv"] != got["short"]["margin_mv"]
    with pytest.raises(lane.BenchError, match="ctle_setting"):
        references.model_at_thresholds(case, fig, {k: v for k, v in ev.items() if k != "ctle_setting"}, st,
                                       pt.theta3, "mid8")

"""The lane bench's own measurements: the bench clock placement, the wrdata reader and the capture of the
SR latches at each slice's capture time. Synthetic waveforms with known answers; no ngspice."""
import os
import re

import numpy as np
import pytest

from benches import lane

UI = lane.UI
VDD = 0.7


def pulse_crossings(line):
    """50 % falling and rising crossings (mod the period) of a PULSE(v1 v2 td tr tf pw per) source line."""
    m = re.search(r"PULSE\(([^)]*)\)", line)
    v1, v2, td, tr, tf, pw, per = (float(x) for x in m.group(1).split())
    assert (v1, v2) == (0.0, VDD)
    rise50 = (td + tr / 2) % per
    fall50 = (td + tr + pw + tf / 2) % per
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


def test_capture_reads_each_slice_at_its_time(tmp_path):
    rng = np.random.default_rng(3)
    codes = rng.integers(0, 8, size=24)
    held = rng.uniform(-0.2, 0.2, size=24)
    t_sample0 = 1.0e-9
    n = len(codes)
    tstop = t_sample0 + (n - 1) * UI + 5 * UI
    synthetic_piece(str(tmp_path), codes, t_sample0, tstop, held)
    n_idx, got, vin, vhold = lane.capture(str(tmp_path), np.zeros(n, dtype=int), t_sample0, tstop, VDD)
    assert list(n_idx) == list(range(n))
    assert list(got) == list(codes)
    assert vhold == pytest.approx(held, abs=1e-9)
    assert vin == pytest.approx(held, abs=1e-9)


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
    model_out = {"phase_s": 3.5e-9, "span_code": 3}
    figures = {"clk_delay_fall_ps": 23.0, "th_aperture_ps": -16.0}
    text, _, _ = lane.lane_deck(np.zeros(10, dtype=int), model_out, figures, VDD)
    joined = text.replace("\n+", " ")
    params = {"vdd", "rscale", "cscale", "cwire", "vtsigma", "noise_rms", "jitter_ui"}
    for line in joined.splitlines():
        if line[:1] in ("X", "V", "R", "C"):
            nodes = set(line.split("(")[0].split()[1:])
            assert not nodes & params, f"a net named like a parameter in: {line[:60]}"
    assert any(ln.startswith("Xlane") and ln.split()[-3:] == ["vsup", "0", "rx_lane"] for ln in joined.splitlines())


def test_ngspice_log_with_an_aborted_analysis_fails(tmp_path, monkeypatch):
    """run_ngspice reads the log: a 'timestep too small' abort fails even when ngspice exits 0."""
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'\n"
                    "echo 'run simulation(s) aborted'\necho 'x_done = 1'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(lane.BenchError):
        lane.run_ngspice(str(tmp_path / "run"), "* t\n", ["x_done"])
    fake.write_text("#!/bin/sh\necho 'other = 2'\nexit 0\n")
    with pytest.raises(lane.BenchError):                           # the expected figure is missing
        lane.run_ngspice(str(tmp_path / "run2"), "* t\n", ["x_done"])


def test_eye_plot_reads_the_run_and_fails_without_it(tmp_path):
    """benches/plot_eye.py: the eye height in its title is the bench's measurement of the same samples; a
    run folder without its files fails."""
    from benches import plot_eye

    with pytest.raises(FileNotFoundError):
        plot_eye.main(str(tmp_path / "tt"), str(tmp_path / "eye.png"))
    run = tmp_path / "tt"
    run.mkdir()
    (run / "model_out.json").write_text('{"phase_s": 3.5e-9}')
    with pytest.raises((FileNotFoundError, lane.BenchError)):
        plot_eye.main(str(run), str(tmp_path / "eye.png"))
    assert not (tmp_path / "eye.png").exists()

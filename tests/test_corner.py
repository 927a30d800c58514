# SPDX-License-Identifier: Apache-2.0
"""benches/corner.py: the progress said as a phase goes (Progress), and the block simulations' count (no kit)."""
import os
import re
import threading

import pytest

from benches import corner
from model import blocks


def recorder():
    lines = []
    return lines, lambda line, who: lines.append(f"{who}: {line}")


def test_a_progress_says_its_counts_of_their_totals_as_they_move():
    lines, write = recorder()
    p = corner.Progress("searches", {"thresholds": 28, "transients": None}, what="span 3, code 0", write=write)
    assert lines == ["lane: searches: span 3, code 0: 0 of 28 thresholds, 0 transients"]
    p.add(transients=1)
    p.add(transients=4, thresholds=7)
    assert p.add(thresholds=5) == "searches: span 3, code 0: 12 of 28 thresholds, 5 transients"
    assert lines[-1] == "lane: searches: span 3, code 0: 12 of 28 thresholds, 5 transients" and len(lines) == 4
    q = corner.Progress("pieces", {"done": 4}, who="model", write=write)
    q.add(done=2)
    assert lines[-2:] == ["model: pieces: 0 of 4 done", "model: pieces: 2 of 4 done"]
    assert q.add(done=0, what="the last two") == "pieces: the last two: 2 of 4 done"


def test_a_progress_of_parts_side_by_side_counts_every_step_once():
    lines, write = recorder()
    p = corner.Progress("check", {"thresholds": 400, "transients": None}, write=write)

    def part():
        for _ in range(100):
            p.add(transients=1, thresholds=1)

    threads = [threading.Thread(target=part) for _ in range(4)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert p.done == {"thresholds": 400, "transients": 400} and len(lines) == 401
    # each line whole, and the counts said in the order they were reached
    got = [int(re.match(r"lane: check: (\d+) of 400 thresholds, (\d+) transients$", ln).group(1)) for ln in lines]
    assert got == list(range(401))


@pytest.mark.parametrize("steps", [{"thresholds": 29}, {"thresholds": -1}, {"thresholds": 1.5}, {"pieces": 1},
                                   {"thresholds": True}])
def test_a_miscount_fails_and_leaves_the_counts(steps):
    lines, write = recorder()
    p = corner.Progress("searches", {"thresholds": 28, "transients": None}, write=write)
    with pytest.raises(ValueError):
        p.add(**steps)
    assert p.done == {"thresholds": 0, "transients": 0} and len(lines) == 1


def test_a_progress_needs_a_phase_counts_and_whole_totals():
    for phase, counts in (("", {"done": 1}), ("blocks", {}), ("blocks", {"done": -1}), ("blocks", {"done": 2.5})):
        with pytest.raises(ValueError):
            corner.Progress(phase, counts, write=lambda line, who: None)


def test_progress_goes_to_stderr_never_as_a_figure(capsys):
    p = corner.Progress("replay", {"done": 1}, what="a=b")
    p.add(done=1)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "lane: replay: a:b: 0 of 1 done\nlane: replay: a:b: 1 of 1 done\n"


def test_the_block_simulations_count_each_block_bench(tmp_path, monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / k).write_text("* x\n")
        monkeypatch.setenv(k, str(tmp_path / k))

    def run(folder, text, expect):
        os.makedirs(folder, exist_ok=True)
        for f in blocks.BLOCK_FILES[os.path.basename(folder)]:
            open(os.path.join(folder, f), "w").close()
        return {}

    seen = {}

    def afe_th_run(folder, figures, folders, pre, vdd):
        seen.update(figures=dict(figures), folders=dict(folders), vdd=vdd)
        os.makedirs(folder, exist_ok=True)
        open(os.path.join(folder, blocks.AFE_TH_FILE), "w").close()
        return {"afe_th_done": 1.0}

    from benches import afe_th

    monkeypatch.setattr(corner, "run_ngspice", run)
    monkeypatch.setattr(afe_th, "run", afe_th_run)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(corner.blocks, "read_ac", lambda path: (None, None))
    monkeypatch.setattr(corner.blocks, "track_delay_s", lambda f, h: 1e-12)
    lines, write = recorder()
    p = corner.Progress("blocks", {"done": len(blocks.BLOCK_BENCHES)}, write=write)
    figures, folders = corner.block_simulations(str(tmp_path / "work"), progress=p)
    n = len(blocks.BLOCK_BENCHES)
    assert n == 6 and lines == [f"lane: blocks: {k} of 6 done" for k in range(n + 1)]
    # the afe_th bench runs after the benches it reads, with their folders and the tracking delay
    assert sorted(seen["folders"]) == ["clk", "ctle", "th"] and seen["figures"]["th_track_delay_ps"] == 1.0
    assert seen["vdd"] == 0.7 and figures["afe_th_done"] == 1.0 and set(folders) == set(blocks.BLOCK_BENCHES)


def test_a_bench_that_writes_no_file_fails_the_block_simulations(tmp_path, monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / k).write_text("* x\n")
        monkeypatch.setenv(k, str(tmp_path / k))

    def run(folder, text, expect):
        os.makedirs(folder, exist_ok=True)
        for f in blocks.BLOCK_FILES[os.path.basename(folder)]:
            open(os.path.join(folder, f), "w").close()
        return {}

    from benches import afe_th

    monkeypatch.setattr(corner, "run_ngspice", run)
    monkeypatch.setattr(afe_th, "run", lambda folder, *a: os.makedirs(folder, exist_ok=True) or {})
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(corner.blocks, "read_ac", lambda path: (None, None))
    monkeypatch.setattr(corner.blocks, "track_delay_s", lambda f, h: 1e-12)
    with pytest.raises(corner.BenchError, match="afe_th wrote no"):
        corner.block_simulations(str(tmp_path / "work"))
    with pytest.raises(corner.BenchError, match="control lines"):
        corner.block_simulations(str(tmp_path / "work2"), control_lines={"afe_th": ["op"]})


def test_the_bench_phases_start_where_asked():
    """clock_sources: phase s falls at t_fall0 + s UI (mod 500 ps); with t_start each phase stays high until its
    first fall at or after t_start, on the same grid; without it the lane's phases, from t = 0."""
    def falls(text):
        out = []
        for ln in text.splitlines():
            if ln.startswith("Vck"):
                v = [float(x) for x in re.search(r"PULSE\(([^)]*)\)", ln).group(1).split()]
                out.append(v[2] + v[3] / 2)
        return out

    ui, per = 125e-12, 500e-12
    t_fall0 = 3.7e-9
    lane = falls(corner.clock_sources(t_fall0, 0.7))
    late = falls(corner.clock_sources(t_fall0, 0.7, t_start=t_fall0 - 2 * per))
    for s in range(4):
        assert lane[s] == pytest.approx((t_fall0 + s * ui) % per, abs=1e-15)
        assert lane[s] < per
        assert late[s] == pytest.approx(t_fall0 - 2 * per + s * ui, abs=1e-15)
    # a start between two falls of a phase takes the later one; a start before t = 0 changes nothing
    mid = falls(corner.clock_sources(t_fall0, 0.7, t_start=t_fall0 - 2 * per + 1.5 * ui))
    assert mid[0] == pytest.approx(t_fall0 - per, abs=1e-15)
    assert mid[1] == pytest.approx(t_fall0 - per + ui, abs=1e-15)
    assert mid[2] == pytest.approx(t_fall0 - 2 * per + 2 * ui, abs=1e-15)
    assert falls(corner.clock_sources(t_fall0, 0.7, t_start=-1e-9)) == lane

# SPDX-License-Identifier: Apache-2.0
"""records/reset_span.py: the comparison of two trainings' settings (known answers, both orders, garbled input),
the page's row, the point on the lane bench's steps with the heavy ones stubbed as tests/test_lane_bench.py
stubs them (nothing more measured where the RTL settles at the reset span), the ngspice limit, the page's reading
of the points' folders, and its configuration against the sign-off one's (no ngspice, no Icarus)."""
import copy
import json
import os
import threading
import time
import tomllib

import pytest

from records import reset_span as rs
from benches import lane
from model import lanespec
from test_lane_bench import stub_lane

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def setting(**kw):
    d = {"span": 2, "phase_code": -3, "phase_s": 3.5313e-9, "trims": [0] * 28, "ffe": [0, 64, 0, 0, 0], "d1": 0,
         "training_symbols": 72688, "finished": True}
    d["trims"] = [(c % 9) - 4 for c in range(28)]
    d.update(kw)
    return d


def test_equal_settings_differ_in_nothing():
    assert rs.differences(setting(), setting()) == []
    # a sampling phase within the tolerance is the same phase
    assert rs.differences(setting(), setting(phase_s=3.5313e-9 + 0.4e-15)) == []


def test_one_trim_differing_in_both_orders():
    new = setting()
    new["trims"][9] += 1                     # slice 1, comparator 2
    old_value = setting()["trims"][9]
    assert rs.differences(setting(), new) == [("trim 9 (slice 1, comparator 2)", old_value, old_value + 1)]
    assert rs.differences(new, setting()) == [("trim 9 (slice 1, comparator 2)", old_value + 1, old_value)]


def test_a_tap_and_the_training_differing_in_both_orders():
    new = setting(ffe=[0, 64, -2, 0, 0], d1=1, training_symbols=70000, phase_code=-2, phase_s=3.5313e-9 + 1.95e-12)
    got = rs.differences(setting(), new)
    assert got == [("phase_code", -3, -2), ("phase_s", 3.5313e-9, 3.5313e-9 + 1.95e-12), ("FFE tap 2", 0, -2),
                   ("d1", 0, 1), ("training_symbols", 72688, 70000)]
    assert rs.differences(new, setting()) == [(n, b, a) for n, a, b in got]
    unfinished = setting(finished=False, training_symbols=None)
    assert rs.differences(setting(), unfinished) == [("training_symbols", 72688, None), ("finished", True, False)]
    assert rs.differences(setting(), setting(span=3)) == [("span", 2, 3)]


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("d1"), lambda d: d.pop("trims"), lambda d: d.update(extra=1),
    lambda d: d.update(trims=[0] * 27), lambda d: d.update(trims=[0] * 27 + [32]),
    lambda d: d.update(trims=[0] * 27 + [1.5]), lambda d: d.update(trims=[0] * 27 + ["1"]),
    lambda d: d.update(ffe=[0, 64, 0, 0]), lambda d: d.update(ffe=[0, 64.5, 0, 0, 0]),
    lambda d: d.update(span=4), lambda d: d.update(span=True), lambda d: d.update(span="2"),
    lambda d: d.update(phase_s=float("nan")), lambda d: d.update(phase_s=None), lambda d: d.update(phase_code=1.5),
    lambda d: d.update(finished=1), lambda d: d.update(training_symbols=None),
    lambda d: d.update(training_symbols=-1), lambda d: d.update(finished=False)])
def test_a_missing_key_or_garbled_setting_fails_in_either_place(edit):
    bad = setting()
    edit(bad)
    with pytest.raises(rs.RecordError):
        rs.differences(setting(), bad)
    with pytest.raises(rs.RecordError):
        rs.differences(bad, setting())
    with pytest.raises(rs.RecordError):
        rs.differences(setting(), "not settings")


def record(**kw):
    rec = {"corner": "ff", "seed": 7001, "channel": "long", "reset_span": 3, "settled_span": 2,
           "spans_measured_bench": [2], "compared": True, "reset_span_measured": True, "old": setting(),
           "new": setting(), "differences": [], "cpu_s_settled_span": 1184.5, "cpu_s_reset_span": 1201.25,
           "cpu_s_trainings": 61.0, "cpu_s": 2712.3}
    rec.update(kw)
    return rec


def test_the_row_written():
    assert rs.row(record()) == ("| ff | 7001 | 2 | 2 | yes, here | -3 | 72688 | 72688 | none | 1184.5 | 1201.2 | "
                                "2712.3 |")
    new = setting()
    new["trims"][0] = 5
    diff = [list(d) for d in rs.differences(setting(), new)]
    assert rs.row(record(new=new, differences=diff)).split(" | ")[8] == "trim 0 (slice 0, comparator 0): -4 → +5"
    same = record(corner="tt", settled_span=3, spans_measured_bench=[3], compared=False, reset_span_measured=False,
                  old=setting(span=3, training_symbols=59872), cpu_s_reset_span=0.0)
    del same["new"], same["differences"]
    assert rs.row(same) == ("| tt | 7001 | 3 | 3 | no: it is the settled span | -3 | 59872 | — | nothing to compare (the RTL settled at the "
                            "reset span) | 1184.5 | — | 2712.3 |")


def run_point(tmp_path, monkeypatch, spans, new_trims=None):
    """records/reset_span.py's point on lane.main()'s stubs (tests/test_lane_bench.py's stub_lane), the RTL
    settling at `spans` in turn; the training named reset_span gives `new_trims` where given."""
    seen = stub_lane(tmp_path, monkeypatch, spans=spans)
    trained = lane.backend.lane_settings

    def train(*a, name=None, **k):
        st, ev, res = trained(*a, name=name, **k)
        if name == "reset_span" and new_trims is not None:
            st = dict(st, trims=list(new_trims))
        return st, ev, res

    monkeypatch.setattr(lane.backend, "lane_settings", train)
    rec = rs.point()
    with open(tmp_path / rs.RECORD) as fh:
        assert json.load(fh) == json.loads(json.dumps(rec))
    return seen, rec


def test_nothing_is_measured_where_the_rtl_settles_at_the_reset_span(tmp_path, monkeypatch, capsys):
    seen, rec = run_point(tmp_path, monkeypatch, spans=(3,))
    assert seen["measured"] == [3] and seen["trained"] == ["nominal", "lane0"]
    assert rec["compared"] is False and rec["reset_span_measured"] is False and "new" not in rec
    out = capsys.readouterr().out
    assert "settings_compared = 0" in out and "settings_differing" not in out and "reset_span_measured = 0" in out
    assert (tmp_path / "provenance.json").is_file()


def test_the_reset_span_is_measured_where_the_rtl_settles_elsewhere(tmp_path, monkeypatch, capsys):
    seen, rec = run_point(tmp_path, monkeypatch, spans=(2, 2))
    assert seen["measured"] == [2, 3] and seen["trained"] == ["nominal", "lane0", "reset_span"]
    assert rec["compared"] is True and rec["reset_span_measured"] is True and rec["differences"] == []
    assert rec["settled_span"] == 2 and rec["old"]["training_symbols"] == 50000
    out = capsys.readouterr().out
    assert "settings_differing = 0" in out and "reset_span_measured = 1" in out and "settled_span = 2" in out


def test_a_trim_that_moves_with_the_reset_span_measured_is_recorded(tmp_path, monkeypatch, capsys):
    trims = [0] * 28
    trims[27] = -1
    _, rec = run_point(tmp_path, monkeypatch, spans=(2, 2), new_trims=trims)
    assert rec["differences"] == [["trim 27 (slice 3, comparator 6)", 0, -1]]
    assert "settings_differing = 1" in capsys.readouterr().out


def test_a_reset_span_that_the_bench_measured_is_not_measured_again(tmp_path, monkeypatch):
    # the nominal model settles at 3, the fitted one at 2: the bench measured both, so the training on span 2's
    # comparators alone is run here, and the reset span's measurement is the bench's
    seen, rec = run_point(tmp_path, monkeypatch, spans=(3, 2, 2))
    assert seen["measured"] == [3, 2]
    assert seen["trained"] == ["nominal", "lane0", "lane1", "settled_only", "reset_span"]
    assert rec["compared"] is True and rec["reset_span_measured"] is False and rec["spans_measured_bench"] == [2, 3]


@pytest.mark.parametrize("channel, setting", [("long", "short"), ("mid8", "long"), ("short", None)])
def test_a_point_off_the_long_channel_s_long_setting_fails_before_any_simulation(tmp_path, monkeypatch, channel,
                                                                                  setting):
    """The record is of the sign-off run's lane: the long channel in the long setting; the runner clears the
    lane bench's knobs, the channel's and the setting's among them."""
    seen = stub_lane(tmp_path, monkeypatch)
    monkeypatch.setenv("IDRYX_LANE_CHANNEL", channel)
    if setting is not None:
        monkeypatch.setenv("IDRYX_LANE_SETTING", setting)
    with pytest.raises(rs.RecordError, match="long channel in the long setting"):
        rs.point()
    assert seen["trained"] == [] and seen["measured"] == []
    assert {"IDRYX_LANE_CHANNEL", "IDRYX_LANE_SETTING"} <= set(rs.KNOBS_UNSET)


def test_the_ngspice_limit_holds_the_runs_and_is_put_back(monkeypatch):
    state = {"now": 0, "most": 0}
    lock = threading.Lock()

    def fake_run(*a, **k):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.02)
        with lock:
            state["now"] -= 1
        return {}

    monkeypatch.setattr(rs.spice, "run", fake_run)
    with rs.ngspice_limit(4):
        threads = [threading.Thread(target=rs.spice.run) for _ in range(12)]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    assert state["most"] == 4
    assert rs.spice.run is fake_run
    with pytest.raises(rs.RecordError):
        with rs.ngspice_limit(0):
            pass


PROV = {"commit": "abc1234", "dirty": False, "kit": {}, "ngspice": "ngspice-45", "python": {}}


def write_points(root, edit=None, prov=PROV):
    folders = []
    for corner, seed in rs.POINTS:
        settled = 2 if corner == "ff" else 3
        if settled == 3:
            rec = record(corner=corner, seed=seed, settled_span=3, spans_measured_bench=[3], compared=False,
                         reset_span_measured=False, old=setting(span=3), cpu_s_reset_span=0.0)
            del rec["new"], rec["differences"]
        else:
            rec = record(corner=corner, seed=seed)
        if edit:
            edit(corner, seed, rec)
        f = root / f"{corner}_{seed}"
        where = f / "spec" / rs.BENCH / corner
        where.mkdir(parents=True)
        (where / rs.RECORD).write_text(json.dumps(rec))
        (where / "provenance.json").write_text(json.dumps(prov))
        folders.append(str(f))
    return folders


def test_the_page_has_a_row_a_point_and_names_its_commit(tmp_path):
    folders = write_points(tmp_path)
    doc = tmp_path / "reset_span.md"
    text = rs.page(folders, str(doc))
    assert doc.read_text() == text
    lines = text.splitlines()
    assert lines[0] == f"# {rs.TITLE}"
    assert lines[2].startswith("Generated by `make reset-span`") and "commit abc1234" in lines[2]
    assert "do not edit by hand" in lines[2]
    rows = [ln for ln in lines if ln.startswith("| ") and ln[2:4] in ("tt", "ss", "ff")]
    assert [r.split(" | ")[:2] for r in rows] == [[f"| {c}", str(s)] for c, s in rs.POINTS]
    at = lines.index("At seed 7001, measuring the reset span too: every setting is the same at ff; at tt, ss the "
                     "RTL settled at the reset span.")
    assert lines[at + 1] == "" and lines[at + 2].startswith(f"At seed {rs.WORST_SEED}, ")


def test_the_page_command_names_itself_and_its_folders(tmp_path):
    folders = write_points(tmp_path)
    doc = tmp_path / "p.md"
    rs.main(["page", *folders, "--doc", str(doc)])
    first = doc.read_text().splitlines()[2]
    assert first.startswith(f"Generated by `records/reset_span.py page {' '.join(folders)} --doc {doc}`")


def test_the_page_says_where_settings_differ(tmp_path):
    def edit(corner, seed, rec):
        if corner == "ff" and seed == rs.WORST_SEED:
            rec["new"] = setting(training_symbols=60000)
            rec["differences"] = [["training_symbols", 72688, 60000]]

    text = rs.page(write_points(tmp_path, edit), str(tmp_path / "p.md"))
    assert f"At seed {rs.WORST_SEED}, measuring the reset span too: the settings differ at ff; at tt, ss the RTL " \
           "settled at the reset span." in text
    assert "training_symbols: 72688 → 60000" in text


def new_d1_not_in_the_differences(corner, seed, rec):
    if corner == "ff":
        rec["new"]["d1"] = 2           # the differences recorded (none) are not those of the settings


def ff_not_compared(corner, seed, rec):
    if corner == "ff":
        rec["compared"] = False        # settled at span 2 with the reset span measured, yet no comparison


def tt_trim_missing(corner, seed, rec):
    if corner == "tt":
        rec["old"]["trims"].pop()


@pytest.mark.parametrize("edit", [
    lambda c, s, r: r.pop("old"), lambda c, s, r: r.update(seed=7002), lambda c, s, r: r.update(corner="tt"),
    lambda c, s, r: r.update(cpu_s=float("nan")), lambda c, s, r: r.update(cpu_s=-1.0),
    lambda c, s, r: r.update(spans_measured_bench=[]), new_d1_not_in_the_differences, ff_not_compared,
    tt_trim_missing])
def test_a_garbled_record_fails_and_writes_nothing(tmp_path, edit):
    folders = write_points(tmp_path, edit)
    doc = tmp_path / "p.md"
    with pytest.raises(rs.RecordError):
        rs.page(folders, str(doc))
    assert not doc.exists()


def test_a_point_missing_twice_or_of_two_trees_fails(tmp_path):
    folders = write_points(tmp_path / "a")
    with pytest.raises(rs.RecordError, match="no folder"):
        rs.page(folders[:-1], str(tmp_path / "p.md"))
    with pytest.raises(rs.RecordError, match="twice"):
        rs.page(folders + folders[:1], str(tmp_path / "p.md"))
    other = write_points(tmp_path / "b", prov=dict(PROV, commit="def5678"))
    with pytest.raises(rs.RecordError, match="different trees"):
        rs.page(folders[:-1] + other[-1:], str(tmp_path / "p.md"))
    os.remove(os.path.join(folders[0], "spec", rs.BENCH, "tt", "provenance.json"))
    with pytest.raises(rs.RecordError, match="provenance"):
        rs.page(folders, str(tmp_path / "p.md"))
    with pytest.raises(rs.RecordError, match="not a point"):
        rs.read_point(str(tmp_path / "xx_7001"))
    assert not (tmp_path / "p.md").exists()


def test_the_points_are_the_three_corners_at_the_sign_off_seed_and_the_worst():
    assert rs.POINTS == (("tt", 7001), ("ss", 7001), ("ff", 7001), ("tt", 7008), ("ss", 7008), ("ff", 7008))
    assert lanespec.MISMATCH_SEED == 7001 and rs.WORST_SEED in lanespec.SEEDS_STUDIED
    assert rs.MAX_NGSPICE == 4


def test_the_configuration_gives_the_point_the_lane_bench_s_cells_and_library():
    with open(os.path.join(ROOT, "signoff", "idryx.toml"), "rb") as fh:
        signoff = tomllib.load(fh)
    with open(os.path.join(ROOT, rs.CONFIG), "rb") as fh:
        ours = tomllib.load(fh)
    assert ours["include"] == signoff["include"] == "signoff/idryx.limits.toml"
    assert ours["library"] == signoff["library"]
    lane_bench = next(b for b in signoff["bench"] if b["name"] == "lane")
    (bench,) = ours["bench"]
    assert bench["name"] == rs.BENCH and bench["cell"] == lane_bench["cell"]
    assert bench["command"] == ".venv/bin/python records/reset_span.py point"
    assert bench["minutes"] >= lane_bench["minutes"]

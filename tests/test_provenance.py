# SPDX-License-Identifier: Apache-2.0
"""benchlib/provenance.py: a run's commit and dirty flag from known checkouts, and a reader that fails on a
missing or garbled record."""
import json
import subprocess

import pytest

from benchlib import provenance


def _repo(path):
    subprocess.run(["git", "init", "-q", str(path)], check=True)
    (path / "a.txt").write_text("a\n")
    env = ["-c", "user.name=t", "-c", "user.email=t@example.invalid"]
    subprocess.run(["git", "-C", str(path), "add", "a.txt"], check=True)
    subprocess.run(["git", "-C", str(path), *env, "commit", "-q", "-m", "a"], check=True)
    head = subprocess.run(["git", "-C", str(path), "rev-parse", "--short", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()
    return head


def test_clean_then_dirty_checkout(tmp_path):
    head = _repo(tmp_path)
    assert provenance.commit_of(str(tmp_path)) == (head, False)
    (tmp_path / "b.txt").write_text("untracked\n")
    assert provenance.commit_of(str(tmp_path)) == (head, True)
    (tmp_path / "b.txt").unlink()
    (tmp_path / "a.txt").write_text("changed\n")
    assert provenance.commit_of(str(tmp_path)) == (head, True)


def test_no_checkout_is_none(tmp_path):
    assert provenance.commit_of(str(tmp_path)) == (None, None)


def test_record_then_read(tmp_path):
    head = _repo(tmp_path / "p")
    prov = provenance.record(str(tmp_path / "run"), root=str(tmp_path / "p"))
    got = provenance.read(str(tmp_path / "run"))
    assert got == prov and got["commit"] == head and got["dirty"] is False
    assert set(got["python"]["packages"]) >= {"numpy", "scipy"}
    assert provenance.describe(got) == f"commit {head}, the tree with no uncommitted changes"
    assert "not yet committed" in provenance.describe(dict(got, dirty=True))


def _write(tmp_path, obj):
    (tmp_path / "provenance.json").write_text(obj if isinstance(obj, str) else json.dumps(obj))


GOOD = {"commit": "b1ef2d9", "dirty": False, "ngspice": "ngspice-45", "kit": None, "python": {}}


@pytest.mark.parametrize("bad", [
    None,                                         # missing
    "{not json",                                  # garbled
    {k: v for k, v in GOOD.items() if k != "kit"},  # a key left out
    dict(GOOD, commit="HEAD"),                    # not a hash
    dict(GOOD, dirty="no"),                       # not a flag
    dict(GOOD, dirty=None),                       # a commit with no flag
])
def test_reader_fails(tmp_path, bad):
    if bad is not None:
        _write(tmp_path, bad)
    with pytest.raises(provenance.ProvenanceError):
        provenance.read(str(tmp_path))


def test_same_run(tmp_path):
    a, b = dict(GOOD), dict(GOOD, commit="abc1234")
    assert provenance.same_run([a, dict(a)]) == a
    for pair in ([a, b], [b, a], [a, dict(a, dirty=True)]):
        with pytest.raises(provenance.ProvenanceError):
            provenance.same_run(pair)
    with pytest.raises(provenance.ProvenanceError):
        provenance.same_run([])


def _point(run, rel, log, prov=None):
    d = run / "spec" / rel
    d.mkdir(parents=True, exist_ok=True)
    (d / log).write_text("x = 1\n")
    if prov is not None:
        (d / "provenance.json").write_text(json.dumps(prov))
    return d


def test_a_run_is_its_command_points_tree(tmp_path):
    """run_of: every command point's record (a deck's point needs none), all of one tree."""
    run = tmp_path / "run"
    _point(run, "rl/tt", "run.log")                                       # a deck: no provenance
    _point(run, "lane/tt", "command.log", GOOD)
    _point(run, "power/tt", "command.log.cmd", GOOD)                      # started, no log yet
    assert provenance.command_points(str(run)) == [str(run / "spec" / "lane" / "tt"),
                                                   str(run / "spec" / "power" / "tt")]
    assert provenance.run_of(str(run)) == GOOD
    _point(run, "model/ss", "command.log", dict(GOOD, commit="abc1234"))  # another tree
    with pytest.raises(provenance.ProvenanceError, match="model/ss"):
        provenance.run_of(str(run))
    (run / "spec" / "model" / "ss" / "provenance.json").unlink()         # a point without its record
    with pytest.raises(provenance.ProvenanceError, match="missing"):
        provenance.run_of(str(run))


def test_a_run_without_command_points_fails(tmp_path):
    with pytest.raises(provenance.ProvenanceError):
        provenance.run_of(str(tmp_path))                                   # no spec folder
    _point(tmp_path, "rl/tt", "run.log")
    with pytest.raises(provenance.ProvenanceError, match="no command"):
        provenance.run_of(str(tmp_path))

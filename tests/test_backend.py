# SPDX-License-Identifier: Apache-2.0
"""benches/backend.py: a closed loop that did not finish, or that counted errors, never gives figures."""
import json
import os

import pytest

from benches import backend
from model import cosim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "tests", "cases", "blocks_tt")


def fake_result(**over):
    res = {"done": 1, "fail": 0, "cause": 0, "step": 7, "training_symbols": 48016, "bit_errors": 0,
           "bits_checked": 2400, "span": 2, "taps": [0, 55, 0, 1, 0], "d1": 0, "phase_code": -17,
           "trims": [0] * 28}
    res.update(over)
    return res


@pytest.mark.parametrize("over", [{"done": 0}, {"fail": 1, "cause": 1}, {"training_symbols": None},
                                  {"bit_errors": 3}])
def test_an_unfinished_or_erring_loop_raises(tmp_path, monkeypatch, over):
    monkeypatch.setattr(cosim, "run_closed_loop", lambda *a, **k: fake_result(**over))
    figures = json.load(open(os.path.join(BLOCKS, "figures.json")))
    with pytest.raises(backend.BackendError):
        backend.train(str(tmp_path), "x", BLOCKS, figures, {"noise_rms": 0.002, "jitter_ui": 0.02}, "long",
                      [0.0] * 28, 1)


def test_the_model_bench_prints_no_training_figure_for_an_unfinished_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "run_closed_loop", lambda *a, **k: fake_result(done=0))
    figures = json.load(open(os.path.join(BLOCKS, "figures.json")))
    res = backend.train(str(tmp_path), "x", BLOCKS, figures, {"noise_rms": 0.002, "jitter_ui": 0.02}, "long",
                        [0.0] * 28, 1, must_finish=False)
    assert res["finished"] is False


def test_a_finished_loop_gives_its_settings(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "run_closed_loop", lambda *a, **k: fake_result())
    figures = json.load(open(os.path.join(BLOCKS, "figures.json")))
    res = backend.train(str(tmp_path), "x", BLOCKS, figures, {"noise_rms": 0.002, "jitter_ui": 0.02}, "long",
                        [0.0] * 28, 1)
    assert res["settings"] == {"span": 2, "ffe": [0, 55, 0, 1, 0], "d1": 0, "phase_code": -17, "trims": [0] * 28}
    monkeypatch.setattr(cosim, "run_closed_loop", lambda *a, **k: fake_result(taps=[0, 200, 0, 0, 0]))
    with pytest.raises(ValueError):                  # a tap beyond the range is refused
        backend.train(str(tmp_path), "y", BLOCKS, figures, {"noise_rms": 0.002, "jitter_ui": 0.02}, "long",
                      [0.0] * 28, 1)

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


@pytest.mark.parametrize("channel, setting, writes, name", [
    ("long", None, [], "lane"), ("short", None, [(backend.CTRL, backend.CTRL_SHORT)], "lane_short"),
    ("mid6", "long", [], "lane_mid6_long"), ("mid6", "short", [(backend.CTRL, backend.CTRL_SHORT)], "lane_mid6_short"),
    ("mid8", "long", [], "lane_mid8_long"), ("mid8", "short", [(backend.CTRL, backend.CTRL_SHORT)], "lane_mid8_short"),
    ("long", "short", [(backend.CTRL, backend.CTRL_SHORT)], "lane_long_short"),
    ("short", "long", [], "lane_short_long")])
def test_the_lane_s_training_host_writes_the_setting_asked(tmp_path, monkeypatch, channel, setting, writes, name):
    """The host writes CTRL.ctle_long = 0 (CTRL_SHORT) for the short setting and nothing for the long one (the
    register's reset), on every channel; the channel and setting reach the closed loop and the evaluation."""
    seen = {}

    def loop(blk, figures, params, ch, offsets_v, curve, seed, **k):
        seen["loop"] = (ch, k["setting"], [tuple(w) for w in k["reg_writes"]], os.path.basename(
            os.path.dirname(k["out_json"])))
        return fake_result()

    def evaluate(inputs, figures, ch, params, settings, offsets_v, **k):
        seen["evaluate"] = (ch, k["setting"])
        return {"ctle_setting": k["setting"]}

    monkeypatch.setattr(cosim, "run_closed_loop", loop)
    monkeypatch.setattr(backend.link, "evaluate", evaluate)
    figures = json.load(open(os.path.join(BLOCKS, "figures.json")))
    own = setting or channel
    st, ev, res = backend.lane_settings(str(tmp_path), BLOCKS, figures, {"noise_rms": 0.002, "jitter_ui": 0.02},
                                        channel=channel, setting=setting)
    assert seen["loop"] == (channel, own, writes, "cosim_" + name)
    assert seen["evaluate"] == (channel, own) and ev["ctle_setting"] == own
    assert regmap_ctle_long(writes) == (1 if own == "long" else 0)


def regmap_ctle_long(writes):
    """CTRL.ctle_long after the host's writes: the register's reset unless a write to CTRL changed it."""
    from model import regmap
    value = regmap.register("CTRL").reset
    for addr, word in writes:
        if addr == regmap.addr("CTRL"):
            value = word
    return value & 1


@pytest.mark.parametrize("channel, setting", [("mid6", None), ("mid8", None), ("medium", None), ("long", "Long"),
                                              ("mid6", "mid6")])
def test_the_lane_s_training_refuses_a_channel_or_setting_it_can_t_run(tmp_path, monkeypatch, channel, setting):
    ran = []
    monkeypatch.setattr(cosim, "run_closed_loop", lambda *a, **k: ran.append(1) or fake_result())
    figures = json.load(open(os.path.join(BLOCKS, "figures.json")))
    with pytest.raises(backend.BackendError):
        backend.lane_settings(str(tmp_path), BLOCKS, figures, {"noise_rms": 0.002, "jitter_ui": 0.02},
                              channel=channel, setting=setting)
    assert ran == []

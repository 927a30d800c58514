# SPDX-License-Identifier: Apache-2.0
"""model/lanespec.py as the one home of the codes' steps and ranges: the phase code's step (UI/64) and range,
the span codes and the trim range, each the register field's (model/regmap.py) where the map has one; the
modules that check or step these codes (frontend, link, timing, blocks, calibration) read them from there at
the time of use (a changed home moves them), and keep no copy (a scan of their source, which finds the lines
they held before)."""
import ast
import os
import re

import pytest

from model import blocks, calibration, frontend, lanespec, link, regmap, timing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
USERS = ("model/frontend.py", "model/link.py", "model/timing.py", "model/blocks.py", "model/calibration.py",
         "model/cosim.py", "model/offsets.py", "docs/make_training.py")
HOMED = re.compile(r"^(PHASE_(MIN|MAX|STEP\w*)|N_SPANS|TRIM_(MIN|MAX)|CODE_(MIN|MAX)|UI_S)$")


def test_the_values_at_home():
    assert lanespec.UI_PHASE_CODES == 64
    assert lanespec.PHASE_STEP == lanespec.UI / 64 == pytest.approx(1.953125e-12, rel=1e-12)
    assert (lanespec.PHASE_MIN, lanespec.PHASE_MAX) == (-128, 127) == regmap.field("PHASE", "phase_code").range
    assert lanespec.N_SPANS == 4 and regmap.field("CTRL", "span").range == (0, 3)
    assert (lanespec.TRIM_MIN, lanespec.TRIM_MAX) == (-32, 31) == regmap.field("TRIM27", "trim").range


def test_a_field_s_range_is_its_width_signed_or_not():
    assert regmap.Field("x", 5, 0, "x", signed=True).range == (-32, 31)
    assert regmap.Field("x", 7, 0, "x", signed=True).range == (-128, 127)
    assert regmap.Field("x", 2, 1, "x").range == (0, 3)
    assert regmap.Field("x", 9, 0, "x").range == (0, 1023)
    f = regmap.Field("x", 7, 0, "x", signed=True)
    assert f.check(-128) == -128 and f.check(127) == 127
    for bad in (-129, 128):
        with pytest.raises(ValueError):
            f.check(bad)


def test_the_users_share_the_home_s_objects():
    assert link.PHASE_STEP is lanespec.PHASE_STEP
    assert blocks.N_SPANS is lanespec.N_SPANS
    assert (calibration.CODE_MIN, calibration.CODE_MAX) == (lanespec.TRIM_MIN, lanespec.TRIM_MAX)
    assert calibration.CODE_BITS == 6
    assert link.SCAN_CODES == range(-64, 64)
    for mod in (frontend, timing):
        assert not [n for n in vars(mod) if HOMED.match(n)], mod.__name__


SETTINGS = {"span": 3, "ffe": [0, 64, 0, 0, 0], "d1": 0, "phase_code": 0, "trims": [0] * 28}


def test_a_changed_phase_range_moves_the_loop_and_the_checks(monkeypatch):
    assert timing.loop_step(7, 127, 1) == (0, 127)
    assert link.check_settings(dict(SETTINGS, phase_code=-128))["phase_code"] == -128
    monkeypatch.setattr(lanespec, "PHASE_MIN", -5)
    monkeypatch.setattr(lanespec, "PHASE_MAX", 5)
    assert timing.loop_step(7, 5, 1) == (0, 5)                  # saturates at the home's end
    assert timing.loop_step(-7, -5, -1) == (0, -5)
    assert timing.loop_step(7, 4, 1) == (0, 5)
    for code in (6, -6, 127):
        with pytest.raises(ValueError):
            timing.loop_step(0, code, 0)
        with pytest.raises(ValueError):
            link.check_settings(dict(SETTINGS, phase_code=code))
    assert link.check_settings(dict(SETTINGS, phase_code=5))["phase_code"] == 5


def test_a_changed_span_count_moves_the_span_checks(monkeypatch):
    thr = [[0.1 * (k - 3) for k in range(7)]] * 4
    assert list(frontend.ladder_for(thr, 3, 0)) == pytest.approx(thr[3])
    assert link.check_settings(SETTINGS)["span"] == 3
    for bad in (4, -1, 2.5):
        with pytest.raises(ValueError, match="span must be 0..3"):
            frontend.check_span(bad)
    monkeypatch.setattr(lanespec, "N_SPANS", 3)
    with pytest.raises(ValueError, match="span must be 0..2"):
        frontend.check_span(3)
    with pytest.raises(ValueError):
        link.check_settings(SETTINGS)
    with pytest.raises(ValueError, match="3 span codes"):
        frontend.ladder_for(thr, 2, 0)                          # four rows where three are wanted
    frontend.check_span(2)


def own_copies(src, where):
    """[finding]: a module-level name of the homed set (HOMED) given a literal value, or a division by 64 (the
    phase step's codes a UI), in the source."""
    out = []
    tree = ast.parse(src)

    def literal(node):
        try:
            ast.literal_eval(node)
            return True
        except ValueError:
            return False

    for node in tree.body:
        if isinstance(node, ast.Assign):
            for t in node.targets:
                names = [t] if isinstance(t, ast.Name) else (t.elts if isinstance(t, ast.Tuple) else [])
                if any(isinstance(n, ast.Name) and HOMED.match(n.id) for n in names) and literal(node.value):
                    out.append(f"{where}:{node.lineno}: {ast.get_source_segment(src, node)}")
    for node in ast.walk(tree):
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div) and \
                isinstance(node.right, ast.Constant) and node.right.value == 64:
            out.append(f"{where}:{node.lineno}: {ast.get_source_segment(src, node)}")
    return out


def test_the_users_keep_no_copy():
    found = []
    for rel in USERS:
        with open(os.path.join(ROOT, rel)) as fh:          # a missing file fails
            found += own_copies(fh.read(), rel)
    assert found == []


@pytest.mark.parametrize("old", [
    "PHASE_STEP = UI / 64               # phase_code step, 1.953125 ps\nPHASE_MIN, PHASE_MAX = -128, 127\n",
    "PHASE_MIN, PHASE_MAX = -128, 127\nUI_S = lanespec.UI\nPHASE_STEP_S = UI_S / 64    # 1.953125 ps\n",
    "N_SPANS = 4\n",
    "CODE_MIN, CODE_MAX = -32, 31\n",
    "TRIM_MIN, TRIM_MAX = -32, 31       # 6-bit two's-complement trim code\n",
])
def test_the_scan_finds_the_copies_the_modules_held(old):
    assert own_copies("from model import lanespec\nUI = lanespec.UI\n" + old, "old") != []


def test_the_channels_and_their_own_settings():
    """The four bench channels; the long and short channels' own settings, the mid channels' none (a setting
    must be named there); a named setting holds on every channel; a garbled channel or setting raises."""
    assert lanespec.CHANNELS == ("short", "mid6", "mid8", "long")
    assert lanespec.CTLE_SETTINGS == ("long", "short")
    assert lanespec.own_setting("long") == "long" and lanespec.own_setting("short") == "short"
    for channel in lanespec.CHANNELS:
        assert lanespec.check_channel(channel) == channel
        for setting in ("long", "short"):
            assert lanespec.own_setting(channel, setting) == setting
    for channel in ("mid6", "mid8"):
        with pytest.raises(ValueError, match="no CTLE setting of its own"):
            lanespec.own_setting(channel)
    for bad in ("medium", "Long", "mid7", "", None, 6):
        with pytest.raises(ValueError):
            lanespec.check_channel(bad)
        with pytest.raises(ValueError):
            lanespec.own_setting(bad, "long")
    for bad in ("Long", "mid6", "", 1, True):
        with pytest.raises(ValueError):
            lanespec.own_setting("long", bad)

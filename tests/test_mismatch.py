# SPDX-License-Identifier: Apache-2.0
"""benchlib/mismatch.py: the draw by hierarchical name, the netlist walk, the alter lines."""
import os

import numpy as np
import pytest

from benchlib import mismatch
from benches import slices

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NESTED = """
.subckt leaf a b vdd vss
N1 a b vss vss nmos_lvt nfin=2 l=20n
NP2 a b vdd vdd pmos_slvt
+ nfin=4 l=20n
R1 a b {100*rscale}
.ends leaf
* a comment
.subckt mid a vdd vss
Xu a x vdd vss leaf
XV x a vdd vss leaf
NK a x vss vss nmos_rvt nfin=1
.ends
"""


def test_same_name_same_offset_and_case_does_not_matter():
    assert mismatch.draw(7001, "xlane.xs0.xc3.np1", 0.015) == mismatch.draw(7001, "XLANE.xs0.XC3.np1", 0.015)


def test_seed_and_name_each_change_the_draw():
    a = mismatch.draw(7001, "xlane.xs0.xc3.np1", 0.015)
    assert a != mismatch.draw(7002, "xlane.xs0.xc3.np1", 0.015)
    assert a != mismatch.draw(7001, "xlane.xs0.xc3.np2", 0.015)


def test_draw_has_the_sigma_asked_and_zero_mean():
    # 20000 names: the sample sigma is within 2 % of 15 mV (a factor of 2 or a variance for a sigma fails)
    v = np.array([mismatch.draw(7001, f"x{k}.n1", 0.015) for k in range(20000)])
    assert abs(np.std(v) / 0.015 - 1) < 0.02
    assert abs(np.mean(v)) < 0.0005
    # the draw scales with sigma exactly
    assert mismatch.draw(1, "a.n", 0.03) == pytest.approx(2 * mismatch.draw(1, "a.n", 0.015), rel=1e-12)
    assert mismatch.draw(1, "a.n", 0.0) == 0.0


@pytest.mark.parametrize("sigma", [-0.01, float("nan"), "15m"])
def test_a_bad_sigma_raises(sigma):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(1, "a.n", sigma)


def test_devices_walks_the_hierarchy_by_name():
    subs = mismatch.subcircuits(NESTED)
    got = mismatch.devices(subs, "mid", "Xtop")
    assert got == [("xtop.nk", "nmos_rvt"), ("xtop.xu.n1", "nmos_lvt"), ("xtop.xu.np2", "pmos_slvt"),
                   ("xtop.xv.n1", "nmos_lvt"), ("xtop.xv.np2", "pmos_slvt")]


@pytest.mark.parametrize("text", [
    ".subckt a x\nXq x b\n.ends",                        # b is used, never defined
    ".subckt a x\nN1 x x x x nmos_lvt\n",                # no .ends
    ".subckt a x\n.subckt b y\n.ends\n.ends",            # nested definition
    ".subckt a x\nN1 x x\n.ends",                        # a device line that can't be read
    "+ nfin=2",                                          # a continuation with nothing before it
])
def test_unreadable_netlists_raise(text):
    with pytest.raises(mismatch.MismatchError):
        subs = mismatch.subcircuits(text)
        mismatch.devices(subs, "a", "xa")


def test_a_top_with_no_device_raises():
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(mismatch.subcircuits(".subckt e a\nR1 a 0 1k\n.ends"), "e", "xe")


def test_alter_lines_give_each_device_its_draw():
    lines = mismatch.alter_lines(["xtop.xu.n1", "xtop.nk"], 5, 0.015)
    assert lines[0] == f"alter @n.xtop.xu.n1[delvtrand]={mismatch.draw(5, 'xtop.xu.n1', 0.015):.6e}"
    assert lines[1].startswith("alter @n.xtop.nk[delvtrand]=")
    with pytest.raises(mismatch.MismatchError):
        mismatch.alter_lines(["xtop.n 1"], 5, 0.015)


def cells_text():
    """The leaf cells as the sign-off netlist holds them: the circuits' own files."""
    leaves = ["rx_pad", "rx_term", "ctle", "bias_gen", "th_slice", "ref_ladder", "strongarm", "sr_latch", "clk_buf",
              "cal_ref"]
    return "\n".join(open(os.path.join(ROOT, "circuits", c + ".sp")).read() for c in leaves)


def test_the_slice_decks_give_the_lane_s_devices_their_lane_names():
    """Every device of the lane bench's slice decks is a device of rx_lane under the same hierarchical name,
    so the draw by name gives it the same offset in both benches."""
    cells = cells_text()
    parents = [open(os.path.join(ROOT, "circuits", p + ".sp")).read() for p in ("rx_afe", "adc_slice", "rx_lane")]
    lane_names = {n for n, _ in mismatch.devices(mismatch.subcircuits(cells, *parents), "rx_lane", "xlane")}
    assert len(lane_names) > 1000
    seen = set()
    for s in range(4):
        names = slices.slice_devices(s, cells)
        assert set(names) <= lane_names
        assert f"xlane.xs{s}.xc3.np1" in names
        seen |= set(names)
    # the four decks hold all 28 comparators, all four track-and-holds, the ladder and the follower bias
    for s in range(4):
        for i in range(7):
            assert f"xlane.xs{s}.xc{i}.np1" in seen
    assert any(n.startswith("xlane.xlad.") for n in seen)
    assert any(n.startswith("xlane.xafe.xbias.") for n in seen)
    assert not any(n.startswith("xlane.xafe.xctle.") for n in seen)


def test_a_bench_copy_of_a_lane_block_gets_the_lane_s_draws():
    subs = mismatch.subcircuits(NESTED)
    lines = mismatch.mapped_alter_lines(subs, [("xbench_l", "mid", "xlane.xafe.xmid")], 9, 0.015)
    assert lines[0] == f"alter @n.xbench_l.nk[delvtrand]={mismatch.draw(9, 'xlane.xafe.xmid.nk', 0.015):.6e}"
    assert lines[-1] == f"alter @n.xbench_l.xv.np2[delvtrand]={mismatch.draw(9, 'xlane.xafe.xmid.xv.np2', 0.015):.6e}"
    assert len(lines) == 5

# SPDX-License-Identifier: Apache-2.0
"""cocotb tests of the offset calibration on the top idryx_rx itself (Icarus): the sequencer's calibration step
with the capture stage's raw word, against model/calibration.py, and the host's trim writes and override.

The stand-in lane is benches/logic/test_offset_cal.py's Pair, driven here through the latch bits `therm` on
every falling edge of clk_cap from the top's own outputs (trim, cal_ksel, th_cal): comparator k of slice s, with
ksel one-hot at k and th_cal = 1, gives ones in the first m capture cycles of each word (m from its trim code's
distance to its crossing point), the capture cycle of a falling edge being idryx_capture's cycle counter there
(the one that sorts the latch bits into the raw word). The other six comparators of each slice give the
complement of comparator k's bit in the same capture cycle, so that a capture stage that took any latch bit
but comparator k's (another line of ksel, the OR of the slice's bits, all of them) counts other decisions than
the model's. Outside the calibration every latch bit is 0.
"""
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches.logic.test_offset_cal import X_SET, Pair, decode_trims, expected_records  # noqa: E402
from model import calibration as mcal  # noqa: E402
from model import regmap  # noqa: E402

ST_IDLE, ST_CAL, ST_PHASE = 0, 1, 2
# the registers written here, from the register map's one source (model/regmap.py)
R_CTRL, R_CMD, R_CAL_WINDOW = (regmap.addr(n) for n in ("CTRL", "CMD", "CAL_WINDOW"))
CTRL_RESET = regmap.register("CTRL").reset
CTRL_OVERRIDE = regmap.word("CTRL", trim_override=1)       # every other field at its reset value
CMD_RESTART = regmap.word("CMD", restart=1)


class Driver:
    """Drives therm from the stand-in on every falling edge of clk_cap (comparator k's bit of each slice, the
    other six bits of the slice its complement) and records the calibration's trials (ksel, the four codes
    of comparator k) at each change, and every word's (th_cal, ladder_zero) while calibrating."""

    def __init__(self, dut, lane):
        self.dut, self.lane = dut, lane
        self.trials, self.last = [], None
        self.modes = set()
        self.cycles = 0

    async def run(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk_cap)
            self.cycles += 1
            codes = decode_trims(d.trim.value)
            ksel = int(d.cal_ksel.value)
            t = int(d.u_cap.ph.value)
            v = 0
            if ksel and int(d.th_cal.value):
                k = ksel.bit_length() - 1
                for s in range(4):
                    c = 7 * s + k
                    bit = t < self.lane.m(c, codes[c])
                    # comparator k's decision, and its complement on the slice's six other latch bits
                    v |= (1 << c) if bit else (0x7F & ~(1 << k)) << (7 * s)
                rec = (ksel, tuple(codes[7 * s + k] for s in range(4)))
                if rec != self.last:
                    self.trials.append(rec)
                    self.last = rec
                self.modes.add((int(d.th_cal.value), int(d.ladder_zero.value)))
            d.therm.value = v


async def reset(dut):
    Clock(dut.clk_cap, 500, unit="ps").start()
    dut.rst_n.value = 0
    dut.therm.value = 0
    dut.reg_en.value = dut.reg_we.value = dut.reg_addr.value = dut.reg_wdata.value = 0
    await Timer(4000, unit="ps")
    await FallingEdge(dut.clk_cap)
    dut.rst_n.value = 1


async def reg_write(dut, addr, data):
    await FallingEdge(dut.clk_word)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, 1, addr, data & 0xFFFF
    await FallingEdge(dut.clk_word)
    dut.reg_en.value, dut.reg_we.value = 0, 0


async def trim_write(dut, c, code):
    """The host's write of TRIMc (comparator c) with a signed code."""
    await reg_write(dut, regmap.addr("TRIM", c), regmap.word(f"TRIM{c}", trim=code))


async def cal_step(dut, max_words):
    """Waits for the calibration step, then for its end (a change of step or a failure); returns its words."""
    u = dut.u_train
    for _ in range(64):
        await FallingEdge(dut.clk_word)
        if int(u.step.value) == ST_CAL:
            break
    assert int(u.step.value) == ST_CAL, "the sequencer did not enter its calibration step"
    for n in range(max_words):
        await FallingEdge(dut.clk_word)
        if int(u.step.value) != ST_CAL or int(u.fail.value):
            return n
    raise AssertionError(f"the calibration step did not end within {max_words} words")


def in_order(got, exp):
    it = iter(got)
    return all(any(r == e for r in it) for e in exp)


def ksel_steps(trials):
    out = []
    for ksel, _ in trials:
        if not out or out[-1] != ksel:
            out.append(ksel)
    return out


@cocotb.test()
async def calibration_on_the_top_matches_the_model(dut):
    """From reset (CAL_WINDOW 64): the trims, the mask, the sequencer's cause 1 and index, the ksel steps
    0..6 in order and every trial in order as model/calibration.py, for X_SET (crossings near both ends,
    the nearer code on either side, unreachable comparators 5 and 6); th_cal = 1 and ladder_zero = 0 in
    every calibrating cycle."""
    w = 64
    lane = Pair(X_SET)
    model = mcal.calibrate(lane.balance(w), w)
    await reset(dut)
    drv = Driver(dut, lane)
    cocotb.start_soon(drv.run())
    n = await cal_step(dut, 2 * mcal.longest_words(w))
    u = dut.u_train
    assert int(u.fail.value) == 1 and int(u.cause.value) == 1, (int(u.fail.value), int(u.cause.value))
    assert int(u.fail_index.value) == model["first"] == 5
    assert decode_trims(dut.trim.value) == model["trims"], (decode_trims(dut.trim.value), model["trims"])
    assert int(dut.u_cal.unreach.value) == model["unreach"] == (1 << 5) | (1 << 6)
    assert ksel_steps(drv.trials) == model["ksel_order"] == [1, 2, 4, 8, 16, 32, 64], ksel_steps(drv.trials)
    assert in_order(drv.trials, expected_records(model)), (drv.trials, expected_records(model))
    assert drv.modes == {(1, 0)}, drv.modes
    assert int(dut.cal_ksel.value) == 0 and int(dut.th_cal.value) == 0
    assert n <= mcal.longest_words(w), n
    dut._log.info(f"calibration on the top: {n} words, {len(drv.trials)} trial records")


@cocotb.test()
async def partial_window_on_the_top_matches_the_model(dut):
    """CAL_WINDOW = 13 (the last counted word's first capture cycle only), no unreachable comparator: done,
    then the phase step, with the model's trims (this checks which capture cycles the raw word's slots are)."""
    w = 13
    x = [v if -31.5 < v < 31 else 0.25 for v in X_SET]
    lane = Pair(x)
    model = mcal.calibrate(lane.balance(w), w)
    assert not model["failed"]
    await reset(dut)
    drv = Driver(dut, lane)
    cocotb.start_soon(drv.run())
    for _ in range(6):
        await FallingEdge(dut.clk_word)
    await reg_write(dut, R_CAL_WINDOW, w)
    await reg_write(dut, R_CMD, CMD_RESTART)             # restart: the calibration again, at W = 13
    for _ in range(4):
        await FallingEdge(dut.clk_word)
    drv.trials.clear()
    drv.last = None
    await cal_step(dut, 2 * mcal.longest_words(w))
    assert int(dut.u_train.fail.value) == 0 and int(dut.u_train.step.value) == ST_PHASE
    assert decode_trims(dut.trim.value) == model["trims"], (decode_trims(dut.trim.value), model["trims"])
    assert in_order(drv.trials, expected_records(model))


@cocotb.test()
async def trim_writes_and_override(dut):
    """The one trim register: the host's TRIM writes load the calibration's code registers (in use at once);
    with CTRL.trim_override a restart runs no calibration step (th_cal 0, cal_ksel 0) and the host's codes
    stay; a write while the calibration runs is ignored; with the override cleared a restart calibrates
    again and its codes replace the host's."""
    w = 16
    lane = Pair([3.3] * 28)
    await reset(dut)
    drv = Driver(dut, lane)
    cocotb.start_soon(drv.run())
    for _ in range(6):                                   # the word domain leaves its reset
        await FallingEdge(dut.clk_word)
    await reg_write(dut, R_CAL_WINDOW, w)
    await reg_write(dut, R_CMD, CMD_RESTART)
    await cal_step(dut, 2 * mcal.longest_words(w))
    cal_codes = decode_trims(dut.trim.value)
    assert cal_codes == [3] * 28, cal_codes
    host = [((7 * c) % 64) - 32 for c in range(28)]
    await reg_write(dut, R_CTRL, CTRL_OVERRIDE)
    for c, v in enumerate(host):
        await trim_write(dut, c, v)
    await FallingEdge(dut.clk_word)
    assert decode_trims(dut.trim.value) == host
    await reg_write(dut, R_CMD, CMD_RESTART)
    seen = []
    for _ in range(200):
        await FallingEdge(dut.clk_word)
        seen.append((int(dut.u_train.step.value), int(dut.th_cal.value), int(dut.cal_ksel.value)))
        assert decode_trims(dut.trim.value) == host
    steps = [s for s, _, _ in seen]
    assert ST_CAL not in steps and ST_PHASE in steps, sorted(set(steps))
    assert all(t == 0 and k == 0 for _, t, k in seen)
    # the override cleared, a restart calibrates again; a write in the middle of it is ignored
    await reg_write(dut, R_CTRL, CTRL_RESET)
    await reg_write(dut, R_CMD, CMD_RESTART)
    for _ in range(100):                                 # comparator 0 of each slice is done by then
        await FallingEdge(dut.clk_word)
    assert int(dut.u_cal.busy.value) == 1 and int(dut.u_cal.k.value) >= 1
    await trim_write(dut, 0, 21)
    await cal_step(dut, 2 * mcal.longest_words(w))
    assert decode_trims(dut.trim.value) == cal_codes

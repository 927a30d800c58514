# SPDX-License-Identifier: Apache-2.0
"""cocotb test of idryx_rx (Icarus): the calibration step at its longest legal setting.

CAL_WINDOW = 1023, and stand-in comparators that make every search the longest one (a comparator's latch bit
is 1 only while its trim code is -32, whatever the calibration pair): each of the seven comparator indices
clears all six bits, so every slice needs the extra window at -32, where its majority is ones: 7 x (10 settle
words, six trials and the extra window of 256 counted words, 3 settle words before each but the first,
one word of choice), about 12 750 words, far past TO_CAL (1024). The sequencer's time-out, derived from the
same window (the longest, 207 + 49 x 256 = 12 751 words, and 4), lets the step end in done: no time-out, every trim at -32,
the ksel steps 0..6 in order. A fixed time-out of 1024 words would have fired on this legal setting.
"""
import os
import sys

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches.logic.test_cal_top import reg_write, reset  # noqa: E402
from model import calibration as mcal  # noqa: E402
from model import regmap  # noqa: E402
from model.cosim import decode_trims  # noqa: E402

ST_CAL, ST_PHASE = 1, 2


@cocotb.test()
async def calibration_at_the_longest_window_ends_without_a_time_out(dut):
    await reset(dut)
    for _ in range(40):
        await FallingEdge(dut.clk_cap)
    await reg_write(dut, regmap.addr("CAL_WINDOW"), regmap.word("CAL_WINDOW", cal_window=1023))
    await reg_write(dut, regmap.addr("CMD"), regmap.word("CMD", restart=1))   # the calibration again, at 1023
    u = dut.u_train
    for _ in range(8):                        # the restart reaches the sequencer: idle, then cal again
        await FallingEdge(dut.clk_word)
        if int(u.step.value) == 0:
            break
    assert int(u.step.value) == 0, "the restart did not reach the sequencer"
    while int(u.step.value) != ST_CAL:
        await FallingEdge(dut.clk_word)
    t0 = int(u.words.value)
    cycles = 0
    ksel_steps = []
    while int(u.step.value) == ST_CAL and not int(u.fail.value):
        await FallingEdge(dut.clk_cap)
        codes = decode_trims(dut.trim.value)
        dut.therm.value = sum(1 << c for c, k in enumerate(codes) if k == -32)
        ks = int(dut.cal_ksel.value)
        if ks and (not ksel_steps or ksel_steps[-1] != ks):
            ksel_steps.append(ks)
        cycles += 1
        assert cycles < 4 * 13000, "the calibration step did not end"
    await RisingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    n = int(u.words.value) - t0
    d_cal = int(u.d_cal.value)
    dut._log.info(f"calibration at W = 1023: {n} words in the step; derived time-out {d_cal}, TO_CAL 1024")
    assert not int(u.fail.value), f"failed with cause {int(u.cause.value)} after {n} words"
    assert int(u.step.value) == ST_PHASE
    assert d_cal == 211 + 49 * 256 == mcal.derived_timeout_words(1023)
    assert 1024 < n <= mcal.longest_words(1023) and d_cal - n <= 6, (n, d_cal)
    assert decode_trims(dut.trim.value) == [-32] * 28
    assert ksel_steps == [1 << k for k in range(7)], ksel_steps

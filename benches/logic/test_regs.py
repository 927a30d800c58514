# SPDX-License-Identifier: Apache-2.0
"""cocotb tests of rtl/idryx_regs.sv alone (Icarus): reset values, writes, read-only fields, pulses, trims.

Every address, field position and reset value comes from the register map's one source (model/regmap.py):
the block's behaviour is checked against it (reset values on the port and on the block's outputs, every
writable field's bits, every read-only register's read of its input bits, every unused address reading 0).
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import regmap

A = regmap.addr
W = regmap.word
RESET = {r.addr: r.reset for r in regmap.REGISTERS if r.reset is not None}    # rw and w registers
STATUS_IN = ("step", "done", "fail", "cause", "fail_index", "cal_done", "cal_failed", "cal_busy", "restored",
             "unreach", "prbs_lock", "span_used", "err_count", "bit_count", "lost_count", "phase_code", "words",
             "mm_acc", "mm_m", "taps", "d1", "trim_used", "ph_off", "scan_run")
SEED = 2406


async def start(dut):
    Clock(dut.clk, 2000, unit="ps").start()
    dut.rst_n.value = 0
    dut.reg_en.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    for n in STATUS_IN:
        getattr(dut, n).value = 0
    await Timer(5000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def write(dut, addr, data):
    await FallingEdge(dut.clk)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, 1, addr, data & 0xFFFF
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    dut.reg_we.value = 0


async def read(dut, addr):
    await FallingEdge(dut.clk)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value = 1, 0, addr
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    return int(dut.reg_rdata.value)


@cocotb.test()
async def reset_values(dut):
    """Every rw and w register reads its reset value, and every written field's output its field's reset
    value (the strobed trims excepted: their code registers are the calibration's)."""
    await start(dut)
    for a, v in RESET.items():
        got = await read(dut, a)
        assert got == v, f"register 0x{a:02x}: {got} after reset, expected {v}"
    for r in regmap.REGISTERS:
        if r.access == "r" or r.strobe:
            continue
        for f in r.fields:
            got = (int(getattr(dut, f.signal).value) >> f.at) & ((1 << f.width) - 1)
            assert got == f.reset & ((1 << f.width) - 1), f"{r.name}.{f.name} ({f.signal}) {got} after reset"
    assert int(dut.trim_we.value) == 0


@cocotb.test()
async def unused_addresses_read_0(dut):
    """Every address outside the map reads 0, written with ones first."""
    await start(dut)
    for a in regmap.UNUSED:
        await write(dut, a, 0xFFFF)
        assert await read(dut, a) == 0, f"unused address 0x{a:02x} reads {await read(dut, a):#x}"
    for a, v in RESET.items():
        assert await read(dut, a) == v, f"register 0x{a:02x} changed by a write of an unused address"


@cocotb.test()
async def every_writable_field_takes_its_bits(dut):
    """Each rw register written with ones, then zeros: it reads its fields' bits back (signed ones
    sign-extended with sext) and each field's output holds them; a read-only register ignores the ones."""
    await start(dut)
    for r in regmap.REGISTERS:
        if r.strobe or r.access == "w":
            continue
        for data in (0xFFFF, 0x0000):
            await write(dut, r.addr, data)
            got = await read(dut, r.addr)
            if r.access == "r":
                assert got == 0, f"read-only {r.name} reads {got:#x} after a write (its inputs are 0)"
                continue
            want = r.word(**r.decode(data & r.write_mask))
            assert got == want, f"{r.name} written {data:#x}: reads {got:#x}, expected {want:#x}"
            for f in r.fields:
                out = (int(getattr(dut, f.signal).value) >> f.at) & ((1 << f.width) - 1)
                assert out == ((data & f.mask) >> f.lsb), f"{r.name}.{f.name}: {f.signal} holds {out:#x}"


@cocotb.test()
async def every_read_only_register_reads_its_inputs(dut):
    """The block's inputs at random values: each read-only register reads the bits that the map gives it."""
    await start(dut)
    rng = random.Random(SEED)
    for _ in range(3):
        sig = {n: rng.getrandbits(len(getattr(dut, n))) for n in STATUS_IN}
        for n, v in sig.items():
            getattr(dut, n).value = v
        for r in regmap.REGISTERS:
            if r.access == "r" or r.strobe:
                want = r.read_word(sig)
                got = await read(dut, r.addr)
                assert got == want, f"{r.name} reads {got:#x}, expected {want:#x}"


@cocotb.test()
async def scan_registers_split_their_fields(dut):
    """SCAN_WIN's two signed ends and SCAN_CFG's words and step, written with unequal values in both orders."""
    await start(dut)
    for lo, hi in ((-7, 21), (30, -2)):
        await write(dut, A("SCAN_WIN"), W("SCAN_WIN", lo=lo, hi=hi))
        assert await read(dut, A("SCAN_WIN")) == W("SCAN_WIN", lo=lo, hi=hi)
        assert int(dut.scan_lo.value.to_signed()) == lo and int(dut.scan_hi.value.to_signed()) == hi
    await write(dut, A("SCAN_CFG"), W("SCAN_CFG", step=5, words=0x123))
    assert int(dut.scan_step.value) == 5 and int(dut.scan_words.value) == 0x123
    assert await read(dut, A("SCAN_CFG")) == W("SCAN_CFG", step=5, words=0x123)
    await write(dut, A("TO_SCAN"), 777)
    assert await read(dut, A("TO_SCAN")) == 777 and int(dut.to_scan.value) == 777


@cocotb.test()
async def write_then_read_back(dut):
    await start(dut)
    ctrl = W("CTRL", ctle_long=0, span=1, span_force=1, cal=1, zero=0, trim_override=1, leak=0)
    await write(dut, A("CTRL"), ctrl)
    assert await read(dut, A("CTRL")) == ctrl
    assert int(dut.ctle_long.value) == 0 and int(dut.span_host.value) == 1 and int(dut.span_force.value) == 1
    assert int(dut.zero_force.value) == 0 and int(dut.cal_force.value) == 1 and int(dut.trim_ovr.value) == 1
    for name, v in (("MM_K", 3), ("CAL_WINDOW", 300), ("TO_CAL", 111), ("TO_CHECK", 4321), ("CHECK_WORDS", 77)):
        await write(dut, A(name), v)
        assert await read(dut, A(name)) == v
    assert int(dut.mm_k.value) == 3 and int(dut.cal_window.value) == 300 and int(dut.check_words.value) == 77
    await write(dut, A("CAL_WINDOW"), 0xFFFF)
    assert await read(dut, A("CAL_WINDOW")) == regmap.field("CAL_WINDOW", "cal_window").mask


@cocotb.test()
async def read_only_registers_ignore_writes(dut):
    await start(dut)
    dut.step.value = 6
    dut.done.value = 1
    dut.cause.value = 5
    dut.fail_index.value = 27
    dut.unreach.value = (1 << 27) | (1 << 3)
    dut.err_count.value = 0x12345678
    dut.bit_count.value = 0x0001_86A0
    dut.phase_code.value = (-21) & 0xFF
    dut.words.value = 70000
    dut.span_used.value = 2
    dut.prbs_lock.value = 1
    dut.cal_busy.value = 1
    await write(dut, A("STATUS"), 0)
    assert await read(dut, A("STATUS")) == W("STATUS", step=6, done=1, prbs_lock=1, span_used=2, cal_busy=1)
    dut.cal_busy.value = 0
    dut.cal_failed.value = 1
    dut.restored.value = 1
    assert await read(dut, A("STATUS")) == W("STATUS", step=6, done=1, cal_failed=1, prbs_lock=1, span_used=2,
                                             restored=1)
    assert await read(dut, A("CAUSE")) == W("CAUSE", cause=5, fail_index=27)
    assert await read(dut, A("UNREACH_LO")) == 1 << 3
    assert await read(dut, A("UNREACH_HI")) == 1 << 11
    assert await read(dut, A("ERR_LO")) == 0x5678 and await read(dut, A("ERR_HI")) == 0x1234
    assert await read(dut, A("BITS_LO")) == 0x86A0 and await read(dut, A("BITS_HI")) == 0x0001
    assert await read(dut, A("LOST_LO")) == 0 and await read(dut, A("LOST_HI")) == 0
    dut.lost_count.value = 0x0002_0003              # the checker's lost-lock words, low and high halves
    await write(dut, A("LOST_LO"), 0x1111)          # read-only: a write is ignored
    assert await read(dut, A("LOST_LO")) == 0x0003 and await read(dut, A("LOST_HI")) == 0x0002
    assert await read(dut, A("PHASE")) == (-21) & 0xFFFF
    assert await read(dut, A("WORDS_LO")) == 70000 & 0xFFFF and await read(dut, A("WORDS_HI")) == 1
    dut.mm_acc.value = (-5) & 0x1F
    dut.mm_m.value = (-93) & 0xFF
    assert await read(dut, A("MM_ACC")) == (-5) & 0xFFFF
    assert await read(dut, A("MM_M_LO")) | (await read(dut, A("MM_M_HI")) << 16) == (-93) & 0xFFFFFFFF
    dut.mm_m.value = 96
    assert await read(dut, A("MM_M_LO")) == 96 and await read(dut, A("MM_M_HI")) == 0
    dut.ph_off.value = (-19) & 0xFF
    dut.scan_run.value = 300
    await write(dut, A("SCAN_OFF"), 5)
    await write(dut, A("SCAN_RUN"), 5)
    assert await read(dut, A("SCAN_OFF")) == (-19) & 0xFFFF and await read(dut, A("SCAN_RUN")) == 300


@cocotb.test()
async def taps_read_signed_and_load_pulse(dut):
    await start(dut)
    taps = [-3, 70, 5, -127, 1]
    dut.taps.value = sum((t & 0xFF) << (8 * i) for i, t in enumerate(taps))
    dut.d1.value = (-9) & 0xFF
    for i, t in enumerate(taps):
        assert await read(dut, A("TAP", i)) == t & 0xFFFF
    assert await read(dut, A("D1")) == (-9) & 0xFFFF
    await write(dut, A("TAPW", 2), -4)
    assert await read(dut, A("TAPW", 2)) == (-4) & 0xFFFF
    assert (int(dut.tapw.value) >> 16) & 0xFF == (-4) & 0xFF
    # CMD: tap_load and restart are one-word pulses
    await FallingEdge(dut.clk)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value = 1, 1, A("CMD")
    dut.reg_wdata.value = W("CMD", restart=1, tap_load=1)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    assert int(dut.tap_load.value) == 1 and int(dut.restart.value) == 1
    await FallingEdge(dut.clk)
    assert int(dut.tap_load.value) == 0 and int(dut.restart.value) == 0
    assert await read(dut, A("CMD")) == 0


async def trim_strobe(dut, addr, data):
    """A write on the port and the trim strobe and code that the block gives the calibration's code
    registers in that cycle (sampled just before the edge that writes), and none in the next cycle."""
    await FallingEdge(dut.clk)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, 1, addr, data & 0xFFFF
    await Timer(500, unit="ps")
    we, code = int(dut.trim_we.value), int(dut.trim_wdata.value)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    dut.reg_we.value = 0
    await Timer(500, unit="ps")
    assert int(dut.trim_we.value) == 0, f"trim strobe {int(dut.trim_we.value):#x} after the write"
    return we, code


@cocotb.test()
async def trims_write_strobe_and_read_back(dut):
    await start(dut)
    used = [((c * 7) % 64) - 32 for c in range(28)]
    dut.trim_used.value = sum((t & 0x3F) << (6 * c) for c, t in enumerate(used))
    for c in (0, 1, 13, 27):
        assert await read(dut, A("TRIM", c)) == used[c] & 0xFFFF, c
    # a write of TRIMc strobes comparator c alone with the code's six bits; the addresses just outside the
    # trims (both unused) strobe none
    below, above = A("TRIM", 0) - 1, A("TRIM", 27) + 1
    assert below in regmap.UNUSED and above in regmap.UNUSED
    for addr, data, want in ((A("TRIM", 27), -32, (1 << 27, 0x20)), (A("TRIM", 0), 31, (1, 31)),
                             (A("TRIM", 9), -1, (1 << 9, 0x3F)), (above, 5, (0, 5)), (below, 7, (0, 7))):
        we, code = await trim_strobe(dut, addr, data)
        assert we == want[0], f"write of 0x{addr:02x}: strobe {we:#x}, expected {want[0]:#x}"
        if want[0]:
            assert code == want[1], f"write of 0x{addr:02x}: code {code:#x}, expected {want[1]:#x}"
    # a read strobes nothing
    await FallingEdge(dut.clk)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value = 1, 0, A("TRIM", 3)
    await Timer(500, unit="ps")
    assert int(dut.trim_we.value) == 0
    dut.reg_en.value = 0
    assert await read(dut, above) == 0

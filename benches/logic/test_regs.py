# SPDX-License-Identifier: Apache-2.0
"""cocotb tests of rtl/idryx_regs.sv alone (Icarus): reset values, writes, read-only fields, pulses, trims."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

RESET = {0x00: 0b100000111, 0x01: 0, 0x02: 8, 0x03: 64, 0x04: 1024, 0x05: 2048, 0x06: 512, 0x07: 1024,
         0x08: 256, 0x09: 3072, 0x0A: 64, 0x0B: 32, 0x0C: 1024,
         0x0D: (56 << 8) | ((-56) & 0xFF), 0x0E: (2 << 12) | 16, 0x0F: 2048,
         0x30: 0, 0x31: 64, 0x32: 0, 0x33: 0, 0x34: 0, 0x35: 0}
STATUS_IN = ("step", "done", "fail", "cause", "fail_index", "cal_done", "cal_failed", "cal_busy", "restored", "unreach",
             "prbs_lock", "span_used", "err_count", "bit_count", "lost_count", "phase_code", "words", "mm_acc", "mm_m", "taps", "d1",
             "trim_used", "ph_off", "scan_run")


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
    await start(dut)
    for a, v in RESET.items():
        got = await read(dut, a)
        assert got == v, f"register 0x{a:02x}: {got} after reset, expected {v}"
    assert int(dut.ctle_long.value) == 1 and int(dut.span_host.value) == 3 and int(dut.leak_en.value) == 1
    assert int(dut.trim_ovr.value) == 0 and int(dut.trim_we.value) == 0
    assert int(dut.scan_lo.value.to_signed()) == -56 and int(dut.scan_hi.value.to_signed()) == 56
    assert int(dut.scan_step.value) == 2 and int(dut.scan_words.value) == 16 and int(dut.to_scan.value) == 2048
    assert await read(dut, 0x7F) == 0


@cocotb.test()
async def scan_registers_split_their_fields(dut):
    """SCAN_WIN's two signed ends and SCAN_CFG's words and step, written with unequal values in both orders."""
    await start(dut)
    for lo, hi in ((-7, 21), (30, -2)):
        await write(dut, 0x0D, ((hi & 0xFF) << 8) | (lo & 0xFF))
        assert await read(dut, 0x0D) == ((hi & 0xFF) << 8) | (lo & 0xFF)
        assert int(dut.scan_lo.value.to_signed()) == lo and int(dut.scan_hi.value.to_signed()) == hi
    await write(dut, 0x0E, (5 << 12) | 0x123)
    assert int(dut.scan_step.value) == 5 and int(dut.scan_words.value) == 0x123
    assert await read(dut, 0x0E) == (5 << 12) | 0x123
    await write(dut, 0x0F, 777)
    assert await read(dut, 0x0F) == 777 and int(dut.to_scan.value) == 777


@cocotb.test()
async def write_then_read_back(dut):
    await start(dut)
    await write(dut, 0x00, 0b1011010)     # long 0, span 1, span_force 1, cal 1, zero 0, trim_override 1
    assert await read(dut, 0x00) == 0b1011010
    assert int(dut.ctle_long.value) == 0 and int(dut.span_host.value) == 1 and int(dut.span_force.value) == 1
    assert int(dut.zero_force.value) == 0 and int(dut.cal_force.value) == 1 and int(dut.trim_ovr.value) == 1
    for a, v in ((0x02, 3), (0x03, 300), (0x04, 111), (0x09, 4321), (0x0C, 77)):
        await write(dut, a, v)
        assert await read(dut, a) == v
    assert int(dut.mm_k.value) == 3 and int(dut.cal_window.value) == 300 and int(dut.check_words.value) == 77
    await write(dut, 0x03, 0xFFFF)
    assert await read(dut, 0x03) == 0x3FF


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
    await write(dut, 0x10, 0)
    assert await read(dut, 0x10) == 6 | (1 << 4) | (1 << 8) | (2 << 9) | (1 << 11)
    dut.cal_busy.value = 0
    dut.cal_failed.value = 1
    dut.restored.value = 1
    assert await read(dut, 0x10) == 6 | (1 << 4) | (1 << 7) | (1 << 8) | (2 << 9) | (1 << 12)
    assert await read(dut, 0x11) == 5 | (27 << 4)
    assert await read(dut, 0x12) == 1 << 3
    assert await read(dut, 0x13) == 1 << 11
    assert await read(dut, 0x14) == 0x5678 and await read(dut, 0x15) == 0x1234
    assert await read(dut, 0x16) == 0x86A0 and await read(dut, 0x17) == 0x0001
    assert await read(dut, 0x26) == 0 and await read(dut, 0x27) == 0
    dut.lost_count.value = 0x0002_0003              # the checker's lost-lock words, low and high halves
    await write(dut, 0x26, 0x1111)                  # read-only: a write is ignored
    assert await read(dut, 0x26) == 0x0003 and await read(dut, 0x27) == 0x0002
    assert await read(dut, 0x18) == (-21) & 0xFFFF
    assert await read(dut, 0x19) == 70000 & 0xFFFF and await read(dut, 0x1A) == 1
    dut.mm_acc.value = (-5) & 0x1F
    dut.mm_m.value = (-93) & 0xFF
    assert await read(dut, 0x1B) == (-5) & 0xFFFF
    assert await read(dut, 0x1C) | (await read(dut, 0x1D) << 16) == (-93) & 0xFFFFFFFF
    dut.mm_m.value = 96
    assert await read(dut, 0x1C) == 96 and await read(dut, 0x1D) == 0
    dut.ph_off.value = (-19) & 0xFF
    dut.scan_run.value = 300
    await write(dut, 0x1E, 5)
    await write(dut, 0x1F, 5)
    assert await read(dut, 0x1E) == (-19) & 0xFFFF and await read(dut, 0x1F) == 300


@cocotb.test()
async def taps_read_signed_and_load_pulse(dut):
    await start(dut)
    taps = [-3, 70, 5, -127, 1]
    dut.taps.value = sum((t & 0xFF) << (8 * i) for i, t in enumerate(taps))
    dut.d1.value = (-9) & 0xFF
    for i, t in enumerate(taps):
        assert await read(dut, 0x20 + i) == t & 0xFFFF
    assert await read(dut, 0x25) == (-9) & 0xFFFF
    await write(dut, 0x32, -4)
    assert await read(dut, 0x32) == (-4) & 0xFFFF
    assert (int(dut.tapw.value) >> 16) & 0xFF == (-4) & 0xFF
    # CMD: tap_load and restart are one-word pulses
    await FallingEdge(dut.clk)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, 1, 0x01, 3
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    assert int(dut.tap_load.value) == 1 and int(dut.restart.value) == 1
    await FallingEdge(dut.clk)
    assert int(dut.tap_load.value) == 0 and int(dut.restart.value) == 0
    assert await read(dut, 0x01) == 0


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
        assert await read(dut, 0x40 + c) == used[c] & 0xFFFF, c
    # a write of TRIMc strobes comparator c alone with the code's six bits; other addresses strobe none
    for addr, data, want in ((0x40 + 27, -32, (1 << 27, 0x20)), (0x40 + 0, 31, (1, 31)),
                             (0x40 + 9, -1, (1 << 9, 0x3F)), (0x5C, 5, (0, 5)), (0x3F, 7, (0, 7))):
        we, code = await trim_strobe(dut, addr, data)
        assert we == want[0], f"write of 0x{addr:02x}: strobe {we:#x}, expected {want[0]:#x}"
        if want[0]:
            assert code == want[1], f"write of 0x{addr:02x}: code {code:#x}, expected {want[1]:#x}"
    # a read strobes nothing
    await FallingEdge(dut.clk)
    dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value = 1, 0, 0x40 + 3
    await Timer(500, unit="ps")
    assert int(dut.trim_we.value) == 0
    dut.reg_en.value = 0
    assert await read(dut, 0x5C) == 0

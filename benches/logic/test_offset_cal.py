"""cocotb tests of rtl/idryx_offset_cal.sv alone (Icarus), around a small Python model of 28 comparators.

The comparator model: with the inputs shorted and every threshold at 0 (th_cal = 1, ladder_zero = 1),
comparator c decides q = 1 when 0 > off_c + shift(code_c) + noise, i.e. when its effective threshold sits
below the shorted input. shift() is the trim curve TRIM_POINTS_MV interpolated linearly (the StrongARM
header's table at tt: -32 -> -135 mV, +31 -> +131.4 mV, with the comparator bench's +-8 figures),
so a positive code raises the threshold. Offsets are drawn from the named seed SEED_OFFSETS with sigma
33 mV (the StrongARM header's estimate); noise from SEED_NOISE.
"""
import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

SEED_OFFSETS = 0x0CA1
SEED_NOISE = 0x0CA2
SIGMA_OFFSET = 0.033
TRIM_POINTS_MV = {-32: -135.0, -8: -22.7, 0: 0.0, 8: 39.5, 16: 77.7, 24: 107.8, 31: 131.4}
NC = 28
SETTLE = 4


def trim_curve():
    """Threshold shift (V) against code -32..31 (index code + 32)."""
    k = sorted(TRIM_POINTS_MV)
    return np.interp(np.arange(-32, 32), k, [TRIM_POINTS_MV[c] for c in k]) * 1e-3


def decode_trims(value):
    """The 168-bit trim bus as an int -> 28 signed codes."""
    out = []
    for c in range(NC):
        f = (value >> (6 * c)) & 0x3F
        out.append(f - 64 if f & 0x20 else f)
    return out


class Comparators:
    def __init__(self, offsets, noise_v, seed=SEED_NOISE):
        self.off = np.asarray(offsets, float)
        self.noise = float(noise_v)
        self.curve = trim_curve()
        self.rng = np.random.default_rng(seed)

    def bits(self, codes):
        thr = self.off + self.curve[np.asarray(codes) + 32] + self.noise * self.rng.standard_normal(NC)
        return (thr < 0).astype(int)

    def best_codes(self):
        """The code of each comparator whose effective threshold is nearest 0."""
        return [int(np.argmin(np.abs(o + self.curve))) - 32 for o in self.off]


async def start(dut, window):
    Clock(dut.clk_cap, 500, unit="ps").start()
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.window.value = window
    dut.therm.value = 0
    await Timer(1200, unit="ps")
    await FallingEdge(dut.clk_cap)
    dut.rst_n.value = 1


async def calibrate(dut, comps, max_cycles):
    """Run until done or failed; returns (cycles, codes)."""
    dut.run.value = 1
    for n in range(max_cycles):
        await FallingEdge(dut.clk_cap)
        codes = decode_trims(int(dut.trim.value))
        dut.therm.value = int("".join(str(b) for b in comps.bits(codes)[::-1]), 2)
        if int(dut.done.value) or int(dut.failed.value):
            return n, codes
    raise AssertionError(f"calibration did not end within {max_cycles} cycles")


def bound(window):
    return 33 * (SETTLE + window + 2) + 8


@cocotb.test()
async def converges_to_the_best_code(dut):
    """Offsets of sigma 33 mV inside the range: done, every code at (or next to) its best code."""
    w = 256
    off = np.random.default_rng(SEED_OFFSETS).normal(0, SIGMA_OFFSET, NC)
    off = np.clip(off, -0.12, 0.12)
    comps = Comparators(off, noise_v=0.002)
    await start(dut, w)
    n, codes = await calibrate(dut, comps, bound(w))
    assert int(dut.done.value) == 1 and int(dut.failed.value) == 0
    assert int(dut.unreach.value) == 0
    best = comps.best_codes()
    curve = comps.curve
    resid = [abs(o + curve[c + 32]) for o, c in zip(off, codes)]
    dut._log.info("cycles %d, codes %s, best %s, worst residual %.2f mV", n, codes, best, 1e3 * max(resid))
    assert all(abs(a - b) <= 1 for a, b in zip(codes, best)), (codes, best)
    exact = sum(a == b for a, b in zip(codes, best))
    assert exact >= 24, f"only {exact} of 28 at the best code"
    assert max(resid) < 0.0075
    # the time bound: the largest |code| sets the number of windows
    assert n <= (max(abs(c) for c in codes) + 3) * (SETTLE + w + 2) + 8


@cocotb.test()
async def direction_follows_the_sign(dut):
    """Known answer, noise-free: +50 mV needs a negative code, -50 mV a positive one (catches a swapped sign)."""
    w = 16
    off = np.array([0.050 if c % 2 == 0 else -0.050 for c in range(NC)])
    comps = Comparators(off, noise_v=0.0)
    await start(dut, w)
    _, codes = await calibrate(dut, comps, bound(w))
    assert int(dut.done.value) == 1
    curve = comps.curve
    for c in range(NC):
        o = off[c]
        assert (codes[c] < 0) == (o > 0), (c, codes[c])
        # noise-free, the block stops at the code just past the flip
        assert abs(o + curve[codes[c] + 32]) <= 0.0075, (c, codes[c])


@cocotb.test()
async def unreachable_is_flagged_with_its_index(dut):
    """Two comparators beyond the range (+200 mV at 20, -200 mV at 5): failed, mask of both, first = 5."""
    w = 16
    off = np.random.default_rng(SEED_OFFSETS).normal(0, SIGMA_OFFSET, NC).clip(-0.1, 0.1)
    off[20] = 0.200
    off[5] = -0.200
    comps = Comparators(off, noise_v=0.001)
    await start(dut, w)
    n, codes = await calibrate(dut, comps, bound(w))
    assert int(dut.failed.value) == 1 and int(dut.done.value) == 0
    assert int(dut.unreach.value) == (1 << 20) | (1 << 5)
    assert int(dut.unreach_first.value) == 5
    assert codes[20] == -32 and codes[5] == 31
    assert n <= bound(w)


@cocotb.test()
async def unreachable_first_index_in_the_other_order(dut):
    """Beyond the range at 3 (+200 mV) and 17 (-200 mV): first = 3."""
    w = 8
    off = np.zeros(NC) + 0.01
    off[3] = 0.200
    off[17] = -0.200
    comps = Comparators(off, noise_v=0.0)
    await start(dut, w)
    await calibrate(dut, comps, bound(w))
    assert int(dut.failed.value) == 1
    assert int(dut.unreach.value) == (1 << 3) | (1 << 17)
    assert int(dut.unreach_first.value) == 3


@cocotb.test()
async def restart_starts_from_code_zero(dut):
    """run = 0 idles (codes held, flags cleared); run = 1 again restarts every code at 0."""
    w = 8
    off = np.full(NC, 0.030)
    comps = Comparators(off, noise_v=0.0)
    await start(dut, w)
    _, codes = await calibrate(dut, comps, bound(w))
    assert int(dut.done.value) == 1 and all(c < 0 for c in codes)
    dut.run.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk_cap)
    await FallingEdge(dut.clk_cap)
    assert int(dut.done.value) == 0 and int(dut.busy.value) == 0
    assert decode_trims(int(dut.trim.value)) == codes
    comps2 = Comparators(-off, noise_v=0.0)
    _, codes2 = await calibrate(dut, comps2, bound(w))
    assert int(dut.done.value) == 1 and all(c > 0 for c in codes2)

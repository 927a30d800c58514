# SPDX-License-Identifier: Apache-2.0
"""cocotb tests of the datapath RTL against its Python references, bit for bit (Icarus).

Tops (chosen by the runner, tests/test_rtl_datapath.py, through the environment variable IDRYX_TOP):
  tb_datapath    idryx_ffe -> idryx_dfe -> idryx_mm with idryx_sslms (benches/logic/tb_datapath.sv), against
                 model/equaliser.py (ffe_output, dfe_decide, train) and model/timing.py (MMLoop): the FFE's y,
                 the DFE's decisions and selected error signs, the taps, the loop's M, acc and phase code;
  idryx_dfe      alone with d1 = 0 (every candidate z is y): the decisions and error signs of every 14-bit y
                 against the slicer's definition (z >= 256, ..., z < 384);
  idryx_mm       alone, against model/timing.py, with words made to drive the phase code to both ends and
                 words at the largest |M| of either sign;
  idryx_capture  against model/measure.py:therm_to_code, every 7-bit pattern (bubbles included); its raw word
                 (comparator k's latch bit of each slice in each capture cycle, selected with ksel) for every
                 k and every slot, with ksel changing after a word edge as the calibration's register does
                 (the word being assembled split between the two selections) and at the other capture edges;
  idryx_prbs7    the generator against model/prbs.py, the checker's lock, error and bit counts, and its
                 lost-lock words (every error of a burst that drops the lock accounted for).
Every comparison is exact; a mismatch fails the test with the word and the symbol.
"""
import os
import sys

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import equaliser as eq  # noqa: E402
from model import measure, prbs  # noqa: E402
from model import timing as tm  # noqa: E402

TOP = os.environ.get("IDRYX_TOP", "tb_datapath")
W = 16
N_RANDOM_WORDS = int(os.environ.get("IDRYX_RANDOM_WORDS", "3000"))
N_CASE_WORDS = int(os.environ.get("IDRYX_CASE_WORDS", "1250"))      # 20 000 symbols


def only(top):
    """Skip the test unless the build's top is `top` (one build a top)."""
    return cocotb.test(skip=(TOP != top))


def signed(x, bits):
    x = int(x) & ((1 << bits) - 1)
    return x - (1 << bits) if x >> (bits - 1) else x


def unpack(value, n, bits, sign=True):
    v = int(value)
    out = [(v >> (bits * i)) & ((1 << bits) - 1) for i in range(n)]
    return [signed(x, bits) for x in out] if sign else out


def pack(values, bits):
    out = 0
    for i, x in enumerate(values):
        out |= (int(x) & ((1 << bits) - 1)) << (bits * i)
    return out


async def start_word_clock(dut):
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    dut.rst_n.value = 0
    for name, val in (("codes", 0), ("valid", 0), ("lms_en", 0), ("freeze", 0), ("leak_en", 0), ("load", 0),
                      ("load_taps", 0), ("load_d1", 0), ("mm_en", 0), ("mm_k", 8)):
        getattr(dut, name).value = val
    await Timer(5000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


# The word pipeline's timing as the bench sees it (rtl/idryx_ffe.sv, idryx_dfe.sv, idryx_sslms.sv,
# idryx_mm.sv): word k is put on `codes` before rising edge k; its y is registered at edge k + 1 (Y_EDGES,
# with word k + 1 there), its decisions and error signs at edge k + 4 (DEC_EDGES), its MM update (m_word,
# acc, phase_code) at edge k + 7 (MM_EDGES: idryx_mm registers the word's M twice, then updates the loop);
# the taps in force read with word w's decisions are those after word w - TAPS_LAG's update (the gradient
# reaches the accumulators at edge k + 6 and the taps in force at k + 7): TAPS_LAG = LMS_DELAY - 3.
Y_EDGES = 1
DEC_EDGES = 4
MM_EDGES = DEC_EDGES + 3
TAPS_LAG = eq.LMS_DELAY - DEC_EDGES + 1


async def run_words(dut, codes, n_words, ctrl=None):
    """Feeds n_words words (one a clock) and returns per-word records read after each rising edge.

    rec['y'][w]: word w's FFE outputs (read after the edge that registers them); rec['dec'][w], rec['e'][w]:
    its decisions (level indices) and error signs (-1, 0, +1), read after the edge that registers them;
    rec['taps'][w]: the taps in force read with them (after word w - TAPS_LAG's update);
    rec['mm'][w]: (M, acc, phase) after word w. ctrl(k) may set control inputs before edge k.
    """
    rec = {"dec": {}, "e": {}, "y": {}, "taps": {}, "mm": {}}
    for k in range(n_words + MM_EDGES + 1):
        await FallingEdge(dut.clk)
        if ctrl is not None:
            ctrl(k)
        if k < n_words:
            dut.codes.value = pack(codes[W * k:W * (k + 1)], 3)
            dut.valid.value = 1
        else:
            dut.valid.value = 0
        await RisingEdge(dut.clk)
        await ReadOnly()
        w1 = k - Y_EDGES             # the word whose y was just registered
        if 0 <= w1 and int(dut.y_valid.value):
            rec["y"][w1] = unpack(dut.y.value, W, 14)
        w = k - DEC_EDGES            # the word whose decisions were just registered
        if 0 <= w and int(dut.dec_valid.value):
            rec["dec"][w] = unpack(dut.dec.value, W, 2, sign=False)
            rec["e"][w] = [int(x) for x in tm.errors_from_bits(unpack(dut.e_nz.value, W, 1, sign=False),
                                                               unpack(dut.e_neg.value, W, 1, sign=False))]
            rec["taps"][w] = unpack(dut.taps.value, 5, 8) + [signed(dut.d1.value, 8)]
        w2 = k - MM_EDGES            # the word whose MM update was just registered
        if 0 <= w2 < n_words - 1:
            rec["mm"][w2] = (signed(dut.mm_m.value, 8), signed(dut.mm_acc.value, 5),
                             signed(dut.phase_code.value, 8))
    return rec


def compare_words(rec, y_ref, e_ref, dec_ref, n_cmp, what):
    for w in range(n_cmp):
        assert w in rec["dec"] and w in rec["y"], f"{what}: no y or decisions registered for word {w}"
        sl = slice(W * w, W * (w + 1))
        if rec["y"][w] != list(y_ref[sl]):
            j = next(i for i in range(W) if rec["y"][w][i] != y_ref[W * w + i])
            raise AssertionError(f"{what}: y differs at word {w} symbol {j}: {rec['y'][w][j]} != {y_ref[W * w + j]}")
        if rec["e"][w] != list(e_ref[sl]):
            j = next(i for i in range(W) if rec["e"][w][i] != e_ref[W * w + i])
            raise AssertionError(f"{what}: error sign differs at word {w} symbol {j}: {rec['e'][w][j]} != "
                                 f"{e_ref[W * w + j]}")
        if rec["dec"][w] != list(dec_ref[sl]):
            j = next(i for i in range(W) if rec["dec"][w][i] != dec_ref[W * w + i])
            raise AssertionError(f"{what}: decision differs at word {w} symbol {j}")


def mm_reference(e, s_levels, n_words, k, enable):
    loop = tm.MMLoop(k)
    out = []
    for w in range(n_words):
        sl = slice(W * w, W * (w + 1))
        m = loop.word(e[sl], s_levels[sl], enable(w))
        out.append((m, loop.acc, loop.phase_code))
    return out


@only("tb_datapath")
async def frozen_random_taps_random_codes(dut):
    """Random codes and random frozen taps: y, decisions, error signs and the MM loop, every word, bit for
    bit."""
    await start_word_clock(dut)
    rng = np.random.default_rng(2026)
    n = N_RANDOM_WORDS
    codes = rng.integers(0, 8, W * n)
    chunks = 3
    per = n // chunks
    for c in range(chunks):
        ffe = [int(x) for x in rng.integers(-127, 128, 5)]
        d1 = int(rng.integers(-127, 128))
        k = int(rng.integers(1, 16))
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        dut.load.value = 1
        dut.load_taps.value = pack(ffe, 8)
        dut.load_d1.value = d1
        dut.freeze.value = 1
        dut.lms_en.value = 1
        dut.mm_en.value = 1
        dut.mm_k.value = k
        await FallingEdge(dut.clk)
        dut.load.value = 0
        cc = codes[W * per * c:W * per * (c + 1)]
        enable = (lambda w: (w // 37) % 3 != 2)          # the loop off for every third stretch of 37 words

        def ctrl(kk):
            dut.mm_en.value = 1 if kk < MM_EDGES or enable(kk - MM_EDGES) else 0

        rec = await run_words(dut, cc, per, ctrl)
        y = eq.ffe_output(eq.code_values(cc), ffe)
        dec, e = eq.dfe_decide(y, d1)
        compare_words(rec, y, e, (dec + 3) // 2, per - 1, f"random chunk {c} taps {ffe} d1 {d1}")
        for w in range(per - 1):
            assert rec["taps"][w] == ffe + [d1], f"frozen taps moved at word {w}"
        ref = mm_reference(e, dec, per - 1, k, enable)
        for w in range(per - 1):
            assert rec["mm"][w] == ref[w], f"MM differs at word {w} (K = {k}): RTL {rec['mm'][w]} model {ref[w]}"
        dut._log.info(f"chunk {c}: {per - 1} words equal (taps {ffe}, d1 {d1}, K {k}, "
                      f"phase {ref[-1][2]})")


async def train_and_compare(dut, codes, n_words, leak, what, ffe0=(0, 64, 0, 0, 0), d10=0):
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.freeze.value = 0
    dut.lms_en.value = 1
    dut.leak_en.value = 1 if leak else 0
    dut.mm_en.value = 1
    dut.mm_k.value = 8
    if tuple(ffe0) != (0, 64, 0, 0, 0) or d10 != 0:
        dut.load.value = 1
        dut.load_taps.value = pack(ffe0, 8)
        dut.load_d1.value = d10
        await FallingEdge(dut.clk)
        dut.load.value = 0
    rec = await run_words(dut, codes[:W * n_words], n_words)
    n_cmp = n_words - 1
    # the reference runs over all n_words so that word n_cmp - 1 sees its successor's first symbol, as the RTL
    leak_every = 1 if leak else 0
    ffe, d1, trace, decided = eq.train(codes[:W * n_words], list(ffe0), d10, W * n_words, leak_every=leak_every)
    start = list(ffe0) + [d10]
    for w in range(n_cmp):
        assert w in rec["dec"], f"{what}: no decisions for word {w}"
        if rec["dec"][w] != list(decided[W * w:W * (w + 1)]):
            raise AssertionError(f"{what}: decisions differ at word {w}")
        want = list(trace[w - TAPS_LAG][1:]) if w >= TAPS_LAG else start
        if rec["taps"][w] != want:
            raise AssertionError(f"{what}: taps differ after word {w - TAPS_LAG}: RTL {rec['taps'][w]} model {want}")
    # the delay is the RTL's: the model with one word less or more departs from the RTL's taps
    for other in (eq.LMS_DELAY - 1, eq.LMS_DELAY + 1):
        _, _, tr2, dec2 = eq.train(codes[:W * n_words], list(ffe0), d10, W * n_words, leak_every=leak_every,
                                   delay=other)
        same = all(rec["taps"][w] == (list(tr2[w - TAPS_LAG][1:]) if w >= TAPS_LAG else start)
                   for w in range(n_cmp)) and np.array_equal(decided[:W * n_cmp], dec2[:W * n_cmp])
        assert not same, f"{what}: the model with a delay of {other} words also matches the RTL"
    return rec, trace


@only("tb_datapath")
async def lms_on_the_model_case(dut):
    """The adaptation case's codes (long channel, CTLE short): decisions and taps word by word, leak on."""
    from benches.logic import eq_case

    await start_word_clock(dut)
    case = eq_case.load_case()
    codes = case["train_codes"]
    n = min(N_CASE_WORDS, codes.size // W)
    rec, trace = await train_and_compare(dut, codes, n, True, "model case")
    dut._log.info(f"model case: {n - 1} words, taps and decisions equal; taps after them "
                  f"{[int(x) for x in trace[n - 2][1:]]}")
    # then frozen: the check record with the trained taps gives no error
    taps = [int(x) for x in trace[n - 2][1:]]          # after the last word compared
    sent, cc = case["check_sent"], case["check_codes"]
    m = min(n, cc.size // W)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.load.value = 1
    dut.load_taps.value = pack(taps[:5], 8)
    dut.load_d1.value = taps[5]
    dut.freeze.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 0
    rec = await run_words(dut, cc[:W * m], m)
    y = eq.ffe_output(eq.code_values(cc[:W * m]), taps[:5])
    dec, e = eq.dfe_decide(y, taps[5])
    compare_words(rec, y, e, (dec + 3) // 2, m - 1, "model case, frozen")
    got = np.concatenate([rec["dec"][w] for w in range(m - 1)])
    errors = int(np.count_nonzero(got[20:] != sent[20:W * (m - 1)]))
    dut._log.info(f"model case frozen: {W * (m - 1) - 20} symbols, {errors} symbol errors")
    assert errors == 0


@only("tb_datapath")
async def lms_saturates_on_random_codes(dut):
    """Random codes drive the taps into saturation (leak off, then on, then from loaded taps)."""
    await start_word_clock(dut)
    rng = np.random.default_rng(7)
    codes = rng.integers(0, 8, W * 600)
    _, trace = await train_and_compare(dut, codes, 600, False, "random codes, no leak")
    codes2 = np.where(rng.random(W * 400) < 0.8, 7, rng.integers(0, 8, W * 400))   # mostly the top code
    _, trace2 = await train_and_compare(dut, codes2, 400, True, "mostly code 7, leak", ffe0=(120, -100, 90, -127, 127),
                                        d10=-120)
    seen = np.abs(np.concatenate([trace[:, 1:], trace2[:, 1:]])).max()
    dut._log.info(f"largest |tap| seen {seen}")
    assert seen == 127, "the saturation was not reached"


# ------------------------------------------------------------------ idryx_dfe alone: its slices

def slice_and_error_by_definition(z):
    """The slice (level index) and the error sign {nonzero, negative} of z by the slicer's definition."""
    if z >= 256:
        idx, target = 3, 384
    elif z >= 0:
        idx, target = 2, 128
    elif z >= -256:
        idx, target = 1, -128
    else:
        idx, target = 0, -384
    return idx, int(z != target), int(z < target)


@only("idryx_dfe")
async def dfe_slices_every_y(dut):
    """d1 = 0, so every candidate z of a symbol is its y: all 16 384 14-bit values of y, 16 a word in
    order, and each symbol's decision and selected error sign against the definition."""
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    dut.rst_n.value = 0
    for name in ("y", "valid", "d1_w", "d3_w", "outer_w", "v_nz_w", "v_neg_w"):
        getattr(dut, name).value = 0
    await Timer(5000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    ys = list(range(-(1 << 13), 1 << 13))
    n_words = len(ys) // W
    got = []
    for c in range(n_words + 8):
        await FallingEdge(dut.clk)
        if c < n_words:
            dut.y.value = pack(ys[W * c:W * (c + 1)], 14)
            dut.valid.value = 1
        else:
            dut.valid.value = 0
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.dec_valid.value):
            got.append((unpack(dut.dec.value, W, 2, sign=False), unpack(dut.e_nz.value, W, 1, sign=False),
                        unpack(dut.e_neg.value, W, 1, sign=False)))
    assert len(got) == n_words, f"{len(got)} words of decisions for {n_words} words of y"
    checked = 0
    for w, (dec, nz, neg) in enumerate(got):
        for j in range(W):
            z = ys[W * w + j]
            want = slice_and_error_by_definition(z)
            assert (dec[j], nz[j], neg[j]) == want, f"y = {z}: RTL {(dec[j], nz[j], neg[j])}, definition {want}"
            checked += 1
    assert checked == 1 << 14
    dut._log.info(f"idryx_dfe: {checked} values of y, decisions and error signs as defined")


# ------------------------------------------------------------------ idryx_mm alone

def pulse_words(g_pre, g_post, n_words, rng):
    """Decisions s and error signs e = sign(y - 128 s) of words with a pre- and a post-cursor (units of
    delta/64 a level unit) and noise, sign 0 included (a sample on its target)."""
    s = rng.choice([-3, -1, 1, 3], W * n_words)
    sp = np.concatenate([s[1:], [0]])
    sm = np.concatenate([[0], s[:-1]])
    y = 128 * s + g_pre * sp + g_post * sm + rng.integers(-300, 301, s.size)
    y = np.where(rng.random(s.size) < 0.05, 128 * s, y)
    return np.sign(y - 128 * s).astype(np.int64), s


def extreme_words(n_words, sign):
    """Words at the largest |M| = 96 of the given sign: s = 3, 3, -3, -3, ... (the same in every word),
    e_n = sign * sign(s_(n-1) - s_(n+1)) for n = 0..14 (each of those terms 6 * sign), e_15 = sign * sign(s_14)
    (e_15 s_14 = 3 * sign, and so -e_(-1) s_0 = 3 * sign in the next word)."""
    s = np.tile([3, 3, -3, -3], 4 * n_words)
    sm = np.concatenate([[s[-1]], s[:-1]])            # s_(n-1), the pattern continuing before the first
    sp = np.concatenate([s[1:], [s[0]]])              # s_(n+1)
    e = sign * np.sign(sm - sp)
    last = np.arange(W - 1, s.size, W)
    e[last] = sign * np.sign(s[last - 1])
    return e.astype(np.int64), s


def error_bits(e):
    """e in {-1, 0, +1} -> the RTL's (e_nz, e_neg) bits."""
    e = np.asarray(e)
    return (e != 0).astype(np.int64), (e < 0).astype(np.int64)


@only("idryx_mm")
async def mm_alone_to_both_ends(dut):
    """Words that push the phase code to +127 and then to -128, K = 1 and 0 (taken as 1), then K = 15 and
    4, words at the largest |M| of either sign, the loop disabled in stretches and words without valid;
    M, acc and phase_code every word."""
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    dut.rst_n.value = 0
    dut.valid.value = 0
    dut.en.value = 0
    dut.k.value = 1
    dut.dec.value = 0
    dut.e_nz.value = 0
    dut.e_neg.value = 0
    await Timer(5000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    rng = np.random.default_rng(5)
    parts = [("pulse", 0, 300, 300, 1), ("pulse", 300, 0, 600, 0), ("pulse", 10, 200, 400, 15),
             ("extreme", +1, 0, 100, 4), ("extreme", -1, 0, 100, 4)]
    loop = tm.MMLoop(1)
    seen, m_seen = set(), set()
    # every word of every part in order: (part, index, e, s, valid, enable, K)
    words = []
    for kind, a, b, n, k in parts:
        e, s = pulse_words(a, b, n, rng) if kind == "pulse" else extreme_words(n, a)
        for w in range(n):
            sl = slice(W * w, W * (w + 1))
            words.append((kind, w, e[sl], s[sl], (w % 97) != 5, (w // 50) % 4 != 3, k))
    # idryx_mm registers a word's M on the edge that samples its decisions and error signs (the word is on
    # its inputs before that edge) and again on the next, then its m_word, acc and phase_code on the edge
    # after that, reading en and k there: the loop's update for the word put on the inputs before edge c
    # is registered at edge c + MM_LAG, with the en and k in place before that edge
    MM_LAG = 2
    for c in range(len(words) + MM_LAG):
        await FallingEdge(dut.clk)
        if c < len(words):
            _, _, e, s, valid, _, _ = words[c]
            nz, neg = error_bits(e)
            dut.dec.value = pack((s + 3) // 2, 2)
            dut.e_nz.value = pack(nz, 1)
            dut.e_neg.value = pack(neg, 1)
            dut.valid.value = 1 if valid else 0
        else:
            dut.valid.value = 0
        u = c - MM_LAG                       # the word whose loop update this edge registers
        if u >= 0:
            dut.en.value = 1 if words[u][5] else 0
            dut.k.value = words[u][6]
        await RisingEdge(dut.clk)
        await ReadOnly()
        if u < 0:
            continue
        kind, w, e, s, valid, enable, k = words[u]
        if valid:
            loop.k = max(1, k)
            m = loop.word(e, s, enable)
            m_seen.add(m)
            got = (signed(dut.m_word.value, 8), signed(dut.acc.value, 5), signed(dut.phase_code.value, 8))
            want = (m, loop.acc, loop.phase_code)
            assert got == want, f"{kind} word {w} (K {k}, valid {valid}): RTL {got} model {want}"
        else:
            got = (signed(dut.acc.value, 5), signed(dut.phase_code.value, 8))
            assert got == (loop.acc, loop.phase_code), f"{kind} word {w} without valid: the loop moved"
        seen.add(loop.phase_code)
    assert 127 in seen and -128 in seen, "the phase code did not reach both ends"
    assert 96 in m_seen and -96 in m_seen, "the largest |M| was not reached"
    dut._log.info("idryx_mm: equal to model/timing.py on every word, both ends and |M| = 96 reached")


# ------------------------------------------------------------------ idryx_capture

@only("idryx_capture")
async def capture_codes_and_latency(dut):
    """Random latch bits (every 7-bit pattern, bubbles included) to codes, word by word, fixed latency."""
    cocotb.start_soon(Clock(dut.clk_cap, 500, unit="ps").start())
    dut.rst_n.value = 0
    dut.rst_word_n.value = 0
    dut.therm.value = 0
    await Timer(3000, unit="ps")
    await FallingEdge(dut.clk_cap)
    rng = np.random.default_rng(11)
    n_words = 400
    therm = rng.integers(0, 2, (n_words * 4, 4, 7))
    # every 7-bit pattern appears: the first 128 slices step through them
    pats = np.array([[(p >> i) & 1 for i in range(7)] for p in range(128)])
    therm.reshape(-1, 7)[:128] = pats
    want = measure.therm_to_code(therm.reshape(-1, 7)).reshape(n_words, W)
    got_words = []
    first_valid_edge = None
    # both domains released together here (the top releases the word domain's two clk_word cycles later)
    dut.rst_n.value = 1
    dut.rst_word_n.value = 1
    edge = 0
    prev_clk_word = 0
    for c in range(n_words * 4 + 12):
        # therm for the edge that ends this cycle: cycle c of the stream (cycle c % 4 of word c // 4)
        if c < n_words * 4:
            t = therm[c]
            dut.therm.value = pack([b for s in range(4) for b in t[s]], 1)
        else:
            dut.therm.value = 0
        await RisingEdge(dut.clk_cap)
        await ReadOnly()
        cw = int(dut.clk_word.value)
        if cw == 1 and prev_clk_word == 0 and int(dut.word_valid.value):
            if first_valid_edge is None:
                first_valid_edge = edge
            got_words.append(unpack(dut.codes.value, W, 3, sign=False))
        prev_clk_word = cw
        edge += 1
        await FallingEdge(dut.clk_cap)
    assert first_valid_edge == 5, f"word 0 reached codes at clk_cap edge {first_valid_edge}, not 5"
    assert len(got_words) >= n_words
    for w in range(n_words):
        assert got_words[w] == list(want[w]), f"word {w}: {got_words[w]} != {list(want[w])}"
    dut._log.info(f"idryx_capture: {n_words} words equal to therm_to_code, word 0 out at edge 5")


def raw_selection(therm, ksel):
    """The raw word's 16 bits (raw[4*t + s]) of the 4 capture cycles therm[t][s][i] with the selection in
    force at each cycle's edge, ksel[t]: slice s's latch bits ANDed with the one-hot lines, ORed."""
    v = 0
    for t in range(4):
        for s in range(4):
            if any(therm[t][s][i] and (ksel[t] >> i) & 1 for i in range(7)):
                v |= 1 << (4 * t + s)
    return v


@only("idryx_capture")
async def capture_raw_word_every_k_and_slot(dut):
    """The raw word against its definition (idryx_capture's header): at each clk_cap edge the latch bits
    ANDed with the ksel lines then at the port, ORed a slice (kbit_q), capture cycle t of word m (edge
    4m + t after reset) in raw[4*t + s], raw_q written with word_q and held while clk_word rises. A ksel
    presented before an edge is in force at that edge (in simulation, the next capture edge after it
    changes). ksel steps through 0 and every line k = 0..6, first changing as the calibration's word-domain
    register does, after clk_word rises at edge 4m + 1: the word then being assembled takes its cycles 0
    and 1 with the old selection and 2 and 3 with the new one, and every word from the next on, registered
    two word edges after the change, is the new selection's alone; then at each of the other three capture
    edges of a word (the splits 1/3, 3/1 and a whole word). Random latch bits, the other comparators' bits
    unrelated to comparator k's, so that any other selection reads other bits."""
    cocotb.start_soon(Clock(dut.clk_cap, 500, unit="ps").start())
    dut.rst_n.value = 0
    dut.rst_word_n.value = 0
    dut.therm.value = 0
    dut.ksel.value = 0
    await Timer(3000, unit="ps")
    await FallingEdge(dut.clk_cap)
    rng = np.random.default_rng(29)
    lines = [0] + [1 << k for k in range(7)]
    hold = 6                                        # words a selection is held
    # (cycle of the change, ksel from that cycle on): each line after a word edge (cycle 4m + 2), then each
    # line at cycle 4m + 3, 4m + 0 and 4m + 1 in turn
    plan, c = [], 10
    for ks in lines + lines[::-1]:
        plan.append((c, ks))
        c += 4 * hold
    for j, ks in enumerate(lines[1:] + lines[:1]):
        plan.append((c + 1 + j % 3, ks))            # 4m + 3, 4m + 0 (next word), 4m + 1
        c += 4 * hold
    n_words = c // 4 + hold
    ksel = np.zeros(4 * n_words, dtype=int)
    for start, ks in plan:
        ksel[start:] = ks
    therm = rng.integers(0, 2, (4 * n_words, 4, 7))
    # each word split by a change after a word edge tells the split from either selection alone: the new
    # line's bits the complement of the old line's (both lines in use), or the line in use set in slice 0 of
    # cycles 0 and 2 (the other 0)
    for start, ks in plan:
        old_ks, m = int(ksel[start - 1]), start // 4
        if start % 4 != 2 or ks == old_ks:
            continue
        if ks and old_ks:
            therm[4 * m:4 * m + 4, :, ks.bit_length() - 1] = 1 - therm[4 * m:4 * m + 4, :, old_ks.bit_length() - 1]
        else:
            therm[[4 * m, 4 * m + 2], 0, (ks | old_ks).bit_length() - 1] = 1
    want = [raw_selection(therm[4 * m:4 * m + 4], ksel[4 * m:4 * m + 4]) for m in range(n_words)]
    # the changes after a word edge: the split word and the next, registered at E + 1 and E + 2
    word_edge = [(start // 4, ks, int(ksel[start - 1])) for start, ks in plan if start % 4 == 2]
    assert len(word_edge) == 2 * len(lines)
    for m, new, old in word_edge:
        cyc = therm[4 * m:4 * m + 4]
        split, new_alone, old_alone = want[m], raw_selection(cyc, [new] * 4), raw_selection(cyc, [old] * 4)
        assert split == (old_alone & 0x00FF) | (new_alone & 0xFF00)
        assert want[m + 1] == raw_selection(therm[4 * m + 4:4 * m + 8], [new] * 4)
        if new != old:
            assert split not in (new_alone, old_alone), f"word {m}: the case does not show the split"
    # every k and every slot: each bit of the raw word 0 and 1 in the words that line k alone selects
    for k in range(7):
        alone = [want[m] for m in range(n_words) if all(ksel[4 * m:4 * m + 4] == 1 << k)]
        assert len(alone) >= 4 and all(any(w >> b & 1 for w in alone) and any(not w >> b & 1 for w in alone)
                                       for b in range(16)), f"line {k}: not every slot seen at 0 and 1"
    assert all(want[m] == 0 for m in range(n_words) if not any(ksel[4 * m:4 * m + 4]))
    dut.rst_n.value = 1
    dut.rst_word_n.value = 1
    got, prev_clk_word, edge, first = [], 0, 0, None
    for c in range(4 * n_words + 12):
        if c < 4 * n_words:
            dut.therm.value = pack([b for s in range(4) for b in therm[c][s]], 1)
            dut.ksel.value = int(ksel[c])
        else:
            dut.therm.value = 0
            dut.ksel.value = 0
        await RisingEdge(dut.clk_cap)
        await ReadOnly()
        cw = int(dut.clk_word.value)
        if cw == 1 and prev_clk_word == 0 and int(dut.word_valid.value):
            first = edge if first is None else first
            got.append(int(dut.raw.value))
        prev_clk_word = cw
        edge += 1
        await FallingEdge(dut.clk_cap)
    assert first == 5, f"word 0's raw word read at clk_cap edge {first}, not 5"
    assert len(got) >= n_words
    for m in range(n_words):
        assert got[m] == want[m], (f"word {m} (ksel by cycle {[int(x) for x in ksel[4 * m:4 * m + 4]]}): raw "
                                   f"{got[m]:#06x}, want {want[m]:#06x}")
    dut._log.info(f"idryx_capture raw word: {n_words} words equal to the selection by cycle, {len(plan)} changes "
                  f"of ksel")


# ------------------------------------------------------------------ idryx_prbs7

async def prbs_reset(dut):
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    dut.rst_n.value = 0
    for name in ("gen_en", "gen_load", "gen_seed", "chk_valid", "chk_sym", "clear"):
        getattr(dut, name).value = 0
    await Timer(5000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


@only("idryx_prbs7")
async def prbs_generator_matches_model(dut):
    await prbs_reset(dut)
    for seed, n in ((0x7F, 300), (0x15, 200), (0x01, 130)):
        if seed != 0x7F:
            await FallingEdge(dut.clk)
            dut.gen_load.value = 1
            dut.gen_seed.value = seed
            dut.gen_en.value = 0
            await FallingEdge(dut.clk)
            dut.gen_load.value = 0
        want = prbs.prbs7_symbols(W * n, seed)
        for w in range(n):
            await FallingEdge(dut.clk)
            got = unpack(dut.gen_sym.value, W, 2, sign=False)
            assert got == list(want[W * w:W * (w + 1)]), f"seed {seed:#x} word {w}: {got}"
            dut.gen_en.value = 1
        dut.gen_en.value = 0
    dut._log.info("idryx_prbs7 generator: equal to model/prbs.py for seeds 0x7F, 0x15, 0x01")


@only("idryx_prbs7")
async def prbs_checker_lock_and_counts(dut):
    await prbs_reset(dut)
    rng = np.random.default_rng(3)

    async def word(sym):
        await FallingEdge(dut.clk)
        dut.chk_valid.value = 1
        dut.chk_sym.value = pack(sym, 2)
        await RisingEdge(dut.clk)
        await ReadOnly()
        return int(dut.lock.value), int(dut.err_count.value), int(dut.bit_count.value)

    # an all-zero stream (a dead lane) never locks
    for _ in range(20):
        lock, _, _ = await word([0] * W)
        assert lock == 0, "locked on an all-zero stream"
    # PRBS7 from seed 0x2A, entered at an odd offset: lock on the second word
    stream = prbs.prbs7_symbols(W * 700 + 5, 0x2A)[5:]
    locks = []
    for w in range(3):
        locks.append((await word(stream[W * w:W * (w + 1)]))[0])
    assert locks == [0, 1, 1], f"lock sequence {locks}"
    await FallingEdge(dut.clk)
    dut.clear.value = 1
    dut.chk_valid.value = 0
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    # injected errors: a symbol moved to a neighbour (1 bit), 0 <-> 2 (2 bits), 0 <-> 3 (1 bit, Gray)
    injected = 0
    n_words = 600
    for w in range(3, 3 + n_words):
        sym = list(stream[W * w:W * (w + 1)])
        if w % 5 == 0:
            j = int(rng.integers(0, W))
            old = sym[j]
            new = int(rng.choice([x for x in range(4) if x != old]))
            sym[j] = new
            injected += int(np.sum(prbs.gray_decode([old]) != prbs.gray_decode([new])))
        lock, err, bits = await word(sym)
        assert lock == 1, f"lost the lock at word {w}"
    assert err == injected, f"error count {err}, injected {injected} bits"
    assert bits == 32 * n_words, f"bit count {bits}, want {32 * n_words}"
    # a random stream drops the lock on its first word (its wrong bits against the checker's prediction, the
    # stream's word 603, are counted: more than LOSS = 8 of 32) and no word after it locks or counts; the PRBS
    # again: the checker loads its state from the first word (610) and locks on the second, the first whose
    # 32 bits all match its prediction
    rand = [[int(x) for x in rng.integers(0, 4, W)] for _ in range(5)]
    predicted = stream[W * 603:W * 604]
    wrong = int(sum(np.sum(prbs.gray_decode([p]) != prbs.gray_decode([r])) for p, r in zip(predicted, rand[0])))
    assert wrong > 8, "the case's first random word does not drop the lock"
    after = [await word(sym) for sym in rand]
    assert [lk for lk, _, _ in after] == [0] * 5, [lk for lk, _, _ in after]
    assert [e for _, e, _ in after] == [err + wrong] * 5, ([e for _, e, _ in after], err, wrong)
    locks = [(await word(stream[W * w:W * (w + 1)]))[0] for w in range(610, 614)]
    assert locks == [0, 1, 1, 1], f"relock sequence {locks}: locked on the second word expected"
    dut._log.info(f"idryx_prbs7 checker: {injected} injected bit errors counted exactly in {32 * n_words} bits")


@only("idryx_prbs7")
async def prbs_checker_lost_lock_words(dut):
    """A burst that drops the lock: every injected bit error is counted by err_count (a word seen locked)
    or lies inside a word that lost_count counts (seen unlocked after the first lock); a clean run counts
    no lost word; clear zeroes the count; the count saturates."""
    await prbs_reset(dut)
    rng = np.random.default_rng(11)
    stream = prbs.prbs7_symbols(W * 200 + 3, 0x51)[3:]

    async def word(sym):
        """One word; returns (lock before it, lock after, err_count, lost_count after it)."""
        await FallingEdge(dut.clk)
        before = int(dut.lock.value)
        dut.chk_valid.value = 1
        dut.chk_sym.value = pack(sym, 2)
        await RisingEdge(dut.clk)
        await ReadOnly()
        return before, int(dut.lock.value), int(dut.err_count.value), int(dut.lost_count.value)

    def corrupt(sym, n):
        """n symbols of the word moved to another level; returns (word, bit errors injected)."""
        sym = list(sym)
        bits = 0
        for j in rng.choice(W, size=n, replace=False):
            old = sym[j]
            new = int(rng.choice([x for x in range(4) if x != old]))
            sym[j] = new
            bits += int(np.sum(prbs.gray_decode([old]) != prbs.gray_decode([new])))
        return sym, bits

    # the seed and lock words are not lost-lock words; then a clean run counts none
    outs = [await word(stream[W * w:W * (w + 1)]) for w in range(40)]
    assert [o[1] for o in outs[:3]] == [0, 1, 1], f"lock sequence {[o[1] for o in outs[:3]]}"
    assert all(o[3] == 0 for o in outs), "a clean run counted lost-lock words"
    assert outs[-1][2] == 0, "a clean run counted bit errors"
    # a burst: a word with 12 wrong symbols drops the lock, the next two carry 6 and 3 more, then clean
    injected = counted = in_lost = 0
    err_prev, lost_prev = outs[-1][2], outs[-1][3]
    lost_words = []
    plan = {40: 12, 41: 6, 42: 3, 50: 1}
    for w in range(40, 60):
        sym, bits = corrupt(stream[W * w:W * (w + 1)], plan.get(w, 0))
        before, after, err, lost = await word(sym)
        injected += bits
        if before:                         # a locked word: its errors are counted, no lost word
            assert err - err_prev == bits, f"word {w}: {err - err_prev} counted of {bits} injected"
            assert lost == lost_prev, f"word {w}: a locked word counted as lost"
            counted += bits
        else:                              # an unlocked word after the first lock: counted as lost
            assert lost == lost_prev + 1, f"word {w}: an unlocked word not counted as lost"
            assert err == err_prev, f"word {w}: an unlocked word's errors reached err_count"
            in_lost += bits
            lost_words.append(w)
        err_prev, lost_prev = err, lost
    assert injected == counted + in_lost, "an injected error is in neither count"
    assert lost_words and lost_words[0] == 41, f"the lock dropped at the wrong word: lost words {lost_words}"
    assert in_lost > 0 and after == 1 and lost_prev == len(lost_words)
    dut._log.info(f"idryx_prbs7 lost lock: {injected} bit errors injected, {counted} counted, {in_lost} in "
                  f"{len(lost_words)} lost-lock words {lost_words}")
    # clear zeroes the count (the lock stays), and a clean run after it counts none
    await FallingEdge(dut.clk)
    dut.chk_valid.value = 0
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    outs = [await word(stream[W * w:W * (w + 1)]) for w in range(60, 80)]
    assert all(o[1] == 1 and o[3] == 0 and o[2] == 0 for o in outs), "after clear: lost or wrong words counted"
    # saturation: from 2^32 - 2, three unlocked words leave it at 2^32 - 1
    await FallingEdge(dut.clk)
    dut.lost_count.value = 0xFFFF_FFFE
    for w in range(80, 84):
        last = await word([int(x) for x in rng.integers(0, 4, W)])
    assert last[3] == 0xFFFF_FFFF, f"lost_count {last[3]:#x} after saturation"


# ------------------------------------------------------------------ the runner's entry point

RTL = os.path.join(ROOT, "rtl")
DATAPATH_RTL = ["idryx_ffe.sv", "idryx_dfe.sv", "idryx_sslms.sv", "idryx_mm.sv"]
TOPS = {
    "tb_datapath": ([os.path.join(RTL, f) for f in DATAPATH_RTL]
                    + [os.path.join(ROOT, "benches", "logic", "tb_datapath.sv")],
                    ["frozen_random_taps_random_codes", "lms_on_the_model_case", "lms_saturates_on_random_codes"]),
    "idryx_dfe": ([os.path.join(RTL, "idryx_dfe.sv")], ["dfe_slices_every_y"]),
    "idryx_mm": ([os.path.join(RTL, "idryx_mm.sv")], ["mm_alone_to_both_ends"]),
    "idryx_capture": ([os.path.join(RTL, "idryx_capture.sv")],
                      ["capture_codes_and_latency", "capture_raw_word_every_k_and_slot"]),
    "idryx_prbs7": ([os.path.join(RTL, "idryx_prbs7.sv")],
                    ["prbs_generator_matches_model", "prbs_checker_lock_and_counts",
                     "prbs_checker_lost_lock_words"]),
}


def run_top(top, build_root, extra_env=None):
    """Builds `top` with Icarus (-g2012) in build_root/top and runs its tests. Returns (tests, failed);
    raises when no results file was written or fewer tests ran than the top has."""
    from pathlib import Path

    from cocotb_tools.runner import get_results, get_runner

    sources, names = TOPS[top]
    for s in sources:
        if not os.path.isfile(s):
            raise FileNotFoundError(s)
        with open(s) as fh:
            if "`timescale 1ps/1ps" not in fh.read():
                raise ValueError(f"{s} has no `timescale 1ps/1ps")
    build_dir = os.path.join(build_root, top)
    os.makedirs(build_dir, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir, build_args=["-g2012"], always=True,
                 log_file=os.path.join(build_dir, "build.log"))
    env = {"IDRYX_TOP": top, "PYTHONPATH": ROOT + os.pathsep + os.environ.get("PYTHONPATH", ""),
           "PYTHONDONTWRITEBYTECODE": "1"}
    env.update(extra_env or {})
    results = os.path.join(build_dir, "results.xml")
    if os.path.exists(results):
        os.remove(results)
    try:
        xml = runner.test(test_module="benches.logic.test_datapath", hdl_toplevel=top, build_dir=build_dir,
                          test_dir=build_dir, testcase=names, extra_env=env, results_xml=results,
                          log_file=os.path.join(build_dir, "sim.log"))
    except SystemExit:               # the runner exits on a failed test; the results file still counts it
        xml = results
    if not os.path.isfile(xml):
        raise RuntimeError(f"{top}: the simulation wrote no results (see {build_dir}/sim.log)")
    tests, failed = get_results(Path(xml))      # the runner's reader takes a Path (a str raised here)
    if tests < len(names):
        raise RuntimeError(f"{top}: {tests} tests ran of {len(names)} (see {build_dir}/sim.log)")
    return tests, failed


def run_all(build_root, extra_env=None):
    """Every top's tests: (tests, failed) summed (the logic bench's entry point)."""
    total = failed = 0
    for top in TOPS:
        t, f = run_top(top, build_root, extra_env)
        total += t
        failed += f
    return total, failed

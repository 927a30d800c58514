# SPDX-License-Identifier: Apache-2.0
"""Mueller-Muller timing recovery in the integers of the RTL (`rtl/idryx_mm.sv` is bit-exact with this).

Baud-rate phase detector, type A in its sign-sign (error-based) form, one decision a symbol, computed a
16-symbol word at a time from what the DFE gives with its decisions:
  inputs    s_n the DFE decision in {-3, -1, +1, +3}; e_n = sign(z_n - G*s_n) in {-1, 0, +1}, the DFE's
            selected error sign (model/equaliser.py: dfe_decide, the same signs that the LMS reads;
            rtl/idryx_dfe.sv's e_nz, e_neg), with z_n = y_n - d1*s_{n-1} and G = 128.
  detector  m_n = e_n * s_{n-1} - e_{n-1} * s_n.
            Across a word boundary the previous word's last e and s are used; both reset to 0, so the
            first symbol after reset contributes m_0 = 0. |m_n| <= 6.
  word sum  M_w = sum of m_n over the word's 16 symbols; |M_w| <= 96 (15 inner terms of at most 6 and the
            two at the word's ends of at most 3, below), so 8 bits signed.
            M > 0: the sampling is early, and the loop moves the sampling later.
  loop      while enabled, each word: acc <- sat5(acc + sign(M_w)), acc signed 5-bit (-16..+15);
            then if acc >= +K: phase_code += 1, acc <- 0; if acc <= -K: phase_code -= 1, acc <- 0.
            K = 8 by default, 1..15 from a register (the RTL reads a register value of 0 as K = 1;
            this model refuses K outside 1..15). phase_code is signed 8-bit, saturating at -128..+127
            (a step beyond the end leaves it there and still resets acc). sign(0) = 0.
            While disabled acc and phase_code hold; the detector's previous e and s still follow
            every word, so enabling the loop never sees a stale neighbour.
  phase     phase_code steps of UI/64 = 1.953125 ps, positive = later sampling, 0 at reset.
Why the error signs and not y: the loop runs only in the training's phase step (rtl/idryx_train.sv: mm_en
only in PHASE), with the reset taps (main 64, the others 0, d1 = 0) loaded on entry. There y = 64*v with
v = 2c - 7 odd, so z = y = 128*s + 64*e exactly with e = +-1 (the target G*s lies on the boundary between a
level's two codes), and the y-based detector's y_n s_{n-1} - y_{n-1} s_n = 64 * (e_n s_{n-1} - e_{n-1} s_n):
its word sum is 64 times this one (the previous word's last y and s carry the same identity, and both
forms are 0 across the reset), so sign(M_w) and the loop's every step are the same, word by word
(tests/test_timing.py). With other taps this is the sign-sign detector, whose mean is a saturating
function of the timing error (docs/equaliser.md, section "Mueller-Muller timing").
The RTL sums the same integer as M = -e_{-1}*s_0 + sum_{n=0..14} e_n*(s_{n-1} - s_{n+1}) + e_15*s_14
(each e once; mm_terms below gives the 16 m_n themselves).
"""
import numpy as np

from model import lanespec

WORD = 16                   # symbols a word (the 500 MHz logic)
K_DEFAULT = 8
K_MIN, K_MAX = 1, 15
ACC_MIN, ACC_MAX = -16, 15  # signed 5-bit accumulator
E_VALUES = (-1, 0, 1)       # an error sign
M_BOUND = 96                # the largest |M_w|: 15 * 6 + 3 + 3
M_MIN, M_MAX = -128, 127    # 8-bit signed word sum
LEVELS = lanespec.PAM4_LEVELS


def sign(x):
    """sign(x) in {-1, 0, +1}."""
    return (x > 0) - (x < 0)


def check_k(k):
    """K as an int in 1..15 (the loop's threshold)."""
    if isinstance(k, bool) or int(k) != k or not K_MIN <= int(k) <= K_MAX:
        raise ValueError(f"K must be an integer {K_MIN}..{K_MAX}, got {k!r}")
    return int(k)


def _check_word(e, s):
    e = np.asarray(e)
    s = np.asarray(s)
    if e.shape != (WORD,) or s.shape != (WORD,):
        raise ValueError(f"a word is {WORD} error signs and {WORD} decisions, got {e.shape} and {s.shape}")
    if e.dtype == bool or not np.all(np.isin(e, E_VALUES)):
        raise ValueError("error signs must be -1, 0 or +1")
    if s.dtype == bool or not np.all(np.isin(s, LEVELS)):
        raise ValueError("decisions must be levels -3, -1, +1, +3")
    return [int(v) for v in e], [int(v) for v in s]


def _check_prev(prev_e, prev_s):
    if isinstance(prev_e, bool) or prev_e not in E_VALUES:
        raise ValueError("prev_e must be -1, 0 or +1")
    if isinstance(prev_s, bool) or prev_s not in (0,) + LEVELS:
        raise ValueError("prev_s must be 0 (reset) or a level -3, -1, +1, +3")
    if prev_s == 0 and prev_e != 0:
        raise ValueError("after reset (prev_s = 0) prev_e is 0 too")
    return int(prev_e), int(prev_s)


def mm_terms(e, s, prev_e=0, prev_s=0):
    """The 16 detector outputs m_n = e_n*s_{n-1} - e_{n-1}*s_n of one word (numpy int64 array).

    e: the word's 16 error signs (-1, 0, +1); s: its 16 decisions (levels); prev_e, prev_s: the previous
    word's last e and s (0 and 0 after reset).
    """
    e, s = _check_word(e, s)
    pe, ps = _check_prev(prev_e, prev_s)
    out = np.empty(WORD, np.int64)
    for n in range(WORD):
        out[n] = e[n] * ps - pe * s[n]
        pe, ps = e[n], s[n]
    return out


def word_sum(e, s, prev_e=0, prev_s=0):
    """M_w, the sum of the word's 16 detector outputs (an int, |M_w| <= 96: 8 bits signed)."""
    m = int(mm_terms(e, s, prev_e, prev_s).sum())
    assert -M_BOUND <= m <= M_BOUND
    return m


def loop_step(acc, phase_code, m_word, k=K_DEFAULT, enable=True):
    """One word of the loop: returns the new (acc, phase_code) from the word sum M_w."""
    k = check_k(k)
    if not ACC_MIN <= acc <= ACC_MAX or not lanespec.PHASE_MIN <= phase_code <= lanespec.PHASE_MAX:
        raise ValueError(f"acc must be {ACC_MIN}..{ACC_MAX} and phase_code {lanespec.PHASE_MIN}..{lanespec.PHASE_MAX}")
    acc, phase_code = int(acc), int(phase_code)
    if not enable:
        return acc, phase_code
    acc = min(ACC_MAX, max(ACC_MIN, acc + sign(int(m_word))))
    if acc >= k:
        phase_code, acc = min(lanespec.PHASE_MAX, phase_code + 1), 0
    elif acc <= -k:
        phase_code, acc = max(lanespec.PHASE_MIN, phase_code - 1), 0
    return acc, phase_code


class MMLoop:
    """The detector and loop with their state, one call a word (the RTL's registers, after reset)."""

    def __init__(self, k=K_DEFAULT):
        self.k = check_k(k)
        self.reset()

    def reset(self):
        self.acc = 0
        self.phase_code = 0
        self.prev_e = 0
        self.prev_s = 0

    def word(self, e, s, enable=True):
        """Consume one word (16 error signs in {-1,0,1}, 16 decisions in {-3,-1,1,3}); returns M_w.
        Updates the state."""
        m = word_sum(e, s, self.prev_e, self.prev_s)
        self.prev_e, self.prev_s = int(e[-1]), int(s[-1])
        self.acc, self.phase_code = loop_step(self.acc, self.phase_code, m, self.k, enable)
        return m

    def run(self, e, s, enable=True):
        """Many words: e and s flat (a multiple of 16 symbols). Returns arrays (M, acc, phase_code) a word,
        each the value after that word."""
        e = np.asarray(e)
        s = np.asarray(s)
        if e.ndim != 1 or e.shape != s.shape or e.size == 0 or e.size % WORD:
            raise ValueError(f"e and s must be equal 1-d arrays of a non-zero multiple of {WORD} symbols")
        nw = e.size // WORD
        out = np.empty((3, nw), np.int64)
        for w in range(nw):
            sl = slice(WORD * w, WORD * (w + 1))
            out[0, w] = self.word(e[sl], s[sl], enable)
            out[1, w], out[2, w] = self.acc, self.phase_code
        return out[0], out[1], out[2]


def levels_from_index(idx):
    """DFE level indices 0..3 -> decisions -3, -1, +1, +3."""
    i = np.asarray(idx)
    if not np.all(np.isin(i, (0, 1, 2, 3))):
        raise ValueError("level indices must be 0..3")
    return 2 * i.astype(np.int64) - 3


def errors_from_bits(e_nz, e_neg):
    """The RTL's error-sign bits ({nonzero, negative} a symbol, idryx_dfe's e_nz, e_neg) -> e in {-1,0,+1}.
    A negative bit without the nonzero bit is no encoding the DFE makes, and is refused."""
    nz = np.asarray(e_nz)
    ng = np.asarray(e_neg)
    if nz.shape != ng.shape or not np.all(np.isin(nz, (0, 1))) or not np.all(np.isin(ng, (0, 1))):
        raise ValueError("e_nz and e_neg must be equal arrays of bits")
    if np.any((nz == 0) & (ng == 1)):
        raise ValueError("a negative error sign must be nonzero")
    return np.where(nz == 1, np.where(ng == 1, -1, 1), 0).astype(np.int64)

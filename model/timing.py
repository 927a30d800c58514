# SPDX-License-Identifier: Apache-2.0
"""Mueller-Muller timing recovery in the integers of the RTL (`rtl/idryx_mm.sv` is bit-exact with this).

Baud-rate phase detector, type A, one decision a symbol, computed a 16-symbol word at a time:
  detector  m_n = y_n * s_{n-1} - y_{n-1} * s_n
            y the FFE output (14-bit signed, units of delta/64, model/equaliser.py), s the DFE decision
            in {-3, -1, +1, +3}. Across a word boundary the previous word's last y and s are used; both
            reset to 0, so the first symbol after reset contributes m_0 = 0.
            |m_n| <= 2 * 8192 * 3 = 49152 (16 bits signed, 17 with the sign).
  word sum  M_w = sum of m_n over the word's 16 symbols; |M_w| <= 786432 < 2^20, so 21 bits signed.
            E[m] = 5 * (g(+1) - g(-1)) (E[s^2] = 5 for PAM4 levels -3..3) with g the equalised pulse's
            cursors: M > 0 means the post-cursor is larger than the pre-cursor, the sampling is early,
            and the loop moves the sampling later.
  loop      while enabled, each word: acc <- sat5(acc + sign(M_w)), acc signed 5-bit (-16..+15);
            then if acc >= +K: phase_code += 1, acc <- 0; if acc <= -K: phase_code -= 1, acc <- 0.
            K = 8 by default, 1..15 from a register (the RTL reads a register value of 0 as K = 1;
            this model refuses K outside 1..15). phase_code is signed 8-bit, saturating at -128..+127
            (a step beyond the end leaves it there and still resets acc). sign(0) = 0.
            While disabled acc and phase_code hold; the detector's previous y and s still follow
            every word, so enabling the loop never sees a stale neighbour.
  phase     phase_code steps of UI/64 = 1.953125 ps, positive = later sampling, 0 at reset.
"""
import numpy as np

from model import lanespec

WORD = 16                   # symbols a word (the 500 MHz logic)
K_DEFAULT = 8
K_MIN, K_MAX = 1, 15
ACC_MIN, ACC_MAX = -16, 15  # signed 5-bit accumulator
PHASE_MIN, PHASE_MAX = -128, 127
Y_MIN, Y_MAX = -8192, 8191  # 14-bit signed FFE output
M_MIN, M_MAX = -(1 << 20), (1 << 20) - 1   # 21-bit signed word sum
UI_S = lanespec.UI
PHASE_STEP_S = UI_S / 64    # 1.953125 ps
LEVELS = lanespec.PAM4_LEVELS


def sign(x):
    """sign(x) in {-1, 0, +1}."""
    return (x > 0) - (x < 0)


def check_k(k):
    """K as an int in 1..15 (the loop's threshold)."""
    if isinstance(k, bool) or int(k) != k or not K_MIN <= int(k) <= K_MAX:
        raise ValueError(f"K must be an integer {K_MIN}..{K_MAX}, got {k!r}")
    return int(k)


def _check_word(y, s):
    y = np.asarray(y)
    s = np.asarray(s)
    if y.shape != (WORD,) or s.shape != (WORD,):
        raise ValueError(f"a word is {WORD} y values and {WORD} decisions, got {y.shape} and {s.shape}")
    if np.any(y != np.round(y)) or np.any(y < Y_MIN) or np.any(y > Y_MAX):
        raise ValueError("y must be 14-bit signed integers")
    if not np.all(np.isin(s, LEVELS)):
        raise ValueError("decisions must be levels -3, -1, +1, +3")
    return [int(v) for v in y], [int(v) for v in s]


def _check_prev(prev_y, prev_s):
    if int(prev_y) != prev_y or not Y_MIN <= prev_y <= Y_MAX:
        raise ValueError("prev_y must be a 14-bit signed integer")
    if prev_s not in (0,) + LEVELS:
        raise ValueError("prev_s must be 0 (reset) or a level -3, -1, +1, +3")
    return int(prev_y), int(prev_s)


def mm_terms(y, s, prev_y=0, prev_s=0):
    """The 16 detector outputs m_n = y_n*s_{n-1} - y_{n-1}*s_n of one word (numpy int64 array).

    prev_y, prev_s: the previous word's last y and s (0 and 0 after reset).
    """
    y, s = _check_word(y, s)
    py, ps = _check_prev(prev_y, prev_s)
    out = np.empty(WORD, np.int64)
    for n in range(WORD):
        out[n] = y[n] * ps - py * s[n]
        py, ps = y[n], s[n]
    return out


def word_sum(y, s, prev_y=0, prev_s=0):
    """M_w, the sum of the word's 16 detector outputs (an int, fits 21 bits signed)."""
    m = int(mm_terms(y, s, prev_y, prev_s).sum())
    assert M_MIN <= m <= M_MAX
    return m


def loop_step(acc, phase_code, m_word, k=K_DEFAULT, enable=True):
    """One word of the loop: returns the new (acc, phase_code) from the word sum M_w."""
    k = check_k(k)
    if not ACC_MIN <= acc <= ACC_MAX or not PHASE_MIN <= phase_code <= PHASE_MAX:
        raise ValueError("acc must be -16..15 and phase_code -128..127")
    acc, phase_code = int(acc), int(phase_code)
    if not enable:
        return acc, phase_code
    acc = min(ACC_MAX, max(ACC_MIN, acc + sign(int(m_word))))
    if acc >= k:
        phase_code, acc = min(PHASE_MAX, phase_code + 1), 0
    elif acc <= -k:
        phase_code, acc = max(PHASE_MIN, phase_code - 1), 0
    return acc, phase_code


class MMLoop:
    """The detector and loop with their state, one call a word (the RTL's registers, after reset)."""

    def __init__(self, k=K_DEFAULT):
        self.k = check_k(k)
        self.reset()

    def reset(self):
        self.acc = 0
        self.phase_code = 0
        self.prev_y = 0
        self.prev_s = 0

    def word(self, y, s, enable=True):
        """Consume one word (16 y, 16 decisions in {-3,-1,1,3}); returns M_w. Updates the state."""
        m = word_sum(y, s, self.prev_y, self.prev_s)
        self.prev_y, self.prev_s = int(y[-1]), int(s[-1])
        self.acc, self.phase_code = loop_step(self.acc, self.phase_code, m, self.k, enable)
        return m

    def run(self, y, s, enable=True):
        """Many words: y and s flat (a multiple of 16 symbols). Returns arrays (M, acc, phase_code) a word,
        each the value after that word."""
        y = np.asarray(y)
        s = np.asarray(s)
        if y.ndim != 1 or y.shape != s.shape or y.size == 0 or y.size % WORD:
            raise ValueError(f"y and s must be equal 1-d arrays of a non-zero multiple of {WORD} symbols")
        nw = y.size // WORD
        out = np.empty((3, nw), np.int64)
        for w in range(nw):
            sl = slice(WORD * w, WORD * (w + 1))
            out[0, w] = self.word(y[sl], s[sl], enable)
            out[1, w], out[2, w] = self.acc, self.phase_code
        return out[0], out[1], out[2]


def levels_from_index(idx):
    """DFE level indices 0..3 -> decisions -3, -1, +1, +3."""
    i = np.asarray(idx)
    if not np.all(np.isin(i, (0, 1, 2, 3))):
        raise ValueError("level indices must be 0..3")
    return 2 * i.astype(np.int64) - 3

# SPDX-License-Identifier: Apache-2.0
"""The logic's offset calibration at each comparator's reference (rtl/idryx_offset_cal.sv) in Python,
bit-exact with the RTL: the same trials in the same order, the same balances' use, the same codes and mask.

The procedure (the RTL module's header says why each part is as it is):
  for k = 0..6 (ksel one-hot at line k, the calibration pair at comparator k's own target), comparator k of
  the four slices at once, a successive-approximation search of its 6-bit code from the sign bit down, in
  offset binary u = code + 32: the trial of bit b sets bit b over the bits decided; a window's balance bal
  (ones - zeros over W decisions) above 0 keeps the bit (the threshold lies below the pair: the code must
  rise), else (a tie included) clears it; |bal| of the last kept trial is mag_lo (at u), of the last cleared
  one mag_hi (at u + 1). After the six bits:
    u = 63: unreachable (the code stays +31);
    u = 0:  one more window at -32 for the slices that need it (the others at their chosen codes): bal < 0
            is unreachable (code -32), else -31 when mag_hi < |bal|, else -32;
    else:   u + 1 when mag_hi < mag_lo, else u.
  The result is `failed` when any comparator is unreachable; `first` is the lowest unreachable index.

calibrate(balance, window) runs it on a caller's measurement: balance(k, codes4) returns the four slices'
balances of comparator k over one window at the trial codes codes4 (each a window's balance: an integer
with |bal| <= W and W - bal even; anything else raises ValueError). It returns the trims, the mask, the
first unreachable index and the trials in order (k, the four trial codes), from which the RTL's order of
ksel steps and trim codes follow.

word_balance(m, window) is the balance of a window whose every word carries m ones (0..4) in its first m
capture cycles, the stand-in comparator of the cocotb test on idryx_rx: the RTL counts N = ceil(W / 4) words,
and of the last only its first W - 4 (N - 1) capture cycles.

Timing (words; the RTL's constants): SETTLE_K words not counted after a change of ksel, SETTLE_T after a trim
change alone, N counted words a window (evaluated in its last), one word for the choice; longest_words(W) is
the longest calibration from the sequencer's step entry to the word in which it reads done (every search
ending at u = 0 with its extra window); derived_timeout_words(W) is the sequencer's derived time-out of the
step (idryx_train's d_cal), that and DERIVED_MARGIN words; step_timeout_words(W, to_cal) is the step's
time-out, the longer of the derived one and TO_CAL.
"""
from model import lanespec, regmap

N_SLICES = 4
N_INDEX = 7
N_CMP = N_SLICES * N_INDEX
CODE_MIN, CODE_MAX = lanespec.TRIM_MIN, lanespec.TRIM_MAX      # the trim code, -32..31
CODE_BITS = (CODE_MAX - CODE_MIN).bit_length()                  # 6: the SAR's bits, offset binary u = code + 32
SETTLE_K = 10              # words after a ksel change (the pair's recovery, about 15 ns, plus the pipeline)
SETTLE_T = 3               # words after a trim change (the latches within a cycle or two, plus the pipeline)
TO_CAL_RESET = regmap.field("TO_CAL", "to_cal").reset              # the TO_CAL register's reset value
WINDOW_RESET = regmap.field("CAL_WINDOW", "cal_window").reset      # the CAL_WINDOW register's reset value
DERIVED_MARGIN = 4         # words of the sequencer's derived time-out beyond the longest calibration


def window_words(window):
    """(N, r): the counted words of a window of W decisions (W = 0 read as 1, as the RTL does) and the
    counted capture cycles of its last word."""
    if isinstance(window, bool) or int(window) != window or not 0 <= int(window) <= 1023:
        raise ValueError(f"the window is 0..1023 decisions (a 10-bit register), got {window!r}")
    w = max(1, int(window))
    n = (w - 1) // 4 + 1
    return n, w - 4 * (n - 1)


def longest_words(window):
    """The longest calibration in words (from the sequencer's step entry to the word it reads done)."""
    n, _ = window_words(window)
    return 7 * (SETTLE_K + 6 * SETTLE_T + 1 + 7 * n) + 4


def derived_timeout_words(window):
    """The sequencer's derived time-out of the calibration step (d_cal): the longest calibration and a margin."""
    return longest_words(window) + DERIVED_MARGIN


def step_timeout_words(window=WINDOW_RESET, to_cal=TO_CAL_RESET):
    """The calibration step's time-out: the longer of TO_CAL and the derived time-out at the window."""
    if isinstance(to_cal, bool) or int(to_cal) != to_cal or not 0 <= int(to_cal) <= 65535:
        raise ValueError(f"TO_CAL is a 16-bit register, got {to_cal!r}")
    return max(int(to_cal), derived_timeout_words(window))


def word_balance(m, window):
    """The balance (ones - zeros) of one window when every word has ones in its first m capture cycles."""
    if isinstance(m, bool) or int(m) != m or not 0 <= int(m) <= 4:
        raise ValueError(f"ones a word are 0..4, got {m!r}")
    n, r = window_words(window)
    m = int(m)
    return (n - 1) * (2 * m - 4) + 2 * min(m, r) - r


def _code(u):
    return u + CODE_MIN


def _check_balances(b, window, k):
    w = max(1, int(window))
    try:
        vals = [int(x) for x in b]
        ok = len(vals) == N_SLICES and all(int(x) == x for x in b)
    except (TypeError, ValueError):
        ok = False
    if not ok:
        raise ValueError(f"the balances of comparator {k} must be {N_SLICES} integers, got {b!r}")
    for x in vals:
        if abs(x) > w or (w - x) % 2:
            raise ValueError(f"a balance of {w} decisions is -{w}..{w} with the parity of {w}, got {x}")
    return vals


def calibrate(balance, window=WINDOW_RESET, codes=None):
    """Run the calibration on balance(k, codes4) -> 4 balances; returns a dict:
    trims (28 codes, c = 7 s + i), unreach (mask, int), failed (bool), first (lowest unreachable index,
    0 when none), trials ([(k, (4 trial codes)), ...] in order, the extra windows included),
    ksel_order (the one-hot ksel values in order). `codes`: the 28 codes before the calibration (default
    0, the reset); comparators are searched in place, so each keeps its old code until its k."""
    window_words(window)
    trims = [0] * N_CMP if codes is None else [int(c) for c in codes]
    if len(trims) != N_CMP or any(not CODE_MIN <= c <= CODE_MAX for c in trims):
        raise ValueError(f"codes are {N_CMP} integers {CODE_MIN}..{CODE_MAX}")
    unreach = 0
    trials = []
    for k in range(N_INDEX):
        idx = [7 * s + k for s in range(N_SLICES)]
        u = [0] * N_SLICES
        mag_lo = [0] * N_SLICES
        mag_hi = [0] * N_SLICES
        for b in range(CODE_BITS - 1, -1, -1):
            t = [x | (1 << b) for x in u]
            codes4 = tuple(_code(x) for x in t)
            for s in range(N_SLICES):
                trims[idx[s]] = codes4[s]
            trials.append((k, codes4))
            bal = _check_balances(balance(k, codes4), window, k)
            for s in range(N_SLICES):
                if bal[s] > 0:
                    u[s] = t[s]
                    mag_lo[s] = abs(bal[s])
                else:
                    u[s] = t[s] & ~(1 << b)
                    mag_hi[s] = abs(bal[s])
        need_x = [False] * N_SLICES
        for s in range(N_SLICES):
            if u[s] == CODE_MAX - CODE_MIN:
                unreach |= 1 << idx[s]
            elif u[s] == 0:
                need_x[s] = True
            elif mag_hi[s] < mag_lo[s]:
                u[s] += 1
            trims[idx[s]] = _code(u[s])
        if any(need_x):
            codes4 = tuple(_code(x) for x in u)
            trials.append((k, codes4))
            bal = _check_balances(balance(k, codes4), window, k)
            for s in range(N_SLICES):
                if not need_x[s]:
                    continue
                if bal[s] < 0:
                    unreach |= 1 << idx[s]
                elif mag_hi[s] < abs(bal[s]):
                    u[s] = 1
                trims[idx[s]] = _code(u[s])
    first = next((c for c in range(N_CMP) if unreach >> c & 1), 0)
    order = []
    for k, _ in trials:
        if not order or order[-1] != 1 << k:
            order.append(1 << k)
    return {"trims": trims, "unreach": unreach, "failed": bool(unreach), "first": first, "trials": trials,
            "ksel_order": order}

# SPDX-License-Identifier: Apache-2.0
"""The equaliser in the fixed-point arithmetic that the RTL uses: five-tap FFE, one-tap look-ahead DFE,
sign-sign LMS.

Formats (all integers; the RTL is written from this list):
  code      c_n in 0..7 (3 bits), from the flash after bubble correction.
  value     v_n = 2*c_n - 7 in -7..7 (4-bit signed), in ladder steps delta (odd multiples of delta).
  FFE taps  tap_0..tap_4, signed 8-bit with 6 fractional bits (64 = 1.0), saturating at -127..+127
            (symmetric: -128 is never produced). tap_0 is the pre-cursor, tap_1 the main (reset 64),
            tap_2..tap_4 the post-cursors 1..3:
                y_n = sum_{i=0..4} tap_i * v_{n+1-i}                  (units of delta/64)
            |y_n| <= 5 * 127 * 7 = 4445, so y fits 14 bits signed. Values outside the record are 0.
            One pre-cursor and three post-cursors: after the CTLE the residual ISI of a lossy line is a
            long post-cursor tail (skin and dielectric loss) with a small pre-cursor, and the DFE's one
            tap covers only the first post-cursor.
  DFE tap   d1, signed 8-bit, saturating at -127..+127, in units of delta/64 per level unit.
  levels    s in {-3, -1, +1, +3} (level index (s+3)/2); targets g*s with g = 128 (the inner level
            at 2*delta, i.e. 2*64 in units of delta/64; the outer at 3g = 384).
  DFE       look-ahead: for each possible previous decision s' in {-3,-1,+1,+3}
                z(s') = y_n - d1 * s'                                 (|z| <= 4826: 14 bits signed)
            is sliced at 0 and +-2g (z >= 2g -> +3; 0 <= z < 2g -> +1; -2g <= z < 0 -> -1; else -3),
            then the slice of the actual previous decision s_{n-1} is selected. The previous
            decision resets to level index 0 (s = -3).
  LMS       sign-sign LMS, word by word (the RTL's 16-symbol words, `every` symbols a word):
              the taps are constant within a word; every symbol n of word w gives
                e_n = sign(z(s_{n-1}) - g*s_n)            (the error slicer, below)
              and the word's gradient sums are
                G_1 = sum_{n in w} e_n * sign(v_n)                    (the main tap)
                G_i = sum_{n in w} k_n * e_n * sign(v_{n+1-i})        i = 0, 2, 3, 4
                G_d = sum_{n in w} k_n * e_n * sign(s_{n-1})
              with k_n = 0 when the symbol is decided at an outer level (s_n = -3 or +3) while the word's
              main tap is below 64, else 1 (the outer-level rule, below).
              Each tap lives in an accumulator with FRAC_BITS = 5 fractional bits (a_i, 13-bit signed,
              saturating at +-127*32 = +-4064); the tap in use is tap_i = (a_i + 16) >> 5 (rounded, arithmetic
              shift), so -127..+127. After word w:
                a_i <- sat(a_i - mu*G_i - leak_i),   a_d <- sat(a_d + mu*G_d - leak_d)
              and the new taps are in force from word w + 1 + D, D = LMS_DELAY = 6 words (the RTL's
              registered pipeline, rtl/idryx_sslms.sv): word w's z and s are computed from the taps
                taps(w) = tap(a after the updates of words 0 .. w - 1 - D)       (the start taps for w <= D)
              and its gradient (with the outer-level flag of taps(w)'s main tap) is added to the
              accumulators as they stand after word w - 1; the leak reads them there too. D = 0 is the
              first cut's update, in force for the next word. mu = 1 (1/32 LSB a sign product),
              sign(0) = 0.
  error     the error slicer is the comparison of the equalised z against the level target g*s: at the reset
  slicer    taps (main 64, others 0) z = 64*v and g*s sits on the code boundary between the two codes of a
            level, so e_n is the bit of the flash comparator at +-2 delta or +-6 delta (the data-level
            comparators, when the span puts the levels on them); with other taps the boundary moves with them.
  outer     the outer-level rule: while tap_1 < 64, a symbol decided at an outer level (s_n = -3 or +3)
  levels    adapts the main tap only, not the pre-, post-cursor and DFE taps. In units of z the outermost
            thresholds sit at +-6*tap_1; from tap_1 = 64 up they lie at or beyond the outer targets +-3g =
            +-384, and the outer level's error bit is the outermost comparator's (the span's purpose: the
            outer level on that comparator). Below 64 the targets lie beyond the flash's range: the outer
            level reads the clipped code 0 or 7 whatever its ISI, or code 1 or 6 when its ISI pulls it in,
            so its error no longer measures the ISI, while the inner levels keep both sides of their
            comparators. Why: where the span leaves the outer level beyond the outermost threshold (the
            short channel under the CTLE's long setting: outer level 335 mV against 240 mV at the largest
            span) the clipped outer level's z = 7*tap_1 - d1*s_{n-1} varies with the DFE term alone and its
            error sign followed sign(s_{n-1}) with 7*tap_1 near 3g: that pushed d1 back to 0 (+0.38 a symbol
            at tap_1 = 55, d1 = -2..-6), where the inner level's code 6 is decided as the outer one and
            5 038 of 39 980 symbols failed. With the rule the case learns its post-cursor and makes no error
            (docs/equaliser.md; design-failure note "Model: sign-sign LMS on a clipped flash"). The main tap
            keeps the outer level's error: without it the gain loses the outer level's pull.
  leak      leak_i = sign(a_i - 32*reset_i) every `leak_every`-th word (default every word; 0 = none), reset
            main 64, the others and d1 0: one fractional LSB a word toward the reset taps, 1/16 of the
            largest gradient step (16 symbols a word), so it pins a tap only when the error's sign does
            not correlate with that tap's input (the 3-bit dead band, below), and costs little bias when
            it does.
            Why the word sums and the fractional bits: with 3-bit codes each PAM4 level reads as one of two
            codes (v = 2s - 1 or 2s + 1), so near the reset taps e_n = +-64 + (small tap terms) and sign(e_n)
            is the error comparator's bit whatever the taps are. One update of 1 LSB a word from one symbol
            (the first cut) random-walked +-10 LSB around its target and the decisions failed for some
            of its visits (design-failure notes "Model: plain sign-sign LMS on 3-bit codes" and "Model:
            one-symbol sign-sign LMS with 1-LSB steps"); the first cut's leak (1 LSB every second update)
            then pinned the taps at their reset values. Sixteen sign products a word and 1/32-LSB steps
            average the error bit's noise over many symbols; the residual ISI that moves the codes
            (a lossy channel under the CTLE's short setting) is learned (docs/equaliser.md). Not learned:
            ISI far below a code step but above the noise, which the comparators on the levels see
            sharply; the loop then runs to the edge of correct decisions (a listed miss, design-failure
            note "Model: sign-sign LMS against small ISI with sharp comparators").
"""
import numpy as np

from model import lanespec

N_TAPS = 5
MAIN = 1                       # index of the main tap
TAP_MAX = 127
G = 128                        # inner level target, units of delta/64
LEVELS = np.array(lanespec.PAM4_LEVELS)
UPDATE_EVERY = 16             # symbols a word: the taps change only between words
LEAK_EVERY = 1
FRAC_BITS = 5
ACC_MAX = TAP_MAX << FRAC_BITS  # 4064: the accumulators' saturation
RESET_PREV_INDEX = 0
OUTER_MAIN = 64                # below it the outer levels' decisions adapt the main tap only (6*tap_1 < 3g)
LMS_DELAY = 6                  # words from a word's update to the first word that uses it, beyond the next
                               # (rtl/idryx_sslms.sv LMS_DELAY: its registered pipeline)


def sat(x):
    """Saturation to the taps' range -127..+127."""
    return int(min(TAP_MAX, max(-TAP_MAX, x)))


def sign(x):
    """sign(x) in {-1, 0, +1}."""
    return (x > 0) - (x < 0)


def code_values(codes):
    """v_n = 2*c_n - 7, after checking that the codes are integers 0..7."""
    c = np.asarray(codes)
    if c.ndim != 1 or c.size == 0:
        raise ValueError("codes must be a non-empty 1-d sequence")
    if np.any((c < 0) | (c > 7)) or np.any(c != np.round(c)):
        raise ValueError("codes must be integers 0..7")
    return 2 * c.astype(np.int64) - 7


def check_taps(ffe, d1):
    """Taps as ints, checked against the 8-bit range."""
    ffe = [int(t) for t in ffe]
    if len(ffe) != N_TAPS:
        raise ValueError(f"the FFE has {N_TAPS} taps, got {len(ffe)}")
    if any(abs(t) > TAP_MAX for t in ffe + [int(d1)]):
        raise ValueError("taps must lie in -127..+127")
    return ffe, int(d1)


def ffe_output(v, ffe):
    """y_n = sum_i tap_i * v_{n+1-i}, integers, v outside the record = 0."""
    v = np.asarray(v, dtype=np.int64)
    pad = np.concatenate([np.zeros(N_TAPS - 2, np.int64), v, np.zeros(1, np.int64)])
    # window for y_n: v_{n+1}, v_n, v_{n-1}, v_{n-2}, v_{n-3}
    y = np.zeros(v.size, np.int64)
    for i, tap in enumerate(ffe):
        shift = 1 - i                 # v_{n+shift}
        y += int(tap) * pad[(N_TAPS - 2) + shift:(N_TAPS - 2) + shift + v.size]
    return y


def slice_level(z):
    """z -> s in {-3,-1,+1,+3}: thresholds 0 and +-2g, z on a threshold goes up."""
    z = np.asarray(z)
    return np.where(z >= 2 * G, 3, np.where(z >= 0, 1, np.where(z >= -2 * G, -1, -3)))


def dfe_decide(y, d1, prev_s=int(LEVELS[RESET_PREV_INDEX])):
    """Look-ahead one-tap DFE with its error signs: all four z(s') = y - d1*s' sliced, then the slice of
    the actual previous decision s_{n-1} selected (rtl/idryx_dfe.sv's selection).

    prev_s: the decision before y's first symbol (a level; default the reset's, s = -3).
    Returns (s, e): the decided levels s_n in {-3,-1,+1,+3} and the selected error signs
    e_n = sign(z(s_{n-1}) - G*s_n) in {-1, 0, +1} (the error slicer, below the LMS in the docstring;
    rtl/idryx_dfe.sv's e_nz, e_neg), both int64 arrays.
    """
    y = np.asarray(y, dtype=np.int64)
    if int(prev_s) not in tuple(int(x) for x in LEVELS):
        raise ValueError(f"prev_s must be a level -3, -1, +1, +3, got {prev_s!r}")
    zc = y[None, :] - int(d1) * LEVELS[:, None]                     # (4, N): row = previous index
    cand = slice_level(zc)
    errs = np.sign(zc - G * cand)
    s_out = np.empty(y.size, np.int64)
    e_out = np.empty(y.size, np.int64)
    prev = (int(prev_s) + 3) // 2
    for n in range(y.size):
        s = cand[prev, n]
        s_out[n] = s
        e_out[n] = errs[prev, n]
        prev = (s + 3) // 2
    return s_out, e_out


def lookahead_dfe(y, d1):
    """Look-ahead one-tap DFE from the reset's previous decision (dfe_decide's decisions).

    Returns decided levels s_n in {-3,-1,+1,+3}.
    """
    return dfe_decide(y, d1)[0]


def equalise(codes, ffe, d1):
    """Frozen taps: codes -> decided level indices 0..3 (FFE, then look-ahead DFE)."""
    ffe, d1 = check_taps(ffe, d1)
    v = code_values(codes)
    s = lookahead_dfe(ffe_output(v, ffe), d1)
    return (s + 3) // 2


BOUNDARIES = (-2 * G, 0, 2 * G)   # z's slicing thresholds (slice_level), between levels j and j + 1, j = 0, 1, 2
SLICERS = (-2, 0, 2)               # the flash comparators k that decide them at the reset taps (z = 64 v)


def deciding_comparators(codes, ffe, d1):
    """For each symbol n and each slicing threshold T_j of z (BOUNDARIES: between levels j and j + 1), the flash
    comparator k (-3..3) of symbol n's own slice whose bit puts its z on one side of T_j, at frozen taps, its
    neighbours' codes and its previous decision (equalise's): z_n = tap_1 v_n + r_n with
    r_n = sum_{i != 1} tap_i v_{n+1-i} - d1 s_{n-1}, so z_n >= T_j exactly when v_n >= v_min, the smallest odd
    code value with tap_1 v_min + r_n >= T_j, and the comparator between the values v_min - 2 and v_min is
    k = (v_min - 1) / 2. -4 where every code of symbol n lies above T_j and +4 where none does (no comparator
    decides it). At the reset taps (main 64, the others 0) it is SLICERS for every symbol; other taps move it
    with the neighbours. Needs tap_1 > 0. Returns int64 (N, 3)."""
    ffe, d1 = check_taps(ffe, d1)
    main = ffe[MAIN]
    if main <= 0:
        raise ValueError(f"the main tap must be positive, got {main}")
    v = code_values(codes)
    y = ffe_output(v, ffe)
    s, _ = dfe_decide(y, d1)
    prev = np.concatenate([[LEVELS[RESET_PREV_INDEX]], s[:-1]])
    r = y - main * v - d1 * prev
    values = np.arange(-7, 8, 2)
    out = np.empty((v.size, len(BOUNDARIES)), np.int64)
    for j, t in enumerate(BOUNDARIES):
        n_above = np.sum(main * values[None, :] + r[:, None] >= t, axis=1)     # the top n_above values
        k = (values[np.clip(values.size - n_above, 0, values.size - 1)] - 1) // 2
        out[:, j] = np.where(n_above == 0, 4, np.where(n_above == values.size, -4, k))
    return out


def acc_to_tap(a):
    """The tap in use from its accumulator: (a + 2^(FRAC_BITS-1)) >> FRAC_BITS (rounded, arithmetic)."""
    return (int(a) + (1 << (FRAC_BITS - 1))) >> FRAC_BITS


def sat_acc(a):
    """Saturation of a tap accumulator to +-127*2^FRAC_BITS."""
    return int(min(ACC_MAX, max(-ACC_MAX, a)))


def train(codes, ffe0, d10, nsym, every=UPDATE_EVERY, mu=1, leak_every=LEAK_EVERY, delay=LMS_DELAY):
    """Sign-sign LMS over the first nsym codes from taps (ffe0, d10), word by word (see the docstring).

    every: symbols a word (16 in the RTL); mu: accumulator LSBs a sign product (0 freezes the taps);
    leak_every: the leak's period in words (0: no leak); delay: D, the words between an update and the
    first word that uses it, beyond the next (LMS_DELAY, the RTL's; 0: the next word uses it). The record
    starts with nothing in flight (after a reset or a load in the RTL).
    Returns (ffe, d1, trace, decided): the taps after the last word's update, the trace (a row a word: the
    word's first symbol index, then tap_0..tap_4, d1 after that word's update, which are in force from word
    w + 1 + delay on) and the level indices decided during training (with the taps in force for each word).
    """
    ffe, d1 = check_taps(ffe0, d10)
    v = code_values(codes)
    if nsym < 1 or nsym > v.size:
        raise ValueError(f"nsym = {nsym} but {v.size} codes")
    if every < 1 or leak_every < 0 or mu < 0 or delay < 0:
        raise ValueError("every must be >= 1, leak_every, mu and delay >= 0")
    vp = np.concatenate([np.zeros(N_TAPS - 2, np.int64), v, np.zeros(1, np.int64)])
    acc = [t << FRAC_BITS for t in ffe] + [d1 << FRAC_BITS]
    reset = [0] * (N_TAPS + 1)
    reset[MAIN] = 64 << FRAC_BITS
    prev = int(LEVELS[RESET_PREV_INDEX])
    trace = []
    after = [[acc_to_tap(a) for a in acc]]       # after[k]: the taps after the updates of words 0..k-1
    decided = np.empty(nsym, np.int64)
    for word, n0 in enumerate(range(0, nsym, every)):
        taps = after[max(0, word - delay)]         # in force for this word
        outer_rule = taps[MAIN] < OUTER_MAIN
        grad = [0] * (N_TAPS + 1)
        for n in range(n0, min(nsym, n0 + every)):
            window = [int(vp[(N_TAPS - 2) + 1 - i + n]) for i in range(N_TAPS)]   # v_{n+1-i}
            y = sum(t * x for t, x in zip(taps[:N_TAPS], window))
            z = y - taps[N_TAPS] * prev
            s = int(slice_level(z))
            decided[n] = (s + 3) // 2
            e = sign(z - G * s)
            k = 0 if outer_rule and abs(s) == 3 else 1        # the outer-level rule
            for i, x in enumerate(window):
                grad[i] -= (e if i == MAIN else k * e) * sign(x)
            grad[N_TAPS] += k * e * sign(prev)
            prev = s
        leak = bool(leak_every) and (word + 1) % leak_every == 0
        acc = [sat_acc(a + mu * g - (sign(a - r) if leak else 0)) for a, g, r in zip(acc, grad, reset)]
        new = [acc_to_tap(a) for a in acc]
        after.append(new)
        trace.append([n0] + new)
    return new[:N_TAPS], new[N_TAPS], np.array(trace, dtype=np.int64), decided

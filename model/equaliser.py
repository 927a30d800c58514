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
  LMS       e_n = z(s_{n-1}) - g*s_n, every k-th symbol (n = 0, k, 2k, ... from the start of training):
                tap_i <- sat(tap_i - mu*sign(e_n)*sign(v_{n+1-i}))     i = 0..4 (main tap included)
                d1    <- sat(d1 + mu*sign(e_n)*sign(s_{n-1}))
            with mu = 1 LSB and sign(0) = 0. Default k = 16: one update per 16-symbol word of the
            500 MHz logic, from the word's first symbol. Each update uses the taps in force for the
            symbol that it reads (the taps change after the symbol's decision).
  leak      every L-th update (default L = 2), after the LMS step, each tap moves one LSB toward its
            reset value (main 64, the others and d1 0): tap <- tap - sign(tap - reset). L = 0 gives
            the plain sign-sign LMS above.
            Why: with 3-bit codes each PAM4 level reads as one of two codes (v = 2s - 1 or 2s + 1), so
            near the reset taps e_n = +-64 + (small tap terms) and sign(e_n) is the error comparator's
            bit whatever the taps are; the plain loop has no restoring force inside that +-64 band and
            its taps random-walk until the decisions fail (design-failure note "Model: plain sign-sign LMS
            on 3-bit codes").
            The leak pins the taps unless the error sign correlates with a neighbour's sign more than
            half the time, i.e. unless that ISI moves the codes.
"""
import numpy as np

N_TAPS = 5
MAIN = 1                       # index of the main tap
TAP_MAX = 127
G = 128                        # inner level target, units of delta/64
LEVELS = np.array([-3, -1, 1, 3])
UPDATE_EVERY = 16
LEAK_EVERY = 2
RESET_PREV_INDEX = 0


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


def lookahead_dfe(y, d1):
    """Look-ahead one-tap DFE: all four z(s') = y - d1*s' sliced, then selected by s_{n-1}.

    Returns decided levels s_n in {-3,-1,+1,+3}.
    """
    y = np.asarray(y, dtype=np.int64)
    cand = slice_level(y[None, :] - int(d1) * LEVELS[:, None])     # (4, N): row = previous index
    out = np.empty(y.size, np.int64)
    prev = RESET_PREV_INDEX
    for n in range(y.size):
        s = cand[prev, n]
        out[n] = s
        prev = (s + 3) // 2
    return out


def equalise(codes, ffe, d1):
    """Frozen taps: codes -> decided level indices 0..3 (FFE, then look-ahead DFE)."""
    ffe, d1 = check_taps(ffe, d1)
    v = code_values(codes)
    s = lookahead_dfe(ffe_output(v, ffe), d1)
    return (s + 3) // 2


def train(codes, ffe0, d10, nsym, every=UPDATE_EVERY, mu=1, leak_every=LEAK_EVERY):
    """Sign-sign LMS over the first nsym codes from taps (ffe0, d10).

    Returns (ffe, d1, trace, decided): the final taps, the trace (rows of tap_0..tap_4, d1 after each
    update, with the symbol index in a first column) and the level indices decided during training.
    """
    ffe, d1 = check_taps(ffe0, d10)
    v = code_values(codes)
    if nsym < 1 or nsym > v.size:
        raise ValueError(f"nsym = {nsym} but {v.size} codes")
    if every < 1 or leak_every < 0:
        raise ValueError("every must be >= 1 and leak_every >= 0")
    vp = np.concatenate([np.zeros(N_TAPS - 2, np.int64), v, np.zeros(1, np.int64)])
    taps = list(ffe)
    reset = [0] * N_TAPS
    reset[MAIN] = 64
    n_upd = 0
    prev = LEVELS[RESET_PREV_INDEX]
    trace = []
    decided = np.empty(nsym, np.int64)
    for n in range(nsym):
        window = [int(vp[(N_TAPS - 2) + 1 - i + n]) for i in range(N_TAPS)]   # v_{n+1-i}
        y = sum(t * x for t, x in zip(taps, window))
        z = y - d1 * int(prev)
        s = int(slice_level(z))
        decided[n] = (s + 3) // 2
        if n % every == 0:
            e = sign(z - G * s)
            if e != 0:
                taps = [sat(t - mu * e * sign(x)) for t, x in zip(taps, window)]
                d1 = sat(d1 + mu * e * sign(int(prev)))
            n_upd += 1
            if leak_every and n_upd % leak_every == 0:
                taps = [t - sign(t - r) for t, r in zip(taps, reset)]
                d1 = d1 - sign(d1)
            trace.append([n] + taps + [d1])
        prev = s
    return taps, d1, np.array(trace, dtype=np.int64), decided

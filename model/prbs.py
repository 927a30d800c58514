# SPDX-License-Identifier: Apache-2.0
"""PRBS7 and PAM4 Gray mapping for Idryx (product code: the model and the lane bench use it).

PRBS7 generator: a Fibonacci LFSR for the polynomial x^7 + x^6 + 1.
- The state is 7 bits held in an integer, bit 6 (value 0x40) the oldest stage and bit 0 the newest.
  The state must be nonzero (all-zero is the LFSR's lock-up state).
- Each step computes the feedback bit  b = state[6] XOR state[5]  (the taps of x^7 and x^6), shifts the
  state left by one (the oldest bit, state[6], drops out) and enters b at bit 0:
      state = ((state << 1) | b) & 0x7F
- The output bit of the step is b, the bit just entered. So the output sequence obeys
  out[n] = out[n-7] XOR out[n-6], and its period is 2^7 - 1 = 127 bits.
From the default seed 0x7F (all ones) the first bits are 0000001 0000011 ... (derived by hand in
tests/test_prbs.py).

PAM4 (the architecture's codes): a symbol is a level index 0..3 for levels -3, -1, +1, +3. Bits are taken
in pairs, MSB first, with the Gray map (MSB, LSB): 00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3, so adjacent levels
differ in one bit.
"""
import numpy as np

PRBS7_PERIOD = 127

_GRAY_INDEX = (0, 1, 3, 2)        # index by 2*msb + lsb: 00 -> 0, 01 -> 1, 10 -> 3, 11 -> 2
_GRAY_BITS = ((0, 0), (0, 1), (1, 1), (1, 0))   # level index -> (msb, lsb)


def _check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError("seed must be an integer")
    seed = int(seed)
    if seed <= 0 or seed > 0x7F:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit value (1..0x7F), got %r" % seed)
    return seed


def prbs7_step(state):
    """One LFSR step: returns (output bit, next state)."""
    b = ((state >> 6) ^ (state >> 5)) & 1
    return b, ((state << 1) | b) & 0x7F


def prbs7_states(n, seed=0x7F):
    """The state before each of the first n steps (the first is the seed)."""
    state = _check_seed(seed)
    out = np.empty(int(n), dtype=np.int64)
    for i in range(int(n)):
        out[i] = state
        _, state = prbs7_step(state)
    return out


def prbs7_bits(n, seed=0x7F):
    """The first n output bits (numpy int array of 0/1) of the PRBS7 LFSR started at seed."""
    if int(n) != n or n < 0:
        raise ValueError("n must be a non-negative integer")
    state = _check_seed(seed)
    out = np.empty(int(n), dtype=np.int64)
    for i in range(int(n)):
        out[i], state = prbs7_step(state)
    return out


def _as_bits(bits):
    b = np.asarray(bits)
    if b.ndim != 1:
        raise ValueError("bits must be a 1-D sequence")
    if b.size and not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0 or 1")
    return b.astype(np.int64)


def gray_encode(bits):
    """Bit pairs (MSB first) to PAM4 level indices 0..3 with the Gray map 00->0, 01->1, 11->2, 10->3."""
    b = _as_bits(bits)
    if b.size % 2:
        raise ValueError("an even number of bits is needed (two a symbol)")
    msb, lsb = b[0::2], b[1::2]
    return np.asarray(_GRAY_INDEX, dtype=np.int64)[2 * msb + lsb]


def gray_decode(symbols):
    """PAM4 level indices 0..3 back to bits, two a symbol, MSB first."""
    s = np.asarray(symbols)
    if s.ndim != 1:
        raise ValueError("symbols must be a 1-D sequence")
    if s.size and not np.all((s >= 0) & (s <= 3) & (s == np.round(s))):
        raise ValueError("symbols must be level indices 0..3")
    table = np.asarray(_GRAY_BITS, dtype=np.int64)
    return table[s.astype(np.int64)].reshape(-1)


def prbs7_symbols(nsym, seed=0x7F):
    """The first nsym PAM4 level indices of the PRBS7 bit stream, two bits a symbol, MSB first."""
    return gray_encode(prbs7_bits(2 * int(nsym), seed))


def symbol_levels(symbols):
    """Level indices 0..3 to PAM4 levels -3, -1, +1, +3."""
    s = np.asarray(symbols)
    if s.size and not np.all((s >= 0) & (s <= 3) & (s == np.round(s))):
        raise ValueError("symbols must be level indices 0..3")
    return 2 * s.astype(np.int64) - 3

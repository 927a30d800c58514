# SPDX-License-Identifier: Apache-2.0
"""The lane's measurements: flash codes, PAM4 eye heights, centres and level linearity, bit counting and ngspice
wrdata files.

Conventions (Idryx architecture, sections "Codes" and "Flash thresholds and the ladder span"):
  - thermometer bit i (i = 0..6) is comparator k = i - 3, i.e. index 0 is the lowest threshold (-6 delta);
  - the 3-bit code is the count of ones after bubble correction, 0..7, worth 2*code - 7 ladder steps;
  - PAM4 level indices 0..3 stand for levels -3, -1, +1, +3.

Every function raises ValueError (or FileNotFoundError) on input it cannot measure: a check that
can't run never returns a pass or a zero.
"""
from collections import namedtuple
import os

import numpy as np

N_THERM = 7

BitCount = namedtuple("BitCount", "lag bit_errors bits_checked")


def therm_to_code(therm):
    """Thermometer bits (..., 7) -> codes 0..7, with 3-input majority bubble correction.

    m_i = maj(b_{i-1}, b_i, b_{i+1}) with b_{-1} = 1 and b_7 = 0; code = sum_i m_i.
    """
    b = np.asarray(therm)
    if b.ndim < 1 or b.shape[-1] != N_THERM:
        raise ValueError(f"thermometer input must end in {N_THERM} bits, got shape {b.shape}")
    if b.size == 0:
        raise ValueError("empty thermometer input")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("thermometer bits must be 0 or 1")
    b = b.astype(np.int64)
    shape = b.shape[:-1] + (1,)
    below = np.concatenate([np.ones(shape, np.int64), b[..., :-1]], axis=-1)
    above = np.concatenate([b[..., 1:], np.zeros(shape, np.int64)], axis=-1)
    maj = (below + b + above) >= 2
    return maj.sum(axis=-1)


def code_value(code):
    """Code 0..7 -> its value in ladder steps: v = 2*code - 7 (odd, -7..7)."""
    c = np.asarray(code)
    if np.any((c < 0) | (c > 7)) or np.any(c != np.round(c)):
        raise ValueError("codes must be integers 0..7")
    return 2 * c.astype(np.int64) - 7


def _check_samples_levels(samples, levels):
    s = np.asarray(samples, dtype=float).ravel()
    lv = np.asarray(levels).ravel()
    if s.size != lv.size:
        raise ValueError(f"{s.size} samples but {lv.size} level indices")
    if not np.all(np.isfinite(s)):
        raise ValueError("samples contain NaN or infinity")
    if not np.all(np.isin(lv, [0, 1, 2, 3])):
        raise ValueError("level indices must be 0..3")
    return s, lv.astype(np.int64)


def pam4_eye_heights(samples, levels):
    """The three vertical PAM4 eye openings, volts: eye_j = min(x | level j+1) - max(x | level j).

    Negative when an eye is closed. Raises when a level has no sample, or on NaN.
    """
    s, lv = _check_samples_levels(samples, levels)
    for j in range(4):
        if not np.any(lv == j):
            raise ValueError(f"level {j} has no sample")
    return np.array([s[lv == j + 1].min() - s[lv == j].max() for j in range(3)])


def smallest_eye_height(samples, levels):
    """The smallest of the three PAM4 eye heights, volts (see pam4_eye_heights)."""
    return float(pam4_eye_heights(samples, levels).min())


def _check_slices(s, slices, n_slices):
    sl = np.asarray(slices).ravel()
    if sl.size != s.size or not np.all(np.isin(sl, np.arange(n_slices))):
        raise ValueError(f"slice indices must be 0..{n_slices - 1}, one a sample")
    return sl


def slice_eye_heights(samples, levels, slices, n_slices=4):
    """Each interleaved slice's smallest PAM4 eye height, volts: smallest_eye_height over the samples whose
    slice index (0..n_slices-1) is s. A slice's own offset and gain then do not close the eye of another, as
    they do in the eye of all slices' samples pooled: each slice's comparators are trimmed through its own
    track-and-hold. Raises when a slice has no sample of some level, or on bad input."""
    s, lv = _check_samples_levels(samples, levels)
    sl = _check_slices(s, slices, n_slices)
    return np.array([smallest_eye_height(s[sl == k], lv[sl == k]) for k in range(n_slices)])


def pam4_level_means(samples, levels):
    """The mean sample of each sent level, V0..V3 (volts; level index j = 0..3 for -3, -1, +1, +3). Raises when
    a level has no sample, or on bad input (_check_samples_levels)."""
    s, lv = _check_samples_levels(samples, levels)
    for j in range(4):
        if not np.any(lv == j):
            raise ValueError(f"level {j} has no sample")
    return np.array([s[lv == j].mean() for j in range(4)])


def rlm_from_means(means):
    """The level separation mismatch ratio of four level means V0..V3, as PAM4 defines it:
    Vmid = (V0 + V3) / 2, ES1 = (V1 - Vmid) / (V0 - Vmid), ES2 = (V2 - Vmid) / (V3 - Vmid),
    RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2).
    1 for equally spaced levels; below 1 whether the inner levels are compressed (3 ES < 1) or the outer ones
    (3 ES > 1), the worse side (ES1: the lower levels, ES2: the upper) setting it; negative when an inner level
    lies on the far side of Vmid (a swapped level). Each ES is a ratio of differences of the means, so the RLM
    is unchanged by an offset, a gain or the polarity (every mean negated: V0 then lies above V3): an inverted
    lane reads the same RLM, which says nothing of its sign. Raises on anything but four finite means, and on
    V0 == V3 (no outer separation to refer to)."""
    v = np.asarray(means, dtype=float)
    if v.shape != (4,) or not np.all(np.isfinite(v)):
        raise ValueError(f"four finite level means are needed, got {v!r}")
    if not abs(v[3] - v[0]) > 1e-9 * float(np.max(np.abs(v))):
        raise ValueError(f"the outer level means are equal ({v[0]!r}, {v[3]!r}): no RLM")
    vmid = (v[0] + v[3]) / 2
    es1 = (v[1] - vmid) / (v[0] - vmid)
    es2 = (v[2] - vmid) / (v[3] - vmid)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def pam4_rlm(samples, levels):
    """The RLM (rlm_from_means) of the samples' level means (pam4_level_means) by their sent level indices."""
    return rlm_from_means(pam4_level_means(samples, levels))


def slice_rlm(samples, levels, slices, n_slices=4):
    """Each interleaved slice's RLM (pam4_rlm over the samples whose slice index is s, 0..n_slices-1, as
    slice_eye_heights takes them). Raises when a slice has no sample of some level, or on bad input."""
    s, lv = _check_samples_levels(samples, levels)
    sl = _check_slices(s, slices, n_slices)
    return np.array([pam4_rlm(s[sl == k], lv[sl == k]) for k in range(n_slices)])


FIT_PRE, FIT_POST = 1, 3        # the neighbours whose ISI pam4_level_fit takes out: one symbol ahead, three behind


def pam4_level_fit(samples, symbols, index, pre=FIT_PRE, post=FIT_POST):
    """The four level values V0..V3 with the residual ISI of the neighbours taken out: the least-squares fit
        x_n = sum_j V_j [s_n = j] + sum_{k=1..pre} a_k L_{n+k} + sum_{k=1..post} b_k L_{n-k},
    L = 2 s - 3 (the levels -3, -1, +1, +3), over the samples x_n of symbols n = index (symbols: the whole run's
    level indices, so that each sample's neighbours are known). The plain level means (pam4_level_means) carry the
    ISI of the neighbours that a short count happens to hold (12 samples a level a slice in the lane's 192 symbols):
    this fit does not, so it reads the front end's own level placement. Raises when a sample's neighbours lie
    outside `symbols`, a level has no sample, there are fewer samples than twice the unknowns, or the fit's
    matrix is rank-deficient, and on bad input."""
    sym = np.asarray(symbols).ravel()
    idx = np.asarray(index).ravel()
    if idx.size == 0 or np.any(idx != np.round(idx)):
        raise ValueError("the sample indices must be whole numbers")
    idx = idx.astype(np.int64)
    if np.any(idx - post < 0) or np.any(idx + pre >= sym.size):
        raise ValueError(f"every sample needs {pre} symbol(s) after it and {post} before it in the run")
    x, lv = _check_samples_levels(samples, sym[idx])
    if not np.all(np.isin(sym, [0, 1, 2, 3])):
        raise ValueError("level indices must be 0..3")
    n_unknown = 4 + pre + post
    if x.size < 2 * n_unknown:
        raise ValueError(f"{x.size} samples for {n_unknown} unknowns: at least {2 * n_unknown} are needed")
    for j in range(4):
        if not np.any(lv == j):
            raise ValueError(f"level {j} has no sample")
    big = 2 * sym.astype(float) - 3
    cols = [(lv == j).astype(float) for j in range(4)]
    cols += [big[idx + k] for k in range(1, pre + 1)] + [big[idx - k] for k in range(1, post + 1)]
    a = np.array(cols).T
    if np.linalg.matrix_rank(a) < n_unknown:
        raise ValueError("the level fit's matrix is rank-deficient (too few distinct neighbour patterns)")
    coef = np.linalg.lstsq(a, x, rcond=None)[0]
    return coef[:4]


def slice_rlm_fit(samples, symbols, index, slices, n_slices=4, pre=FIT_PRE, post=FIT_POST):
    """Each interleaved slice's RLM (rlm_from_means) of its fitted levels (pam4_level_fit over the samples whose
    slice index is s). Raises as pam4_level_fit does, or on bad slice indices."""
    x = np.asarray(samples, dtype=float).ravel()
    idx = np.asarray(index).ravel()
    if idx.size != x.size:
        raise ValueError(f"{x.size} samples but {idx.size} indices")
    sl = _check_slices(x, slices, n_slices)
    return np.array([rlm_from_means(pam4_level_fit(x[sl == k], symbols, idx[sl == k], pre, post))
                     for k in range(n_slices)])


def pam4_eye_centres(samples, levels):
    """The three PAM4 eyes' centres, volts, two ways: (edges, means), edges_j = (max(x | level j) +
    min(x | level j+1)) / 2, the middle of eye j's vertical opening (pam4_eye_heights; of the overlap where the
    eye is closed), and means_j = (V_j + V_{j+1}) / 2 (pam4_level_means). Raises when a level has no sample, or
    on bad input."""
    s, lv = _check_samples_levels(samples, levels)
    means = pam4_level_means(s, lv)
    edges = np.array([(s[lv == j].max() + s[lv == j + 1].min()) / 2 for j in range(3)])
    return edges, (means[:-1] + means[1:]) / 2


def slice_eye_centres(samples, levels, slices, n_slices=4):
    """Each interleaved slice's eye centres (pam4_eye_centres over its own samples): (edges, means), each an
    array (n_slices, 3). Raises when a slice has no sample of some level, or on bad input."""
    s, lv = _check_samples_levels(samples, levels)
    sl = _check_slices(s, slices, n_slices)
    got = [pam4_eye_centres(s[sl == k], lv[sl == k]) for k in range(n_slices)]
    return np.array([g[0] for g in got]), np.array([g[1] for g in got])


def _gray_bits(symbols):
    """Level indices -> Gray bits (MSB, LSB) per symbol, flat, through model.prbs.gray_decode."""
    from model.prbs import gray_decode

    bits = np.asarray(gray_decode(np.asarray(symbols, dtype=np.int64))).ravel()
    if bits.size != 2 * len(symbols):
        raise ValueError("gray_decode must give two bits a symbol")
    return bits


def count_bits(sent_symbols, received_symbols, lag, skip, min_symbols=16):
    """Counts bit errors at one fixed latency: received[n + lag] is the decision on sent[n].

    The design fixes its latency, so no lag is searched: a slip of one symbol shows as errors. The counted
    window is n = skip .. n_cmp - 1 with n_cmp = min(len(sent), len(received) - lag); both are Gray-decoded
    (two bits a symbol) and the differing bits counted. Returns BitCount(lag, bit_errors, bits_checked).
    Raises on symbols that are not level indices, a negative lag or skip, or fewer than min_symbols counted.
    """
    sent = np.asarray(sent_symbols).ravel()
    recv = np.asarray(received_symbols).ravel()
    if lag < 0 or skip < 0 or int(lag) != lag:
        raise ValueError("lag must be a whole number >= 0 and skip >= 0")
    lag = int(lag)
    for name, x in (("sent", sent), ("received", recv)):
        if not np.all(np.isin(x, [0, 1, 2, 3])):
            raise ValueError(f"{name} symbols must be level indices 0..3")
    n_cmp = min(sent.size, recv.size - lag)
    count = n_cmp - skip
    if count < max(1, min_symbols):
        raise ValueError(f"only {max(count, 0)} symbols to count (need {min_symbols})")
    ref = sent[skip:n_cmp]
    got = recv[skip + lag:n_cmp + lag]
    bit_errors = int(np.count_nonzero(_gray_bits(ref) != _gray_bits(got)))
    return BitCount(lag, bit_errors, 2 * count)


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Reads an ngspice `wrdata` file: returns (scale, data) with data of shape (rows, columns).

    ngspice writes, for each vector, the scale followed by the vector's values (one for a real
    vector, real and imaginary for a complex one), so a line holds n_vec * (1 + w) numbers with
    n_vec * w = columns. With `set wr_singlescale` (or one vector) a line holds 1 + columns numbers.
    Every repeated scale column must equal the first. A first line of names (`set wr_vecnames`) is
    skipped; any other line that is not all numbers raises, as do a missing file, no data, and a
    column count that fits no such layout.
    """
    if columns < 1:
        raise ValueError("columns must be >= 1")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"wrdata file {path} is missing")
    rows = []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            toks = line.split()
            if not toks:
                continue
            if not all(_is_number(t) for t in toks):
                if lineno == 1 and not any(_is_number(t) for t in toks):
                    continue              # vector names
                raise ValueError(f"{path}:{lineno}: unparsed line: {line.strip()[:60]}")
            rows.append([float(t) for t in toks])
    if not rows:
        raise ValueError(f"{path}: no data")
    ncols = len(rows[0])
    if any(len(r) != ncols for r in rows):
        raise ValueError(f"{path}: lines of unequal length")
    arr = np.array(rows)
    n_vec = ncols - columns
    if n_vec < 1 or columns % n_vec != 0:
        raise ValueError(f"{path}: {ncols} columns do not hold {columns} values with their scale")
    w = columns // n_vec
    scale_cols = [i * (1 + w) for i in range(n_vec)]
    scale = arr[:, 0]
    for c in scale_cols[1:]:
        if not np.allclose(arr[:, c], scale, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: column {c} should repeat the scale and does not")
    data_cols = [c for c in range(ncols) if c not in scale_cols]
    data = arr[:, data_cols]
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    return scale, data

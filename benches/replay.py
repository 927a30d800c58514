# SPDX-License-Identifier: Apache-2.0
"""The transistor lane's latch bits through the logic's receive datapath in Icarus (benches/logic/tb_replay.sv).

replay(therm, ffe, d1, folder) takes the 28 SR-latch bits of each capture cycle (therm[cycle, 7*s+i], cycle 0
the first of a word), runs idryx_capture -> idryx_ffe -> idryx_dfe -> idryx_prbs7's checker with the taps
frozen, and returns the RTL's decisions (level indices, one a symbol, in the order of the input) and the
checker's lock and counts (its bit errors, bits compared and lost-lock words). The RTL's latency is fixed by its design and is not searched:
  decision word w (counted from the DFE's first valid word) is the decision on input word w
  (LATENCY_WORDS = 0 in that count: the capture's word register, the FFE's pre-cursor word and its y
  register, and the DFE's three registers (slices, maps, decisions) add six clk_word cycles, which the
  valid flags absorb), checked by test.
A build or run that fails, an output line that does not parse, or a missing count raises ReplayError.
"""
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic", "tb_replay.sv")
FILELIST = os.path.join(ROOT, "rtl", "files.f")
DATAPATH = ("idryx_capture", "idryx_ffe", "idryx_dfe", "idryx_prbs7")
LATENCY_WORDS = 0
WORD = 16
CYCLES_PER_WORD = 4


class ReplayError(RuntimeError):
    """The replay through the RTL failed or its output can't be read."""


def _sources():
    if not os.path.isfile(FILELIST):
        raise ReplayError(f"{FILELIST} is missing")
    with open(FILELIST) as fh:
        files = [ln.strip() for ln in fh if ln.strip() and not ln.strip().startswith("//")]
    keep = [os.path.join(ROOT, f) for f in files if os.path.basename(f)[:-3] in DATAPATH]
    if len(keep) != len(DATAPATH):
        raise ReplayError(f"rtl/files.f lists {len(keep)} of the datapath's {len(DATAPATH)} modules")
    return keep + [BENCH]


def replay(therm, ffe, d1, folder, check_words=None):
    """Runs the bench; returns dict(decisions (symbols,), lock, bit_errors, bits_checked, lost_words, words):
    lost_words is the checker's count of the counted window's words that it saw unlocked after its first
    lock (their errors are in neither bit_errors nor bits_checked).

    check_words: (first, last) input words whose decisions the RTL's checker reads (the counted window);
    default every word of the input."""
    bits = np.asarray(therm)
    if bits.ndim != 2 or bits.shape[1] != 28 or bits.shape[0] < CYCLES_PER_WORD:
        raise ReplayError(f"therm must be (cycles >= 4, 28), got {bits.shape}")
    if bits.shape[0] % CYCLES_PER_WORD:
        raise ReplayError("therm must hold whole words (a multiple of four capture cycles)")
    if not np.all((bits == 0) | (bits == 1)):
        raise ReplayError("latch bits must be 0 or 1")
    n_words = bits.shape[0] // CYCLES_PER_WORD
    first, last = (0, n_words - 1) if check_words is None else (int(check_words[0]), int(check_words[1]))
    if not 0 <= first <= last < n_words:
        raise ReplayError(f"the checked words {first}..{last} must lie within the input's {n_words} words")
    taps = [int(t) for t in ffe] + [int(d1)]
    if len(taps) != 6 or any(abs(t) > 127 for t in taps):
        raise ReplayError("five FFE taps and a DFE tap in -127..127")
    os.makedirs(folder, exist_ok=True)
    weights = 1 << np.arange(28, dtype=np.int64)
    words = (bits.astype(np.int64) * weights).sum(axis=1)
    tfile = os.path.join(folder, "therm.hex")
    with open(tfile, "w") as fh:
        fh.write("".join(f"{int(w):07x}\n" for w in words))
    vvp = os.path.join(folder, "tb_replay.vvp")
    out = os.path.join(folder, "replay.txt")
    if os.path.exists(out):
        os.remove(out)
    try:
        subprocess.run(["iverilog", "-g2012", "-s", "tb_replay", "-o", vvp, *_sources()], check=True,
                       capture_output=True, text=True)
        plus = [f"+therm={tfile}", f"+out={out}", f"+cycles={len(words)}"]
        plus += [f"+tap{i}={t}" for i, t in enumerate(taps[:5])] + [f"+d1={taps[5]}"]
        plus += [f"+chk_first={first + LATENCY_WORDS}", f"+chk_last={last + LATENCY_WORDS}"]
        run = subprocess.run(["vvp", "-n", vvp, *plus], check=True, capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise ReplayError("Icarus Verilog (iverilog, vvp) is not installed") from exc
    except subprocess.CalledProcessError as exc:
        raise ReplayError(f"the replay failed: {exc.stderr or exc.stdout}") from exc
    if "FAILED" in run.stdout or "tb_replay: done" not in run.stdout:
        raise ReplayError(f"the replay bench did not finish: {run.stdout[-300:]}")
    return read_output(out, len(words) // CYCLES_PER_WORD)


def read_output(path, n_words):
    """The bench's output file -> results; the first n_words decided words are the input's."""
    if not os.path.isfile(path):
        raise ReplayError(f"{path} is missing")
    dec, chk = {}, None
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            m = re.fullmatch(r"dec (\d+) ([0-9a-fA-F]{8})", line.strip())
            c = re.fullmatch(r"chk ([01]) (\d+) (\d+) (\d+)", line.strip())
            if m:
                dec[int(m.group(1))] = int(m.group(2), 16)
            elif c:
                chk = tuple(int(x) for x in c.groups())
            else:
                raise ReplayError(f"{path}:{lineno}: unparsed line {line.strip()[:40]!r}")
    if chk is None:
        raise ReplayError(f"{path} has no checker line")
    need = range(LATENCY_WORDS, LATENCY_WORDS + n_words)
    missing = [w for w in need if w not in dec]
    if missing:
        raise ReplayError(f"{path}: no decisions for words {missing[:4]}")
    syms = np.array([(dec[w] >> (2 * j)) & 3 for w in need for j in range(WORD)], dtype=np.int64)
    return {"decisions": syms, "lock": chk[0], "bit_errors": chk[1], "bits_checked": chk[2],
            "lost_words": chk[3], "words": n_words}

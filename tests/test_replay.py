# SPDX-License-Identifier: Apache-2.0
"""benches/replay.py: latch bits through the RTL's receive datapath in Icarus (benches/logic/tb_replay.sv).

Ideal thermometer codes of a PAM4 PRBS7 with known answers: the RTL decides every symbol at the design's
fixed latency, its checker locks and counts; a flipped symbol is counted; a slip of the input by one capture
cycle gives errors; bad input fails."""
import numpy as np
import pytest

from benches import replay
from model import equaliser, prbs

CODE_OF_LEVEL = np.array([1, 3, 4, 6])          # a level index -> a code between its thresholds


def therm_cycles(symbols):
    codes = CODE_OF_LEVEL[np.asarray(symbols)]
    therm = (np.arange(7)[None, :] < codes[:, None]).astype(int)       # ones from the lowest comparator
    return therm.reshape(-1, 28), codes


def test_ideal_codes_decide_every_symbol_at_the_fixed_latency(tmp_path):
    sym = np.asarray(prbs.prbs7_symbols(16 * 12, 0x7F))
    cyc, codes = therm_cycles(sym)
    r = replay.replay(cyc, [0, 64, 0, 0, 0], 0, str(tmp_path))
    assert np.array_equal(r["decisions"], equaliser.equalise(codes, [0, 64, 0, 0, 0], 0))
    assert np.array_equal(r["decisions"], sym)
    assert (r["lock"], r["bit_errors"], r["lost_words"]) == (1, 0, 0)
    assert r["bits_checked"] == 32 * 10          # 12 words in, two of them taken by the checker's lock


def test_a_burst_that_drops_the_lock_is_counted_as_lost_words(tmp_path):
    """Word 5 with twelve symbols two levels away (24 bits) drops the checker's lock and is counted; it
    reloads from that word's wrong last symbols, so word 6 does not match (reload again) and word 7 relocks:
    words 6 and 7 are lost-lock words, outside the bit count. With the last symbols right it relocks on
    word 6 alone."""
    sym = np.asarray(prbs.prbs7_symbols(16 * 12, 0x7F))
    bad = sym.copy()
    wrong = list(range(80, 90)) + [94, 95]                # word 5: ten symbols, and its last two
    bad[wrong] = (bad[wrong] + 2) % 4                     # two levels away: two Gray bits each
    cyc, _ = therm_cycles(bad)
    r = replay.replay(cyc, [0, 64, 0, 0, 0], 0, str(tmp_path / "late"))
    assert (r["lock"], r["bit_errors"], r["lost_words"], r["bits_checked"]) == (1, 24, 2, 32 * 8)
    bad = sym.copy()
    bad[80:92] = (bad[80:92] + 2) % 4                     # twelve symbols, its last four right
    cyc, _ = therm_cycles(bad)
    r = replay.replay(cyc, [0, 64, 0, 0, 0], 0, str(tmp_path / "early"))
    assert (r["lock"], r["bit_errors"], r["lost_words"], r["bits_checked"]) == (1, 24, 1, 32 * 9)


def test_an_error_is_counted_and_a_slip_fails(tmp_path):
    sym = np.asarray(prbs.prbs7_symbols(16 * 12, 0x7F))
    bad = sym.copy()
    bad[100] = (bad[100] + 1) % 4 if bad[100] in (0, 2) else bad[100] - 1     # one bit a flipped symbol
    cyc, _ = therm_cycles(bad)
    r = replay.replay(cyc, [0, 64, 0, 0, 0], 0, str(tmp_path / "one"))
    assert r["bit_errors"] == 1
    cyc, _ = therm_cycles(sym)
    slipped = np.roll(cyc.reshape(-1, 7), 1, axis=0).reshape(-1, 28)     # every symbol one slice late
    r = replay.replay(slipped, [0, 64, 0, 0, 0], 0, str(tmp_path / "slip"))
    assert not np.array_equal(r["decisions"], sym)


def test_only_the_counted_window_reaches_the_checker(tmp_path):
    """Words outside the window (here garbage) are not counted; the window's words are, less the lock's two."""
    sym = np.asarray(prbs.prbs7_symbols(16 * 12, 0x7F))
    cyc, _ = therm_cycles(sym)
    rng = np.random.default_rng(4)
    cyc[:8] = rng.integers(0, 2, (8, 28))                # words 0 and 1: noise
    cyc[-4:] = rng.integers(0, 2, (4, 28))               # word 11: noise
    r = replay.replay(cyc, [0, 64, 0, 0, 0], 0, str(tmp_path), check_words=(2, 10))
    assert (r["lock"], r["bit_errors"], r["bits_checked"]) == (1, 0, 32 * 7)
    with pytest.raises(replay.ReplayError):
        replay.replay(cyc, [0, 64, 0, 0, 0], 0, str(tmp_path), check_words=(2, 12))


def test_bad_input_fails(tmp_path):
    cyc, _ = therm_cycles(np.zeros(16, dtype=int))
    with pytest.raises(replay.ReplayError):
        replay.replay(cyc[:3], [0, 64, 0, 0, 0], 0, str(tmp_path))          # not whole words
    with pytest.raises(replay.ReplayError):
        replay.replay(cyc * 2, [0, 64, 0, 0, 0], 0, str(tmp_path))          # not bits
    with pytest.raises(replay.ReplayError):
        replay.replay(cyc, [0, 200, 0, 0, 0], 0, str(tmp_path))             # a tap out of range
    out = tmp_path / "garbled.txt"
    out.write_text("dec 0 0000000z\n")
    with pytest.raises(replay.ReplayError):
        replay.read_output(str(out), 1)
    out.write_text("dec 0 00000000\n")
    with pytest.raises(replay.ReplayError):                                  # no checker line
        replay.read_output(str(out), 1)
    out.write_text("dec 0 00000000\nchk 1 0 32\n")
    with pytest.raises(replay.ReplayError):                                  # no lost-lock count
        replay.read_output(str(out), 1)
    out.write_text("dec 0 00000000\nchk 1 0 32 2\n")
    assert replay.read_output(str(out), 1)["lost_words"] == 2

# SPDX-License-Identifier: Apache-2.0
"""Tests of model/equaliser.py: the FFE, look-ahead DFE and sign-sign LMS in the RTL's integers."""
import numpy as np
import pytest

from model import equaliser as eq

IDENTITY = [0, 64, 0, 0, 0]


def flash_codes(x_levels, rng=None, dither=0.0):
    """An ideal flash on samples in level units (inner level at 1 = 2 delta): code = #{k: 2x > 2k}."""
    x = np.asarray(x_levels, dtype=float)
    if dither:
        x = x + rng.normal(0, dither, x.size)
    xd = 2 * x                                   # in ladder steps delta
    return np.sum(xd[:, None] > 2 * np.arange(-3, 4)[None, :], axis=1)


def test_identity_taps_on_clean_codes():
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 4, 2000)
    # each level may read as either of its two codes (it sits on an error-sign threshold)
    codes = 2 * sent + rng.integers(0, 2, sent.size)
    np.testing.assert_array_equal(eq.equalise(codes, IDENTITY, 0), sent)


def test_ffe_indexing_and_units():
    v = np.array([1, -3, 5, 7, -7, 1])
    codes = (v + 7) // 2
    taps = [3, 64, -5, 2, -1]
    y = eq.ffe_output(eq.code_values(codes), taps)
    vp = np.concatenate([[0, 0, 0], v, [0]])
    want = [sum(taps[i] * vp[3 + n + 1 - i] for i in range(5)) for n in range(len(v))]
    np.testing.assert_array_equal(y, want)
    assert y[2] == 3 * 7 + 64 * 5 - 5 * (-3) + 2 * 1 - 1 * 0


def _isi_codes(h1, n, seed, dither=0.15):
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 4, n)
    lv = eq.LEVELS[sent].astype(float)
    x = lv + h1 * np.concatenate([[0.0], lv[:-1]])
    return sent, flash_codes(x, rng, dither=dither)


def _errors(codes, sent, ffe, d1):
    return np.count_nonzero(eq.equalise(codes, ffe, d1)[8:] != sent[8:])


@pytest.mark.parametrize("h1", [0.2, -0.2])
def test_one_tap_isi_is_learned_with_its_sign(h1):
    sent, codes = _isi_codes(h1, 40000, seed=7)
    ffe, d1, trace, _ = eq.train(codes, IDENTITY, 0, len(codes))
    # the first post-cursor is cancelled by d1 and by the FFE's first post tap together:
    # residual (2*tap1*h1 + 2*tap2 - d1) * s_{n-1} -> 0, so d1 - 2*tap2 ~ 2*64*h1 = +-25.6
    cancel = d1 - 2 * ffe[2]
    assert np.sign(cancel) == np.sign(h1)
    assert 0.5 * abs(2 * 64 * h1) < abs(cancel) < 1.5 * abs(2 * 64 * h1)
    assert abs(ffe[1] - 64) <= 4
    # fresh symbols: no worse than the reset taps; with the sign swapped, far worse
    sent2, codes2 = _isi_codes(h1, 20000, seed=8)
    err_ok = _errors(codes2, sent2, ffe, d1)
    assert err_ok <= _errors(codes2, sent2, IDENTITY, 0)
    wrong = [ffe[0], ffe[1], -ffe[2], ffe[3], ffe[4]]
    assert _errors(codes2, sent2, wrong, -d1) > 5 * max(err_ok, 10)


def test_no_isi_keeps_the_reset_taps():
    # without the leak the taps random-walk inside the +-64 dead band and the decisions fail
    for dither in (0.05, 0.3):
        sent, codes = _isi_codes(0.0, 40000, seed=9, dither=dither)
        ffe, d1, trace, _ = eq.train(codes, IDENTITY, 0, len(codes))
        assert max(abs(t - r) for t, r in zip(ffe, IDENTITY)) <= 4 and abs(d1) <= 4
        assert np.abs(trace[:, 1:6] - np.array(IDENTITY)).max() <= 10
        assert _errors(codes, sent, ffe, d1) <= _errors(codes, sent, IDENTITY, 0)


def test_update_every_k_symbols():
    sent, codes = _isi_codes(0.2, 1000, seed=3)
    _, _, trace, _ = eq.train(codes, IDENTITY, 0, 1000, every=16)
    np.testing.assert_array_equal(trace[:, 0], np.arange(0, 1000, 16))
    steps = np.abs(np.diff(trace[:, 1:], axis=0))
    assert steps.max() <= 1                     # at most 16/32 + 1/32 LSB a word, rounded


def test_accumulator_rounding_and_leak():
    assert eq.FRAC_BITS == 5 and eq.ACC_MAX == 127 * 32
    assert [eq.acc_to_tap(a) for a in (15, 16, 47, 48, -16, -17, -48, -49)] == [0, 1, 1, 2, 0, -1, -1, -2]
    assert eq.acc_to_tap(eq.ACC_MAX) == 127 and eq.acc_to_tap(-eq.ACC_MAX) == -127
    assert eq.sat_acc(5000) == 4064 and eq.sat_acc(-5000) == -4064
    # mu = 0: only the leak, one accumulator LSB a word toward the reset taps (main 64, others 0)
    codes = np.full(16 * 200, 5)
    _, _, trace, _ = eq.train(codes, [3, 60, -2, 0, 1], 2, len(codes), mu=0, leak_every=1)
    w = np.arange(1, 201)
    np.testing.assert_array_equal(trace[:, 1], [eq.acc_to_tap(96 - min(k, 96)) for k in w])
    np.testing.assert_array_equal(trace[:, 2], [eq.acc_to_tap(60 * 32 + min(k, 128)) for k in w])
    np.testing.assert_array_equal(trace[:, 3], [eq.acc_to_tap(-64 + min(k, 64)) for k in w])
    np.testing.assert_array_equal(trace[:, 6], [eq.acc_to_tap(64 - min(k, 64)) for k in w])
    # every second word
    _, _, trace, _ = eq.train(codes, [3, 64, 0, 0, 0], 0, len(codes), mu=0, leak_every=2)
    np.testing.assert_array_equal(trace[:, 1], [eq.acc_to_tap(96 - min(k // 2, 96)) for k in w])


def test_outer_levels_adapt_the_main_tap_only_below_64():
    # the outer-level rule: while the main tap is below 64 a symbol decided at an outer level (+-3) adapts
    # the main tap only
    w = np.arange(1, 9)
    for code in (7, 0):
        # main 60: 7: y = 420 > 384 (e = +1); 0: y = -420 < -384 (e = -1): the main tap falls by 1/2 LSB a
        # word, the other FFE taps and d1 stay at 0 though every product e*sign(v) and e*sign(s') is nonzero
        _, _, trace, _ = eq.train(np.full(16 * 8, code), [0, 60, 0, 0, 0], 0, 16 * 8, leak_every=0)
        np.testing.assert_array_equal(trace[:, 2], [eq.acc_to_tap(60 * 32 - 16 * k) for k in w])
        assert np.all(trace[:, [1, 3, 4, 5, 6]] == 0), code
    # code 6 (v = +5, not clipped) at main 60: y = 300 decides +3 with e = -1: the main tap rises, the others hold
    _, _, trace, _ = eq.train(np.full(16 * 4, 6), [0, 60, 0, 0, 0], 0, 16 * 4, leak_every=0)
    np.testing.assert_array_equal(trace[:, 2], [eq.acc_to_tap(60 * 32 + 16 * k) for k in range(1, 5)])
    assert np.all(trace[:, [1, 3, 4, 5, 6]] == 0)
    # from 64 up the outer level's bit is the outermost comparator's and every tap takes it: code 7 at the
    # reset taps (y = 448, e = +1): the main and pre-cursor taps fall by 1/2 LSB a word, post-cursor k misses
    # k products in word 0 (no v before the record), d1 rises (e * sign(s') = +1 for all but the record's
    # first symbol, whose s' is the reset -3). The main tap is 63 after two words; with the update's delay D
    # the words 0..D+1 are equalised with a main tap of 64 (the start taps, then those after word 0), so
    # they take every tap, and the rule holds from word D+2 on (the taps in force after words 0 and 1)
    n_all = eq.LMS_DELAY + 2
    _, _, trace, _ = eq.train(np.full(16 * (n_all + 6), 7), IDENTITY, 0, 16 * (n_all + 6), leak_every=0)
    w2 = np.arange(1, n_all + 1)
    np.testing.assert_array_equal(trace[:n_all, 1], [eq.acc_to_tap(a) for a in -16 * w2])
    np.testing.assert_array_equal(trace[:n_all, 2], [eq.acc_to_tap(a) for a in 64 * 32 - 16 * w2])
    for col, missing in ((3, 1), (4, 2), (5, 3)):
        np.testing.assert_array_equal(trace[:n_all, col], [eq.acc_to_tap(a) for a in -16 * w2 + missing])
    np.testing.assert_array_equal(trace[:n_all, 6], [eq.acc_to_tap(a) for a in 16 * w2 - 2])
    assert trace[1, 2] == 63
    assert np.all(trace[n_all:, 1] == trace[n_all - 1, 1]) and np.all(trace[n_all:, 6] == trace[n_all - 1, 6])
    # the first cut's update (D = 0): the rule holds from word 2 on
    _, _, trace0, _ = eq.train(np.full(16 * 8, 7), IDENTITY, 0, 16 * 8, leak_every=0, delay=0)
    assert trace0[1, 2] == 63 and np.all(trace0[2:, 1] == trace0[1, 1]) and np.all(trace0[2:, 6] == trace0[1, 6])
    # an inner level below 64 takes every tap: code 5 (v = +3) at main 60, y = 180 decides +1 with e = +1
    _, _, trace, _ = eq.train(np.full(16 * 8, 5), [0, 60, 0, 0, 0], 0, 16 * 8, leak_every=0)
    w4 = np.arange(1, 5)
    np.testing.assert_array_equal(trace[:4, 1], [eq.acc_to_tap(a) for a in -16 * w4])
    np.testing.assert_array_equal(trace[:4, 2], [eq.acc_to_tap(a) for a in 60 * 32 - 16 * w4])
    for col, missing in ((3, 1), (4, 2), (5, 3)):
        np.testing.assert_array_equal(trace[:4, col], [eq.acc_to_tap(a) for a in -16 * w4 + missing])
    np.testing.assert_array_equal(trace[:4, 6], [eq.acc_to_tap(a) for a in 16 * w4 - 2])


@pytest.mark.parametrize("delay", [eq.LMS_DELAY, 0, 1, 7])
def test_taps_constant_within_a_word_and_in_force_after_the_delay(delay):
    # word-exact: the decisions of word w are those of the frozen equaliser with the taps after word
    # w - 1 - D (the start taps for w <= D)
    sent, codes = _isi_codes(0.25, 16 * 300, seed=12, dither=0.3)
    start = [2, 60, -5, 1, 0, 4]
    ffe, d1, trace, dec = eq.train(codes, start[:5], start[5], len(codes), delay=delay)
    after = [start] + [list(r[1:]) for r in trace]
    v = eq.code_values(codes)
    prev = -3
    for w in range(len(trace)):
        t = after[max(0, w - delay)]
        y = eq.ffe_output(v, t[:5])[16 * w:16 * (w + 1)]
        for j in range(16):
            z = int(y[j]) - t[5] * prev
            s = int(eq.slice_level(z))
            assert dec[16 * w + j] == (s + 3) // 2, (w, j)
            prev = s
    assert len(set(tuple(r[1:]) for r in trace)) > 10          # the taps did move
    assert ffe == list(trace[-1][1:6]) and d1 == trace[-1][6]


def test_the_delay_changes_the_taps():
    # a delay of D - 1 or D + 1 words gives other taps than D on the same record (what the RTL bench's
    # check of its delay rests on), and D is the RTL's
    assert eq.LMS_DELAY == 6
    sent, codes = _isi_codes(0.25, 16 * 300, seed=12, dither=0.3)
    traces = {d: eq.train(codes, [2, 60, -5, 1, 0], 4, len(codes), delay=d)[2] for d in
              (eq.LMS_DELAY - 1, eq.LMS_DELAY, eq.LMS_DELAY + 1)}
    assert not np.array_equal(traces[eq.LMS_DELAY], traces[eq.LMS_DELAY - 1])
    assert not np.array_equal(traces[eq.LMS_DELAY], traces[eq.LMS_DELAY + 1])
    with pytest.raises(ValueError):
        eq.train(codes, [2, 60, -5, 1, 0], 4, len(codes), delay=-1)


# The adaptation case (benches/logic/eq_case.py, stored in tests/cases/eq_long_ctle_short/): the long
# channel with the CTLE in its short setting, typical corner's block data, 2 mV rms at the hold node and
# 0.02 UI jitter; 60 000 training symbols (PRBS7 seed 0x15, noise seed 21), checked with frozen taps on
# 40 000 fresh symbols (PRBS7 seed 0x2A, noise seed 22).

@pytest.fixture(scope="module")
def case():
    from benches.logic import eq_case
    return eq_case.load_case()


def test_case_files_are_as_generated(case):
    assert case["train_codes"].size == 60000 and case["check_codes"].size == 40000
    # PRBS7 from its seeds: the sent symbols are the sequence, the codes are 0..7
    from model.prbs import prbs7_symbols
    np.testing.assert_array_equal(case["train_sent"], prbs7_symbols(60000, 0x15))
    np.testing.assert_array_equal(case["check_sent"], prbs7_symbols(40000, 0x2A))
    assert set(np.unique(case["train_codes"])) == set(range(8))


@pytest.mark.parametrize("part", [0, 1, 2])
def test_adaptation_removes_the_errors_long_channel_short_ctle(case, part):
    from benches.logic import eq_case
    sent2, codes2 = case["check_sent"], case["check_codes"]
    reset_errors = eq_case.errors(codes2, sent2, IDENTITY, 0)
    assert reset_errors > 500                  # 777 of 39 980 symbols with the reset taps
    sl = slice(20000 * part, 20000 * (part + 1))          # three disjoint training records
    sent, codes = case["train_sent"][sl], case["train_codes"][sl]
    ffe, d1, trace, dec = eq.train(codes, IDENTITY, 0, 20000)
    assert eq_case.errors(codes2, sent2, ffe, d1) == 0
    # it learned the first post-cursor (9.2 mV of 47.3 mV: 0.19 of the main, tap_2 ~ -12 or d1 ~ +25)
    cancel = d1 - 2 * ffe[2]
    assert 18 <= cancel <= 34
    assert abs(ffe[1] - 64) <= 4
    # the training's own decisions in its last quarter: at most 20 errors in 5000, against about 97 at
    # the reset taps' rate
    assert np.count_nonzero(dec[15000:] != sent[15000:]) <= 20


def test_first_cut_lms_fails_on_the_case(case):
    # the first cut (one symbol a word, 1-LSB steps, leak every second update) random-walks and leaves
    # errors at the points where it is stopped (777, 777, 180, 741 seen): the record of the design-failure
    # note "Model: one-symbol sign-sign LMS with 1-LSB steps". The first cut has no update delay, so this
    # does not move with LMS_DELAY. Whether the LMS of model/equaliser.py gives none wherever it is stopped
    # is the next test (a listed miss)
    from benches.logic import eq_case
    sent2, codes2 = case["check_sent"], case["check_codes"]
    codes = case["train_codes"]
    n = codes.size
    _, _, tr1 = eq_case.train_first_cut(codes, n)
    stops = (10000, 20000, 40000, 60000)
    first = [eq_case.errors(codes2, sent2, list(tr1[k // 16 - 1][:5]), int(tr1[k // 16 - 1][5])) for k in stops]
    assert sum(e > 100 for e in first) >= 3


@pytest.mark.xfail(strict=True, reason="listed miss: on the stored case the LMS's taps, stopped after any word from "
                   "10 000 symbols on, make 0 errors at most stops but 180 (or 65) in 39 980 at 399 of 3 126 stops "
                   "with the first cut's update (D = 0) and at 416 with the RTL's delay (D = 6): the loop's +-1 LSB "
                   "walk around FFE 0, 64, -13, -1, 0 and d1 0..6 crosses the edge of the case's decisions "
                   "(the design-failure note 'Model: the adaptation case's errors depend on where the LMS is stopped')")
def test_lms_keeps_the_case_error_free_wherever_it_is_stopped(case):
    # The LMS of model/equaliser.py, stopped after any word from 10 000 training symbols on (3 126 stops of
    # the stored 60 000), must leave taps that make no error on the check record. This was checked at four
    # stops (10 000, 20 000, 40 000, 60 000): a knife edge, since about one stop in eight fails with either
    # update (D = 0: 0, 0, 0, 0 there but 180 at 55 000; D = 6: 180 at 40 000), so the delay only moved which
    # stops fail. Every stop is asserted here, with the same limit of 0 errors, so that the figure does not
    # hang on where the loop happens to be stopped
    from benches.logic import eq_case
    sent2, codes2 = case["check_sent"], case["check_codes"]
    codes = case["train_codes"]
    _, _, tr, _ = eq.train(codes, IDENTITY, 0, codes.size)
    seen = {}
    for row in tr[10000 // 16 - 1:]:
        taps = tuple(int(x) for x in row[1:])
        if taps not in seen:
            seen[taps] = eq_case.errors(codes2, sent2, list(taps[:5]), taps[5])
    failing = sum(seen[tuple(int(x) for x in row[1:])] > 0 for row in tr[10000 // 16 - 1:])
    assert failing == 0                          # seen: 416 of 3 126 stops (D = 0: 399), 180 errors at most


def test_case_reader_refuses_a_missing_or_garbled_file(tmp_path):
    from benches.logic import eq_case
    with pytest.raises(FileNotFoundError):
        eq_case.load_case(str(tmp_path))
    for name in eq_case.FILES.values():
        (tmp_path / name).write_text("# x\n0123\n")
    (tmp_path / eq_case.FILES["check_codes"]).write_text("# x\n01a3\n")
    with pytest.raises(ValueError):
        eq_case.load_case(str(tmp_path))


def test_over_equalised_short_channel_is_corrected():
    # the short channel under the CTLE's long setting: a negative first post-cursor (-29 mV of 112 mV), the
    # outer level (335 mV) beyond the largest span's outermost threshold (240 mV), so it reads code 7 whatever
    # its ISI. Without the outer-level rule of model/equaliser.py the trained taps were 0, 55, 0, 0, 0 and left
    # 5 038 symbol errors in 39 980 (design-failure note "Model: sign-sign LMS on a clipped flash"); with it,
    # seen FFE 0, 52, 8, 1, 0 and d1 -8, 0 errors
    from benches.logic import eq_case
    sent2, codes2 = eq_case.codes(eq_case.N_CHECK, "short", "long", eq_case.CHECK_PRBS_SEED,
                                  eq_case.CHECK_RNG_SEED)
    assert eq_case.errors(codes2, sent2, IDENTITY, 0) > 1000
    sent, codes = eq_case.codes(eq_case.N_TRAIN, "short", "long")
    ffe, d1, _, _ = eq.train(codes, IDENTITY, 0, eq_case.N_TRAIN)
    assert eq_case.errors(codes2, sent2, ffe, d1) == 0
    assert d1 - 2 * ffe[2] < -10


def test_over_equalised_short_channel_clips_the_flash():
    # the cause of the failure that the outer-level rule removed (above), pinned: at the ladder's largest
    # span the outer level reads code 7 (clipped) and code 6 holds mostly inner-level symbols (1262 of level
    # index 2 against 110 of index 3 seen in 20 000), so the reset taps' decision threshold between the
    # inner and the outer level (4 delta, the code 5/6 boundary) lies inside the inner level
    from benches.logic import eq_case
    sent, codes = eq_case.codes(eq_case.N_TRAIN, "short", "long")
    top = codes[sent == 3]
    assert np.count_nonzero(top == 7) > 0.9 * top.size
    six = np.bincount(sent[codes == 6], minlength=4)
    assert six[2] > 5 * six[3] and six[2] > 600
    # the mirror image on the negative side: code 1 holds mostly level index 1
    one = np.bincount(sent[codes == 1], minlength=4)
    assert one[1] > 5 * one[0] and one[1] > 600


@pytest.mark.xfail(strict=True, reason="listed miss: with the flash's thresholds scaled by 1.2 the outer-level rule "
                   "over-corrects for the clipped outer level: the taps settle around FFE 0, 58..59, 13, 4..5, 0 and "
                   "d1 -13, and 0, 58, 13, 4, 0, -13 makes 315 errors in 39 980; of the 939 stops from 5 000 of the "
                   "20 000 training symbols 609 make errors with the first cut's update (D = 0) and 698 with the "
                   "RTL's delay (D = 6) (the design-failure note 'Model: the wider-flash over-equalised case is a listed miss again')")
def test_over_equalised_short_channel_is_corrected_with_a_wider_flash():
    # the same lane, codes and LMS with the flash's thresholds scaled by 1.2 (outermost 288 mV, which no span
    # code of the ladder gives): the reset taps still make errors (3 656), and the loop should learn the
    # negative post-cursor and remove them. A listed miss with the first CTLE's block data (FFE 0, 58, 14, 4, 0
    # and d1 -14, 630 errors in 39 980: the outer-level rule over-corrects for the clipped outer level,
    # the design-failure note 'Model: sign-sign LMS on a clipped flash'). With the CTLE of the common-mode loop it passed at its one
    # stop, the end of the 20 000 symbols (FFE 0, 59, 13, 4, 0 and d1 -13, 0 errors), but that stop was a knife
    # edge: the loop walks between main 58 (315 errors) and 59 (0) and spends most words at 58, with either
    # update (D = 0: 315 at 4 of the 10 stops 2 000, 4 000, .. 20 000; D = 1 to 6: 315 at the end). So every
    # stop from 5 000 symbols on is asserted, with the same limit of 0 errors
    from benches.logic import eq_case
    sent2, codes2 = eq_case.codes(eq_case.N_CHECK, "short", "long", eq_case.CHECK_PRBS_SEED,
                                  eq_case.CHECK_RNG_SEED, thr_scale=1.2)
    assert eq_case.errors(codes2, sent2, IDENTITY, 0) > 1000
    sent, codes = eq_case.codes(eq_case.N_TRAIN, "short", "long", thr_scale=1.2)
    ffe, d1, tr, _ = eq.train(codes, IDENTITY, 0, eq_case.N_TRAIN)
    assert d1 - 2 * ffe[2] < -10                  # seen -39: the post-cursor is negative
    seen = {}
    for row in tr[5000 // 16 - 1:]:
        taps = tuple(int(x) for x in row[1:])
        if taps not in seen:
            seen[taps] = eq_case.errors(codes2, sent2, list(taps[:5]), taps[5])
    failing = sum(seen[tuple(int(x) for x in row[1:])] > 0 for row in tr[5000 // 16 - 1:])
    assert failing == 0                           # seen: 698 of 939 stops (D = 0: 609), 315 or 630 errors


def test_case_codes_refuse_a_bad_threshold_scale():
    from benches.logic import eq_case
    for bad in (0.0, -1.2, float("nan")):
        with pytest.raises(ValueError):
            eq_case.codes(16, "short", "long", thr_scale=bad)


@pytest.mark.xfail(strict=True, reason="listed miss: the long channel under the CTLE's long setting at the first-cut "
                   "phase (post-cursor -4.5 mV of 77 mV, the outer neighbours' 13.5 mV against 2 mV of noise and an "
                   "80 mV code step) is the sharp-comparator case on real codes: the loop runs tap_2 to 11 and d1 "
                   "to -3 (-25 of cancellation for about -7 needed), where 900 symbols of 39 980 fail; the reset "
                   "taps make none (the design-failure note 'Model: sign-sign LMS against small ISI with sharp comparators (a listed miss)')")
def test_long_channel_long_ctle_at_the_first_cut_phase_keeps_the_decisions():
    from benches.logic import eq_case
    sent2, codes2 = eq_case.codes(eq_case.N_CHECK, "long", "long", eq_case.CHECK_PRBS_SEED,
                                  eq_case.CHECK_RNG_SEED)
    assert eq_case.errors(codes2, sent2, IDENTITY, 0) == 0
    sent, codes = eq_case.codes(eq_case.N_TRAIN, "long", "long")
    ffe, d1, _, _ = eq.train(codes, IDENTITY, 0, eq_case.N_TRAIN)
    assert eq_case.errors(codes2, sent2, ffe, d1) == 0       # seen: 900 with FFE 0, 65, 11, 1, 0 and d1 -3


def test_saturation_at_plus_and_minus_127():
    up = np.full(400, 4)                        # v = +1 everywhere: y = sum(taps) < g pushes every tap up
    ffe, d1, trace, _ = eq.train(up, [120, -64, 0, 0, 0], 0, len(up), every=1, leak_every=0)
    assert trace[:, 1].max() == 127 and ffe[0] == 127
    ffe, d1, trace, _ = eq.train(up, [-120, 64, 0, 0, 0], 0, len(up), every=1, leak_every=0)
    assert trace[:, 1].min() == -127 and ffe[0] == -127
    # the DFE tap saturates too: code 1 (v = -5) everywhere under FFE taps of +127 (main above 64: the
    # outer-level rule is off) gives y = -3175, every decision -3 and every error -1 (z = y + 3*d1 < -384 until the FFE taps, falling by
    # 1/2 LSB a word, have lost about 90 LSB), so d1 climbs by 16/32 LSB a word from 100 and holds at +127
    down = np.full(16 * 200, 1)
    _, d1, trace, dec = eq.train(down, [127] * 5, 100, len(down), leak_every=0)
    w = np.arange(1, 55)
    np.testing.assert_array_equal(trace[:54, 6], [eq.acc_to_tap(min(100 * 32 + 16 * k, eq.ACC_MAX)) for k in w])
    assert np.all(dec[:16 * 54] == 0)
    assert d1 == 127 and trace[:, 6].max() == 127 and np.count_nonzero(trace[:, 6] == 127) > 100
    assert np.all(np.abs(trace[:, 1:]) <= 127)
    assert eq.sat(200) == 127 and eq.sat(-200) == -127 and eq.sat(-127) == -127
    with pytest.raises(ValueError):
        eq.equalise(up, [128, 64, 0, 0, 0], 0)


def test_lookahead_equals_direct_dfe():
    rng = np.random.default_rng(11)
    for trial in range(20):
        codes = rng.integers(0, 8, 3000)
        ffe = list(rng.integers(-127, 128, 5))
        d1 = int(rng.integers(-127, 128))
        y = eq.ffe_output(eq.code_values(codes), ffe)
        prev, direct = -3, []
        for yn in y:                              # direct: subtract the actual previous decision
            z = int(yn) - d1 * prev
            s = 3 if z >= 256 else 1 if z >= 0 else -1 if z >= -256 else -3
            direct.append((s + 3) // 2)
            prev = s
        np.testing.assert_array_equal(eq.equalise(codes, ffe, d1), direct)


def test_dfe_error_signs_equal_direct_and_carry_the_previous_decision():
    rng = np.random.default_rng(12)
    for trial in range(10):
        codes = rng.integers(0, 8, 2000)
        ffe = list(rng.integers(-127, 128, 5))
        d1 = int(rng.integers(-127, 128))
        y = eq.ffe_output(eq.code_values(codes), ffe)
        start = int(rng.choice([-3, -1, 1, 3]))
        prev, ds, de = start, [], []
        for yn in y:                              # direct: z of the actual previous decision, its target
            z = int(yn) - d1 * prev
            s = 3 if z >= 256 else 1 if z >= 0 else -1 if z >= -256 else -3
            ds.append(s)
            de.append((z > 128 * s) - (z < 128 * s))
            prev = s
        s, e = eq.dfe_decide(y, d1, start)
        np.testing.assert_array_equal(s, ds)
        np.testing.assert_array_equal(e, de)
    # known answers, d1 = 5: z = y - 5 s_(n-1) on a target gives e = 0, a step above +1, below -1; the reset's
    # previous decision is -3 (z_0 = 113 + 15 = 128)
    y = [113, 134, 132, -379, 369]
    s, e = eq.dfe_decide(y, 5)
    np.testing.assert_array_equal(s, [1, 1, 1, -3, 3])
    np.testing.assert_array_equal(e, [0, 1, -1, 0, 0])
    np.testing.assert_array_equal(eq.lookahead_dfe(y, 5), s)
    s, e = eq.dfe_decide([128], 5, prev_s=3)              # z = 128 - 15 = 113: below the target
    assert list(s) == [1] and list(e) == [-1]


def test_train_with_zero_step_decides_as_equalise():
    rng = np.random.default_rng(2)
    codes = rng.integers(0, 8, 2000)
    ffe, d1 = [5, 60, -9, 3, 1], 17
    got_ffe, got_d1, _, dec = eq.train(codes, ffe, d1, len(codes), mu=0, leak_every=0)
    assert got_ffe == ffe and got_d1 == d1
    np.testing.assert_array_equal(dec, eq.equalise(codes, ffe, d1))


def test_bad_input_raises():
    with pytest.raises(ValueError):
        eq.equalise([0, 8, 3], IDENTITY, 0)
    with pytest.raises(ValueError):
        eq.equalise([0, 1, 3], [0, 64, 0, 0], 0)
    with pytest.raises(ValueError):
        eq.train([0, 1, 3], IDENTITY, 0, 10)


def _sharp_case(pre, post, n, prbs_seed, rng):
    """Levels on the error comparators, a small pre- or post-cursor (level units) and little noise
    (0.015 level units rms): the comparators see the ISI sharply, the codes do not move."""
    from model.prbs import prbs7_symbols
    sent = np.asarray(prbs7_symbols(n, prbs_seed))
    lv = eq.LEVELS[sent].astype(float)
    x = lv + pre * np.concatenate([lv[1:], [0.0]]) + post * np.concatenate([[0.0], lv[:-1]])
    return sent, flash_codes(x, rng, dither=0.015)


@pytest.mark.xfail(strict=True, reason="listed miss: ISI far below a code step but above the noise is seen "
                   "sharply by the comparators on the levels; the loop has no gain inside the +-64 band and "
                   "runs to its edge, which is the edge of correct decisions (the design-failure note 'Model: sign-sign LMS against small ISI with sharp comparators (a listed miss)'); "
                   "the reset taps make no error")
@pytest.mark.parametrize("pre,post", [(-0.00625, 0.0), (0.0, 0.00625), (0.0, -0.00625)])
def test_small_isi_with_sharp_comparators_keeps_the_decisions(pre, post):
    rng = np.random.default_rng(1)
    _, codes = _sharp_case(pre, post, 20000, 0x15, rng)
    ffe, d1, _, _ = eq.train(codes, IDENTITY, 0, len(codes))
    sent2, codes2 = _sharp_case(pre, post, 20000, 0x2A, rng)
    assert _errors(codes2, sent2, IDENTITY, 0) == 0
    assert _errors(codes2, sent2, ffe, d1) == 0             # seen: 527, 572 and 580 errors


def test_deciding_comparators_at_the_reset_taps_are_the_data_slicers():
    rng = np.random.default_rng(4)
    codes = rng.integers(0, 8, 500)
    k = eq.deciding_comparators(codes, IDENTITY, 0)
    assert k.shape == (500, 3) and np.all(k == np.array(eq.SLICERS))


def test_deciding_comparators_by_hand_with_a_post_cursor_and_the_dfe():
    # main 57, tap_3 = 8 (v_{n-2}): symbol 2's r = 8 * v_0; with v_0 = -7, r = -56: z >= 0 needs 57 v >= 56,
    # v >= 1 (k = 0); z >= 256 needs 57 v >= 312, v >= 5.47: v_min = 7, k = +3; z >= -256 needs 57 v >= -200,
    # v >= -3.5: v_min = -3, k = -2
    codes = [0, 3, 4, 4]                     # v = -7, -1, 1, 1
    k = eq.deciding_comparators(codes, [0, 57, 0, 8, 0], 0)
    np.testing.assert_array_equal(k[2], [-2, 0, 3])
    # with v_0 = +7 (r = +56): z >= 0 needs v >= -0.98 (k = 0), z >= 256 needs v >= 3.51 (k = +2), z >= -256
    # needs v >= -5.47 (v_min = -5, k = -3)
    k2 = eq.deciding_comparators([7, 3, 4, 4], [0, 57, 0, 8, 0], 0)
    np.testing.assert_array_equal(k2[2], [-3, 0, 2])
    # the DFE: d1 = 70 a level unit, previous decision +3 (code 7 alone decides +3 at main 64): r = -210:
    # z >= 0 needs 64 v >= 210, v >= 3.3 (v_min = 5, k = +2); z >= 256: v >= 7.3, none (+4); z >= -256:
    # v >= -0.72 (v_min = 1, k = 0)
    k3 = eq.deciding_comparators([7, 4], IDENTITY, 70)
    np.testing.assert_array_equal(k3[1], [0, 2, 4])
    # the reverse sign: previous decision -3, r = +210: every code lies above -256 (-4), z >= 0 needs
    # v >= -3.28 (k = -2), z >= 256 v >= 0.72 (k = 0). Code 0 first is decided -1 (z = -448 + 210 from the
    # reset's -3), the second code 0 then -3 (z = -448 + 70)
    k4 = eq.deciding_comparators([0, 0, 4], IDENTITY, 70)
    np.testing.assert_array_equal(eq.equalise([0, 0, 4], IDENTITY, 70)[:2], [1, 0])
    np.testing.assert_array_equal(k4[1], [-3, -1, 1])
    np.testing.assert_array_equal(k4[2], [-4, -2, 0])


def test_deciding_comparators_decide_as_equalise():
    # at taps that move the deciding comparator, each decision lies above boundary j exactly when the symbol's
    # code has comparator k's bit set (code >= k + 4; k = -4: always, k = +4: never)
    rng = np.random.default_rng(9)
    codes = rng.integers(0, 8, 3000)
    for ffe, d1 in (([3, 57, -9, 8, 2], -6), ([-5, 70, 12, 0, -3], 9), (IDENTITY, 0)):
        k = eq.deciding_comparators(codes, ffe, d1)
        s = eq.equalise(codes, ffe, d1)
        for j in range(3):
            np.testing.assert_array_equal(s > j, codes >= k[:, j] + 4)
        assert np.any(k != np.array(eq.SLICERS)) == (ffe != IDENTITY)


def test_deciding_comparators_refuse_bad_input():
    with pytest.raises(ValueError):
        eq.deciding_comparators([1, 2, 8], IDENTITY, 0)          # a code 8
    with pytest.raises(ValueError):
        eq.deciding_comparators([1, 2, 3], [0, 0, 0, 0, 0], 0)   # no main tap
    with pytest.raises(ValueError):
        eq.deciding_comparators([1, 2, 3], [0, -64, 0, 0, 0], 0) # an inverted main tap
    with pytest.raises(ValueError):
        eq.deciding_comparators([1, 2, 3], [0, 64, 0, 0], 0)     # four taps

# SPDX-License-Identifier: Apache-2.0
"""cocotb tests of rtl/idryx_train.sv alone (Icarus): the sequencer's steps, its span choice, its phase scan,
every failure cause.

The datapath around it is a small Python stand-in driven on clk_word: calibration flags after a given word,
a phase code (still or ramping), codes whose share of outer codes (0 or 7) depends on the span on the
sequencer's output, the PRBS lock and an error counter. Its lane has a known clean window: while the
sequencer scans, every word sampled at a phase (the loop's code plus the sequencer's offset ph_off) outside
the set `clean` adds DIRTY_BITS bit errors, so the scan's answer is known.
"""
import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, First, RisingEdge, Timer

ST_IDLE, ST_CAL, ST_PHASE, ST_SPAN, ST_ADAPT, ST_LOCK, ST_CHECK, ST_DONE, ST_SCAN = range(9)
C_CAL_UNREACH, C_CAL_TIMEOUT, C_PHASE_TIMEOUT, C_SPAN_TIMEOUT = 1, 2, 3, 4
C_TAP_SAT, C_LOCK_TIMEOUT, C_CHECK_TIMEOUT, C_SCAN_NONE, C_SCAN_TIMEOUT = 5, 6, 7, 8, 9
SEED = 0x7A1
DIRTY_BITS = 3                       # bit errors a word that the stand-in adds outside its clean window
SCAN_SETTLE = 8                      # rtl/idryx_train.sv's words not counted after each offset change
# the reset taps pass their check: no adaptation; they make an error: adapt, then lock and check again. The
# default shares choose span 2, not the reset span 3 at which the first calibration ran: a second calibration
# follows the second span pass
TRAIN_ORDER = [ST_CAL, ST_PHASE, ST_SPAN, ST_SCAN, ST_SPAN, ST_CAL, ST_LOCK, ST_CHECK]
TRAIN_ORDER_SAME_SPAN = [ST_CAL, ST_PHASE, ST_SPAN, ST_SCAN, ST_SPAN, ST_LOCK, ST_CHECK]
TRAIN_ORDER_ADAPT = TRAIN_ORDER + [ST_ADAPT, ST_LOCK, ST_CHECK]

DEFAULTS = dict(to_cal=1024, cal_window=64, to_phase=2048, to_span=512, adapt_words=100, to_lock=256, to_check=2048,
                phase_win=16, span_words=32, check_words=20, scan_lo=-8, scan_hi=8, scan_step=2, scan_words=4,
                to_scan=400)


class Env:
    """The stand-in datapath. share[span] = share of symbols coded 0 or 7 at that span code."""

    def __init__(self, dut, share=(0.5, 0.33, 0.22, 0.08), cal_at=10, cal_fail=False, cal_index=0,
                 phase_ramp=False, sat=False, lock_at=3, err_words=(), phase0=0, clean=None, scan_lock=True,
                 fixed_error=False, share2=None):
        """clean: the phase codes (the loop's plus the offset) where the stand-in's scan words are clean
        (None: every code); phase0: the loop's still code; scan_lock: the checker locks in the scan;
        fixed_error: one bit error in the first check word before any adaptation (the reset taps fail);
        share2: the shares after the scan (the second span pass), None: share. The calibration stand-in
        reports done cal_at words after each start of cal_run (its flags drop with cal_run), and records the
        span of each calibration in cal_spans."""
        self.share2 = share2
        self.cal_spans = []
        self.fixed_error = fixed_error
        self.dut, self.share, self.cal_at, self.cal_fail = dut, share, cal_at, cal_fail
        self.clean = None if clean is None else set(clean)
        self.scan_lock = scan_lock
        self.phases_seen = []        # (word, the phase sampled) while the sequencer scans
        self.cal_index, self.phase_ramp, self.sat, self.lock_at = cal_index, phase_ramp, sat, lock_at
        self.err_words = set(err_words)
        self.rng = np.random.default_rng(SEED)
        self.n = 0
        self.cal_started = None
        self.lock_word = None
        self.err = 0
        self.phase = phase0
        self.steps = []

    def word(self):
        d = self.dut
        step = int(d.step.value)
        self.steps.append(step)
        if int(d.cal_run.value) and self.cal_started is None:
            self.cal_started = self.n
            self.cal_spans.append(int(d.span.value))
        elif not int(d.cal_run.value):
            self.cal_started = None
        cal_end = self.cal_started is not None and self.cal_at is not None and \
            self.n - self.cal_started >= self.cal_at
        d.cal_done.value = int(cal_end and not self.cal_fail)
        d.cal_failed.value = int(cal_end and self.cal_fail)
        d.cal_first.value = self.cal_index
        if self.phase_ramp and int(d.mm_en.value) and self.n % 4 == 0:
            self.phase = min(self.phase + 1, 127)
        d.phase_code.value = self.phase & 0xFF
        span = int(d.span.value)
        share = self.share2 if (self.share2 is not None and ST_SCAN in self.steps) else self.share
        outer = self.rng.random(16) < share[span]
        codes = np.where(outer, np.where(self.rng.random(16) < 0.5, 0, 7), self.rng.integers(1, 7, 16))
        d.codes.value = sum(int(c) << (3 * j) for j, c in enumerate(codes))
        d.taps_sat.value = int(self.sat)
        if step in (ST_LOCK, ST_CHECK, ST_DONE) and self.lock_word is None:
            self.lock_word = self.n
        locked = self.lock_at is not None and self.lock_word is not None and self.n - self.lock_word >= self.lock_at
        if step == ST_SCAN:
            locked = self.scan_lock
            ph = self.phase + d.ph_off.value.to_signed()
            self.phases_seen.append((self.n, ph))
            if self.clean is not None and ph not in self.clean:
                self.err += DIRTY_BITS
        d.prbs_lock.value = int(locked)
        if self.n in self.err_words and step in (ST_LOCK, ST_CHECK, ST_DONE):
            self.err += 1
        if self.fixed_error and step == ST_CHECK and ST_ADAPT not in self.steps:
            self.err += 1
            self.fixed_error = False
        d.err_count.value = self.err
        self.n += 1


async def start(dut, **kw):
    p = dict(DEFAULTS)
    p.update(kw)
    Clock(dut.clk, 2000, unit="ps").start()
    dut.rst_n.value = 0
    dut.restart.value = 0
    dut.trim_ovr.value = p.pop("trim_ovr", 0)
    dut.span_force.value = p.pop("span_force", 0)
    dut.span_host.value = p.pop("span_host", 3)
    dut.tap_freeze.value = 0
    for k, v in p.items():
        getattr(dut, k).value = v
    for name in ("cal_done", "cal_failed", "cal_first", "codes", "phase_code", "taps_sat",
                 "prbs_lock", "err_count"):
        getattr(dut, name).value = 0
    await Timer(5000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def run_until(dut, env, max_words):
    for _ in range(max_words):
        await FallingEdge(dut.clk)
        if int(dut.done.value) or int(dut.fail.value):
            return
        env.word()
    raise AssertionError(f"neither done nor fail within {max_words} words; step {int(dut.step.value)}")


def order(steps):
    out = []
    for s in steps:
        if not out or out[-1] != s:
            out.append(s)
    return out


def runs(steps):
    """The steps in order with their words: [(step, words in it), ...] from the stand-in's per-word record."""
    out = []
    for s in steps:
        if out and out[-1][0] == s:
            out[-1][1] += 1
        else:
            out.append([s, 1])
    return [tuple(r) for r in out]


def near(got, want, what):
    """A word count within one word of the count that the RTL's settings give."""
    assert abs(got - want) <= 1, f"{what}: {got} words, {want} +-1 expected"


def span_rule(counts, target):
    """The span step's choice (rtl/idryx_train.sv, step 3): at the first pair of successive codes whose
    counts lie on either side of the target (above: count > target), the nearer of the two, the lower on a
    tie; when no pair crosses, code 3 if the counts lie above the target, else code 0."""
    for a in range(3):
        if (counts[a] > target) != (counts[a + 1] > target):
            return a if abs(counts[a] - target) <= abs(counts[a + 1] - target) else a + 1
    return 3 if counts[3] > target else 0


def nearest_rule(counts, target):
    """The rule that the span step replaced: the code whose count is nearest the target (the lower on a tie)."""
    d = [abs(c - target) for c in counts]
    return d.index(min(d))


async def run_span_passes(dut, env, max_words=3000):
    """Runs until done or fail; returns each span pass's four counts, read from the sequencer's count in the
    word in which each code's count ends (span_end, before the clock that compares it)."""
    passes, cur = [], []
    for _ in range(max_words):
        await FallingEdge(dut.clk)
        if int(dut.done.value) or int(dut.fail.value):
            return passes
        if int(dut.step.value) == ST_SPAN and int(dut.span_end.value) and not int(dut.fail.value):
            cur.append(int(dut.span_cnt.value))
            if len(cur) == 4:
                passes.append(cur)
                cur = []
        env.word()
    raise AssertionError(f"neither done nor fail within {max_words} words; step {int(dut.step.value)}")


async def span_choice_case(dut, share, expect):
    """Trains with the span shares `share`; checks that in each of the two span passes the counts make the
    step's rule and the nearest-count rule choose different codes (so the case tells them apart), that the
    rule's choice is `expect`, and that the span in use at the end is it."""
    env = Env(dut, share=share)
    await start(dut)
    passes = await run_span_passes(dut, env)
    target = DEFAULTS["span_words"] * 16 // 4
    assert int(dut.done.value) == 1 and len(passes) == 2, (int(dut.done.value), passes)
    for counts in passes:
        assert span_rule(counts, target) == expect, (counts, target)
        assert nearest_rule(counts, target) != expect, ("the counts do not tell the two rules apart", counts)
    assert int(dut.span.value) == expect


@cocotb.test()
async def trains_through_every_step(dut):
    """The reset taps pass their check: done without adaptation (the LMS is never enabled)."""
    env = Env(dut)
    lms = []
    await start(dut)
    for _ in range(3000):
        await FallingEdge(dut.clk)
        lms.append(int(dut.lms_en.value))
        if int(dut.done.value) or int(dut.fail.value):
            break
        env.word()
    assert int(dut.done.value) == 1 and int(dut.fail.value) == 0
    assert order(env.steps) == TRAIN_ORDER, order(env.steps)
    assert env.cal_spans == [3, 2], env.cal_spans       # the reset span, then the chosen one
    assert not any(lms)
    assert int(dut.span.value) == 2          # 0.33, 0.22 cross 1/4: 0.22 the nearer
    assert int(dut.cause.value) == 0
    assert int(dut.words.value) == env.n + 1 or int(dut.words.value) == env.n, (int(dut.words.value), env.n)
    # the loop is held after the scan; every position clean: the centre of -8..8 is offset 0
    assert int(dut.mm_en.value) == 0 and int(dut.lms_en.value) == 0
    assert dut.ph_off.value.to_signed() == 0 and int(dut.scan_run.value) == 9


@cocotb.test()
async def an_error_of_the_reset_taps_starts_adaptation(dut):
    """The reset taps make one error in their check: adapt, lock and check again, then done."""
    env = Env(dut, fixed_error=True)
    await start(dut)
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1 and int(dut.fail.value) == 0
    assert order(env.steps) == TRAIN_ORDER_ADAPT, order(env.steps)
    assert int(dut.restored.value) == 0


@cocotb.test()
async def span_choice_in_the_other_order(dut):
    """Shares rising with the span code (unequal values in the other order): the nearest to 1/4 is code 0."""
    env = Env(dut, share=(0.24, 0.35, 0.45, 0.6))
    await start(dut)
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1 and int(dut.span.value) == 0


@cocotb.test()
async def span_search_visits_0_to_3(dut):
    env = Env(dut, share=(0.02, 0.1, 0.2, 0.26))
    seen = []
    await start(dut)
    for _ in range(3000):
        await FallingEdge(dut.clk)
        if int(dut.step.value) == ST_SPAN:
            s = int(dut.span.value)
            if not seen or seen[-1] != s:
                seen.append(s)
        if int(dut.done.value) or int(dut.fail.value):
            break
        env.word()
    assert seen == [0, 1, 2, 3, 0, 1, 2, 3], seen        # before and after the scan
    assert int(dut.done.value) == 1 and int(dut.span.value) == 3


@cocotb.test()
async def span_choice_at_the_crossing_not_on_the_plateau(dut):
    """Shares 0.5, 0.38, 0.46, 0: the nearest to 1/4 alone is code 1 (a plateau code); the counts cross the
    target between codes 2 and 3, and 2 is the nearer of that pair."""
    await span_choice_case(dut, (0.5, 0.38, 0.46, 0.0), 2)


@cocotb.test()
async def span_choice_at_the_crossing_in_the_other_order(dut):
    """Shares 0, 0.46, 0.38, 0.5: the first crossing is between codes 0 and 1, code 1 the nearer (the nearest
    count alone: code 2)."""
    await span_choice_case(dut, (0.0, 0.46, 0.38, 0.5), 1)


@cocotb.test()
async def span_choice_with_every_count_above_the_target(dut):
    """Shares 0.5, 0.3, 0.49, 0.47: no pair crosses 1/4 and every count lies above it (the outer level
    beyond code 3's outer threshold): code 3, not code 1, the plateau code whose count (a dip, as noise on
    the plateau near 1/2 gives) is the nearest to the target."""
    await span_choice_case(dut, (0.5, 0.3, 0.49, 0.47), 3)


@cocotb.test()
async def span_choice_with_every_count_below_the_target(dut):
    """Shares 0.1, 0.19, 0.04, 0: every count below 1/4 (the outer level inside code 0's outer
    threshold): code 0, not code 1, whose count (a bump above code 0's) is the nearest to the target."""
    await span_choice_case(dut, (0.1, 0.19, 0.04, 0.0), 0)


@cocotb.test()
async def span_choice_below_the_target_in_the_other_order(dut):
    """Shares 0.05, 0.1, 0.2, 0.22 (not the falling order of a real lane): no crossing, every count below
    1/4: code 0, where the nearest count alone would give code 3."""
    await span_choice_case(dut, (0.05, 0.1, 0.2, 0.22), 0)


@cocotb.test()
async def forced_span_and_override_trims_skip_their_steps(dut):
    env = Env(dut)
    await start(dut, span_force=1, span_host=1, trim_ovr=1)
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1
    assert order(env.steps) == [ST_PHASE, ST_SCAN, ST_LOCK, ST_CHECK], order(env.steps)
    assert int(dut.span.value) == 1
    assert env.cal_started is None


@cocotb.test()
async def cal_unreachable_names_the_comparator(dut):
    env = Env(dut, cal_fail=True, cal_index=19)
    await start(dut)
    await run_until(dut, env, 3000)
    assert int(dut.fail.value) == 1 and int(dut.done.value) == 0
    assert int(dut.cause.value) == C_CAL_UNREACH and int(dut.fail_index.value) == 19
    assert int(dut.step.value) == ST_CAL
    assert int(dut.cal_run.value) == 0 and int(dut.mm_en.value) == 0


@cocotb.test()
async def a_return_to_the_calibrated_span_needs_no_second_calibration(dut):
    """The first pass chooses span 2, the second span 3 (shares in the other order after the scan): 3 is the
    span of the first calibration, so no calibration follows the second pass."""
    env = Env(dut, share2=(0.6, 0.45, 0.35, 0.24))
    await start(dut)
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1 and int(dut.span.value) == 3
    assert order(env.steps) == TRAIN_ORDER_SAME_SPAN, order(env.steps)
    assert env.cal_spans == [3], env.cal_spans


@cocotb.test()
async def a_new_span_in_the_second_pass_is_calibrated_there(dut):
    """The first pass chooses span 3 (the calibrated one: no calibration), the second span 1: the second
    calibration runs at span 1 (the span output during it), then the lock."""
    env = Env(dut, share=(0.5, 0.4, 0.3, 0.24), share2=(0.5, 0.26, 0.1, 0.05))
    await start(dut)
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1 and int(dut.span.value) == 1
    assert order(env.steps) == TRAIN_ORDER, order(env.steps)
    assert env.cal_spans == [3, 1], env.cal_spans


@cocotb.test()
async def forced_span_is_calibrated_once(dut):
    """The host's forced span 0: calibrated there once, no span step."""
    env = Env(dut)
    await start(dut, span_force=1, span_host=0)
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1
    assert order(env.steps) == [ST_CAL, ST_PHASE, ST_SCAN, ST_LOCK, ST_CHECK], order(env.steps)
    assert env.cal_spans == [0]


@cocotb.test()
async def trim_override_is_never_calibrated_at_a_new_span(dut):
    env = Env(dut)
    await start(dut, trim_ovr=1)
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1 and int(dut.span.value) == 2
    assert order(env.steps) == [ST_PHASE, ST_SPAN, ST_SCAN, ST_SPAN, ST_LOCK, ST_CHECK], order(env.steps)
    assert env.cal_spans == []


@cocotb.test()
async def cal_time_out(dut):
    """At W = 1 the longest calibration is 207 + 49 = 256 words (derived time-out 260): TO_CAL = 300 is the
    time-out."""
    env = Env(dut, cal_at=None)
    await start(dut, to_cal=300, cal_window=1)
    await run_until(dut, env, 3000)
    assert int(dut.cause.value) == C_CAL_TIMEOUT and int(dut.step.value) == ST_CAL
    assert 299 <= int(dut.words.value) <= 303, int(dut.words.value)


@cocotb.test()
async def cal_time_out_not_below_the_longest_calibration(dut):
    """TO_CAL = 300 at W = 64, whose longest calibration (seven indices of 10 + 6 * 3 + 1 + 7 * 16 words, its
    start and end) takes 991 words: the time-out comes at the derived 211 + 49 * 16 = 995 words, not at 300."""
    env = Env(dut, cal_at=None)
    await start(dut, to_cal=300, cal_window=64)
    await run_until(dut, env, 3000)
    assert int(dut.cause.value) == C_CAL_TIMEOUT and int(dut.step.value) == ST_CAL
    assert int(dut.d_cal.value) == 995
    assert 994 <= int(dut.words.value) <= 998, int(dut.words.value)


@cocotb.test()
async def cal_time_out_at_the_longest_window(dut):
    """W = 1023 (N = 256): the derived time-out is 211 + 49 * 256 = 12 755 words, past TO_CAL (1024); a
    calibration that never ends times out there, not before."""
    env = Env(dut, cal_at=None)
    await start(dut, cal_window=1023)
    await run_until(dut, env, 14000)
    assert int(dut.cause.value) == C_CAL_TIMEOUT and int(dut.step.value) == ST_CAL
    assert int(dut.d_cal.value) == 12755
    assert 12754 <= int(dut.words.value) <= 12758, int(dut.words.value)


@cocotb.test()
async def phase_time_out_when_the_code_keeps_moving(dut):
    """The code moves by 1 every 4 words, 4 a 16-word window: never locked. The time-out is the larger of
    TO_PHASE (200) and three windows (48): the step fails after 200 words."""
    env = Env(dut, phase_ramp=True)
    await start(dut, to_phase=200)
    await run_until(dut, env, 3000)
    assert int(dut.cause.value) == C_PHASE_TIMEOUT and int(dut.step.value) == ST_PHASE
    assert order(env.steps) == [ST_CAL, ST_PHASE], order(env.steps)
    near(runs(env.steps)[-1][1], 200, "the phase step")


@cocotb.test()
async def saturated_tap_fails_adaptation(dut):
    """Adaptation lasts ADAPT_WORDS (100) words, then fails on the saturated tap."""
    env = Env(dut, sat=True, fixed_error=True)
    await start(dut)
    await run_until(dut, env, 3000)
    assert int(dut.cause.value) == C_TAP_SAT and int(dut.step.value) == ST_ADAPT
    assert order(env.steps) == TRAIN_ORDER + [ST_ADAPT], order(env.steps)
    near(runs(env.steps)[-1][1], DEFAULTS["adapt_words"], "the adaptation step")


@cocotb.test()
async def lock_time_out(dut):
    """The checker never locks: the lock with the reset taps gives up after TO_LOCK (50) words and adapts
    (ADAPT_WORDS, 100), then the lock with the adapted taps fails after 50 words more."""
    env = Env(dut, lock_at=None)
    await start(dut, to_lock=50)
    await run_until(dut, env, 3000)
    assert int(dut.cause.value) == C_LOCK_TIMEOUT and int(dut.step.value) == ST_LOCK
    assert order(env.steps) == TRAIN_ORDER[:-1] + [ST_ADAPT, ST_LOCK], order(env.steps)
    (s1, n1), (s2, n2), (s3, n3) = runs(env.steps)[-3:]
    assert (s1, s2, s3) == (ST_LOCK, ST_ADAPT, ST_LOCK)
    near(n1, 50, "the lock with the reset taps")
    near(n2, DEFAULTS["adapt_words"], "the adaptation step")
    near(n3, 50, "the lock with the adapted taps")


@cocotb.test()
async def errors_restart_the_check_until_its_time_out(dut):
    """An error every 10 words: the reset taps' check adapts at its first; then no 20-word window is ever
    clean, and the check fails at the larger of TO_CHECK (300) and one window (20): after 300 words."""
    env = Env(dut, err_words=range(0, 5000, 10))
    await start(dut, to_check=300)
    await run_until(dut, env, 5000)
    assert int(dut.cause.value) == C_CHECK_TIMEOUT and int(dut.step.value) == ST_CHECK
    assert order(env.steps) == TRAIN_ORDER_ADAPT, order(env.steps)
    near(runs(env.steps)[-1][1], 300, "the check with the adapted taps")


@cocotb.test()
async def one_error_restarts_the_window_then_done(dut):
    """The check after adaptation (the reset taps made one error), CHECK_WORDS = 50, one error in its 11th
    word: that word restarts the window (10 clean words, the error word, then 50 clean words), so the
    check lasts 61 words and training is done (the error also restores the reset taps, once)."""
    env = Env(dut, fixed_error=True)
    await start(dut, check_words=50)
    for _ in range(3000):
        await FallingEdge(dut.clk)
        if int(dut.done.value) or int(dut.fail.value):
            break
        if int(dut.step.value) == ST_CHECK and ST_ADAPT in env.steps and not env.err_words:
            env.err_words = {env.n + 10}          # this word is the check's first: the error in its 11th
        env.word()
    assert int(dut.done.value) == 1 and int(dut.fail.value) == 0
    assert order(env.steps) == TRAIN_ORDER_ADAPT, order(env.steps)
    near(runs(env.steps)[-1][1], 10 + 1 + 50, "the check with one error")
    assert int(dut.restored.value) == 1


@cocotb.test()
async def restart_after_a_failure(dut):
    env = Env(dut, cal_fail=True, cal_index=4)
    await start(dut)
    await run_until(dut, env, 3000)
    assert int(dut.fail.value) == 1
    env.cal_fail = False
    env.cal_started = None
    dut.restart.value = 1
    await FallingEdge(dut.clk)
    dut.restart.value = 0
    await run_until(dut, env, 3000)
    assert int(dut.done.value) == 1 and int(dut.cause.value) == 0


@cocotb.test()
async def an_error_after_adaptation_restores_the_reset_taps_once(dut):
    """Errors in the first check after adaptation: one tap_reset pulse, restored = 1, then done."""
    env = Env(dut, fixed_error=True)
    await start(dut, check_words=30)
    pulses = []
    for _ in range(3000):
        await FallingEdge(dut.clk)
        if int(dut.tap_reset.value):
            pulses.append((env.n, int(dut.step.value)))
        if int(dut.step.value) == ST_CHECK and ST_ADAPT in env.steps and not env.err_words:
            env.err_words = {env.n + 5, env.n + 12, env.n + 50}
        if int(dut.done.value) or int(dut.fail.value):
            break
        env.word()
    assert int(dut.done.value) == 1 and int(dut.restored.value) == 1
    # one pulse entering the phase lock, one in the check
    assert [s for _, s in pulses] == [ST_PHASE, ST_CHECK], pulses


@cocotb.test()
async def no_restore_when_the_taps_were_frozen(dut):
    env = Env(dut)
    await start(dut, check_words=30)
    dut.tap_freeze.value = 1
    for _ in range(3000):
        await FallingEdge(dut.clk)
        if int(dut.step.value) == ST_CHECK and not env.err_words:
            env.err_words = {env.n + 5}
        if int(dut.done.value) or int(dut.fail.value):
            break
        env.word()
    assert int(dut.done.value) == 1 and int(dut.restored.value) == 0


async def scan_result(dut, env, **kw):
    """Train to done with the given settings; returns (ph_off, scan_run) at done."""
    await start(dut, **kw)
    await run_until(dut, env, 4000)
    assert int(dut.done.value) == 1 and int(dut.fail.value) == 0, (int(dut.cause.value), int(dut.step.value))
    assert order(env.steps) == TRAIN_ORDER, order(env.steps)
    return dut.ph_off.value.to_signed(), int(dut.scan_run.value)


@cocotb.test()
async def scan_moves_to_the_centre_of_a_known_window(dut):
    """The loop rests at +6; the stand-in is clean at phase codes 1..9 (offsets -5..+3 from the lock).
    Offsets -10..+10 at a step of 1: the clean run is -5..+3, 9 positions, centre -1 (phase code +5)."""
    env = Env(dut, phase0=6, clean=range(1, 10))
    off, run = await scan_result(dut, env, scan_lo=-10, scan_hi=10, scan_step=1, scan_words=4)
    assert (off, run) == (-1, 9), (off, run)
    assert int(dut.mm_en.value) == 0                      # held: the sum stays at the centre after done
    # offset 0 while it waits for the checker's lock, then every position in order, SCAN_SETTLE + 4 words each
    visits = [p - 6 for _, p in env.phases_seen]
    assert order(visits) == [0] + list(range(-10, 11)), order(visits)
    # (0 also while waiting; the first and the last one word apart: the step changes on their edge words)
    assert all(visits.count(p) == SCAN_SETTLE + 4 for p in range(-9, 10) if p != 0), \
        [visits.count(p) for p in range(-10, 11)]


@cocotb.test()
async def scan_picks_the_longer_run_later_in_the_window(dut):
    """Two clean runs, the longer second: offsets -8..-6 (3) and -1..+4 (6): centre (-1 + 4) / 2 -> 1."""
    env = Env(dut, clean=list(range(-8, -5)) + list(range(-1, 5)))
    off, run = await scan_result(dut, env, scan_lo=-10, scan_hi=10, scan_step=1, scan_words=4)
    assert (off, run) == (1, 6), (off, run)


@cocotb.test()
async def scan_picks_the_longer_run_earlier_in_the_window(dut):
    """The other order: -8..-3 (6) and +2..+4 (3): centre (-8 - 3) / 2 = -5.5 -> -6 (toward minus infinity)."""
    env = Env(dut, clean=list(range(-8, -2)) + list(range(2, 5)))
    off, run = await scan_result(dut, env, scan_lo=-10, scan_hi=10, scan_step=1, scan_words=4)
    assert (off, run) == (-6, 6), (off, run)


@cocotb.test()
async def scan_steps_by_its_register(dut):
    """A step of 3 from -9: positions -9, -6, .., +9; clean codes -4..+5 hold -3, 0, +3: centre 0, run 3."""
    env = Env(dut, clean=range(-4, 6))
    off, run = await scan_result(dut, env, scan_lo=-9, scan_hi=9, scan_step=3, scan_words=4)
    assert (off, run) == (0, 3), (off, run)
    assert sorted({p for _, p in env.phases_seen}) == [-9, -6, -3, 0, 3, 6, 9]


@cocotb.test()
async def scan_with_no_clean_position_fails(dut):
    env = Env(dut, clean=())
    await start(dut)
    await run_until(dut, env, 4000)
    assert int(dut.fail.value) == 1 and int(dut.done.value) == 0
    assert int(dut.cause.value) == C_SCAN_NONE and int(dut.step.value) == ST_SCAN
    assert dut.ph_off.value.to_signed() == 0 and int(dut.scan_run.value) == 0
    assert int(dut.mm_en.value) == 0


@cocotb.test()
async def scan_time_out_without_the_checker_lock(dut):
    """The checker never locks in the scan: no position begins, and the deadline is the lock wait's
    allowance, TO_LOCK (256), beyond TO_SCAN (120): the scan fails after 256 words, not 120."""
    env = Env(dut, scan_lock=False)
    await start(dut, to_scan=120)
    await run_until(dut, env, 4000)
    assert int(dut.cause.value) == C_SCAN_TIMEOUT and int(dut.step.value) == ST_SCAN
    assert dut.ph_off.value.to_signed() == 0
    assert order(env.steps) == [ST_CAL, ST_PHASE, ST_SPAN, ST_SCAN], order(env.steps)
    near(runs(env.steps)[-1][1], DEFAULTS["to_lock"], "the scan without the checker's lock")


# ------------------------------------------------------------------ the longest legal settings
# Each step at the longest duration that its settings allow, with the stand-in still (no per-word Python:
# the inputs are held, the simulator runs free): the step ends without a time-out although it lasts longer
# than its register's time-out, which a fixed time-out would have fired on.

async def hold_inputs(dut, **kw):
    """Reset with the settings kw; inputs held: calibration skipped (trim override), a still phase code,
    codes 3 (no outer code), the checker locked and no error."""
    kw.setdefault("trim_ovr", 1)
    await start(dut, **kw)
    dut.phase_code.value = 5
    dut.codes.value = sum(3 << (3 * j) for j in range(16))
    dut.prbs_lock.value = 1
    dut.err_count.value = 0


async def words_in_step(dut, step, limit_words):
    """Waits for `step` to start, then for it to end (a change of step, or fail); returns (words in it, the
    step after). Fails past limit_words."""
    while int(dut.step.value) != step:
        await First(Edge(dut.step), Timer(2000 * 64, unit="ps"))
        assert not int(dut.fail.value), f"failed (cause {int(dut.cause.value)}) before step {step}"
    await FallingEdge(dut.clk)
    t0 = int(dut.words.value)
    ended = await First(Edge(dut.step), RisingEdge(dut.fail), Timer(2000 * limit_words, unit="ps"))
    await FallingEdge(dut.clk)
    assert not isinstance(ended, Timer), f"step {step} still running after {limit_words} words"
    return int(dut.words.value) - t0, int(dut.step.value)


@cocotb.test()
async def phase_at_its_longest_window_ends_without_a_time_out(dut):
    """PHASE_WIN = 65535: the lock is judged at the end of the second window, 131 070 words, past TO_PHASE
    (2048); the derived time-out (3 windows) lets it end."""
    await hold_inputs(dut, phase_win=65535, span_force=1)
    n, after = await words_in_step(dut, ST_PHASE, 200000)
    assert not int(dut.fail.value) and after == ST_SCAN, (int(dut.cause.value), after)
    assert 2 * 65535 - 2 <= n <= 2 * 65535 + 2 and n > 2048, n
    assert int(dut.d_phase.value) == 3 * 65535


@cocotb.test()
async def span_at_its_longest_count_ends_without_a_time_out(dut):
    """SPAN_WORDS = 65535: four codes of 4 + 65535 + 1 words, 262 160, past TO_SPAN (512); the derived
    4 (SPAN_WORDS + 6) = 262 164 lets it end, four words to spare."""
    await hold_inputs(dut, span_words=65535)
    n, after = await words_in_step(dut, ST_SPAN, 270000)
    assert not int(dut.fail.value) and after == ST_SCAN, (int(dut.cause.value), after)
    assert 4 * 65540 - 2 <= n <= 4 * 65540 + 2 and n > 512, n
    assert int(dut.d_span.value) == 4 * (65535 + 6)


@cocotb.test()
async def span_ends_although_its_register_time_out_is_shorter(dut):
    """TO_SPAN = 100 below the step's 148 words at SPAN_WORDS = 32: the derived 152 words let it end (a
    fixed time-out of 100 would fire on this legal setting)."""
    await hold_inputs(dut, span_words=32, to_span=100)
    n, after = await words_in_step(dut, ST_SPAN, 1000)
    assert not int(dut.fail.value) and after == ST_SCAN and 146 <= n <= 150, (int(dut.cause.value), n)


@cocotb.test()
async def scan_at_its_longest_window_ends_without_a_time_out(dut):
    """SCAN_WIN -128..+127 at a step of 1 with 4095 words a position: 256 positions of 8 + 4095 words,
    1 050 368, past TO_SCAN (2048); the deadline (TO_LOCK for the lock wait, then each position as it
    starts) lets it end."""
    await hold_inputs(dut, span_force=1, scan_lo=-128, scan_hi=127, scan_step=1, scan_words=4095,
                      to_scan=2048)
    n, after = await words_in_step(dut, ST_SCAN, 1100000)
    assert not int(dut.fail.value) and after == ST_LOCK, (int(dut.cause.value), after)
    assert 256 * 4103 <= n <= 256 * 4103 + 3 and n > 2048, n
    assert int(dut.scan_run.value) == 256


@cocotb.test()
async def check_at_its_longest_window_ends_without_a_time_out(dut):
    """CHECK_WORDS = 65535: one clean window, past TO_CHECK (3072): done."""
    await hold_inputs(dut, span_force=1, check_words=65535, to_check=3072)
    n, after = await words_in_step(dut, ST_CHECK, 70000)
    assert not int(dut.fail.value) and after == ST_DONE, (int(dut.cause.value), after)
    assert 65535 - 2 <= n <= 65535 + 2 and n > 3072, n

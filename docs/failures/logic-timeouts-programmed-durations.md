# Logic: fixed time-outs against programmable step durations

**Status.** Fixed: each step times out only past the longest duration that its own settings give
(`rtl/idryx_train.sv`: d_cal, d_phase, d_span; a 21-bit step timer and a 17-bit window counter), tested at the
longest settings in `benches/logic/test_train.py` and `benches/logic/test_cal_timeout.py`.

**Seen.** The sequencer's time-outs were registers of their own (TO_CAL 1024 words, TO_PHASE 2048,
TO_SPAN 512, TO_SCAN 2048, TO_CHECK 3072 at reset) while each step's duration follows other registers:
at CAL_WINDOW = 1023 the longest calibration (33 windows of 1029 capture cycles) takes about 8 490 words
against the 1024-word calibration time-out, so a legal window failed training with cause 2. The same held for
PHASE_WIN, SPAN_WORDS, the scan's window and words a position, and CHECK_WORDS. On the way a second miss
showed: the window counter `sub` was 16 bits, and the span step waits for SPAN_SETTLE + SPAN_WORDS (up to
65 539), so at SPAN_WORDS of 65 532 or more the step could never end (the counter wrapped) and only its
time-out ended it.

**Cause.** The time-outs were written as fixed guards of the first cut's default durations, and the
durations became registers later without a bound between the two; the counter's width was that of the
registers, not of the sum it is compared with.

**Fix.** `rtl/idryx_train.sv`: a step times out only when its timer has reached both its register and the
longest duration that the step's own settings give it on an input on which it succeeds without delay,
derived from the same register fields and registered: (33 (W + 6) + 38) / 4 words for the calibration,
three phase windows, 4 (SPAN_WORDS + 6) for the span, for the scan TO_LOCK for its lock wait plus each
position's 8 + SCAN_CFG.words added as the position starts, one check window. The step timer is 21 bits
(the longest scan, 256 positions of 4 103 words, plus TO_LOCK), the window counter 17 bits. At the reset
values every derived bound lies below its register, so the defaults' time-outs and durations are unchanged.
Tests: `benches/logic/test_train.py` runs each of phase, span, scan and check at its longest setting
(131 070, 262 160, 1 050 368 and 65 535 words, each past its register's time-out) to its end without a
time-out, and the calibration time-out at W = 64 comes at the derived 587 words, not at TO_CAL = 300;
`benches/logic/test_cal_timeout.py` runs the calibration on idryx_rx at W = 1023 with every comparator
walking to code -32: 8 493 words in the step against a derived time-out of 8 498 (RTL, Icarus, cocotb).

# Model: sign-sign LMS on a clipped flash

**Status.** Fixed: the outer-level rule is in `model/equaliser.py` and `rtl/idryx_sslms.sv`, and the case
trains to 0 errors (`tests/test_equaliser.py::test_over_equalised_short_channel_is_corrected`, not an xfail);
the wider-flash case that it names is a listed miss of its own (the design-failure note "Model: the
wider-flash over-equalised case is a listed miss again").

**Seen.** After the CTLE was reshaped and the block data in tests/cases/blocks_tt/ regenerated, the short
channel under the CTLE's long setting (model, benches/logic/eq_case.py's linear lane, first-cut phase,
2 mV rms at the hold node, 0.02 UI rms jitter) was no longer corrected: the LMS of model/equaliser.py
trained to FFE 0, 55, 0, 0, 0 and d1 0 in each of three 20 000-symbol records and left 5 038 symbol errors
in 39 980, as many as the reset taps (`.venv/bin/python -m benches.logic.eq_case`;
tests/test_equaliser.py::test_over_equalised_short_channel_is_corrected, then marked xfail). Before the
reshaping the same case trained to 0 errors.

**Cause.** The flash clips. Cursors −1..+4 at the flash: 0.1, 111.8, −28.8, −2.4, 0.3, 0.5 mV; the outer
level is 335 mV and the largest span's outermost threshold 240 mV (span 3, the ladder's largest), against
305 mV before the reshaping (main cursor 99.8 mV). In 20 000 training symbols the outer level read code 7
in 4 929 of 5 039, and code 6 held 1 262 inner symbols (those after a −3) against 110 outer ones. A clipped
outer symbol's `z = 7·tap1 − d1·s_{n−1}` moves with the DFE term alone: the main tap held where `7·tap1`
meets the outer target 384 (55), where code 6 is decided outer, and the outer level's error sign followed
`sign(s_{n−1})`, which pushed d1 back to 0. Mean drift per symbol at tap1 55 (frozen taps, 20 000
symbols): d1 −0.12 at d1 = 0, +0.38 at d1 = −2, −4 and −6; no symbol fails from about d1 = −8 (tap2 0).

**Tried** (each on the same three records; errors in 39 980 check symbols): the leak off, 5 038 in all
three; a clipped code's error dropped when it says "below the target", 1 401, 0, 5 038 (the main tap can
still stall at 54), and with the leak off too, 7 123, 6 929, 8 192 (the main tap falls to 42, where the
clipped outer level minus its ISI estimate falls below the decision threshold); dropped unless its lower
bound proves it, 5 038 in all three (stall at 63); clipped symbols dropped from every tap, the main
included, 5 038 in all three (main 67); a digital dither of the error target (the sharp-comparator note's
variant), 5 038 in all three. The flash's thresholds scaled by 1.2 (288 mV outermost, not a span code):
the LMS without the rule learned it in all three (FFE 0, 59, 8, 1, 0 and d1 −8 in the first). A phase
8/64 UI later (main cursor 101.5 mV) learned it too; 4/64 UI later and earlier phases down to −24/64 UI
did not.

**Fix.** The outer-level rule in model/equaliser.py and rtl/idryx_sslms.sv (bit-exact, benches/logic/
test_datapath.py): while the main tap in use is below 64, a symbol decided at an outer level (±3) adapts
the main tap only, not the pre-cursor, post-cursor and DFE taps. The outer targets ±384 then lie beyond
the outermost thresholds (±6·tap1 in units of z): the outer level reads the clipped code whatever its
ISI, or code 1 or 6 when its ISI pulls it in, so its error does not measure the ISI; the inner levels keep
both sides of their comparators. From 64 up the outer level's bit is the outermost comparator's and every
tap keeps it. The case then trains to FFE 0, 52, 8, 1, 0 and d1 −8 and makes 0 errors; with three noise
seeds of 60 000 training symbols, 0 errors wherever the taps were stopped (5 000 to 60 000 symbols). The
stored adaptation case, the short channel under the short setting and the long channel under the long
setting train to the same taps as without the rule (their main tap stays at 64 or above); the long channel
under the long setting at the first-cut phase keeps its 900 errors, the sharp-comparator miss on real
codes (docs/equaliser.md, section "What three bits cost: a listed miss"). In the model bench at ss the
RTL's training on the long channel gave FFE 0, 64, 0, 0, 0 and d1 0 (SER estimate 1.5e-15) against 0, 57,
2, 4, 0 and −2 (2.9e-7) without the rule.

Not kept: the exclusion for the clipped codes 0 and 7 only (instead of every outer decision) fixed this
case but left the ss long channel at FFE 0, 60, 2, 10, 1 and SER 9.9e-5: the outer symbols that their ISI
pulls inside the outermost threshold taught the ISI taps alone, a sample chosen by its own ISI; without the
main-tap condition it also moved the synthetic flat front end of tests/test_link.py one phase step off its
eye centre. A listed miss of the rule (tests/test_equaliser.py, xfail): with the flash's thresholds scaled
by 1.2 the main tap still trains below 64 and the ISI taps, taught by the inner levels alone, over-correct
for the clipped outer level (FFE 0, 58, 14, 4, 0 and d1 −14, 630 errors, where the unchanged LMS made 0).

With the CTLE of the common-mode loop (block data `tests/cases/blocks_tt` at 9888821) the same case ends
within a code of those taps (FFE 0, 59, 13, 4, 0 and d1 −13) with no error in 40 000 symbols, so the test is
no longer a listed miss; the over-correction it pinned is still there and the margin is narrow
(`.venv/bin/python -m pytest tests/test_equaliser.py`, model). That pass rested on its one stop: the loop
walks between main 58 (315 errors) and 59 (none), and it is a listed miss again, asserted at every stop
(design-failure note "Model: the wider-flash over-equalised case is a listed miss again").

# Model: the wider-flash over-equalised case is a listed miss again

**Seen.** After the sign-sign LMS was made a delayed LMS (LMS_DELAY = 6 words, the RTL's pipeline),
tests/test_equaliser.py::test_over_equalised_short_channel_is_corrected_with_a_wider_flash failed: the
short channel under the CTLE's long setting with the flash's thresholds scaled by 1.2 trained to FFE 0, 58,
13, 5, 0 and d1 −13, 315 symbol errors in 39 980 (the reset taps: 3 656).

**Figures** (model, benches/logic/eq_case.py's lane, the test's 20 000 training symbols, the taps after
every word from 5 000 on, 939 stops): D = 0 makes errors at 609 (315 or 630 each), D = 6 at 698 (315); the
main tap walks between 58 (errors) and 59 (none) and is at 58 in 63 % of the stops with D = 0 and 89 % with
D = 6. With D = 0 the end of the record (the test's one stop, 0 errors) was one of the passing stops; four
of the ten stops 2 000, 4 000, .. 20 000 fail. Three records of 60 000 symbols (noise seeds 21, 31, 41),
stops from 5 000 on: 2 161, 2 240, 2 221 of 3 438 fail with D = 0, 2 542, 2 682, 2 544 with D = 6. The leak
off (CTRL.leak = 0): every stop fails at both delays (2 519 and 2 786 errors at the end).

**Cause.** The over-correction of the outer-level rule (design-failure note "Model: sign-sign LMS on a
clipped flash"): the main tap trains below 64, the ISI taps learn from the inner levels alone and
over-correct for the clipped outer level. With the present block data that leaves the loop on the edge
of its error-free taps rather than beyond it; the delay pulls the main tap a little lower (more stops at
58) but does not make the miss: the first cut's update fails at most stops too.

**Status.** A listed miss (strict xfail) asserting 0 errors at every stop from 5 000 on, so that it does
not pass or fail on where the loop is stopped. A fix belongs to the rule (rtl/idryx_sslms.sv with the
model), not to the test.

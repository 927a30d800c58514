# Model: the adaptation case's errors depend on where the LMS is stopped

**Status.** Listed miss: `tests/test_equaliser.py::test_lms_keeps_the_case_error_free_wherever_it_is_stopped`
(strict xfail) asserts 0 errors at every stop from 10 000 symbols on, and neither remedy that it names is
built.

**Seen.** After the sign-sign LMS was made a delayed LMS (model/equaliser.py, LMS_DELAY = 6 words, the
RTL's registered pipeline), tests/test_equaliser.py::test_first_cut_lms_fails_on_the_case failed: the
LMS's taps stopped after 40 000 of the stored case's 60 000 training symbols made 180 symbol errors in
39 980 check symbols (0 at 10 000, 20 000 and 60 000).

**Figures** (model, the stored case tests/cases/eq_long_ctle_short/, every stop after a word from 10 000
symbols on, 3 126 stops): with the first cut's update (D = 0) 399 stops make errors, with D = 6 416; the
counts are 0, 65 or 180, at both delays. At the twelve stops 5 000, 10 000, .. 60 000: D = 0 fails at one
(55 000), D = 6 at three (15 000, 40 000, 55 000). The failing taps are single neighbours of the passing
ones: D = 0's most frequent failing set is FFE 0, 64, −13, 0, 0 and d1 0 (0, 64, −13, −1, 0 and 0 passes),
D = 6's FFE 0, 64, −14, −1, 0 and d1 1 (0, 65, −14, −1, 0 and 1 passes).

**Cause.** Not the delay: the loop's ±1 LSB walk around its settled taps (FFE −1..0, 64..65, −14..−10, −2..0,
−1..0, d1 −1..6 with D = 6) crosses the edge of this case's error-free region, one stop in eight with either update.
The four-stop check rested on where the loop happened to be at those stops; the delay only moved that.

**Tried.** Nothing in the design. The record of the first cut (777, 777, 180, 741 errors at the four stops)
is unchanged and is tested alone; the LMS's claim is tested at every stop from 10 000 on with the same
limit (0 errors) and is a listed miss (strict xfail,
tests/test_equaliser.py::test_lms_keeps_the_case_error_free_wherever_it_is_stopped). The three 20 000-symbol
records of test_adaptation_removes_the_errors_long_channel_short_ctle each check one stop and share the
same exposure. What could remove it, not tried: taps finer than 1/64 or taps taken as the accumulators' mean over the
adaptation's last words, each a change to rtl/idryx_sslms.sv and the model together.

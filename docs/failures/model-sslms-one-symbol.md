# Model: one-symbol sign-sign LMS with 1-LSB steps

**Status.** Fixed: the sum of a word's 16 sign products into accumulators with 5 fractional bits is the LMS of
`model/equaliser.py` and `rtl/idryx_sslms.sv`, and it leaves 0 errors after each of three 20 000-symbol
records (`tests/test_equaliser.py::test_adaptation_removes_the_errors_long_channel_short_ctle`); its errors at
one stop in eight are a listed miss of their own (the design-failure note "Model: the adaptation case's errors
depend on where the LMS is stopped").

**Tried.** The first cut's sign-sign LMS (one update a 16-symbol word from its first symbol, steps of
1 LSB, a leak of 1 LSB toward the reset taps every second update), made word-exact (taps constant within a
word, an update in force from the next word), on the adaptation case: the long channel with the CTLE in its
short setting (docs/equaliser.md, section "The adaptation case"; codes in tests/cases/eq_long_ctle_short/).

**Figures** (model, typical corner's block data, `.venv/bin/python -m benches.logic.eq_case`): the reset
taps make 777 symbol errors in 39 980. With the first cut's taps stopped after 10 000, 20 000, 40 000 and
60 000 training symbols: 777, 777, 180 and 741 errors; after 10 000 symbols its taps ranged over
−5..5, 61..67, −12..1, −5..4, −4..5 and d1 −1..12. Without the leak: 37, 15, 754 and 251 errors, the taps
over −9..8, 57..77, −34..−9, −9..14, −8..6, d1 −30..6 (the FFE's first post tap and d1 trade against each
other along the direction d1 = 2·tap2, which the error barely sees).

**Cause.** One error bit a word, whose correlation with a neighbour's sign is well below 1 with 3-bit codes,
and a 1-LSB step: the taps' random walk (±5 to ±10 LSB) is as wide as the zero-error region of this case
(tap2 from about −12 to −8 with d1 near 0). The leak, one LSB every second word, is as strong as the
gradient itself and pulls the taps back to their reset values, where this case has its errors.

**Fix.** The LMS of model/equaliser.py and rtl/idryx_sslms.sv: the sum of all 16 sign products of a word,
accumulators with 5 fractional bits (steps of 1/32 LSB), and a leak of one accumulator LSB a word. On the
same codes: 0, 0, 0 and 0 errors at the same stopping points, the taps within −1..0, 64..65, −14..−10,
−2..0, −1..0, d1 0..6 after 10 000 symbols (tests/test_equaliser.py::test_first_cut_lms_fails_on_the_case).
Over every stop from 10 000 on, though, one in eight leaves 180 or 65 errors (399 of 3 126, and 416 with
the RTL's delayed update): design-failure note "Model: the adaptation case's errors depend on where the LMS
is stopped".

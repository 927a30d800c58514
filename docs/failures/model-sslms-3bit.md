# Model: plain sign-sign LMS on 3-bit codes

**Status.** Superseded: the leak of this first cut was replaced by the word-summed LMS of the design-failure
note "Model: one-symbol sign-sign LMS with 1-LSB steps" (`model/equaliser.py`, `rtl/idryx_sslms.sv`).

**Tried.** The equaliser's sign-sign LMS exactly as first written: e = y_dfe - g*s_n with g = 128,
tap_i <- tap_i - sign(e)*sign(v_{n+1-i}) for the five FFE taps, d1 <- d1 + sign(e)*sign(s_{n-1}),
mu = 1 LSB, one update every 16 symbols, from main = 64 and the others 0 (model/equaliser.py with
`leak_every=0`).

**Figures** (model, synthetic codes: an ideal flash with its thresholds on the PAM4 levels, Gaussian dither
of 0.05 level units, no ISI, 40 000 random symbols, seed 9; run with `.venv/bin/python` in the project's
run folder, not a corner of the lane): the taps ended at FFE [36, -32, 33, -21, -13], d1 = 6, and
33 483 of the 40 000 decisions were wrong, against 0 with the reset taps. With a known first post-cursor of
0.3 level units (dither 0.3) d1 went to 72 where 38 cancels it, and with -0.3 the main tap fell to -22.

**Cause.** With a 3-bit flash whose comparators at +-2 delta and +-6 delta sit on the PAM4 levels, each
level reads as one of two codes, v = 2s - 1 or 2s + 1. Near the reset taps y_dfe - g*s is then +-64 plus
small tap terms, so sign(e) is only the error comparator's bit, and it does not change while the taps move
inside a band of +-64 (about 9 LSB of a tap against a neighbour at +-7). Inside that band the loop has no
restoring force: the taps random-walk (and, with residual ISI, drift at a constant rate) until they reach
the band's edge, which is also the edge of correct decisions; from there decision-directed adaptation can
lock onto a wrong solution. The resolution the loop lacks is the flash's, not the arithmetic's.

**Fix (first cut, since replaced).** A leak: every second update each tap also steps one LSB toward its reset value
(main 64, the others and d1 0). A tap then moves only when its error-sign correlation exceeds one half,
i.e. when the ISI moves the codes. On the same synthetic cases the leaky loop keeps the reset taps without
ISI (no extra error), learns a first post-cursor of +-0.2 level units with the right sign and about the
right size (d1 - 2*tap2 = 22 to 24 against 25.6), and never made more errors than the reset taps in the
cases tried (tests/test_equaliser.py). It cannot learn ISI below about one code step; a finer error
(dither, a moving error threshold or more flash bits) would be needed for that, and is not built.

**Since.** The first cut's leaky loop kept the taps at their reset values on the lane (the design review's
finding) because one update a word read one symbol's sign. The loop now sums the sign products of all
sixteen symbols of a word into taps with five more fractional bits and a much weaker leak; the design-failure
note "Model: one-symbol sign-sign LMS with 1-LSB steps" and `docs/equaliser.md` give the change and the case that shows it
learning.

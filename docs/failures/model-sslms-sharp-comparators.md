# Model: sign-sign LMS against small ISI with sharp comparators (a listed miss)

**Status.** Listed miss: `tests/test_equaliser.py::test_small_isi_with_sharp_comparators_keeps_the_decisions`
(its three cases) and, for the same cause on real codes,
`tests/test_equaliser.py::test_long_channel_long_ctle_at_the_first_cut_phase_keeps_the_decisions` stay in as
strict xfails, and the finer error slicer that it names is not built.

**Seen.** The LMS of model/equaliser.py (16 sign products a word, 1/32-LSB steps, leak) on synthetic codes
(model, tests/test_equaliser.py::test_small_isi_with_sharp_comparators_keeps_the_decisions, marked xfail):
an ideal flash whose comparators at ±2Δ and ±6Δ sit exactly on the PAM4 levels, Gaussian noise of 0.015
level units rms, 20 000 PRBS7 training symbols (seed 0x15), and one cursor of 0.00625 level units (a
pre-cursor of −0.00625, or a first post-cursor of +0.00625 or −0.00625). With the reset taps: 0 errors in
19 992 check symbols. After training the taps went to FFE 12, 63, 0, 0, 0 (pre-cursor case) or 0, 64, ∓9,
2 or 1, 0 with d1 ±5 (post-cursor cases), and made 527, 572 and 580 errors.

**Cause.** Each level reads as one of its two codes; with noise smaller than the ISI of the outer
neighbours (3 × 0.00625 = 0.019 level units against 0.015) the error comparator's bit correlates strongly
with the neighbour's sign (about 0.4), but the quantised z does not move with the taps until a tap's term
reaches the ±64 band of a code, so there is no restoring force before the band's edge. For a code next to a
data threshold that edge is also the edge of a correct decision (64 from the threshold): the loop settles
where the neighbours of one sign flip the error and those of the other sign flip the decision. The leak
(1/16 of the largest step) holds the taps only for correlations below 1/16.

**Tried.** A digital dither on the error target, e_n = sign(z - g*s - d_n) with d_n uniform over
-120..120 in steps of 16 from a PRBS31 (a one-off variant of model/equaliser.py's train, not kept): the
three cases above made 0 errors and the adaptation case stayed at 0, but the short channel under the CTLE's
long setting (docs/equaliser.md, its table) kept its 5 008 errors with the taps at 0, 64, 4, 0, 0 and d1 -4
(without the dither it then had 0 errors; it later failed with the reshaped CTLE and was fixed by the
outer-level rule, the design-failure note on the clipped flash), because that case learns from the same in-pair comparator bits that the
dither halves. Applying the dither only where |z - g*s| < 65, 97 or 129 gave the same.

**Fix.** Not in this cut: the case stays in as a listed miss. The loop needs an error slicer finer than the
code step near the levels, e.g. a dither of the ±2Δ and ±6Δ comparators' thresholds through their trim
(a few mV a word, known to the LMS), which turns the comparator into a slicer with a linear mean, or
comparators at ±1Δ. Where the ISI moves the codes (the adaptation case, docs/equaliser.md) the loop learns.

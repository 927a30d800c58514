# Logic: adapted taps made errors in the closed loop

**Status.** Fixed: the check window is 1024 words (CHECK_WORDS, `rtl/idryx_regs.sv`) and the first error after
an adaptation loads the reset taps once (STATUS[12], `rtl/idryx_train.sv`), after which every lane seed below
counted 0 errors in 102 752 bits; the LMS that holds the main tap, which it names as the cure of the cause, is
not built.

**Seen.** The first closed loop of idryx_rx around the model's lane (long channel, typical corner's block
data, offsets of model.offsets.draw_offsets(), the trim curve of the StrongARM header's table (the
comparator bench's curve was not yet in the block data), noise 2 mV rms and jitter 0.02 UI rms, lane seed 5,
`model.cosim.run_closed_loop`, RTL in Icarus) reached train_done at symbol 47 760 with a 256-word check
window, then counted 23 bit errors in 102 752 bits. The taps had moved from 0, 64, 0, 0, 0 to
0, 54, 0, 1, -1 (span code 2, phase_code -17). The same run with the taps frozen (CTRL.tap_freeze = 1)
counted 0 errors in 102 752 bits; with the span forced to code 3 it counted 82 errors with the taps frozen
or adapted (so the span search's code 2 was the better one). In the model alone (model.equaliser.train over
16 384 symbols of the lane's codes at phase_code -17 and span 2, then the frozen taps on 100 000 symbols)
the taps went to 0, 62, 0, 8, -1 with 665 symbol errors, against 0 with the reset taps.

**Cause.** Two. (1) Sign-sign LMS on 3-bit codes moves the taps without improving the decisions: the data
decisions are the flash's comparators at 0 and +-4 delta whatever the main tap is, and the error signs
come from the comparators at +-2 and +-6 delta, which the span puts only near the levels (the outer level
sits between two span codes here), so the main tap drifts and the small tap terms then push some patterns
across a slicer. At the phase that the Mueller-Muller loop locks to (about 33 ps before the hold node's
pulse peak, where the eye is largest but its early side steep) the margin is small enough for that.
(2) The 256-word check window (8192 bits) passed by chance at a bit error ratio near 2e-4 (no error in a
window with probability about 0.2), so the sequencer reported done on a link that made errors.

**Fix.** The check window is 1024 words (32 768 bits; the time-out 3072 words), and the first error seen in
the check after an adaptation loads the reset taps, once, and checks again (STATUS bit 12 says so): the
adapted taps are kept only when their first window is error-free. After the fix, with the same curve,
lane seeds 5 and 9 both counted 0 errors in 102 752 bits after training (seed 5 with the taps restored,
seed 9 with the adapted taps 0, 56, 0, 2, 0 kept). With the comparator bench's curve
(model.offsets.trim_curve) the bench's run (seed 0x1D2) and lane seeds 1, 2, 5 and 9 kept their adapted taps
(main tap 54 to 56) and counted 0 errors in 102 752 bits each. Not fixed here: an LMS that holds the main tap (the span sets the level scale) would remove the
cause; the sign-sign LMS is the datapath's (idryx_sslms, model/equaliser.py).

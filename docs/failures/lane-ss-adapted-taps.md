# Lane at ss: the taps that the logic adapts on the model flip decisions of the transistor lane

**Status.** Fixed: the training sequencer locks and checks with the reset taps before it adapts
(`rtl/idryx_train.sv`, "Reset taps first"), the reset taps pass on the model at every corner as it says, and
the lane runs with them (FFE 0, 64, 0, 0, 0 at tt, ss and ff in the datasheet's lane table); the model's
optimistic hold node that it leaves open stays open.

The `prbs_long` row missed at ss while tt and ff were error-free. Three attempts are recorded before the
fix; the first is the design-failure note "Lane at ss: one bit error from the trained FFE's second
post-cursor tap".

**Attempt 1** (that note): the model's own sign-sign LMS in Python, phase from the model's Mueller-Muller
lock. 1 bit error in 280 at ss (FFE 0, 61, 0, 9, 0).

**Attempt 2**: the logic's own training in cocotb around the model (calibration, Mueller-Muller lock, the
phase scan, span, sign-sign LMS in RTL), the lane at the RTL's settings and its codes through the RTL's
datapath (`signoff run signoff/idryx.toml`, commit 0809ccd, schematic). ss: 2 bit errors in 320, taps FFE
0, 55, 1, 3, 0 and DFE −1, phase code −3 (the scan's centre, 10 ps later than the lock at −8 of the run
before it, where the reset taps had been restored and the lane was error-free). The two wrong symbols
(130 and 138 of the run) are a +3 read as code 6 after three codes 1, where 55 × 5 − 5 − 15 = 255 falls one
short of the +3 slicer at 256, and a −3 after codes 6 and 1. The same captured codes through the reset taps
(64, others 0) give no error in the 192 symbols of the counted window.

**Attempt 3**: the outer-level rule of the LMS (the design-failure note on the clipped flash), which fixed
the over-equalised short channel in the model. The RTL, trained on the model with the lane's comparators at
ss, now ends at FFE 0, 59, 1, 8, 0 and DFE −1 (phase code −3, span 3); the clean-clone `.ci/run` at
commit 46729a2 gave 5 bit errors in the 224 bits that the RTL's checker then counted at ss (its lock was
delayed by the errors, so `prbs_long_bits` missed there too); the same codes give 8 symbol errors in 192
through those taps (Python equaliser, bit-exact with the RTL) and 0 through the reset taps or through
0, 64, 0, 4, 0.

**Analysis.** At the track-and-hold input the model and the transistors agree (eye_agreement 1.4 % at ss),
but at the flash the transistors' eye is 72.5 mV against the model's 108 mV at ss (90 against 104 mV at tt,
87.5 against 94.7 mV at ff): the model's hold node is the track-mode transfer at the sampling instant and
leaves out the hold's aperture, droop and feedthrough and the comparators' kickback. Sign-sign LMS on
3-bit codes settles the second post-cursor tap at about twice the model's residual cursor (−5.3 mV of a
80 mV main cursor asks for about 4), and the main tap below 64; with the model's wider eye at the flash that
passes the sequencer's error-free check (so the reset taps are not restored), but on the transistors' narrower
eye it moves symbols across a slicer. The reset taps decide every counted symbol right at every corner.

**Fix.** The training sequencer tries the reset taps first: it locks and checks with them after the span,
and adapts only when they make an error (or can't lock the checker), then checks again (`rtl/idryx_train.sv`,
`docs/logic.md`). On the model at every corner the reset taps pass on both channels (training 52 736 to
57 952 symbols, SER estimates at most 1.5e-15), so the lane runs with them; the transistor codes of the
attempts above have no error through them at tt, ss and ff. The adaptation stays where it matters: the long
channel under the short setting, where the reset taps fail (`docs/equaliser.md`).

**Still open.** The model's hold node is optimistic at the flash (above); giving the model the hold node as
it runs (a short transient bench of the front end and one slice at full swing, its held samples fitted by
least squares) would let the model's own check see the transistors' margin.

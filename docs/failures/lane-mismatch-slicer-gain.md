# The lane with mismatch: a data slicer's threshold away from the one its trim was found for

**Seen.** The sign-off run's lane bench (`signoff run signoff/idryx.toml`, lane at tt, ss and ff, schematic)
with every device of rx_lane at its drawn threshold offset (seed 7001, 15 mV a device, by hierarchical
name) and the trims, span, taps and phase that the RTL found on this lane's model: 10, 9 and 10 bit errors
(tt, ss, ff), where the same lane without mismatch made none; the RTL's checker counted 160, 320 and 160
bits before losing its lock. The eye at the track-and-hold input is as before (92.9 mV at tt, the model
99.9 mV: eye_agreement 7.5 %); the pooled eye of the four slices' held values fell from 90 to 48 mV, the
slices' own offsets (their followers' draws, up to about 40 mV) moving each slice's levels, which the trims
of its comparators are there to follow. At tt the 17 symbol errors of the counted window are all one
comparator's: slice 2's +2 data slicer (comparator 5, the 160 mV threshold at span code 3, trim +16) read
16 of the 48 level-3 symbols of its slice, held at 240 to 269 mV, as below its threshold; one other bit
(slice 3's -2 slicer) erred once.

**Cause.** The offset bench and the lane bench measure each comparator's threshold with the ladder
collapsed (zero = 1, every reference on t4), which is where the logic's calibration trims it; the model
then takes each offset, and each trim code's shift, as the same at every reference level (model/README.md,
"Not modelled yet"). They are not. Slice 2 of the lane at tt, with its mismatch and the trims the RTL found
(codes 19, 17, 5, 21, -5, 16, -4 for its seven comparators, the lane bench's model_out.json at tt),
bisected in transistors with the ladder at span code 3 instead of collapsed (a variant of the offset bench's
slice deck, exploratory): thresholds at the slice input -269.6, -131.2, -71.0, -1.1, +121.5, +273.6,
+261.7 mV against -251, -168, -84, 0, +84, +168, +251 mV that the references give over the follower's
gain (0.955); with the ladder collapsed the same comparators, same trims, sit within 2.7 mV of zero. The +2
slicer (trim +16) acts 106 mV above its reference, above the +3 slicer: its level-3 symbols fall under it.
The trim is a capacitance imbalance on the integration nodes, and the threshold shift it makes depends on
the currents of the two sides, which the reference pair sets: a code that cancels an offset at zero
reference over- or under-cancels it at 160 mV. Without mismatch every trim was 0, so the lane never saw it.

**Attempts.** One recorded: the CTLE's bias was made to hold under mismatch (the design-failure note on the
CTLE's bias), without which the calibration could not complete at all. Not yet tried, in the order a
designer would: a trim whose shift does not depend on the reference (a small current or reference offset
per comparator in place of the capacitive imbalance), a calibration of each comparator at its own
reference (against a known input at its level, or in the background from the data's own level histogram),
and StrongARM input devices drawn as unit instances (halving the offsets that the trims must cancel).

**Status.** prbs_long_tt, prbs_long and their bit-count rows are pending with these figures.

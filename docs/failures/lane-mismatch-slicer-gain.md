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

**Cause (as far as traced).** The offset bench and the lane bench measure each comparator's threshold with
the ladder collapsed (zero = 1, every reference on t4), which is where the logic's calibration trims it;
the model then takes each offset as the same at every reference level (model/README.md, "Not modelled
yet"). With mismatch in a comparator's four input devices and with 16 fins of trim capacitance on one side,
its threshold at a reference pair 160 mV apart is not its threshold at zero plus 160 mV: slice 2's
comparator 5 acts some 60 mV or more above where its trim was meant to put it. The bisection of that
comparator's threshold at span code 3 in transistors was run to trace it (below).

**Attempts.** One: the CTLE's bias was made to hold under mismatch (the design-failure note on the CTLE's
bias), without which the calibration could not complete at all. Not yet tried: a calibration of each data
slicer at its own reference (the logic trims it against a known input at its level, or against the data's
own level histogram), fewer trim fins at large codes (a larger sign-side step), and StrongARM input devices
drawn as unit instances (halving their mismatch).

**Status.** prbs_long_tt, prbs_long and their bit-count rows are pending with these figures.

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

**Attempts.**

1. The CTLE's bias was made to hold under mismatch (the design-failure note on the CTLE's bias), without
   which the calibration could not complete at all; the lane then made the errors above.

2. Device-level changes, each measured by bisection of one slice (exploratory variants of the offset
   bench's slice deck, `benches/offset.py`'s `bisect_slice` with the ladder at span code 3 in place of
   collapsed and a range of +-0.7 V in 12 steps; tt, schematic, seed 7001, 15 mV; the slice input at the
   mismatched CTLE's output common mode, 0.504 V; not committed). A comparator's error at the reference is
   its threshold at span code 3 less its threshold with the ladder collapsed (its offset, which the
   calibration trims) less the same comparator's threshold at span code 3 without mismatch (-279.4, -182.0,
   -90.1, +0.2, +90.1, +182.0, +279.4 mV at the slice input, 1.075 to 1.11 times the 83.8 mV a step that
   the taps give over the follower's small-signal gain; the comparator alone, in the comparator bench,
   gives 1.013 to 1.014 times its reference pair, so the rest lies in the slice deck (the followers'
   large-signal gain or the held common mode against the ladder's; not traced)). Errors of comparators
   k = -3 .. +3, trim code 0:
   - as built (pmos_rvt inputs): slice 2 -87.0, +23.1, +11.6, -0.4, +42.7, +55.1, +22.0 mV (rms 44);
     slice 0 +82.5, +29.3, +6.0, 0.0, -10.5, -26.1, -18.0 mV (rms 35). The trim's own shift also follows the
     reference: slice 2's +2 slicer moves +87.4 mV for code +16 with the ladder collapsed and about +137 mV
     at span code 3.
   - the StrongARM's four input devices as pmos_lvt: slice 2 rms 41 mV; as pmos_slvt: rms 38 mV (k = -3
     still -81 mV).
   - the track-and-hold's followers and their tails each drawn as ten 4-fin unit instances (same total
     size; the units draw their own offsets): slice 2's offsets with the ladder collapsed moved from a mean
     of -49 to -19 mV (the followers' share), but the errors at the reference stayed: -65.5, +38.1, +19.0,
     0.0, +34.3, +37.5, -9.4 mV (rms 37); slice 0 +51.8, +4.3, -9.7, 0.0, +4.3, -0.9, +23.1 mV (rms 22).
   - the StrongARM's input devices each as four 4-fin units (16 fins, with the followers' units): the
     comparator's nominal scale itself moved (slice 0's +-2 slicers at -311 and +382 mV against +-182):
     sixty-four input fins on a 10-fin tail is another comparator, not a change of draw; not pursued here.
   Why none is enough: at a reference of k times 40 mV a side (120 mV at k = +-3, on about 0.4 V of
   source-gate drive) one device of each input pair carries most of its side's current, so the threshold
   follows that device pair's mismatch (about (dv1 - dv4 - dv2 + dv3) / 2 away from the zero-reference
   offset, 15 mV sigma for 15 mV a device, more where the weak device is near cut-off) and the capacitive
   trim's shift follows the side currents. A device flavour with more drive lowers the rms error by
   about a seventh, followers with less mismatch by 14 to 38 % (two slices, new draws for the units);
   the outer slicers keep errors of 50 to 90 mV: the error is the comparator's, at its reference.

3. Both changes that moved the errors most, in the product: the track-and-hold's followers and tails as
   ten 4-fin units each, the StrongARM's input devices as pmos_slvt. The lane at tt with six pieces
   (`IDRYX_LANE_PIECES=6 signoff sim signoff/idryx.toml lane --corner tt`, schematic, seed 7001, 15 mV, the
   RTL's trims, span code 3, phase code -6): 6 bit errors in 1088 bits that the RTL's checker counted
   (the checker kept its lock to the end; before, 10 errors in 160), untrimmed worst offset 64 mV (96
   before), eye at the track-and-hold input 94.4 mV against the model's 101.5 (eye_agreement 7.6 %),
   1.2 % of the counted symbols in error. Every symbol error is one comparator's, the same as before:
   slice 2's +2 slicer (its devices keep their draws; trim +6) read 7 of the slice's level-3 symbols,
   held at 199.8 to 206.3 mV, as below its threshold. The slice's held levels (means) are -214, -74, +82
   and +217 mV, so the outer eye's middle is at about 150 mV and the slicer, whose reference is 160 mV,
   acts at about 206 mV: still the comparator's error at its reference, now within the level-3 symbols'
   lowest tail. Kept in the product: the lane's bit error rate fell by a factor of about ten (6.3e-2 to
   5.5e-3) and the untrimmed offsets by a third; the block figures that the run printed at tt stayed in
   their bounds (the track-and-hold's bandwidth 13.47 GHz; the comparator decides in 32.7 ps, its trim
   range -174 to +170 mV in steps of 3.7 to 7.6 mV). At ss and ff, two pieces each as in the sign-off
   run (`signoff sim signoff/idryx.toml lane --corner ss,ff`, schematic): 0 bit errors in 320 counted at ss (span code 3), 2 in 320 at ff (span
   code 2), both of the same slicer, which at ff acts at about 182 mV against its 128 mV reference while
   its slice's level-3 symbols lie at 177 to 195 mV. With six pieces at ss and ff as well
   (`IDRYX_LANE_PIECES=6 signoff sim signoff/idryx.toml lane --corner ss,ff --out build/lane-long` at
   commit c4db92e, the make target lane-long's ss and ff part): 0 bit errors in 1088 at ss, 5 in 1088 at
   ff. The sign-off run of c4db92e (two pieces): 3 in 320 at tt, 0 at ss, 2 at ff.

Named next, in the order a designer would take them: calibration of each comparator at its own operating
point, its held inputs at its own reference pair (a calibration pair into the followers' gates, from a tap
pair of a second string centred on the CTLE's output common mode, one k a step, all four slices in
parallel, so that the followers' offsets are inside the calibration too; the logic steps k and runs the
present per-comparator search at each); or a comparator whose threshold does not depend on its reference
(the reference subtracted on capacitors before one two-input comparator, which then always decides near
zero); or a background loop on the data (each level slicer driven to its level's share of the ones, each
data slicer centred between the codes where it crosses its neighbours).

**Status.** Three recorded attempts; prbs_long_tt and prbs_long are pending with the best figure (6 bit
errors in 1088 at tt, attempt 3), to be revisited with the first of the designs named above once the
whole specification is built.

**Status since.** Superseded: the first of the designs named above, the calibration at each comparator's
reference, was built (the design-failure note "Calibration at each comparator's reference: built, but its
sign-off run does not fit CI's time"); prbs_long_tt and prbs_long are met (0 bit errors in 384 at tt, ss and
ff in the sign-off run, seed 7001) and no longer pending. The status paragraph above is the record as it
stood after attempt 3.

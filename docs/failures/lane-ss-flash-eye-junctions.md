# The lane at ss: the eye at the flash narrowed once the devices carried their junctions

**Status.** Superseded: the design-failure note "The transistor lane sampled one tracking delay later than the
model's instant" traced most of the narrow eye at ss to the sampling instant and, with its fix, gives 82.7 mV
at the flash at ss and 0 bit errors in 384 at every corner.

**Seen.** In the sign-off run of `.ci/run` at commit 278a005 (clean clone, schematic, every device with its
drawn mismatch, seed 7001, and its junction areas), the transistor lane's smallest PAM4 eye at the flash
(the held nodes 0.8 UI after sampling) was 19.9 mV at ss, against 63.5 mV in the sign-off run of a3bfad6
before the junctions; at the track-and-hold input it was 64.7 mV (83.8 mV before), and the model's eye
there 59.7 mV (eye_agreement 7.7 %, met). At tt and ff the flash's eye barely moved (76.5 and 77.2 mV,
against 83.4 and 78.6). The lane made 6 bit errors in 384 at ss (0 in 320 before): two of slice 2's +2
data slicer, as at tt, and four of the -2 data slicers of slices 1 and 3 reading level 0 as above them
(found from the run's captured codes at the reset taps it ran with).

**What changed with the junctions, at ss** (block benches, schematic): the track-and-hold's bandwidth
9.1 to 8.2 GHz, the CTLE's peak 5.06 to 4.61 GHz, the comparator's decision time 32.7 to 41.6 ps at tt
(longer at ss), the pad metal 136.3 to 106.5 fF a leg (the same 150 fF in all). None of these alone
explains a hold path that keeps 0.31 of the input eye at ss against 0.81 at tt.

**Traced (partly): most of the loss is the four slices pooled.** The figure eye_flash_mv takes the smallest
PAM4 eye of all four slices' held samples together, so each slice's own offset and gain at the hold node
(the followers' mismatch; the comparators' trims, found through the slice, absorb them) close the pooled
eye though no comparator sees it. The saved waveforms of the same run (its lane0 and lane1 folders at tt,
ss and ff), read through the bench's own capture (benches/lane.py's capture and stream) and split by slice
(model/measure.py's slice_eye_heights, which the bench now prints as eye_flash_slice<s>_mv and
eye_flash_slice_min_mv), give at the flash, over the 48 counted symbols of each slice:

| corner | pooled (mV) | slice 0 | slice 1 | slice 2 | slice 3 | slice 3's inner level means (mV) |
|---|---|---|---|---|---|---|
| tt | 76.5 | 102.9 | 87.9 | 94.8 | 99.8 | -89.3 / +67.9 (others about -73 / +82) |
| ss | 19.9 | 65.0 | 39.7 | 44.5 | 50.2 | -83.8 / +63.8 (others about -75 / +80) |
| ff | 77.2 | 91.4 | 85.1 | 93.9 | 99.0 | -75.7 / +54.6 (others about -60 / +69) |

Slice 3 sits about 15 mV below the others at every corner (its hold node's differential offset), which
costs the pooled eye that much. What is left at ss is intersymbol interference at the hold node: each
level's spread at the flash is 60 to 100 mV at ss against 30 to 55 mV at tt (slice 1's level 1 from -124
to -27 mV at ss, -105 to -49 mV at tt), and the eye at the track-and-hold input is narrower too (64.7
against 94.6 mV pooled), so the channel and CTLE's residual ISI at ss, before the FFE, is most of it. This
is a reading of one run's waveforms (no new simulation): the per-slice spread was not split further into
the CTLE's and the track-and-hold's shares.

**Still not known.** Why the ISI at ss grew with the junctions (the CTLE's peak 5.06 to 4.61 GHz at ss is
the first lead; the track-and-hold's bandwidth 9.1 to 8.2 GHz the second). The errors at ss are the
calibrated thresholds' and this ISI's together; the first is what the calibration at each comparator's
reference removes.

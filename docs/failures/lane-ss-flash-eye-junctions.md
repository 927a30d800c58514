# The lane at ss: the eye at the flash narrowed once the devices carried their junctions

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

**Not yet known.** The cause has not been traced: no deck has been run on it. Leads, in the order to try:
the held value's settling and droop at ss (the sampling switch and the dummy's junctions on the hold node,
the followers' tails near their saturation voltage on the outer level's low leg, which the last design review
named), the comparators' kickback at ss with the heavier internal nodes, and the strobe's timing against
the hold at ss. Until then prbs_long's ss errors have two causes in play: this narrower eye, and the
thresholds calibrated with the ladder collapsed.

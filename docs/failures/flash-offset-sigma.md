# flash: first StrongARM sizing with slvt input devices

**Status.** Superseded: the StrongARM's input devices are pmos_slvt of 4 fins (`circuits/strongarm.sp`, NP1 to
NP4, the 10-fin tail kept), changed by attempt 3 of the design-failure note "The lane with mismatch: a data
slicer's threshold away from the one its trim was found for".

**Tried.** pmos_slvt input devices of 2 fins (four of them), pmos_slvt cross-coupled pair of 2 fins,
6-fin tail switch.

**Figure.** Sensitivity of the threshold to a 15 mV threshold shift of each device in turn (tt,
schematic, bisection on the input): input devices 15 mV each, the PMOS latch pair 12.8 mV each, the
NMOS pair 3.6 mV each; sum of squares about 36 mV sigma, so +/-3 sigma is about +/-107 mV. With the
varactor trim the step was 6.6 mV (mean over codes -8..+8), coarser than needed, and the kick 3.1 mV.

**Cause.** At 0.22 V on the gates the slvt devices run in strong inversion (about 5 /V of gm per
unit current), so the gain in front of the latch is near 1 and the PMOS latch pair's mismatch is
referred to the input almost in full; the same low gm/I makes each fF of trim worth more mV. An rvt
cross-coupled pair (to delay the latch) did not help (14.4 mV each, and 43 ps decisions).

**Fix.** pmos_rvt input devices of 4 fins and a 10-fin tail: the PMOS latch pair counts 7.5 mV each,
about 33 mV sigma in all (the four input devices' 30 mV cannot be reduced, since every device has the
same 15 mV sigma), the step 4.2 mV, decisions 37 ps at tt and about 73 ps at ss with a 0.32 V common
mode. The cost is a kick of 4.8 mV (common mode) instead of 3.1 mV.

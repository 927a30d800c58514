# Calibration at each comparator's reference: a SAR's residue over the 4 mV aim with today's trim step

**Status.** Open: of its proposal the nearer-code rule is built (`rtl/idryx_offset_cal.sv`,
`model/calibration.py`) and the balance fins are not, and the worst trimmed threshold at the references in the
sign-off run at bcee8d2 is 7.52 mV at tt (the datasheet's offset_trimmed row, whose 12 mV limit is met), above
this note's 4 mV aim.

**Seen.** The exploration of the design note "Calibration of each comparator at its own reference"
(`.venv/bin/python explore/calref.py --out build/calref/tt_s2_span3`, tt, schematic, slice 2 of
the lane with its drawn mismatch, seed 7001, 15 mV a device, span code 3): each comparator's trim found
by SAR with a calibration pair at its own threshold, then its threshold in use bisected at the found code
and at the code above. Worst residue 5.16 mV (k = -3: -5.16 mV, trim step there 7.69 mV a code; k = 0:
-4.59 mV, step 6.38 mV), against the 4 mV aim; today's codes, found with the ladder collapsed, leave 45.3 mV.
Slice 0 the same way (`--slice 0 --skip-dc --majority 1 --workers 2`, run `tt_s0_span3`): worst 5.16 mV
(k = +2, step 5.25 mV), today's codes 33.1 mV.

**Cause.** A SAR ends on the largest code whose threshold lies below the target, so its residue lies
between minus one step and zero. The trim's step at the references is 4.3 to 9.9 mV a code near the
found codes (the capacitive trim's shift follows the side currents that the reference pair sets: about
1.5 times the comparator bench's 3.7 to 7.6 mV at zero reference), so a one-sided residue can reach
10 mV.

**Attempts.**
1. The nearer of the two codes around the target (from the bisections at both): worst 3.66 mV on slice 2
   and 3.47 mV on slice 0 (slice 2's +2
   slicer, its step 9.94 mV, residue -3.66 mV at the code found and +6.28 mV at the next). The logic's
   present calibration already keeps the code whose balance of ones and zeros is nearer 50 %, which with
   the comparators' noise as dither is this choice; not simulated here (no noise in the deck).
2. A finer step by fixed varactor fins on both integration nodes of the StrongARM (`--balance-fins N`,
   the product's trim bits unchanged): 16 fins a node: steps of 3.0 to
   5.8 mV, worst residue 2.72 mV (2.16 mV at the nearer code), at least 39.9 mV left between a target and
   the trim's ends (111.6 mV with the product's trim); 32 fins: steps of 2.4 to 3.6 mV, worst 3.09 mV
   (1.59 mV at the nearer code), but k = -3 needs code +29 of +31 (runs `tt_s2_span3_bal16` with
   `--balance-fins 16 --skip-today --skip-dc --range --majority 1`, and `tt_s2_span3_bal32` with
   `--balance-fins 32 --skip-today --skip-dc`, same script, corner and slice).

**Fix.** Not chosen yet, as the range that 16 fins leave (40 mV on this slice at tt) may not hold the
28 comparators at three corners. Proposed: the SAR followed by the nearer-code rule (bound: half a step),
with a step under 8 mV at every reference, either the product's trim where its steps allow it or about 16
balance fins, measured on the four slices at ss, tt and ff before the StrongARM is changed.

# The comparators' trims found on the model missed the transistors by up to 19 mV

**Status.** Superseded: the offset bench and its two rounds on the model (`benches/offset.py`,
`trims_for_lane`) are gone, and the lane bench measures each comparator at its own reference and fits each
one's trim scale there (the design-failure note "Calibration at each comparator's reference: built, but its
sign-off run does not fit CI's time", section "Landed").

**Seen.** The first offset bench (`signoff sim signoff/idryx.toml offset --corner tt`, schematic; every
device of the four slices, the ladder and the follower bias with its threshold offset drawn by its
hierarchical name, seed 7001, 15 mV a device) measured the 28 thresholds at trim code 0 (worst 98.5 mV,
sigma 45.7 mV at the slice input: more than the StrongARM header's 33 mV estimate) and then the
thresholds at the codes that the RTL's offset calibration found on the model from those offsets and the
comparator bench's trim curve. The worst trimmed threshold was 18.98 mV against the specification's
12 mV (offset_trimmed): slice 2, comparator 5, -87.7 mV untrimmed, code +20, +19.0 mV trimmed. Eight of
the 28 were over 6 mV, all of them comparators with large codes.

**Cause.** The trim curve that the model calibrates with is the comparator bench's, one StrongARM with
nominal devices. With mismatch each comparator's input pair carries its own currents, and a trim code's
capacitance imbalance moves its threshold by its own amount: at code +20 that comparator moved 106.7 mV
where the bench's curve gives 85.7 mV (1.25 times). The residue of a large code is the curve's error times
the offset, so a 25 % error on a 90 mV offset leaves about 20 mV. A real calibration loop runs on the
comparator itself and never sees this; a calibration on the model sees only the curve it is given.

**Fix.** The RTL calibrates twice on the model (`benches/offset.py`, `trims_for_lane`): round 1 with the
bench's curve; the 28 thresholds are then measured in transistors at round 1's codes, which gives each
comparator's own trim scale (its measured shift over the bench's shift at that code); round 2 gives each
comparator of the model its offset divided by its scale, so the model's comparator crosses zero at the
code where the transistor one does. The lane bench uses round 2's codes; the offset bench measures the
thresholds a third time at them. Result (`signoff sim signoff/idryx.toml offset --corner tt`, schematic,
seed 7001): the measured scales ran from 0.63 to 1.54; the worst threshold was 15.4 mV after round 1 and
4.64 mV after round 2 (trimmed sigma 1.7 mV), against 96 mV untrimmed (sigma 45 mV). The table of every
comparator at every corner is in `docs/offsets.md`.

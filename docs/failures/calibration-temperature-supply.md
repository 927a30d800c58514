# The trims hold only at the temperature and supply at which the calibration ran

**Status.** Open. The documents say it: the logic page ("Idryx logic: control, registers, top and the
self-checking bench", "Not done"), the datasheet beside the lane's `offset_trimmed` row, and the README's open
items: restart the training after the temperature or the supply has moved. The logic calibrates only in
training; no calibration in use is built. No row of the specification is missed: each corner's lane bench finds
its trims and runs with them at that corner.

**Seen.** Exploratory decks outside the project (not kept in the repository; not run again when this note was
written): the 28 comparators with a fixed-seed mismatch draw (15 mV a device), span code 3, the trim lines
driven by inverters (as in the design-failure note "The trim's figures hold only with stiff trim lines"), the
trim codes that the logic's calibration found at one condition held, and each comparator's threshold at its own
reference then searched at another condition, schematic. Against the specification's 12 mV:
- calibrated at tt (25 °C, 0.7 V) and run with tt devices at 100 °C and 0.665 V: worst 24.0 mV (slice 1,
  k = -3); run at 0 °C and 0.735 V: 8.6 mV;
- calibrated at ss (100 °C) and run at 0 °C: 9 of 28 thresholds beyond the searched window (+14.6 / -29.6 mV);
- calibrated at ff (0 °C) and run at 100 °C: 7 of 28 beyond it.
Where the calibration ran, every corner met the 12 mV.

**Cause.** The errors grow with |k| and change sign with k: the scale of the thresholds against their
references moves with temperature and supply, while a trim code stays what the calibration found. The logic
calibrates in training alone (step 1 cal), and no document said when to calibrate again, so a lane trained at
start-up that then warms runs its comparators at twice the specification's limit.

**Fix.** Documented, not built in the logic: the training is to be restarted (CMD.restart with
CTRL.trim_override at 0, or a reset) after the temperature or the supply has moved; the link carries no traffic
while the lane trains. Not tried: a calibration in use, one comparator at a time behind a spare that stands in
for it, or a restart that the host times by a temperature sensor.

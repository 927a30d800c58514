# Channels: first-cut ladder fits that missed

**Status.** Fixed: the two-stage fit with its refinement from 10 MHz to 16 GHz is the one in
`channels/rlgc.py` (REFINE_FMIN, REFINE_FMAX), with the errors given in section 2 (0.024 dB and 0.31 degrees
long, 0.012 dB and 0.12 degrees short).

All figures are analytic (Python, `channels/rlgc.py`), for the long channel (0.5358 m, 10 dB at 4 GHz),
comparing the fitted ladder plus T line with the physical description from 10 MHz to 8 GHz.

## 1. Loss weighted by each part's own size
- Tried: fit the ladder's series impedance and shunt admittance (less the T line's share), weighting the
  real part of each by its own size.
- Figure: shunt fit rms error 0.15 (relative); |S21| error up to 0.43 dB, insertion loss at 4 GHz
  9.84 dB against 10.00 dB.
- Cause: the dielectric conductance is tiny at low frequency, so a relative weight on G alone spends the
  fit on frequencies where G does not matter to the loss.
- Fix: weight both real parts by the whole line's loss (R + G Z0^2), since the attenuation is
  R/2Z0 + G Z0/2. Shunt rms fell to 0.005, |S21| error to 0.26 dB.

## 2. Impedance fit alone: ripple from the bulk-delay split
- Tried: the impedance fit above, with 15 % of the line's external inductance and capacitance kept in the
  ladder and the rest in the 50 ohm T line.
- Figure: |S21| error 0.15 to 0.24 dB between 300 MHz and 2 GHz. Cascading the exact (unfitted) line
  impedances, split the same way, gave the same 0.15 dB, so it was the split, not the fit.
- Cause: the ladder keeps all the loss but only 15 % of the reactance, so its own impedance
  sqrt((R + j w L_l)/(G + j w C_l)) is off 50 ohm where R is not small against w L_l, and it reflects
  at the T line. Keeping more of the line in the ladder helps slowly (40 %: 0.06 dB) and costs sections
  (436 for the long channel).
- Fix: a second stage refines every element value but R0 against the description's S21 and S11
  directly. Result: 0.024 dB and 0.31 degrees (long), 0.012 dB and 0.12 degrees (short), N 160 and 64.

## 3. Refinement band to 30 GHz (not kept)
- Tried: the refinement from 10 MHz to 30 GHz instead of 16 GHz, to match the description above 16 GHz
  (the fit loses too little there: short channel -15.7 dB against -18.0 dB at 30 GHz).
- Figure: in-band error rose to 1.3 degrees; the 125 ps pulse response (10 ps edges) of the short fit
  against the description's moved only from 2.5 % to 2.3 % of the peak (largest sample error).
- Cause: the sections are sized for 16 GHz (lambda/20 there); above that the lumped ladder itself
  departs from a line, and the refinement trades in-band accuracy for it.
- Kept: the 16 GHz band. The fits are held to the description from 10 MHz to 8 GHz only; above 16 GHz
  they lose too little, which shows as the 2.5 % pulse difference of the short channel above (the long
  channel: 0.4 %). The ngspice pulse check compares the subcircuit with its own fit, not with the
  description.

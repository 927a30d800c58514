# CTLE: the long setting's peak, moved into 4 to 8 GHz

**Status.** Fixed: the nmos_slvt nfin=2000 output capacitors, C1 150 fF, C2 = C3 700 fF and Rs 350 ohm are in
`circuits/ctle.sp`, and the datasheet's front-end table gives the long setting's peak at 4.61 to 6.99 GHz (ss
to ff, with the junctions) with 6.86 dB of boost at 4 GHz at worst (ff; the README's ctle_boost_long row,
met).

- Seen: the long setting peaked at 18.4 GHz at tt, 13.3 at ss and 23.2 at ff (`signoff sim
  signoff/idryx.toml ctle --corner tt|ss|ff`, schematic; the note "CTLE: the long setting's peak is not
  near 4 GHz"): above the 4 GHz Nyquist frequency, and the sampler aliases the noise that it passes.
- First try: a 150 fF C element from each output to vss (exploratory decks of the ctle bench, schematic,
  the first cut's other sizes). The peak moved to 4.21 GHz (ss), 6.08 (tt) and 8.80 (ff): a spread of
  2.09 times, more than the window's 2 (1.9 on the bench's grid of 50 points a decade). Rs, C1 and the
  long capacitors moved the peak at all three corners together and left the spread at 2.08 to 2.09.
- Cause: above the zero the gain rises until the degeneration pole (near gm/(2 Cs)) and the output pole
  (1/(2 pi RL Cout)) turn it over, so the peak sits near their geometric mean. Both poles are an R times
  a C element, and rscale and cscale move together (1.3225 at ss, 0.7225 at ff: 1.83 times), and gm
  adds to it (more current and a cold ff corner).
- Second finding: more boost did not open the eye. Four candidates with the peak in the window and 11
  to 13 dB of boost at 4 GHz at tt (Rs 500 to 600 ohm, 1000 to 1800 fins of output capacitor) gave the
  first link model's eye at the track-and-hold input between -30 and 16 mV at tt (84.6 mV with the first
  cut); on the grid below the smallest eye over the corners grew as Rs fell from 375 to 325 ohm.
- Fix: the output pole is the gate capacitance of an nmos_slvt nfin=2000 on each output (128 fF at tt;
  107 fF at ss and 157 fF at ff, so RL times it moves by only 8 % over the corners), C1 150 fF, C2 = C3
  700 fF, Rs 350 ohm, chosen on a grid of 81 ctle-bench runs at the three corners (2000 to 2400 fins,
  C1 120 to 180 fF, C2 600 to 800 fF, Rs 325 to 375 ohm), each scored by the first link model's smallest
  eye over the corners. Measured (`signoff sim signoff/idryx.toml ctle rl --corner tt|ss|ff`,
  schematic): peak 4.83 GHz at ss, 6.08 at tt, 7.31 at ff; boost at 4 GHz 8.15, 8.09 and 6.82 dB; short
  setting 3.39, 2.35 and 1.16 dB; dc gain -3.51, -3.21, -3.08 dB; output common mode and supply
  unchanged (0.483 to 0.515 V, 2.38 to 3.90 mA); return loss 16.8 dB worst (ss).
- The link model with Mueller-Muller phase, on the lane bench's block data at ss, tt and ff, the first
  cut's CTLE against this one: eye at the track-and-hold input 86.0, 90.1, 82.9 mV against 97.5, 108.0,
  99.1 mV; symbol error ratio 1.4e-2, 9.5e-10, 1.5e-5 against 9.9e-5, 9.8e-11, 8.9e-15.

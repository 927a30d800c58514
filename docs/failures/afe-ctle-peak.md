# CTLE: the long setting's peak is not near 4 GHz

**Status.** Superseded: the output pole that its "Since" paragraph names replaced this first cut (the
design-failure note "CTLE: the long setting's peak, moved into 4 to 8 GHz"; `circuits/ctle.sp`, NL1 and NL2),
and the datasheet's front-end table gives the long setting's peak at 4.61, 5.81 and 6.99 GHz at ss, tt and ff.

**Aim.** Boost of 7 to 9 dB at 4 GHz over dc in the long setting, with the response peaking near 4 GHz and
the output pole well above it.

**Figures** (`signoff sim signoff/idryx.toml ctle --corner tt|ss|ff`, schematic, loaded by the
track-and-hold's first design): `peak_freq_long_ghz` = 18.4 at tt, 13.3 at ss, 23.2 at ff; the gain at the
peak is about 3 dB above the gain at 4 GHz at tt. With 60 fF a side of load in place of the
track-and-holds (exploratory deck of the CTLE alone, tt) the peak moves to about 10 GHz.

**Cause.** The stage's high-frequency gain ceiling is gm*RL, about 3.2 (10 dB), fixed by the 0.2 V load drop
and the input pair's gm/Id. With the dc gain held near -4 dB for linearity, the ceiling sits about 14 dB
above dc; a boost of only 9 dB at 4 GHz then needs the degeneration pole above 4 GHz, so the gain keeps
rising until the output pole, which is above 20 GHz unloaded.

**Fix (first cut: not done).** Either lower the ceiling (a differential load resistor between the outputs,
or a lower gm/Id pair) so that the response flattens near 4 GHz, or place the output pole near 8 GHz once
the track-and-hold's input capacitance is known. Left open: the row (boost at 4 GHz, at least 6 dB at ss) is
met at every corner, and the model reads the measured response from the bench's files.

**Since.** The output pole was placed near 6 GHz with MOS gate capacitance on each output, whose value
tracks the load resistor over the corners; the long setting now peaks at 4.8 to 7.3 GHz (ss to ff) with
6.8 to 8.2 dB of boost at 4 GHz (the design-failure note on the CTLE's peak and its output pole, and the
header of `circuits/ctle.sp`).


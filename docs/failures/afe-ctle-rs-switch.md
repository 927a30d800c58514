# CTLE first cut: the setting switched the degeneration resistance

**Status.** Fixed: both settings share one degeneration resistor and the setting switches capacitance through
the nmos_lvt nfin=400 switch N5 (`circuits/ctle.sp`), with the sizes since set by the design-failure note
"CTLE: the long setting's peak, moved into 4 to 8 GHz" (Rs 350 ohm, C1 150 fF, C2 = C3 700 fF); the
datasheet's front-end table gives a dc gain of -3.28 dB long and -3.33 dB short at tt.

**Tried.** The short setting closed an NMOS switch (nmos_lvt, nfin=100, driven by an inverter from `long`)
in series with 2 x 5 ohm across the degeneration resistor (180 ohm, with 2 pF), so that `long` = vdd opened
it and raised Rs.

**Figures** (exploratory deck of the CTLE alone, tt models, 0.7 V, 60 fF a side of load, schematic):
long setting 8.6 dB of boost at 4 GHz with +0.36 dB of dc gain; short setting 3.1 dB of boost with
+5.4 dB of dc gain. The switch's on resistance was 68 ohm (op), not the 20 ohm first estimated, so the
short path was set by the transistor more than by the resistors.

**Cause.** Lowering Rs for less boost raises the dc gain as much as it lowers the boost. With the short
channel's small loss, the pad sees nearly the transmitter's 0.8 Vppd, and +5.4 dB of gain would drive the
output to about 1.5 Vppd, far past the stage's linear range of about +-0.2 V differential (architecture,
"Signal path and levels") and past the largest ladder span. In the long setting a dc gain near 0 dB also
left the output near +-0.35 V at low frequency.

**Fix.** Both settings share one degeneration resistor (400 ohm, dc gain -3.95 dB at tt), and the setting
switches capacitance instead: 120 fF always, plus 2 x 600 fF in series through an nmos_lvt switch (nfin=400,
17 ohm on) whose gate is `long`. The dc gain is the same in both settings within 0.1 dB, and the boost is
8.96 dB (long) and 2.79 dB (short) at 4 GHz (`signoff sim signoff/idryx.toml ctle --corner tt`, schematic).

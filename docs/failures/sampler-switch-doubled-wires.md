# th_slice: the 16-fin sampling switch kept 7.0 GHz at ss with doubled wire loads

**Status.** Fixed: the sampling switch is nmos_slvt nfin=24 with an nfin=12 dummy and the hold capacitor
10 fF a leg (`circuits/th_slice.sp`); the th bench prints the bandwidth at the run's wire load and at twice it
(`th_bw_ghz`, `th_bw_2x_ghz`): 14.7 / 12.5 GHz at tt, 10.4 / 8.9 GHz at ss, 19.3 / 16.2 GHz at ff (`signoff sim
signoff/idryx.toml th --corner C`, schematic).

**Seen.** With every net's wire load at 0.3 fF (`signoff sim signoff/idryx.toml th --corner ss --at
cwire=3e-16`, schematic) the first cut's switch (16 fins, 12 fF) kept 7.0 GHz at ss, under the 8 GHz aim for
the 4 GHz Nyquist frequency (8.2 GHz at 0.15 fF). The doubled-wire-load page (from commits a3bfad6 and 54799e8) had
9.1 and 7.7 GHz at 0.15 and 0.3 fF.

**Cause.** At ss the switch's on resistance and the follower's 1/gm rise, and the doubled wires add about 2 fF
to the hold node and the follower output.

**Tried** (ss, 0.3 fF): 20 / 24 / 28 fins with 12 fF: 7.7 / 8.2 / 8.5 GHz; the switch's own junctions and the
follower's 1/gm take a growing share. 24 fins with 11 fF: 8.5 GHz; with 10 fF: 8.9 GHz; 28 fins with 10 fF:
9.3 GHz.

**Fix.** 24 fins and 10 fF (kT/C 0.64 mV a leg at 25 C, 0.72 mV at 100 C, against 0.59 mV at 12 fF). The clock
buffer's delay to the switch rose by 1.5 ps at tt (the clk bench, its stand-in loads resized with the switch).

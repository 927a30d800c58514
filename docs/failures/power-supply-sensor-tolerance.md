# Power bench: the transient stops at a block group's supply sensor with all wire loads doubled

**Status.** Fixed: every deck of the power bench runs with abstol = 1e-10 A (`benches/power.py`,
`current_tolerance`), and both transients end at 0.3 fF with 0.2193 pJ/b long and 0.2195 pJ/b short.

**Aim.** The power bench's two transients (the lane split into block groups, each on its own sensed supply:
long channel in the long setting, short channel in the short setting) run at every wire load that the
project reports, so that the doubled-wire report carries an energy figure at 0.3 fF.

**Figures.** `signoff sim signoff/idryx.toml power --corner tt --at cwire=3e-16` at c4db92e (the `make
wires` run, schematic): the long-setting transient stopped at 3.11 ns with ngspice's "timestep too small",
trouble at node `vpw_pad#branch` (the pad group's supply sensor); no energy figure. The same bench at the
design's 0.15 fF ran (0.216 pJ/b in the sign-off run of c4db92e). Run again at f73a0ae (benches unchanged
since c4db92e), the 0.3 fF long-setting transient had not ended after 17 CPU minutes, when it was stopped
(the short one had ended within 10). Exploratory runs of that deck, cut to 4 ns (one thread each, tt):
with the step ceiling at 2 ps, trapezoidal and gear both stopped at 0.342 ns, step 2.5e-24 and 3.1e-24 s, trouble at `vpw_clk#branch` (the clock buffers' sensor); at 2.5 ps
the unchanged deck had not reached its end at 4 ns after about 8 CPU minutes, when it was stopped
(trapezoidal, and trapezoidal with damping `xmu=0.45`), where with the current tolerance raised to 1e-10 A
it reached 4 ns in 2.8 CPU minutes at 2.5 ps and 3.0 at 2 ps.

**Cause** (the explanation that fits the clock group's stops; the failing steps were not traced point by
point). In the split deck each group's supply current is an unknown of its own. The clock buffers draw
almost nothing between edges, and their current crosses zero (charge flows back into the supply through
the devices' capacitances), so Newton's convergence test on that unknown is ngspice's absolute current
tolerance alone, 1e-12 A by default: a pA beside milliampere currents elsewhere in the same matrix. The
pad group's stop at 3.11 ns is not explained so: it draws 22.6 uA at the operating point and on average
over the window (the termination's divider; its current over time was not looked at), so its test is
likely relative; what stopped it there was not traced, and the same fix let that run
end. Where a step lands on such a crossing, the test fails at every
smaller step until the step is too small. The single-supply lane never meets this: its one supply carries
the CTLE's milliamperes throughout. The wire load only moves where the steps land, which is why 0.15 fF
ran and 0.3 fF did not (and why a 2 ps ceiling stopped earlier at 0.3 fF).

**Fix.** Every deck of the power bench (both operating points and both transients) runs with `abstol =
1e-10` A (`benches/power.py`, `current_tolerance`). A tenth of a nanoampere is far below the figures that
the bench reads (the smallest group, the pad, draws about 20 uA; the operating-point sum is checked to
1 nA + 1e-6 of 6.4 mA); in the lane deck the same tolerance (with vntol 1e-5) moved no sample by more
than 0.001 mV (the lane-cost page, "Variants"). The circuits are unchanged.

**With the fix** (`signoff sim signoff/idryx.toml power --corner tt`, and the same with `--at cwire=3e-16`,
schematic, both transients to their end): `energy_long_pj_per_bit` 0.2160 at 0.15 fF (0.216 in the
sign-off run of c4db92e, before the fix) and 0.2193 at 0.3 fF; `energy_short_pj_per_bit` 0.2162 and
0.2195. The doubled-wire report carries them.

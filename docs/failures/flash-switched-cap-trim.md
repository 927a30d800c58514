# flash: switched-capacitor offset trim on the StrongARM's internal nodes (first cut)

**Status.** Fixed: the trim is PMOS varactors on xa and xb with source and drain on the trim lines
(`circuits/strongarm.sp`, NV0 to NV5, "Trim"), monotonic with a mean step of 4.3 mV at tt (the datasheet's
flash table; the README's trim_monotonic row met, -0.34 LSB at worst).

**Tried.** Binary-weighted ideal capacitors (1 to 32 units of 0.05 fF) each behind a 1-fin nmos_lvt
switch onto the StrongARM's internal nodes xa and xb, trim0..trim4 on one side and trim5 (weight 32) on
the other.

**Figure.** Threshold by bisection on the input (comparator bench's method, tt, schematic): code 0
0.04 mV, code +1 -88 mV, code +8 -140 mV, code -8 -56 mV, so the first step was about 88 mV, and the
curve was not monotonic across zero (code -8 should have been positive here).

**Cause.** Every net carries its 0.15 fF wire load, so each switch brings 0.15 fF plus its own
diffusion onto a node that has only about 0.4 fF of its own; the unit capacitance was irrelevant
beside it. A 0.1 fF ideal capacitor on xa alone moved the threshold by 55 mV: the node is so light
that no switched structure with an extra net can make a step of a few mV. The large capacitors also
sat behind a 1-fin switch of a few kOhm, so they counted less than their value within the 30 ps
decision.

**Fix.** PMOS varactors whose gate is the internal node and whose source and drain are the trim line
itself (no extra net): about 0.043 fF switched per fin. With rvt input devices (more gm per unit
current, so less offset per fF) the step became about 4.2 mV (mean over codes -8..+8) and the curve
monotonic; see circuits/strongarm.sp, "Trim".

# The trim's figures hold only with stiff trim lines

**Status.** Open. The documents say it: the StrongARM netlist's header ("Trim", "Stiff lines"), the
datasheet's flash section and the README's pin row of `trS_I_B`. Every bench still holds the trim lines by
ideal sources (the comparator bench's pulse sources; the slice, lane and power decks tie each line to the
supply or to ground), and no fix is built. The rows that read the trim, `trim_monotonic` (the comparator
bench) and `offset_trimmed` (the lane bench), are met as those benches read them, with stiff lines.

**Seen.** Exploratory decks outside the project (not kept in the repository; not run again when this note
was written): one strongarm at zero reference (adc_slice's comparator 3 line, refp = refn = t4, the held
input at the same common mode), tt, schematic, nominal devices, its strobe through adc_slice's own clk_buf
from a 2 GHz source through 100 ohm with 20 ps edges, its outputs into its sr_latch, each of the six trim
lines driven by an inverter of the kit INVx1's two devices (nmos_rvt and pmos_rvt, 3 fins) on the supply, as
the register block's gates drive them in use; the threshold bisected to 0.39 mV at each code. Against the
comparator bench at tt (ideal sources on the lines; the datasheet's flash table):
- code -1 at +19.6 mV and code 0 at +7.3 mV: the step at the sign bit's carry is -12.3 mV, about three mean
  steps backwards (the comparator bench: every step rises, DNL -0.33 there, about +2.7 mV);
- code 0 at +7.3 mV (-0.2 mV); range -91.9 to +121.2 mV (-129.9 to +126.4), mean step 3.38 mV (4.07);
- with 5 fF more on each line the backward step is -6.6 mV; with ideal sources on the lines the same deck
  gives -0.1 mV at code 0 and +2.9 mV at the carry, as the comparator bench does.
With the same inverter drive on all 168 lines of the lane, the logic's calibration left the 28 comparators
within the specification's 12 mV at tt, ss and ff on a fixed-seed draw, and the lane ran error-free through
the long channel (the same exploratory decks): the calibration, made through the driven lines, measures what
they do.

**Cause.** Each varactor's source and drain sit on its trim line, so the channel charge that the integrating
node draws at each strobe moves the line unless it is held stiff. The sign bit's 32 fins hang on one line
(trim5, on xa) and the other 31 fins on five (trim0..trim4, on xb), so the lines move unequally, and most at
the carry from -1 to 0, where all six change. The comparator bench drives the lines from ideal sources, so
its figures cannot show this.

**Fix.** Not built, none tried beyond the 5 fF above. Candidates: a capacitor on each line at the comparator
large enough to hold it (5 fF halved the backward step); the sign bit's weight spread over lines loaded as the
other five, so that every line moves alike; and the benches that read the trim driving each line through a
gate like the register block's, so that `trim_monotonic` and `offset_trimmed` are read as the lines are in
use.

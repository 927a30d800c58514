# clk_buf: first sizes gave edges faster than asked and a 3.7 ps out/outb skew

**Status.** Fixed: the middle inverters are nmos 2 / pmos 3 and the drivers nmos 4 / pmos 6
(`circuits/clk_buf.sp`, I2 and I4, I3 and I5), and the datasheet's sampler table gives an out/outb skew of 1.6
ps at tt at the lane's loads.

- Tried: drivers nmos 8 / pmos 10, middle inverters nmos 3 / pmos 4, on seven 6-fin gates and 1 fF of
  route a side (clk bench as a local ngspice deck, TT models, 0.7 V, 25 degC; schematic).
- Figure: clk_out_fall_ps = 5.9, clk_out_rise_ps = 6.9, against 10 to 15 ps asked: the seven StrongARM
  clock inputs are only about 2.8 fF of gate, so the drivers were twice as large as needed. Shrinking the
  drivers to nmos 4 / pmos 6 with middle inverters of nmos 2 / pmos 2 then gave a skew of 3.7 ps.
- Cause: with equal-fin middle inverters the weaker pull-ups slowed one path's rising edge and the other
  path's falling edge, so out led outb on one edge and lagged it on the other.
- Fix: middle inverters nmos 2 / pmos 3: clk_out_outb_skew_ps = 2.9, fall 9.4 ps, rise 10.8 ps at tt
  (`signoff sim` with the clk bench, corner tt, schematic).

# Reference ladder: first span table too narrow for the signal at the flash

**Status.** Fixed: the 80 ohm unit segment and the span table of 96, 144, 192 and 240 mV are in
`circuits/ref_ladder.sp` (the datasheet's flash table), with RTOP and RBOT changed since by the design-failure
note "Flash: reference ladder centred below the held common mode".

- Tried: a span table of 60, 90, 120 and 150 mV (t7 - t1) at tt, from the architecture's first level plan,
  which assumed a follower gain of about 0.8 and about 0.7 Vppd at the pad.
- Figure: the lane bench's link model at tt (`signoff sim signoff/idryx.toml lane --corner tt`, model on
  schematic block data) put the outer PAM4 level at the flash at 218 mV: above the widest code, so the data
  slicers at ±(2/3) of full scale sat at 100 mV, 27 mV above the inner level and 118 mV below the outer one.
- Cause: the pad sees 0.77 Vppd (the long channel's DC loss is 0.35 dB), the CTLE's dc gain is -4 dB and the
  track-and-hold's gain 0.94, not the planned 0.8.
- Fix: the unit segment of the string went from 50 to 80 ohm (5 to 8 mV a step at 100 uA), RTOP from 4.05 to
  3.6 kohm and RBOT from 1.45 to 1.0 kohm, keeping t4 at 0.22 V and the string at 7 kohm: the table is now
  96, 144, 192 and 240 mV.

# CTLE: 6.85 dB of boost at ff, the zero moved by R and C together

**Status.** Fixed: the long setting's boost at 4 GHz is 8.90 / 8.25 / 8.51 dB at tt / ss / ff (`signoff sim
signoff/idryx.toml ctle --corner C`, schematic), with the sizes of `circuits/ctle.sp` ("The zero and the
corners"); under the lane's draws (seeds 7001 to 7008, exploratory decks) ss gives 7.96 to 8.21 dB.

**Seen.** The first cut's long setting gave 8.06 / 8.02 / 6.85 dB at tt / ss / ff: over the specification's
6 dB at every corner, but 1.2 dB short of 8 dB at ff.

**Cause.** The zero is 1 / (2 pi Rd Cs), and the corners spread R and C together (x0.85 both at ff, x1.15 at
ss): the zero moves up by 38 % at ff and down by 24 % at ss. The boost's ceiling 1 + gm Rd is lowest at ss
(gm / I at 100 C), so a zero placed for ss and tt leaves ff short.

**Tried** (exploratory front-end decks, each point scored by the smallest noise-free PAM4 eye at the hold node
over the corners, the model's pulse response through the long channel; the header gives the grid):
1. A lower zero, so that the boost sits near its ceiling at every corner (Cx/2 = 1 pF, C1 = 300 fF, with the
   second cut's stage): 9.17 / 8.43 / 8.92 dB, but the middle band over-equalised (second post-cursor -11 % of
   the main one), eyes 78.7 / 67.2 / 88.3 mV, and the lane at ss erred (2 bit errors in 384; the note on the
   CTLE's tails, attempt 4).
2. PMOS slvt gate capacitors on each source to vdd in place of the floating capacitors: their capacitance
   falls at ss and rises at ff (54.2 / 65.0 / 80.9 fF a 1000 fins at ss / tt / ff, gate at 0.18 V), so the
   zero stays within -4 / +6 %. The boost then fell at ss instead (6.3 to 7.3 dB at ss where the eyes were
   best), and each side's own switch in series with twice the capacitance cut the boost at 4 GHz further.
3. Half the long capacitance as MOS capacitors, half floating: between the two, ss still the lowest (6.9 to
   7.9 dB where the eyes were 74 mV or more), and larger switches (2400 fins) to recover it cost eye height (8.85 dB at ss, 74 mV).

**Fix.** The floating capacitors with the grid's best point at 8.1 dB or more at every corner (C1 = 350 fF,
C2 = C3 = 1.4 pF, R3 = 500 ohm, loads 90 ohm, 1600-fin output capacitors; eyes 100.8 / 93.0 / 105.2 mV, the
first cut's cell scored the same way 113.1 / 114.4 / 99.6 mV), then C1 = 250 fF and C2 = C3 = 1.8 pF, so that
the short setting does not over-equalise the short channel (the model's short channel at ss failed with
350 fF: the ctle header): eyes 96.4 / 86.3 / 102.7 mV. A capacitor code chosen in training was not built: the
fixed capacitors reach the aim at the nominal corners; under mismatch ss sits at the aim's edge.

* ctle: one source-degenerated differential stage with a short and a long setting (Idryx, ASAP7, 0.7 V).
*
* Ports: inp inn outp outn long nbias vdd vss (the specification's block list; no extra ports).
*   long = vdd: long-channel setting (more boost); long = 0: short setting. nbias: bias_gen's nb_ctle.
*   outp is in phase with inp. Inputs biased at about 0.45 V by rx_term's centre tap.
*
* Topology:
*   - Input pair N1 (gate inp, drain outn) and N2 (gate inn, drain outp), nmos_slvt, sources sp and sn.
*   - A tail current source on each side, N3 (sp) and N4 (sn), nmos_lvt mirrored from nbias.
*   - Degeneration between the sources: R3 in parallel with C1, the short setting's zero.
*     The long setting adds capacitance: C2 - switch N5 - C3 in series between the sources (Cx/2 more), so
*     the zero moves down and the boost at 4 GHz rises. N5's gate is `long` itself (on at long = vdd).
*     R4 and R5 (20 kohm) hold the switch's terminals xa and xb at the sources' dc level when it is off,
*     so no node floats; with C2 and C3 they make a corner near 11 MHz, far below the zero.
*   - Resistor loads R1 and R2 to vdd, and on each output the gate of an nmos_slvt MOS capacitor (NL1,
*     NL2; drain, source and bulk at vss), which sets the output pole.
*   Both settings share R3, so the dc gain is the same in both (within 0.1 dB) and only the boost moves.
*   Small-signal: H(s) = gm*RL*(1 + s*Rs*Cs) / ((1 + gm*Rs/2 + s*Rs*Cs)*(1 + s*RL*Cout)), Rs = R3 the
*   resistance between the sources, Cs the capacitance between them. The degeneration pole sits near
*   gm/(2*Cs) and the output pole at 1/(2*pi*RL*Cout); above the zero the gain rises until these two poles
*   turn it over, so the peak lies near the geometric mean of the two poles.
*
* Sizes and reasons (tt: tt models, 0.7 V, 25 C; op figures from exploratory decks of this cell):
*   - Tail: 1.5 mA a side (3.0 mA, 2.1 mW at tt, the power budget of about 2 to 3 mW). nmos_lvt nfin=320 at
*     l=20n, about 5 uA a fin at nbias = 0.337 V from bias_gen (10 uA into 2 fins); at its Vds of about
*     0.19 V the mirror gives about 7 % less than at matched Vds, which the fin count covers. The current
*     follows bias_gen's resistor: 2.38 mA at ss, 3.90 mA at ff.
*   - Input pair nmos_slvt, nfin=400: 3.75 uA a fin, near weak inversion, gm = 24.6 mS a side at tt (op);
*     Vgs about 0.26 V, so with the gates at 0.45 V the sources sit near 0.19 V and the tails keep enough
*     Vds at 0.665 V (ss). slvt, not lvt, for that headroom.
*   - Loads RL = 133 ohm: 1.5 mA * 133 ohm = 0.2 V drop, output common mode 0.50 V (architecture target;
*     the track-and-hold followers and the ladder centre of 0.245 V depend on it); the drains sit 0.3 V
*     above the sources, so +-0.1 V a side (+-0.2 V differential) keeps the pair in saturation. gm*RL is
*     about 3.2 (10 dB), the high-frequency gain ceiling.
*   - Output pole: NL1/NL2 nmos_slvt nfin=2000 on each output, 128 fF at 0.5 V (ac, tt; 107 fF at ss,
*     157 fF at ff; 106 to 135 fF from 0.3 to 0.7 V at tt). RL times this capacitor alone is 17 ps
*     (9.4 GHz); the drains and the track-and-hold inputs lower the pole further. Without it the long
*     setting kept rising to the drains' own pole and peaked at 13 to 23 GHz, above the 4 GHz Nyquist
*     frequency and the track-and-hold's bandwidth (the design-failure note on the CTLE's peak). A MOS
*     capacitor, not a C element: the gate capacitance grows from ss to ff while RL shrinks, so RL times
*     it moves by about 8 % over the corners (16.4, 17.0, 17.7 ps at ss, tt, ff); a C element spreads
*     with cscale in the same direction as RL (1.83 times from ff to ss), and 150 fF with the first cut's
*     other sizes put the peak at 4.2 GHz (ss) to 8.8 GHz (ff), wider than the 4 to 8 GHz aim.
*   - Rs = R3 = 350 ohm: dc gain -3.2 dB at tt (ctle bench), so the pad's 0.7 Vppd at low frequency after
*     the long channel (architecture, "Signal path and levels") gives about 0.48 Vppd out, near the
*     stage's linear range (+-0.22 V differential). With the same capacitors, 375 ohm gave 0.4 dB more
*     boost and a smaller eye in the first link model (74.5 against 86.4 mV at the track-and-hold input, ss);
*     325 ohm a larger eye but 6.4 dB of boost at ff, near the row's 6 dB.
*   - Short setting: C1 = 150 fF, zero near 3.0 GHz: about 2.4 dB boost at 4 GHz at tt.
*   - Long setting: C2 = C3 = 700 fF (350 fF in series) added through N5, 500 fF in all with C1, zero near
*     0.91 GHz, for a boost of about 8 dB at tt and ss and 6.8 dB at ff, over the specification's 6 dB
*     row (held at every corner). C1, Cx, Rs and the MOS capacitor were chosen on a grid of ctle-bench
*     runs at the three corners, each scored by the first link model's smallest eye over the corners,
*     with the peak between 4 and 8 GHz and the boost at least 6.3 dB at every corner.
*   - Switch N5 nmos_lvt nfin=400: with its terminals near 0.19 V and its gate at vdd (Vgs about 0.5 V) its
*     on resistance is 17 ohm (op, tt), so its time constant with the 350 fF in series is about 6 ps, well
*     clear of 4 GHz.
*   - Linearity (dc sweep of the CTLE alone with bias_gen, long setting, tt, exploratory deck): small-signal
*     gain 0.690; at +-0.35 V in the output is +-0.237 V, 2 % below linear, and at +-0.5 V in +-0.302 V,
*     12 % below.
*
* Measured (`signoff sim signoff/idryx.toml ctle rl --corner C`, schematic, the ctle bench: the front end
* loaded by the four th_slice inputs; return loss from the rl bench):
*   corner  boost long  boost short  dc gain long/short  peak (long)  out cm   term vcm  supply   RL (min)
*   tt      8.09 dB     2.35 dB      -3.21 / -3.26 dB    6.08 GHz     0.501 V  0.452 V   2996 uA  19.5 dB
*   ss      8.15 dB     3.39 dB      -3.51 / -3.55 dB    4.83 GHz     0.483 V  0.431 V   2382 uA  16.8 dB
*   ff      6.82 dB     1.16 dB      -3.08 / -3.13 dB    7.31 GHz     0.515 V  0.474 V   3900 uA  18.7 dB
*   The long setting's gain at its peak is 0.54 dB (tt), 0.12 dB (ss) and 1.15 dB (ff) above its 4 GHz
*   value, and falls beyond it. The bench reads the peak on its grid of 50 points a decade (4.7 % steps).
*   In the lane (`signoff sim signoff/idryx.toml lane --corner C`, schematic, long channel): bit errors in
*   280 and smallest eye at the track-and-hold input 0 and 105.6 mV at tt, 1 and 94.6 mV at ss (the FFE's
*   trained second post-cursor tap, not this block: the design-failure note on it), 0 and 95.1 mV at ff.
.subckt ctle inp inn outp outn long nbias vdd vss
* loads
R1 vdd outp {133*rscale}
R2 vdd outn {133*rscale}
* input pair
N1 outn inp sp vss nmos_slvt nfin=400 l=20n
N2 outp inn sn vss nmos_slvt nfin=400 l=20n
* tail current sources, mirrored from nbias
N3 sp nbias vss vss nmos_lvt nfin=320 l=20n
N4 sn nbias vss vss nmos_lvt nfin=320 l=20n
* degeneration: R3 || C1 always; C2 - N5 - C3 added in the long setting
R3 sp sn {350*rscale}
C1 sp sn {150f*cscale}
C2 sp xa {700f*cscale}
R4 sp xa {20k*rscale}
N5 xa long xb vss nmos_lvt nfin=400 l=20n
C3 xb sn {700f*cscale}
R5 xb sn {20k*rscale}
* output pole: MOS gate capacitance on each output
NL1 vss outp vss vss nmos_slvt nfin=2000 l=20n
NL2 vss outn vss vss nmos_slvt nfin=2000 l=20n
* wire loads
Cw1 inp vss {cwire}
Cw2 inn vss {cwire}
Cw3 outp vss {cwire}
Cw4 outn vss {cwire}
Cw5 long vss {cwire}
Cw6 nbias vss {cwire}
Cw7 sp vss {cwire}
Cw8 sn vss {cwire}
Cw9 xa vss {cwire}
Cw10 xb vss {cwire}
.ends ctle

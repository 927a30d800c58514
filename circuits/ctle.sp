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
*     so no node floats; with C2 and C3 they make a corner near 13 MHz, far below the zero.
*   - Resistor loads R1 and R2 to vdd.
*   Both settings share R3, so the dc gain is the same in both (within 0.1 dB) and only the boost moves.
*   Small-signal: H(s) = gm*RL*(1 + s*Rs*Cs) / ((1 + gm*Rs/2 + s*Rs*Cs)*(1 + s*RL*Cout)), Rs = R3 the
*   resistance between the sources, Cs the capacitance between them; the boost approaches 1 + gm*Rs/2.
*
* Sizes and reasons (tt: tt models, 0.7 V, 25 C; op figures from exploratory decks of this cell):
*   - Tail: 1.5 mA a side (3.0 mA, 2.1 mW at tt, the power budget of about 2 to 3 mW). nmos_lvt nfin=320 at
*     l=20n, about 5 uA a fin at nbias = 0.337 V from bias_gen (10 uA into 2 fins); at its Vds of about
*     0.19 V the mirror gives about 7 % less than at matched Vds, which the fin count covers. The current
*     follows bias_gen's resistor: 2.42 mA at ss, 3.84 mA at ff.
*   - Input pair nmos_slvt, nfin=400: 3.75 uA a fin, near weak inversion, gm = 24.6 mS a side at tt (op);
*     Vgs about 0.26 V, so with the gates at 0.45 V the sources sit near 0.19 V and the tails keep enough
*     Vds at 0.665 V (ss). slvt, not lvt, for that headroom.
*   - Loads RL = 133 ohm: 1.5 mA * 133 ohm = 0.2 V drop, output common mode 0.50 V (architecture target);
*     the drains sit 0.3 V above the sources, so +-0.1 V a side (+-0.2 V differential) keeps the pair in
*     saturation. gm*RL is about 3.2 (10 dB), the high-frequency gain ceiling.
*   - Rs = R3 = 400 ohm: dc gain -3.95 dB at tt (ctle bench; the first-order formula above, with the op's
*     gm, gives about -5 dB and serves only to place Rs), so the pad's 0.7 Vppd at low
*     frequency after the long channel (architecture, "Signal path and levels") gives about 0.45 Vppd out,
*     near the stage's linear range (+-0.2 V differential).
*   - Short setting: C1 = 120 fF, zero near 3.3 GHz: about 3 dB boost at 4 GHz.
*   - Long setting: C2 = C3 = 600 fF (300 fF in series) added through N5, 420 fF in all with C1, zero near
*     0.95 GHz, for a boost of 7 to 9 dB at tt with margin over the specification's 6 dB row at ss.
*   - Switch N5 nmos_lvt nfin=400: with its terminals near 0.19 V and its gate at vdd (Vgs about 0.5 V) its
*     on resistance is 17 ohm (op, tt), so its time constant with the 300 fF in series is about 5 ps, well
*     clear of 4 GHz.
*   - Linearity (dc sweep, long setting, tt): the output is within 1 % of linear up to +-0.35 V in, i.e.
*     +-0.22 V differential out, and 8 % compressed at +-0.5 V in.
*   - The output pole: RL with the drains' capacitance sits above 20 GHz unloaded; the four track-and-hold
*     inputs move it down with their capacitance (about 10 GHz with 60 fF a side, try deck; the present
*     th_slice, pass gates into a follower, loads far less).
*
* Measured (ctle bench, `signoff sim signoff/idryx.toml ctle --corner C`, schematic, loaded by the four
* th_slice inputs of the track-and-hold's first design, which is still being designed):
*   corner  boost long  boost short  dc gain long/short   peak (long)   out cm   supply
*   tt      8.96 dB     2.79 dB      -3.95 / -4.01 dB     18.4 GHz      0.501 V  2996 uA
*   ss      9.15 dB     3.74 dB      -4.19 / -4.24 dB     13.3 GHz      0.483 V  2382 uA
*   ff      7.59 dB     1.76 dB      -3.85 / -3.91 dB     23.2 GHz      0.515 V  3900 uA
*   The long setting's response keeps rising past 4 GHz to a broad maximum near the output pole (about
*   3 dB above its 4 GHz value at tt): the peak is not near 4 GHz, a known miss of this first cut.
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
R3 sp sn {400*rscale}
C1 sp sn {120f*cscale}
C2 sp xa {600f*cscale}
R4 sp xa {20k*rscale}
N5 xa long xb vss nmos_lvt nfin=400 l=20n
C3 xb sn {600f*cscale}
R5 xb sn {20k*rscale}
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

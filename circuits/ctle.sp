* ctle: one source-degenerated differential stage with a short and a long setting, its output common mode
* held by a loop (Idryx, ASAP7, 0.7 V).
*
* Ports: inp inn outp outn long nbias vdd vss (the specification's block list; no extra ports).
*   long = vdd: long-channel setting (more boost); long = 0: short setting. nbias: bias_gen's nb_ctle (the
*   error amplifier's tail and the reference's foot). outp is in phase with inp. Inputs biased at about
*   0.45 V by rx_term's centre tap.
*
* Topology:
*   - Input pair NIP* (gate inp, drain outn) and NIN* (gate inn, drain outp), nmos_slvt, sources sp and sn.
*   - A tail current source on each side, NTP* (sp) and NTN* (sn), nmos_lvt, gate ng from the loop below.
*   - Degeneration between the sources: R3 in parallel with C1, the short setting's zero.
*     The long setting adds capacitance: C2 - switch N5 - C3 in series between the sources (Cx/2 more), so
*     the zero moves down and the boost at 4 GHz rises. N5's gate is `long` itself (on at long = vdd).
*     R4 and R5 (20 kohm) hold the switch's terminals xa and xb at the sources' dc level when it is off,
*     so no node floats; with C2 and C3 they make a corner near 11 MHz, far below the zero.
*   - Resistor loads R1 and R2 to vdd, and on each output the gate of an nmos_slvt MOS capacitor (NL1,
*     NL2; drain, source and bulk at vss), which sets the output pole.
*   - Common-mode loop: RC1, RC2 sense the output common mode at cmx; RF1, RF2 make the reference
*     ref = nbias + 0.45*(vdd - nbias); a five-transistor error amplifier (nmos_rvt pair NMA* at cmx, NMB*
*     at ref, pmos_lvt mirror NPA* (diode, dg) and NPB* with source resistors RD1, RD2, tail NK* from nbias)
*     drives ng, the tails' gate; CC on ng is its dominant pole. Output common mode high -> ng up -> more
*     tail current -> common mode down.
*   Both settings share R3, so the dc gain is the same in both (within 0.1 dB) and only the boost moves.
*   Small-signal: H(s) = gm*RL*(1 + s*Rs*Cs) / ((1 + gm*Rs/2 + s*Rs*Cs)*(1 + s*RL*Cout)), Rs = R3 the
*   resistance between the sources, Cs the capacitance between them. The degeneration pole sits near
*   gm/(2*Cs) and the output pole at 1/(2*pi*RL*Cout); above the zero the gain rises until these two poles
*   turn it over, so the peak lies near the geometric mean of the two poles.
*
* Matching (the specification's mismatch: 15 mV one sigma of threshold a device instance, whatever its
* size). Every device whose threshold sets the output's dc is drawn as K separate unit instances in
* parallel, each with its own draw: K units average as one device of K times the area does (sigma/sqrt(K)),
* which is how a real device of that area would match. The unit counts below buy the figures under
* "Mismatch" (the first cut drew each of these as one instance).
*   - Why it matters here: the tails run at about 5 uA a fin with gm/Id about 14/V (op, tt), so one
*     15 mV draw moves a tail's current by about 20 %. In the first cut (one instance a tail, tails mirrored
*     from bias_gen's 2-fin diode) that set the stage's current, gain and output common mode (sigma 46 mV
*     over 40 seeds at tt), and the two tails' difference gave a differential output offset of about
*     2.2 mV per mV of threshold difference (sigma 40 mV from the tails alone), common to all 28
*     comparators and outside their calibration (which shorts the track-and-hold inputs, after the CTLE).
*
* Sizes and reasons (tt: tt models, 0.7 V, 25 C; op figures from exploratory decks of this cell):
*   - Tails NTP*, NTN*: 160 units of nmos_lvt nfin=2 a side (320 fins, as the first cut's one device),
*     9.3 uA a unit, 1.5 mA a side; gm/Id 14/V. Units: the tails' threshold difference falls from 21 mV to
*     1.7 mV (one sigma), the tails' share of the output offset from 40 mV to 3.2 mV. The current is no
*     longer the mirror's: the loop sets it to 2*(vdd - out cm)/RL, 3.0 mA at tt (2.44 mA ss, 3.88 mA ff,
*     with the loop's and the reference's 30 uA). The density (4.7 uA a fin) is the first cut's, for the
*     same headroom: Vds 0.196 V against a saturation voltage (the model's vdssat) of 0.114 V at tt, zero
*     input. Fewer fins at more current a fin would lower gm/Id, but raise that saturation voltage.
*   - Input pair NIP*, NIN*: 50 units of nmos_slvt nfin=8 a side (400 fins), 3.75 uA a fin, near weak
*     inversion, gm = 24.6 mS a side at tt (op); Vgs about 0.26 V, so with the gates at 0.45 V the sources
*     sit near 0.19 V and the tails keep enough Vds at 0.665 V (ss). slvt, not lvt, for that headroom.
*     Units: the pair's threshold difference falls from 21 mV (two instances) to 3 mV, and its share of
*     the output offset from 10.2 mV to 2.2 mV (one sigma, 40 seeds, tt, the pair drawn alone).
*   - Loads RL = 133 ohm: 1.5 mA * 133 ohm = 0.2 V drop, output common mode 0.50 V (architecture target;
*     the track-and-hold followers and the ladder centre of 0.35*vdd depend on it); the drains sit 0.3 V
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
*     other sizes put the peak at 4.2 GHz (ss) to 8.8 GHz (ff), wider than the 4 to 8 GHz aim. NL1, NL2 and
*     N5 stay single instances: no dc current, so their draws move nothing at dc.
*   - Rs = R3 = 350 ohm: dc gain -3.3 dB at tt (ctle bench), so the pad's 0.7 Vppd at low frequency after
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
*   - Sense RC1 = RC2 = 20 kohm: 40 kohm across the outputs against 266 ohm of loads, 0.07 dB of dc gain
*     (-3.21 dB before, -3.28 dB after, tt); with cmx's few fF the sense pole is far above the loop's.
*   - Reference RF1 = 110 kohm, RF2 = 90 kohm from vdd to nbias (1.8 uA): ref = nbias + 0.45*(vdd - nbias)
*     is the first cut's common mode, vdd - RL*I with I mirrored from bias_gen's resistor (which follows
*     vdd - nbias), so the output common mode keeps the first cut's values at every corner (0.480, 0.501,
*     0.517 V at ss, tt, ff against 0.483, 0.501, 0.515 V) and the held common mode its place against the
*     ladder's 0.35*vdd (within 13 mV at every corner). A plain ratio of vdd (0.714*vdd) was tried first:
*     0.473 V at ss and 0.524 V at ff, which moved the held common mode 19 mV below t4 at ss. nbias's own
*     draw passes with weight 0.55 (bias_gen draws it as 16 units: 1.8 mV of output common mode).
*   - Error amplifier pair NMA*, NMB*: 60 units of nmos_rvt nfin=1 a side, 10 uA a side (0.16 uA a fin,
*     gm/Id 35/V, 0.34 mS a side). Its offset is the output common mode's error, one to one: 60 units give
*     15 mV*sqrt(2/60) = 2.7 mV (2.7 mV measured from these devices alone, 40 seeds, tt). rvt, for a
*     larger Vgs: its sources (ct) sit at 0.23 V and its drains at 0.34 V (Vds 0.11 V, vdssat 0.07 V).
*   - Mirror NPA*, NPB*: 20 units of pmos_lvt nfin=1 a side, with RD1 = RD2 = 12.5 kohm (0.12 V): the
*     degeneration cuts the mirror's share of the offset by 1 + gm*RD (about 4; 0.9 mV measured) and sets
*     the diode node dg at 0.341 V, next to the 0.337 V that the tails need on ng, so the amplifier works
*     near balance and its systematic offset stays near 1 mV at every corner.
*   - Amplifier tail NK*: 4 units of nmos_lvt nfin=1 from nbias (5 uA a fin), 20 uA. Its draws move the
*     amplifier's current and so its balance point: 0.7 mV of common mode.
*   - CC = 200 fF on ng: with the amplifier's output resistance it is the loop's dominant pole (10 MHz at
*     tt). The output common-mode pole (RL with the outputs' capacitance, estimated near 5 GHz) and the
*     mirror's pole lie well above the loop's unity gain; see "Loop" for the margins.
*   - Linearity (dc sweep of the CTLE alone with bias_gen and the four track-and-hold loads, long setting,
*     exploratory deck): at +0.35 V in (0.7 Vppd) the output is 245 mV at tt (first cut 237 mV), 234 mV at
*     ss (222), 241 mV at ff (239); the loop holds the output common mode there (502 mV at tt, where the
*     first cut's rose to 517 mV as the low-side tail left saturation).
*
* Measured (`signoff sim signoff/idryx.toml ctle rl --corner C`, schematic, the ctle bench: the front end
* loaded by the four th_slice inputs and the lane's {cwire} on each output; return loss from the rl bench):
*   corner  boost long  boost short  dc gain long/short  peak (long)  out cm   term vcm  supply   RL (min)
*   tt      8.10 dB     2.36 dB      -3.28 / -3.33 dB    6.08 GHz     0.501 V  0.452 V   3011 uA  19.5 dB
*   ss      8.14 dB     3.37 dB      -3.50 / -3.55 dB    5.06 GHz     0.480 V  0.431 V   2440 uA  16.8 dB
*   ff      6.85 dB     1.18 dB      -3.17 / -3.22 dB    7.31 GHz     0.517 V  0.474 V   3881 uA  18.7 dB
*   The supply is 2.11 mW at tt (first cut 2996 uA, 2.10 mW). The bench reads the peak on its grid of
*   50 points a decade (4.7 % steps). With doubled wire loads (`--at cwire=3e-16`, tt) the long boost is
*   8.08 dB.
* Loop (exploratory deck: the ctle bench's front end with this cell's loop opened at ng, Middlebrook's
* voltage and current injection, ac; schematic): dc loop gain 34.3 / 26.8 / 35.4 dB, unity gain 507 /
* 246 / 864 MHz, phase margin 77.5 / 85.8 / 69.5 degrees, gain margin 29 / 36 / 25 dB at tt / ss / ff.
* A step of 100 uA into each output (transient, tt): the common mode rises 12.4 mV, settles within 5 % in
* 0.8 ns to +0.24 mV, with no undershoot (ff: -0.17 mV, 1.7 % of the excursion).
* Mismatch (exploratory op decks: rx_afe with four th_slice loads and the lane's wire load, every device
* of the lane's xlane.xafe and xlane.xsK.xth given its draw by hierarchical name, benches/mismatch.py,
* sigma 15 mV, seeds 7001 to 7040; schematic):
*   corner  out cm nominal  out cm sigma  out cm range        diff offset sigma  largest |offset|
*   tt      0.5012 V        3.2 mV        -8.4 to +5.9 mV     3.8 mV             9.3 mV
*   ss      0.4798 V        3.1 mV        -8.9 to +5.8 mV     3.2 mV             7.6 mV
*   ff      0.5172 V        3.2 mV        -8.4 to +6.2 mV     4.3 mV             10.5 mV
*   First cut, same decks and seeds: out cm sigma 46 / 36 / 53 mV (range -128 to +92 mV at tt), offset
*   sigma 36 / 27 / 42 mV. At tt the shares (each group drawn alone): common mode, amplifier pair 2.7 mV,
*   nbias 1.8, mirror 0.9, amplifier tail 0.7 mV; offset, tails 3.2 mV, input pair 2.2 mV.
*   The whole lane's op deck (every device of xlane, pads floating, all clocks high, tt), seed 7001:
*   0.504 V and -1.4 mV against the first cut's 0.575 V and -9.7 mV (with the sparse solver: with KLU this
*   seed's source stepping failed at the comparators' varactor nodes); seeds 7002 and 7003 (KLU) agree with
*   the front-end deck above within 0.02 mV.
* Tail headroom (dc sweep as under Linearity): least tail Vds against that tail's vdssat, at zero input,
* at 0.7 Vppd and at 0.8 Vppd in: tt 196/114, 73/118, 59/121 mV; ss 184/130, 72/135, 60/137 mV; ff 216/110,
* 86/112, 70/115 mV (first cut: tt 196/115, 79/114, 68/114; ss 186/130, 81/129, 71/129; ff 215/110,
* 90/110, 76/110 mV). The low side's tail leaves saturation at the low-frequency peaks of a full signal in
* both, 6 to 12 mV further now, because the loop restores the current that the first cut lost there.
.subckt ctle inp inn outp outn long nbias vdd vss
* loads
R1 vdd outp {133*rscale}
R2 vdd outn {133*rscale}
* input pair: 50 units of 8 fins a side (5 groups of 10)
NIP1 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP2 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP3 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP4 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP5 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP6 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP7 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP8 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP9 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP10 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP11 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP12 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP13 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP14 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP15 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP16 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP17 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP18 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP19 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP20 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP21 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP22 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP23 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP24 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP25 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP26 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP27 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP28 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP29 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP30 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP31 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP32 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP33 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP34 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP35 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP36 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP37 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP38 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP39 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP40 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP41 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP42 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP43 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP44 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP45 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP46 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP47 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP48 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP49 outn inp sp vss nmos_slvt nfin=8 l=20n
NIP50 outn inp sp vss nmos_slvt nfin=8 l=20n
NIN1 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN2 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN3 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN4 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN5 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN6 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN7 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN8 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN9 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN10 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN11 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN12 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN13 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN14 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN15 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN16 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN17 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN18 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN19 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN20 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN21 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN22 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN23 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN24 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN25 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN26 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN27 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN28 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN29 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN30 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN31 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN32 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN33 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN34 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN35 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN36 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN37 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN38 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN39 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN40 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN41 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN42 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN43 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN44 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN45 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN46 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN47 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN48 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN49 outp inn sn vss nmos_slvt nfin=8 l=20n
NIN50 outp inn sn vss nmos_slvt nfin=8 l=20n
* tail current sources, gate ng from the common-mode loop: 160 units of 2 fins a side
NTP1 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP2 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP3 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP4 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP5 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP6 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP7 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP8 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP9 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP10 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP11 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP12 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP13 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP14 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP15 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP16 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP17 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP18 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP19 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP20 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP21 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP22 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP23 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP24 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP25 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP26 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP27 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP28 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP29 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP30 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP31 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP32 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP33 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP34 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP35 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP36 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP37 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP38 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP39 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP40 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP41 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP42 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP43 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP44 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP45 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP46 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP47 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP48 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP49 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP50 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP51 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP52 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP53 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP54 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP55 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP56 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP57 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP58 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP59 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP60 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP61 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP62 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP63 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP64 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP65 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP66 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP67 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP68 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP69 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP70 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP71 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP72 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP73 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP74 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP75 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP76 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP77 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP78 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP79 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP80 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP81 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP82 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP83 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP84 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP85 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP86 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP87 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP88 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP89 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP90 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP91 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP92 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP93 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP94 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP95 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP96 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP97 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP98 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP99 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP100 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP101 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP102 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP103 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP104 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP105 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP106 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP107 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP108 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP109 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP110 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP111 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP112 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP113 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP114 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP115 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP116 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP117 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP118 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP119 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP120 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP121 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP122 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP123 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP124 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP125 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP126 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP127 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP128 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP129 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP130 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP131 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP132 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP133 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP134 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP135 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP136 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP137 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP138 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP139 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP140 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP141 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP142 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP143 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP144 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP145 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP146 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP147 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP148 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP149 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP150 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP151 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP152 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP153 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP154 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP155 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP156 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP157 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP158 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP159 sp ng vss vss nmos_lvt nfin=2 l=20n
NTP160 sp ng vss vss nmos_lvt nfin=2 l=20n
NTN1 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN2 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN3 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN4 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN5 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN6 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN7 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN8 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN9 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN10 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN11 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN12 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN13 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN14 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN15 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN16 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN17 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN18 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN19 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN20 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN21 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN22 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN23 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN24 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN25 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN26 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN27 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN28 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN29 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN30 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN31 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN32 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN33 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN34 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN35 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN36 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN37 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN38 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN39 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN40 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN41 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN42 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN43 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN44 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN45 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN46 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN47 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN48 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN49 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN50 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN51 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN52 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN53 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN54 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN55 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN56 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN57 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN58 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN59 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN60 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN61 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN62 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN63 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN64 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN65 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN66 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN67 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN68 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN69 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN70 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN71 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN72 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN73 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN74 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN75 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN76 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN77 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN78 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN79 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN80 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN81 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN82 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN83 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN84 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN85 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN86 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN87 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN88 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN89 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN90 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN91 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN92 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN93 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN94 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN95 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN96 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN97 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN98 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN99 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN100 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN101 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN102 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN103 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN104 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN105 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN106 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN107 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN108 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN109 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN110 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN111 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN112 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN113 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN114 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN115 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN116 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN117 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN118 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN119 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN120 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN121 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN122 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN123 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN124 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN125 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN126 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN127 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN128 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN129 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN130 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN131 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN132 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN133 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN134 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN135 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN136 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN137 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN138 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN139 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN140 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN141 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN142 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN143 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN144 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN145 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN146 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN147 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN148 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN149 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN150 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN151 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN152 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN153 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN154 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN155 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN156 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN157 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN158 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN159 sn ng vss vss nmos_lvt nfin=2 l=20n
NTN160 sn ng vss vss nmos_lvt nfin=2 l=20n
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
* common-mode loop: sense, resistor-ratio reference, error amplifier, compensation
RC1 outp cmx {20k*rscale}
RC2 outn cmx {20k*rscale}
RF1 vdd ref {110k*rscale}
RF2 ref nbias {90k*rscale}
NMA1 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA2 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA3 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA4 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA5 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA6 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA7 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA8 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA9 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA10 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA11 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA12 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA13 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA14 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA15 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA16 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA17 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA18 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA19 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA20 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA21 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA22 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA23 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA24 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA25 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA26 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA27 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA28 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA29 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA30 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA31 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA32 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA33 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA34 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA35 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA36 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA37 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA38 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA39 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA40 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA41 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA42 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA43 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA44 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA45 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA46 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA47 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA48 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA49 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA50 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA51 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA52 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA53 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA54 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA55 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA56 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA57 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA58 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA59 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMA60 dg cmx ct vss nmos_rvt nfin=1 l=20n
NMB1 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB2 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB3 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB4 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB5 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB6 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB7 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB8 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB9 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB10 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB11 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB12 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB13 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB14 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB15 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB16 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB17 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB18 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB19 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB20 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB21 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB22 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB23 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB24 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB25 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB26 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB27 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB28 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB29 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB30 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB31 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB32 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB33 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB34 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB35 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB36 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB37 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB38 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB39 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB40 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB41 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB42 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB43 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB44 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB45 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB46 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB47 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB48 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB49 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB50 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB51 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB52 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB53 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB54 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB55 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB56 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB57 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB58 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB59 ng ref ct vss nmos_rvt nfin=1 l=20n
NMB60 ng ref ct vss nmos_rvt nfin=1 l=20n
NPA1 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA2 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA3 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA4 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA5 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA6 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA7 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA8 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA9 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA10 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA11 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA12 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA13 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA14 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA15 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA16 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA17 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA18 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA19 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPA20 dg dg pa vdd pmos_lvt nfin=1 l=20n
NPB1 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB2 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB3 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB4 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB5 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB6 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB7 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB8 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB9 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB10 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB11 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB12 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB13 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB14 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB15 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB16 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB17 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB18 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB19 ng dg pb vdd pmos_lvt nfin=1 l=20n
NPB20 ng dg pb vdd pmos_lvt nfin=1 l=20n
RD1 vdd pa {12.5k*rscale}
RD2 vdd pb {12.5k*rscale}
NK1 ct nbias vss vss nmos_lvt nfin=1 l=20n
NK2 ct nbias vss vss nmos_lvt nfin=1 l=20n
NK3 ct nbias vss vss nmos_lvt nfin=1 l=20n
NK4 ct nbias vss vss nmos_lvt nfin=1 l=20n
CC ng vss {200f*cscale}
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
Cw11 ng vss {cwire}
Cw12 cmx vss {cwire}
Cw13 ref vss {cwire}
Cw14 dg vss {cwire}
Cw15 ct vss {cwire}
Cw16 pa vss {cwire}
Cw17 pb vss {cwire}
.ends ctle

* ref_ladder: the flash's reference ladder, one resistor string shared by all 28 comparators (ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: t1..t7     taps, symmetric about t4; comparator k (-3..3) reads t(4+k) as refp and t(4-k) as refn
*        span0 span1 static logic levels: full scale t7 - t1 = 96 / 144 / 192 / 240 mV for span1 span0 =
*                   00 / 01 / 10 / 11 (tap step D = 16 / 24 / 32 / 40 mV, thresholds 2kD), at tt
*        zero       vdd collapses every tap onto t4 (all thresholds 0) for offset calibration; it overrides span
*        vdd vss
* No extra ports.
*
* Topology: one string vdd - RTOP - (p15 .. p2) - t4 - (m2 .. m15) - RBOT - vss carrying a fixed current.
*   The string nodes pN / mN sit N x 8 mV above / below t4 (nominal), so every tap of every span code is a
*   string node: t(4+k) is p(k*n) and t(4-k) is m(k*n) with n = 2, 3, 4, 5 for codes 00, 01, 10, 11. Each
*   tap t1..t3, t5..t7 has a 5-way multiplexer of NMOS pass devices (one for each span code and one to t4
*   for zero) driven by a one-hot decoder, so the span is changed by choosing string nodes, not by changing
*   the string: the tap voltages are pure resistor ratios (rscale cancels) and no DC current flows through
*   any switch, whose on resistance therefore sets only the tap's recovery from kickback, not its level.
*   t4 is the string's centre node itself and has no switch.
* Sizes and why:
*   String current: 0.7 V / 7 kOhm = 100 uA at tt (83 uA at ss, 124 uA at ff: rscale and vdd), inside the
*     50-150 uA budget; the unit segment is 80 Ohm for 8 mV. RTOP 3.14 kOhm, RBOT 1.46 kOhm and the 1.2 kOhm
*     half-strings put t4 at 0.7 V x 2.66 kOhm / 7 kOhm = 0.266 V (0.38*vdd), the held common mode of the
*     track-and-holds with their 80-fin followers: 0.265 / 0.252 / 0.288 V at tt / ss / ff at the operating
*     point of exploratory front-end transients (rx_afe and four clocked th_slices, nominal devices,
*     schematic), where t4 is 0.266 / 0.253 / 0.279 V. The first cut's RTOP 3.35 kOhm and RBOT 1.25 kOhm
*     (0.35*vdd, 0.245 V) matched the 40-fin followers' held common mode (0.245 to 0.248 V in the lane at
*     tt), which sat about 15 mV above the track-and-hold bench's because the CTLE's output common mode rose
*     under the full PAM4 swing; that CTLE is now linear and AC-coupled, and the followers sit higher. The
*     comparator compares the two pairs' currents, so a reference pair at a lower common mode than the
*     signal pair scales every threshold up: with t4 at 0.22 V the outer data slicers (nominal 160 mV) acted
*     at about 200 to 215 mV and 44 of 280 bits failed (the design-failure note "Flash: reference ladder
*     centred below the held common mode"). t4 and every span scale with vdd (0.253 V at ss, 0.279 V at ff),
*     a ratio of resistors, as the held common mode does.
*   Span table: the outer PAM4 level at the flash after the long channel and the CTLE is about 220 mV at tt
*     (the link model in the lane bench, schematic block data), so the widest code reaches 240 mV and the
*     table spans 96 to 240 mV in four steps; a first table of 60 to 150 mV left the outer level above
*     every code (the design-failure note "Reference ladder: first span table too narrow for the signal at
*     the flash").
*   Pass devices: nmos_lvt, 2 fins. Taps lie between 0.146 and 0.386 V at tt (0.139 to 0.367 V at ss), so
*     with the gate at vdd (0.665 V at ss) each has at least 0.30 V of gate drive, a few kOhm on; off, its
*     gate is at 0 V, 0.11 V or more below its source and drain, and the largest voltage across an off device is 120 mV, so leakage into a
*     tap moves it by microvolts (zero_spread_mv 0.0003 mV at ss in benches/ladder.sp).
*   Decoupling: 1 pF from each tap to vss. Each tap feeds the gates of two comparators of each of the four
*     slices (eight in all); one slice fires at a time, and a comparator's input kick is of order 70 aC
*     (about 5 mV on 15 fF in the comparator bench), so one slice's strobe moves a tap by about 0.15 mV
*     (an estimate from that charge, not simulated). The tap recovers through its pass device and the
*     string in a few ns, and most of that charge returns when the comparators reset, so taps do not drift.
*   Decoder: inverters on span0 and span1 and four NOR3 gates of (zero, span bits or their inverses), all
*     1-fin static CMOS: the controls are static register levels, so speed and power do not matter; zero
*     drives its six pass devices directly.
*   Power: the string only (70 uW at tt); the decoder draws leakage alone.
*   Every transistor carries its source and drain junctions by the project's rule (architecture,
*   "Junction areas").
*   Every net other than vdd and vss carries one {cwire} capacitor to vss.
.include junctions.inc
.subckt ref_ladder t1 t2 t3 t4 t5 t6 t7 span0 span1 zero vdd vss
* string: vdd - RTOP - p15 ... p2 - t4 - m2 ... m15 - RBOT - vss
RP2 t4 p2 {160*rscale}
RP3 p2 p3 {80*rscale}
RP4 p3 p4 {80*rscale}
RP5 p4 p5 {80*rscale}
RP6 p5 p6 {80*rscale}
RP8 p6 p8 {160*rscale}
RP9 p8 p9 {80*rscale}
RP10 p9 p10 {80*rscale}
RP12 p10 p12 {160*rscale}
RP15 p12 p15 {240*rscale}
RM2 m2 t4 {160*rscale}
RM3 m3 m2 {80*rscale}
RM4 m4 m3 {80*rscale}
RM5 m5 m4 {80*rscale}
RM6 m6 m5 {80*rscale}
RM8 m8 m6 {160*rscale}
RM9 m9 m8 {80*rscale}
RM10 m10 m9 {80*rscale}
RM12 m12 m10 {160*rscale}
RM15 m15 m12 {240*rscale}
RTOP vdd p15 {3140*rscale}
RBOT m15 vss {1460*rscale}
* tap multiplexers: NMOS pass devices (no DC current flows through them)
NST5C0 p2 sel0 t5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST5C1 p3 sel1 t5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST5C2 p4 sel2 t5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST5C3 p5 sel3 t5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST5Z t4 zero t5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST6C0 p4 sel0 t6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST6C1 p6 sel1 t6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST6C2 p8 sel2 t6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST6C3 p10 sel3 t6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST6Z t4 zero t6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST7C0 p6 sel0 t7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST7C1 p9 sel1 t7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST7C2 p12 sel2 t7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST7C3 p15 sel3 t7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST7Z t4 zero t7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST3C0 m2 sel0 t3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST3C1 m3 sel1 t3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST3C2 m4 sel2 t3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST3C3 m5 sel3 t3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST3Z t4 zero t3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST2C0 m4 sel0 t2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST2C1 m6 sel1 t2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST2C2 m8 sel2 t2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST2C3 m10 sel3 t2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST2Z t4 zero t2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST1C0 m6 sel0 t1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST1C1 m9 sel1 t1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST1C2 m12 sel2 t1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST1C3 m15 sel3 t1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NST1Z t4 zero t1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
* tap decoupling
CD1 t1 vss {1p*cscale}
CD2 t2 vss {1p*cscale}
CD3 t3 vss {1p*cscale}
CD4 t4 vss {1p*cscale}
CD5 t5 vss {1p*cscale}
CD6 t6 vss {1p*cscale}
CD7 t7 vss {1p*cscale}
* decoder: s0b, s1b inverters; sel0..sel3 = NOR3 of zero and the span bits (one-hot, all low when zero = 1)
NPI0 s0b span0 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNI0 s0b span0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPI1 s1b span1 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNI1 s1b span1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA0 na0 zero vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB0 nb0 span1 na0 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPC0 sel0 span0 nb0 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA0 sel0 zero vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB0 sel0 span1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNC0 sel0 span0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA1 na1 zero vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB1 nb1 span1 na1 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPC1 sel1 s0b nb1 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA1 sel1 zero vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB1 sel1 span1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNC1 sel1 s0b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA2 na2 zero vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB2 nb2 s1b na2 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPC2 sel2 span0 nb2 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA2 sel2 zero vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB2 sel2 s1b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNC2 sel2 span0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA3 na3 zero vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB3 nb3 s1b na3 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPC3 sel3 s0b nb3 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA3 sel3 zero vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB3 sel3 s1b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNC3 sel3 s0b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
* wire load, one a net
CW1 t1 vss {cwire}
CW2 t2 vss {cwire}
CW3 t3 vss {cwire}
CW4 t4 vss {cwire}
CW5 t5 vss {cwire}
CW6 t6 vss {cwire}
CW7 t7 vss {cwire}
CW8 span0 vss {cwire}
CW9 span1 vss {cwire}
CW10 zero vss {cwire}
CW11 s0b vss {cwire}
CW12 s1b vss {cwire}
CW13 p2 vss {cwire}
CW14 p3 vss {cwire}
CW15 p4 vss {cwire}
CW16 p5 vss {cwire}
CW17 p6 vss {cwire}
CW18 p8 vss {cwire}
CW19 p9 vss {cwire}
CW20 p10 vss {cwire}
CW21 p12 vss {cwire}
CW22 p15 vss {cwire}
CW23 m2 vss {cwire}
CW24 m3 vss {cwire}
CW25 m4 vss {cwire}
CW26 m5 vss {cwire}
CW27 m6 vss {cwire}
CW28 m8 vss {cwire}
CW29 m9 vss {cwire}
CW30 m10 vss {cwire}
CW31 m12 vss {cwire}
CW32 m15 vss {cwire}
CW33 sel0 vss {cwire}
CW34 sel1 vss {cwire}
CW35 sel2 vss {cwire}
CW36 sel3 vss {cwire}
CW37 na0 vss {cwire}
CW38 na1 vss {cwire}
CW39 na2 vss {cwire}
CW40 na3 vss {cwire}
CW41 nb0 vss {cwire}
CW42 nb1 vss {cwire}
CW43 nb2 vss {cwire}
CW44 nb3 vss {cwire}
.ends ref_ladder

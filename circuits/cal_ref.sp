* cal_ref: the flash's calibration pair, one resistor string shared by the four track-and-holds (ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: calp caln    the calibration pair, to every th_slice's calp / caln (the followers' gates while cal = 1)
*        span0 span1  the ladder's span code (the same register bits as ref_ladder's), static logic levels
*        ksel0..ksel6 one-hot: ksel(i) = vdd puts the pair at comparator k = i - 3's target; static logic
*                     levels from the calibration sequencer (exactly one high while calibrating, all at 0 in
*                     use: the pair is then held at the string's centre, below)
*        vdd vss
* A block of the lane beyond the specification's block list (a leaf, listed as a sign-off cell): it sets where
* each comparator's trim is found, so that the comparators are trimmed at their own thresholds.
*
* What the pair must give (the target). Comparator k of every slice decides inp - inn (its held pair)
*   against t(4+k) - t(4-k) = 2*k*n*U_L of the ladder (ref_ladder: unit U_L = 8 mV = vdd*80/7000, n = 2, 3, 4,
*   5 for span codes 0..3). Referred to the slice input through the track-and-hold's design gain G0 = 0.955
*   (the follower's small-signal gain, the 83.8 mV a threshold step at span code 3 of the design-failure note
*   "The lane with mismatch: a data slicer's threshold away from the one its trim was found for"), comparator
*   k's ideal threshold at the slice input is V(k, s) = 2*k*n(s)*U_L/G0. The string gives exactly that as a
*   ratio of resistors: its unit is U_C = U_L/G0 = 8.377 mV a side at tt (a ratio of vdd, as U_L is), and
*   for comparator k the pair is calp = centre + k*n*U_C, caln = centre - k*n*U_C. Calibrated there (the
*   followers, the hold node's kickback and the comparator inside the loop), a comparator decides at V(k, s)
*   at the slice input whatever the slice's gain, level shift and kickback: the flash's thresholds are
*   uniform at the slice input, as the equaliser assumes, and equal in the four slices (one string).
*
* Topology: one string vdd - RTOP - p15 .. p2 - c4 - m2 .. m15 - RBOT - vss (the ladder's node set: pN / mN
*   sit N*U_C above / below the centre c4), a span multiplexer (TGs, one-hot sel0..sel3 from span0/span1)
*   that makes the seven pair taps c(4+k) = p(k*n), c(4-k) = m(k*n), as ref_ladder makes t1..t7, and a
*   7-way TG multiplexer on each of calp (from c(i+1)) and caln (from c(7-i)), chosen by ksel(i). While no
*   ksel is high (the lane in use) two more TGs hold calp and caln at the centre c4 (idle = AND of the
*   seven kselb: NAND4, NAND3, NOR2): without them the pair floated on the off switches' leakage (0.378 and
*   0.362 V at tt), and the lane's operating point in the CTLE's short setting failed to converge (gmin and
*   source stepping both failed in the power bench's short-setting deck at tt, where the first cut's circuit
*   converged by dynamic gmin stepping; the design-failure note "The calibration pair left floating in use").
*   No DC current flows through any switch (the pair feeds only follower gates through th_slice's cal TGs), so
*   the pair's voltages are resistor ratios; the switches set only its recovery.
* Sizes and why:
*   Centre: RBOT + 15 units = 25.12 kOhm of 35.10 kOhm, so c4 = 0.7157*vdd = 0.501 V at tt: the CTLE's output
*     common mode in use (the ctle bench's out_cm_v, 0.501 / 0.476 / 0.526 V at tt / ss / ff in the sign-off run
*     at 6c3da59, schematic). The comparator weighs its signal pair against its reference pair at their common
*     modes (a reference 26 mV below the signal scaled the thresholds by about 1.3: the design-failure note on the
*     ladder's common mode), so the pair must sit where the CTLE's output does in use. It does so by construction:
*     the CTLE's outputs are AC-coupled and biased through 2 MOhm at its vb, a divider of the same ratio,
*     0.7157*vdd (the ctle header, "AC coupling"), so the two follow each other over the corners and the supply,
*     and no dc of the CTLE's own (its bias, its pair's and its loop's mismatch) reaches its outputs. What is left
*     is the drop that the leakage at the outputs (the track-and-holds' inputs) makes across the 2 MOhm: the ctle
*     bench's out_cm_v lies -0.08 / +0.13 / -0.09 mV from 0.7157*vdd at tt / ss / ff (`signoff sim
*     signoff/idryx.toml ctle --corner C` at f395bd2, schematic, nominal devices). (Before its outputs were
*     AC-coupled the CTLE set its output common mode itself, which a ratio of vdd followed only to within about 7
*     mV over the corners, with 3.2 mV sigma of the CTLE's mismatch on top; measured then, before the junctions
*     were counted (`.venv/bin/python explore/calref.py --out build/calref/tt_s2_span3_vcm+7 --codes
*     11,4,-5,6,-13,1,-13 --vcm-offset-mv 7 --skip-step --skip-today --skip-dc`, tt, schematic, slice 2 with the
*     lane's mismatch, span code 3), the slice input's common mode 7 mV above the pair's in use moved the outer
*     thresholds by -7.5 and +6.4 mV, which is why this centre had to follow the CTLE's output common mode to
*     within about 2 mV.)
*   Unit 420 Ohm (x rscale) at about 20 uA (0.7 V / 35.10 kOhm), 14 uW: U_C = 8.377 mV. RTOP 3.678 kOhm,
*     RBOT 18.82 kOhm. Taps lie between 0.375 and 0.627 V at tt. The current is a fifth of the ladder's: the
*     pair has no kickback of its own to absorb beyond the follower gates' (decoupled below), and the
*     largest Thevenin resistance at a tap is about 8.7 kOhm (m15).
*   Switches: TGs of nmos_lvt nfin=2 and pmos_lvt nfin=2: the taps span 0.375 to 0.627 V, where an NMOS
*     alone has under 0.1 V of gate drive at the top and a PMOS alone little at the bottom; the TG conducts
*     over the whole range. Off, each device sees at most 0.25 V across it.
*   Decoupling: 1 pF on each of calp and caln (x cscale): the eight follower gates of the four slices kick
*     the pair through their gate capacitance at every sampling edge; with at most about 15 kOhm behind the
*     pair (a tap and two TGs) the net recovers in about 15 ns, short against a calibration step (tens of
*     words), and the kick is averaged, not sampled.
*   Decoders: inverters of span0, span1, the four NOR2 of the span bits (as ref_ladder's without zero),
*     their four inverters, seven inverters for kselb, and the idle detector (NAND4 of kselb0..3, NAND3 of
*     kselb4..6, NOR2 of the two, an inverter for idleb): 1-fin static CMOS (static levels). Idle TGs
*     (NNIP/NPIP, NNIN/NPIN): the pair multiplexer's size, nmos_lvt and pmos_lvt nfin=2, at the centre's
*     0.50 V.
*   Every transistor carries its source and drain junctions by the project's rule (architecture, "Junction
*     areas").
* Measured (records/calref.sp, the pair's DC bench: this cell loading four th_slices with cal = vdd and a
*   +0.1 V differential at their CTLE inputs, nominal devices, every span code and k; tt, schematic, run with
*   the header and cells of `signoff sim signoff/idryx.toml th --corner tt` as the design note "Calibration of
*   each comparator at its own reference", "The pair's DC bench", says): over the 28 (span, k) the pair lies
*   within 2.91 uV of its resistor ratios at this cell's outputs and within 2.98 uV at the four slices'
*   follower gates (switch and gate leakage), its common mode within 2.75 uV of 0.7157*vdd; the outermost
*   pair is 251.29 mV (30 units), the string draws 19.95 uA from vdd. With every ksel at 0 and cal = 0 (in
*   use) both halves of the pair sit at 0.50100 V, the centre. (Before the idle TGs: 2.70, 2.78 and 2.63 uV,
*   and the pair floating at 0.378 / 0.362 V.)
*   Every net other than vdd and vss carries one {cwire} capacitor to vss.
.include junctions.inc
.subckt cal_ref calp caln span0 span1 ksel0 ksel1 ksel2 ksel3 ksel4 ksel5 ksel6 vdd vss
* string: vdd - RTOP - p15 ... p2 - c4 - m2 ... m15 - RBOT - vss
RTOP vdd p15 {3678*rscale}
RP15 p12 p15 {1260*rscale}
RP12 p10 p12 {840*rscale}
RP10 p9 p10 {420*rscale}
RP9 p8 p9 {420*rscale}
RP8 p6 p8 {840*rscale}
RP6 p5 p6 {420*rscale}
RP5 p4 p5 {420*rscale}
RP4 p3 p4 {420*rscale}
RP3 p2 p3 {420*rscale}
RP2 c4 p2 {840*rscale}
RM2 m2 c4 {840*rscale}
RM3 m3 m2 {420*rscale}
RM4 m4 m3 {420*rscale}
RM5 m5 m4 {420*rscale}
RM6 m6 m5 {420*rscale}
RM8 m8 m6 {840*rscale}
RM9 m9 m8 {420*rscale}
RM10 m10 m9 {420*rscale}
RM12 m12 m10 {840*rscale}
RM15 m15 m12 {1260*rscale}
RBOT m15 vss {18820*rscale}
* span multiplexer: c(4+k) = p(k*n), c(4-k) = m(k*n); c4 is the string's centre
NNC5S0 p2 sel0 c5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC5S0 p2 selb0 c5 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC5S1 p3 sel1 c5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC5S1 p3 selb1 c5 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC5S2 p4 sel2 c5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC5S2 p4 selb2 c5 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC5S3 p5 sel3 c5 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC5S3 p5 selb3 c5 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC3S0 m2 sel0 c3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC3S0 m2 selb0 c3 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC3S1 m3 sel1 c3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC3S1 m3 selb1 c3 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC3S2 m4 sel2 c3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC3S2 m4 selb2 c3 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC3S3 m5 sel3 c3 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC3S3 m5 selb3 c3 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC6S0 p4 sel0 c6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC6S0 p4 selb0 c6 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC6S1 p6 sel1 c6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC6S1 p6 selb1 c6 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC6S2 p8 sel2 c6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC6S2 p8 selb2 c6 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC6S3 p10 sel3 c6 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC6S3 p10 selb3 c6 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC2S0 m4 sel0 c2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC2S0 m4 selb0 c2 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC2S1 m6 sel1 c2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC2S1 m6 selb1 c2 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC2S2 m8 sel2 c2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC2S2 m8 selb2 c2 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC2S3 m10 sel3 c2 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC2S3 m10 selb3 c2 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC7S0 p6 sel0 c7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC7S0 p6 selb0 c7 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC7S1 p9 sel1 c7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC7S1 p9 selb1 c7 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC7S2 p12 sel2 c7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC7S2 p12 selb2 c7 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC7S3 p15 sel3 c7 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC7S3 p15 selb3 c7 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC1S0 m6 sel0 c1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC1S0 m6 selb0 c1 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC1S1 m9 sel1 c1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC1S1 m9 selb1 c1 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC1S2 m12 sel2 c1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC1S2 m12 selb2 c1 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNC1S3 m15 sel3 c1 vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPC1S3 m15 selb3 c1 vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
* pair multiplexers: calp = c(i+1), caln = c(7-i) while ksel(i) is high
NNKP0 c1 ksel0 calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKP0 c1 kselb0 calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKP1 c2 ksel1 calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKP1 c2 kselb1 calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKP2 c3 ksel2 calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKP2 c3 kselb2 calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKP3 c4 ksel3 calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKP3 c4 kselb3 calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKP4 c5 ksel4 calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKP4 c5 kselb4 calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKP5 c6 ksel5 calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKP5 c6 kselb5 calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKP6 c7 ksel6 calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKP6 c7 kselb6 calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKN0 c7 ksel0 caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKN0 c7 kselb0 caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKN1 c6 ksel1 caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKN1 c6 kselb1 caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKN2 c5 ksel2 caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKN2 c5 kselb2 caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKN3 c4 ksel3 caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKN3 c4 kselb3 caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKN4 c3 ksel4 caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKN4 c3 kselb4 caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKN5 c2 ksel5 caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKN5 c2 kselb5 caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNKN6 c1 ksel6 caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPKN6 c1 kselb6 caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
* idle: calp and caln held at the centre c4 while no ksel is high (idle = AND of kselb0..6)
NPD0 nd4 kselb0 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPD1 nd4 kselb1 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPD2 nd4 kselb2 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPD3 nd4 kselb3 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NND0 nd4 kselb0 xd1 vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NND1 xd1 kselb1 xd2 vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NND2 xd2 kselb2 xd3 vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NND3 xd3 kselb3 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPD4 nd3 kselb4 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPD5 nd3 kselb5 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPD6 nd3 kselb6 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NND4 nd3 kselb4 xd4 vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NND5 xd4 kselb5 xd5 vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NND6 xd5 kselb6 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPO1 xo1 nd4 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPO2 idle nd3 xo1 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNO1 idle nd4 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNO2 idle nd3 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPII idleb idle vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNII idleb idle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNIP c4 idle calp vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPIP c4 idleb calp vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNIN c4 idle caln vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPIN c4 idleb caln vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
* pair decoupling
CDP calp vss {1p*cscale}
CDN caln vss {1p*cscale}
* span decoder: s0b, s1b; sel0..sel3 = NOR2 of the span bits or their inverses (one-hot)
NPI0 s0b span0 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNI0 s0b span0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPI1 s1b span1 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNI1 s1b span1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA0 na0 span1 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB0 sel0 span0 na0 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA0 sel0 span1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB0 sel0 span0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA1 na1 span1 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB1 sel1 s0b na1 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA1 sel1 span1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB1 sel1 s0b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA2 na2 s1b vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB2 sel2 span0 na2 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA2 sel2 s1b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB2 sel2 span0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPA3 na3 s1b vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPB3 sel3 s0b na3 vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNA3 sel3 s1b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNB3 sel3 s0b vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
* select inverses
NPKI0 kselb0 ksel0 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNKI0 kselb0 ksel0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPKI1 kselb1 ksel1 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNKI1 kselb1 ksel1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPKI2 kselb2 ksel2 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNKI2 kselb2 ksel2 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPKI3 kselb3 ksel3 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNKI3 kselb3 ksel3 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPKI4 kselb4 ksel4 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNKI4 kselb4 ksel4 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPKI5 kselb5 ksel5 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNKI5 kselb5 ksel5 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPKI6 kselb6 ksel6 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNKI6 kselb6 ksel6 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPSI0 selb0 sel0 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNSI0 selb0 sel0 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPSI1 selb1 sel1 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNSI1 selb1 sel1 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPSI2 selb2 sel2 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNSI2 selb2 sel2 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPSI3 selb3 sel3 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNSI3 selb3 sel3 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
* wire load, one a net
CW1 calp vss {cwire}
CW2 caln vss {cwire}
CW3 span0 vss {cwire}
CW4 span1 vss {cwire}
CW5 ksel0 vss {cwire}
CW6 ksel1 vss {cwire}
CW7 ksel2 vss {cwire}
CW8 ksel3 vss {cwire}
CW9 ksel4 vss {cwire}
CW10 ksel5 vss {cwire}
CW11 ksel6 vss {cwire}
CW12 kselb0 vss {cwire}
CW13 kselb1 vss {cwire}
CW14 kselb2 vss {cwire}
CW15 kselb3 vss {cwire}
CW16 kselb4 vss {cwire}
CW17 kselb5 vss {cwire}
CW18 kselb6 vss {cwire}
CW19 sel0 vss {cwire}
CW20 sel1 vss {cwire}
CW21 sel2 vss {cwire}
CW22 sel3 vss {cwire}
CW23 selb0 vss {cwire}
CW24 selb1 vss {cwire}
CW25 selb2 vss {cwire}
CW26 selb3 vss {cwire}
CW27 s0b vss {cwire}
CW28 s1b vss {cwire}
CW29 na0 vss {cwire}
CW30 na1 vss {cwire}
CW31 na2 vss {cwire}
CW32 na3 vss {cwire}
CW33 c1 vss {cwire}
CW34 c2 vss {cwire}
CW35 c3 vss {cwire}
CW36 c4 vss {cwire}
CW37 c5 vss {cwire}
CW38 c6 vss {cwire}
CW39 c7 vss {cwire}
CW40 p2 vss {cwire}
CW41 p3 vss {cwire}
CW42 p4 vss {cwire}
CW43 p5 vss {cwire}
CW44 p6 vss {cwire}
CW45 p8 vss {cwire}
CW46 p9 vss {cwire}
CW47 p10 vss {cwire}
CW48 p12 vss {cwire}
CW49 p15 vss {cwire}
CW50 m2 vss {cwire}
CW51 m3 vss {cwire}
CW52 m4 vss {cwire}
CW53 m5 vss {cwire}
CW54 m6 vss {cwire}
CW55 m8 vss {cwire}
CW56 m9 vss {cwire}
CW57 m10 vss {cwire}
CW58 m12 vss {cwire}
CW59 m15 vss {cwire}
CW60 nd4 vss {cwire}
CW61 nd3 vss {cwire}
CW62 xd1 vss {cwire}
CW63 xd2 vss {cwire}
CW64 xd3 vss {cwire}
CW65 xd4 vss {cwire}
CW66 xd5 vss {cwire}
CW67 xo1 vss {cwire}
CW68 idle vss {cwire}
CW69 idleb vss {cwire}
.ends cal_ref

* strongarm: four-input StrongARM comparator of the flash, PMOS input, with offset trim (ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: inp inn      held signal from the track-and-hold, common mode about 0.25 to 0.29 V (the th bench's held
*                     common mode with its input at 0.50 V: 0.269 / 0.269 / 0.277 V at tt / ss / ff with the
*                     80-fin followers; in the lane the input sits at 0.7157*vdd, 0.476 V at ss; designed for
*                     0.12-0.32 V)
*        refp refn    ladder taps t(4+k), t(4-k), about the ladder's centre t4 (0.266 / 0.253 / 0.279 V at
*                     tt / ss / ff, the ladder bench: 0.38*vdd), on the held common mode
*        ck           strobe, 0 to vdd: reset while 0, decides on the rising edge
*        trim0..trim5 6-bit two's-complement offset trim, trim5 the sign, trim0 the LSB, static 0 or vdd;
*                     code 0 adds no offset; a positive code raises the threshold. Step: about 4.3 mV
*                     (mean of codes -8..+8, comparator bench, tt, schematic), range -137 to +134 mV;
*                     these hold with each line held by an ideal source, and driven by a logic gate
*                     (as in use) they do not: see "Trim" below.
*        outp outn    active-low decision: both at vdd while ck = 0; after ck rises outn falls if
*                     inp - inn > refp - refn, else outp falls (to the sr_latch's s_n = outn, r_n = outp)
*        vdd vss
* No extra ports.
*
* Topology (a StrongARM turned upside down, for the low input common mode):
*   ck -> inverter (NPC/NNC) -> ckb, the internal inverse of ck.
*   Tail switch NPT (PMOS, gate ckb) from vdd to tail. Two input pairs in parallel from tail:
*     side a: NP1 (inp) and NP2 (refn) into xa;  side b: NP3 (inn) and NP4 (refp) into xb,
*   so side a carries less current when inp + refn > inn + refp, i.e. inp - inn > refp - refn.
*   Cross-coupled latch: PMOS NP5 (xa -> oa, gate ob), NP6 (xb -> ob, gate oa); NMOS NN5 (oa, gate ob),
*   NN6 (ob, gate oa) to vss. Reset NMOS NR1..NR4 (gate ckb) hold xa, xb, oa, ob at 0 while ck = 0.
*   After ck rises the side with more current charges its x node and then its o node first; the NMOS pair
*   regenerates: the winning o node goes to vdd, the other to 0. With inp - inn above the threshold side b
*   wins, ob rises, and the output inverter NPO2/NNO2 pulls outn low; outp = NOT(oa). Once decided no
*   static current flows (xa, xb and the winning o node sit at vdd, the tail switch carries nothing).
* Trim: PMOS varactors (gate on the internal node, source and drain on a trim line). With the line at vdd
*   the channel is inverted while the node is low (the integration phase), about 0.066 fF a fin; with the
*   line at 0 it is off, about 0.023 fF a fin (overlap and fringe), so each fin switches about 0.043 fF.
*   trim0..trim4 drive 1, 2, 4, 8, 16 fins on xb (slowing side b raises the threshold), trim5 drives 32
*   fins on xa (the sign bit's weight -32), so the added capacitance difference xb - xa is the two's-
*   complement value in fins and, with every line held stiff, the threshold is monotonic in the code. A
*   1-fin dummy varactor on xb with its line at vss makes both nodes carry 32 fins, so code 0 is balanced.
*   No logic is needed, so the 28 comparators add no static gates to the lane. The step is not uniform:
*   the capacitance that a negative code adds on both sides lowers the sensitivity near zero, and each
*   added fin counts less as the node gets heavier.
*   Stiff lines: every figure of this "Trim" (the curve, its steps and DNL, code 0's balance, the range and
*   the scales at the references) holds with each trim line held by an ideal source, as every bench holds
*   them (the comparator bench's pulse sources; the slice, lane and power decks tie each line to the supply
*   or to ground). Driven by a logic gate, as in use (the register block's trim bits), a line is not stiff: each
*   varactor's source and drain sit on its line, so the channel charge that the integrating node draws moves
*   the line, and the sign bit's 32 fins on trim5 move it unlike the other 31 fins spread over trim0..trim4.
*   So driven, the trim fails these figures: the step from code -1 to code 0 moves the threshold back, and
*   code 0 is off balance (the design-failure note "The trim's figures hold only with stiff trim lines";
*   the benches that sign the trim off still hold the lines stiff).
*   Threshold against code (the comparator bench at tt, schematic, every device with its
*   junctions, `signoff sim signoff/idryx.toml comparator --corner tt`: all 64 codes, one bisection each of
*   10 steps to 0.39 mV at a 2.5 ps step ceiling; the model's trim curve interpolates 15 of them):
*     -32 -137.3, -24 -93.6, -16 -57.6, -8 -26.8, -4 -13.1, -2 -6.4, -1 -3.3, 0 -0.2, +1 5.7, +2 11.1,
*     +4 21.7, +8 41.6, +16 77.1, +24 108.8, +31 133.8 mV: monotonic at every code, steps from 3.1 mV
*     (just below zero) to 5.9 mV (0 to +1, and at -32), mean 4.30 mV over the whole range; the most
*     negative DNL at a major carry (a step where two or more bits change) is -0.27 of that mean at tt,
*     -0.22 at ss and -0.34 at ff (the same command at those corners), so a trimmed offset is within
*     about 2.9 mV of zero and no code step moves the threshold back (with stiff lines, above).
*     (Searched one code at a time at a 1 ps step ceiling, the curve was 0.7 % wider at its ends:
*     -138.3 to +134.9 mV.) The junctions
*     (architecture, "Junction areas") add about 0.4 fF at zero bias to each of xa and xb (two input
*     drains, a latch PMOS source and a reset drain a side) and about 0.8 fF to the tail, so each
*     varactor fin's 0.043 fF is a smaller part of its node: before they were counted the curve ran
*     from -174.2 to +170.0 mV with a 5.4 mV step. (With pmos_rvt inputs, the first cut, the range was
*     -124 to +121 mV in steps of 2.7 to 5.3 mV, without junctions.)
*   Range: -137 to +134 mV at zero reference (the curve above). At the outer references, where the lane
*   calibrates each comparator, a code moves the threshold further: the lane bench's trim scales (each
*   comparator's step at its reference over this curve's) span 0.95 to 1.94 at tt, 0.84 to 1.80 at ss and
*   0.88 to 1.59 at ff, and those probed at k = +-3 at tt 1.46 to 1.94, so the reach there is about 200 to
*   260 mV and one code about 6 to 8 mV: the step, not the reach, sets the residue there. The lane bench in
*   the sign-off run at 6c3da59 (`signoff run signoff/idryx.toml --release`, schematic, seed 7001, 15 mV a
*   device, each comparator at its own reference, span code 3 / 3 / 2) measured worst untrimmed errors of
*   157.5 / 151.5 / 142.5 mV at tt / ss / ff, the logic's largest codes 21 / 22 / 19 and worst errors after
*   trim of 10.90 / 5.62 / 4.56 mV (the offsets page); at nine seeds (tt, commit dc5028f, the seeds page) no
*   comparator's wanted code lay outside -32..31. (The offset bench, since retired into the lane bench,
*   measured 39.9 / 42.5 / 40.1 mV sigma at zero reference in the sign-off run of c4db92e, before the
*   junctions were counted; the model bench draws 33 mV sigma, model/lanespec.py, the first cut's estimate,
*   not measured.)
* Reference: a four-input comparator decides inp - inn against refp - refn only while its two pairs'
*   devices match; at the outer references (up to 120 mV a side) one device of each pair carries most of
*   the current, so a comparator's offset and its trim's shift there differ from those at zero reference,
*   where the calibration trims it (errors of up to 50 to 90 mV at span code 3 with 15 mV a device; the
*   design-failure note "The lane with mismatch: a data slicer's threshold away from the one its trim was
*   found for"). Without mismatch the threshold is 1.013 to 1.014 times the reference pair from 40 to
*   240 mV (an exploratory bisection of the comparator bench with the first cut's rvt inputs, tt).
* Sizes and why:
*   Input devices NP1..NP4: pmos_slvt, 4 fins. At 0.22 V on the gates (vdd 0.7 V, tail about 0.65 V) they
*     run at about 0.43 V source-gate. The first cut used pmos_rvt for its higher gm per unit current
*     (more gain in front of the latch, so the PMOS latch pair's mismatch counted less); with mismatch the
*     rvt pair's weak device nears cut-off at the outer references, where the threshold then follows one
*     device pair's mismatch. slvt's extra drive keeps both devices of a pair conducting further (the rms
*     threshold error at the references of one slice fell from 44 to 38 mV in an exploratory bisection at
*     tt), decides faster (32.7 against 40.7 ps) and gives a coarser trim step (5.4 against 3.9 mV; both
*     comparisons before the junctions were counted).
*   Tail NPT: pmos_slvt, 10 fins, so that the tail sits at about 0.63-0.67 V while the 16 input fins draw
*     (tt), leaving the inputs their source-gate drive.
*   Latch: NP5/NP6 pmos_slvt 2 fins, NN5/NN6 nmos_slvt 2 fins: small, so the regeneration is fast (the o
*     nodes carry the output inverters and the other pair's gates) and the o nodes are light.
*   Reset NR1..NR4: nmos_lvt, 1 fin: they have the whole 250 ps low phase to clear the nodes.
*   Clock inverter: nmos_lvt and pmos_lvt, 3 fins each (6 fins of load on ck, as the clock buffer
*     assumes); it drives the 10-fin tail switch and the four reset gates.
*   Output inverters: pmos_lvt 1 fin, nmos_lvt 2 fins: the falling output is the decision, and the losing
*     o node's short rise (under 0.3 V) only dips its output to about 0.66 V, far from the latch's switching.
*   Decision: 41.6 ps from ck (50 %) to the falling output (50 %) at 2 mV overdrive at tt, code 0, within the
*     125 ps between the strobe and the return to track (the comparator bench,
*     `signoff sim signoff/idryx.toml comparator --corner tt`, schematic, every device with its junctions;
*     52.1 ps to the SR latch's output; 32.7 and 41.6 ps before the junctions were counted).
*   Kickback: 5.9 mV on one input held alone by 15 fF (the comparator bench's cmp_kick_mv in the sign-off run
*     at 6c3da59: 5.9 / 5.1 / 7.3 mV at tt / ss / ff; 5.93 mV before the junctions were counted; 4.5 mV with the
*     first cut's rvt inputs), nearly all common mode: the tail's swing from about 0.30 V in reset to vdd,
*     through the gate-source capacitance of both pairs. In the lane an input is a track-and-hold's hold node
*     (10 fF, th_slice) shared by the seven comparators, which strobe together: there the held common mode rises
*     by about 42 mV and stays until the track returns, while the held differential moves by under 0.01 mV at
*     zero input and by -6.6 mV at +95 mV (an exploratory deck of one adc_slice with bench clocks, the ladder at
*     span code 3, nominal devices, trims at 0, tt, schematic, at f395bd2; tail 0.30 V in reset with the held
*     common mode at 0.230 V). The comparators decide while the kick is under way, so it enters their
*     thresholds; the calibration, made through the same hold node, includes it.
*   Power: about 12.7 uA from vdd at 2 GHz at tt, with its latch (8.9 uW; the same run), so 28 comparators
*     draw about 0.25 mW (9.6 uA before the junctions were counted, whose charge each strobe now moves).
*   Every net other than vdd and vss carries one {cwire} capacitor to vss.
.include junctions.inc
.subckt strongarm inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss
* clock inverter
NPC ckb ck vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
NNC ckb ck vss vss nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
* tail
NPT tail ckb vdd vdd pmos_slvt nfin=10 l=20n asej={jn_area(10)} adej={jn_area(10)} psej={jn_perim(10)} pdej={jn_perim(10)}
* input pairs: side a = inp, refn ; side b = inn, refp
NP1 xa inp tail vdd pmos_slvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NP2 xa refn tail vdd pmos_slvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NP3 xb inn tail vdd pmos_slvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NP4 xb refp tail vdd pmos_slvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
* cross-coupled
NP5 oa ob xa vdd pmos_slvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NP6 ob oa xb vdd pmos_slvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NN5 oa ob vss vss nmos_slvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NN6 ob oa vss vss nmos_slvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
* reset
NR1 xa ckb vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NR2 xb ckb vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NR3 oa ckb vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NR4 ob ckb vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
* output inverters
NPO1 outp oa vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNO1 outp oa vss vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPO2 outn ob vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNO2 outn ob vss vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
* trim varactors: gate on the internal node, source and drain on the trim line (bulk vdd)
NV0 trim0 xb trim0 vdd pmos_slvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NV1 trim1 xb trim1 vdd pmos_slvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NV2 trim2 xb trim2 vdd pmos_slvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NV3 trim3 xb trim3 vdd pmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NV4 trim4 xb trim4 vdd pmos_slvt nfin=16 l=20n asej={jn_area(16)} adej={jn_area(16)} psej={jn_perim(16)} pdej={jn_perim(16)}
NVD vss xb vss vdd pmos_slvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NV5 trim5 xa trim5 vdd pmos_slvt nfin=32 l=20n asej={jn_area(32)} adej={jn_area(32)} psej={jn_perim(32)} pdej={jn_perim(32)}
CW1 inp vss {cwire}
CW2 inn vss {cwire}
CW3 refp vss {cwire}
CW4 refn vss {cwire}
CW5 ck vss {cwire}
CW6 trim0 vss {cwire}
CW7 trim1 vss {cwire}
CW8 trim2 vss {cwire}
CW9 trim3 vss {cwire}
CW10 trim4 vss {cwire}
CW11 trim5 vss {cwire}
CW12 outp vss {cwire}
CW13 outn vss {cwire}
CW14 ckb vss {cwire}
CW15 tail vss {cwire}
CW16 xa vss {cwire}
CW17 xb vss {cwire}
CW18 oa vss {cwire}
CW19 ob vss {cwire}
.ends strongarm

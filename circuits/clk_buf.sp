* clk_buf: local CMOS buffer for one bench clock phase, both polarities (ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: in        a 2 GHz, 0-to-vdd bench phase with about 20 ps edges through a source impedance
*        out       same polarity as in
*        outb      inverted
*        vdd vss
* No extra ports.
*
* Topology: two paths from in, each ending in a driver, with out and outb pulled into step by
* cross-coupled inverters:
*   outb path: in -> inverter I1 -> a1 -> inverter I2 -> a2 -> driver I3 -> outb    (three inversions)
*   out path:  in -> TG T1 (always on) -> b1 -> inverter I4 -> b2 -> driver I5 -> out (two inversions)
*   The TG stands in for I1's delay so that both paths have three stages; X1/X2 (between a2 and b2) and
*   X3/X4 (between outb and out) are small cross-coupled inverters that pull the two paths' edges together,
*   so that out and outb cross within a few ps (they drive the two gates of a switch, or a switch and its
*   dummy).
* Sizes and why (pmos_lvt gives about 80 % of nmos_lvt's current a fin, so pull-ups get more fins):
*   I1: nmos 2, pmos 2 and T1: nmos 2, pmos 2. Small, so that the bench source sees about 1 fF.
*     T1's resistance (about 1.5 kOhm) into I4's gate delays b1 by about one inverter delay of I1.
*   I2, I4: nmos 2, pmos 3, a fan-out of about two and a half from the first stage; the extra pull-up fin
*     evens the two paths' rising and falling delays (with pmos 2 the out/outb skew was 3.7 ps).
*   I3, I5: nmos 4, pmos 6. The heaviest load is the comparator clock: seven StrongARM ck inputs of
*     6 fins each (about 2.8 fF of gate) plus their wires; at the first cut's bench load (42 fins and about
*     1 fF of route on both outputs, no junctions) this gave 20-80 % edges of about 9 ps (fall) and 11 ps
*     (rise) at tt and 12 to 14 ps at ss. Drivers of nmos 8, pmos 10 gave 6 ps edges, faster than the
*     10 to 15 ps first aimed for, at twice the input load. The track-and-hold clock (switches and
*     dummies) sees faster edges still.
*   X1, X2: nmos 1, pmos 1 (half of I2/I4, so that they align without fighting the edge for long);
*   X3, X4: nmos 2, pmos 2 (half of the drivers' nmos).
*   Every transistor carries its source and drain junctions by the project's rule (architecture,
*     "Junction areas").
* Measured (`signoff sim signoff/idryx.toml clk --corner tt`, schematic, the clk bench at the lane's two
*   loads from adc_slice and its children, both buffers on one 100 ohm source as each bench phase drives a
*   sampling buffer and a strobe buffer in rx_lane, every device with its junctions; commit 97b9c3b):
*   track-and-hold clock (out: the two 24-fin sampling switches' gates, 48 fins; outb: the two 12-fin
*     dummies' gates, 24 fins; the lane's two {cwire} a net): delay 24.2 ps falling (the sampling edge;
*     30.4 ps at ss, 20.5 ps at ff), 21.4 ps rising; out/outb skew 2.5 ps; out's edges 7.4 ps (fall) and
*     8.4 ps (rise); 14.6 uA at 2 GHz (all corners run; the sizes below are unchanged). At the first cut's
*     16-fin switches (32 and 16 fins; commit 97b9c3b): 22.8 ps falling (28.7 ps at ss, 19.1 ps at ff),
*     20.7 ps rising, skew 1.6 ps, edges 6.5 and 7.1 ps, 13.2 uA (9.3 uW). With each buffer on its own 100 ohm (the bench's first cut,
*     half the lane's load on the source) the falling delay was 22.75 / 28.66 / 19.12 ps at tt / ss / ff,
*     now 22.77 / 28.69 / 19.13 ps: one buffer's input is about 1 fF, so the second one slows the pin's edge
*     little. From the source's 50 % crossing (the instant that the lane deck places) to out's: 22.88 ps with
*     one buffer on the source, 23.01 ps with two (tt; edited copies of the bench's deck with one more
*     measurement, not kept). Without the junctions, at the first cut's loads: 19.1 and 17.0 ps, skew 1.8 ps, 5.0 and 5.7 ps.
*   comparator strobe (out: seven 6-fin StrongARM clock inverters, 42 fins, and eight {cwire}; outb: one
*     {cwire}): delay 23.3 ps rising (the comparators fire), edges 9.6 ps (fall) and 9.1 ps (rise); without
*     the junctions 19.5 ps, 8.2 and 7.8 ps.
*   Every net other than vdd and vss carries one {cwire} capacitor to vss.
.include junctions.inc
.subckt clk_buf in out outb vdd vss
* outb path
NP1 a1 in vdd vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NN1 a1 in vss vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NP2 a2 a1 vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
NN2 a2 a1 vss vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NP3 outb a2 vdd vdd pmos_lvt nfin=6 l=20n asej={jn_area(6)} adej={jn_area(6)} psej={jn_perim(6)} pdej={jn_perim(6)}
NN3 outb a2 vss vss nmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
* out path
NT1N b1 vdd in vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NT1P b1 vss in vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NP4 b2 b1 vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
NN4 b2 b1 vss vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NP5 out b2 vdd vdd pmos_lvt nfin=6 l=20n asej={jn_area(6)} adej={jn_area(6)} psej={jn_perim(6)} pdej={jn_perim(6)}
NN5 out b2 vss vss nmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
* cross-coupled aligners
NPX1 a2 b2 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNX1 a2 b2 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPX2 b2 a2 vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNX2 b2 a2 vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NPX3 outb out vdd vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNX3 outb out vss vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NPX4 out outb vdd vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NNX4 out outb vss vss nmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
* wire load, one a net
CW1 in vss {cwire}
CW2 out vss {cwire}
CW3 outb vss {cwire}
CW4 a1 vss {cwire}
CW5 a2 vss {cwire}
CW6 b1 vss {cwire}
CW7 b2 vss {cwire}
.ends clk_buf

* clk_buf: local CMOS buffer for one bench clock phase, both polarities (ASAP7, 0.7 V).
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
*     about 6 fins each (about 2.8 fF of gate) plus about 1 fF of route; this gives 20-80 % edges of about
*     9 ps (fall) and 11 ps (rise) at tt and 12 to 14 ps at ss. Drivers of nmos 8, pmos 10 gave 6 ps edges,
*     faster than the 10 to 15 ps asked, at twice the input load. The track-and-hold clock (switches and
*     dummies, about 3 fF) sees faster edges still.
*   X1, X2: nmos 1, pmos 1 (half of I2/I4, so that they align without fighting the edge for long);
*   X3, X4: nmos 2, pmos 2 (half of the drivers' nmos).
*   Power: about 16 uA (11 uW) a buffer at tt with the comparator clock load.
*   Every net other than vdd and vss carries one {cwire} capacitor to vss.
.subckt clk_buf in out outb vdd vss
* outb path
NP1 a1 in vdd vdd pmos_lvt nfin=2 l=20n
NN1 a1 in vss vss nmos_lvt nfin=2 l=20n
NP2 a2 a1 vdd vdd pmos_lvt nfin=3 l=20n
NN2 a2 a1 vss vss nmos_lvt nfin=2 l=20n
NP3 outb a2 vdd vdd pmos_lvt nfin=6 l=20n
NN3 outb a2 vss vss nmos_lvt nfin=4 l=20n
* out path
NT1N b1 vdd in vss nmos_lvt nfin=2 l=20n
NT1P b1 vss in vdd pmos_lvt nfin=2 l=20n
NP4 b2 b1 vdd vdd pmos_lvt nfin=3 l=20n
NN4 b2 b1 vss vss nmos_lvt nfin=2 l=20n
NP5 out b2 vdd vdd pmos_lvt nfin=6 l=20n
NN5 out b2 vss vss nmos_lvt nfin=4 l=20n
* cross-coupled aligners
NPX1 a2 b2 vdd vdd pmos_lvt nfin=1 l=20n
NNX1 a2 b2 vss vss nmos_lvt nfin=1 l=20n
NPX2 b2 a2 vdd vdd pmos_lvt nfin=1 l=20n
NNX2 b2 a2 vss vss nmos_lvt nfin=1 l=20n
NPX3 outb out vdd vdd pmos_lvt nfin=2 l=20n
NNX3 outb out vss vss nmos_lvt nfin=2 l=20n
NPX4 out outb vdd vdd pmos_lvt nfin=2 l=20n
NNX4 out outb vss vss nmos_lvt nfin=2 l=20n
* wire load, one a net
CW1 in vss {cwire}
CW2 out vss {cwire}
CW3 outb vss {cwire}
CW4 a1 vss {cwire}
CW5 a2 vss {cwire}
CW6 b1 vss {cwire}
CW7 b2 vss {cwire}
.ends clk_buf

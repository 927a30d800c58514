* sr_latch: NAND set-reset latch that holds a StrongARM decision through the comparator's reset (ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: s_n   active-low set, from strongarm outn (falls when inp - inn > refp - refn)
*        r_n   active-low reset, from strongarm outp
*        q     1 = "above the threshold"; the thermometer bit of its comparator
*        qb    complement of q
*        vdd vss
* No extra ports.
*
* Topology: two cross-coupled NAND2 gates, q = NAND(s_n, qb) and qb = NAND(r_n, q). While the StrongARM
*   resets (ck = 0) both inputs are at vdd and the latch holds; after ck rises one input falls and sets
*   or resets it. The StrongARM never pulls both inputs low at once, so the forbidden state is not met.
*   In each NAND the input from the StrongARM is the NMOS next to the output (NN1, NN3), the fed-back
*   output the one next to vss, so the set path is the PMOS NP1 / NP3 alone, one gate delay.
* Sizes and why:
*   PMOS pmos_lvt 2 fins, NMOS nmos_lvt 3 fins in series: the PMOS sets the rising output that carries
*     the decision (about 10 ps into the capture's few fins of gate plus wire and the other NAND's
*     5 fins of gate), and the stacked NMOS of 3 fins pull the other output down at a similar speed.
*   The input load on the StrongARM's output inverter is 5 fins of gate (about 0.3 fF) plus wire.
*   Power: about 1.5 fF switched at most once a cycle, under 1 uW at 2 GHz at tt.
*   Every transistor carries its source and drain junctions by the project's rule (architecture,
*   "Junction areas").
*   Every net other than vdd and vss carries one {cwire} capacitor to vss.
.include junctions.inc
.subckt sr_latch s_n r_n q qb vdd vss
* q = NAND(s_n, qb)
NP1 q s_n vdd vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NP2 q qb vdd vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NN1 q s_n m1 vss nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
NN2 m1 qb vss vss nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
* qb = NAND(r_n, q)
NP3 qb r_n vdd vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NP4 qb q vdd vdd pmos_lvt nfin=2 l=20n asej={jn_area(2)} adej={jn_area(2)} psej={jn_perim(2)} pdej={jn_perim(2)}
NN3 qb r_n m2 vss nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
NN4 m2 q vss vss nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
* wire load, one a net
CW1 s_n vss {cwire}
CW2 r_n vss {cwire}
CW3 q vss {cwire}
CW4 qb vss {cwire}
CW5 m1 vss {cwire}
CW6 m2 vss {cwire}
.ends sr_latch

* bias_gen: resistor-referenced bias voltages for the CTLE and the track-and-hold followers
* SPDX-License-Identifier: Apache-2.0
* (Idryx, ASAP7, 0.7 V).
*
* Ports: nb_ctle nb_th vdd vss (the specification's block list; no extra ports).
*
* Topology: for each output, a resistor from vdd into a diode-connected nmos_lvt at l=20n, drawn as unit
* instances of nfin=1 in parallel (16 for nb_ctle, 32 for nb_th); the diodes' gate-drain node is the output.
* A consumer mirrors it with nmos_lvt at l=20n and gets about 5 uA a fin from nb_ctle and 2.5 uA a fin from
* nb_th when its drain sits near the diode's Vds (the output voltage, about 0.34 V for nb_ctle at tt). nb_ctle feeds the CTLE's common-mode loop amplifier (its bias sink, which sets the
* amplifier's tail current; the CTLE has no tail transistor); nb_th feeds the four track-and-holds' follower
* tails.
*
* Sizes and reasons:
*   - 5 uA a fin in each diode, the reference of the lane's mirrors (consumers use nmos_lvt at l=20n at
*     about 5 uA a fin). Both outputs are 0.3376 V at tt (op of the front end with four th_slice loads, tt
*     models, 0.7 V, 25 C; with the first cut's CTLE, whose reference divider drew 1.8 uA from nb_ctle,
*     nb_ctle was 0.339 V). The current follows vdd and the resistor's spread (rscale), so it falls at ss
*     (0.665 V, rscale 1.15) and rises at ff: the consumers are sized with that in mind.
*   - 16 units of 1 fin a diode (nb_th: 32, below; 80 uA a branch, R1 = R2 = 4.5 kohm for (0.7 - 0.338) V /
*     80 uA), where the first cut had one instance of 2 fins with 36 kohm (10 uA): the specification's mismatch is 15 mV a
*     device instance whatever its size, and separate units average as one device of 16 times the area
*     (3.75 mV one sigma). The per-fin current, and so each output's voltage, is the first cut's. Figures
*     (exploratory op decks of rx_afe with four th_slice loads, every device drawn by hierarchical name,
*     sigma 15 mV, seeds 7001 to 7040, tt, schematic): nb_ctle's draw moved the first cut's CTLE output
*     common mode by 31 mV one sigma, and 1.8 mV through the second cut's reference (the CTLE now sets its
*     current from a ratio of vdd; nb_ctle sets only its loop amplifier's current: not measured again). nb_th's
*     draw moved all four track-and-holds' held common mode together by 12.6 mV one sigma, now 3.0 mV.
*     Cost: 160 uA in all against 20 uA, 112 uW at tt.
*   - nb_th: 32 diode units at the same 80 uA, 2.5 uA a fin, for the track-and-holds' follower tails of 80
*     fins (200 uA a leg): half the current density of the first cut's 40-fin tails at the same current, so a
*     tail's saturation voltage is lower and the lowest held leg keeps its tail in saturation at ss (the
*     th_slice header). nb_th sits lower than nb_ctle by about the subthreshold step of a halved density.
*   - The two branches are independent so that the track-and-hold's bias does not move with the CTLE's
*     and vice versa.
*   - Every transistor carries its source and drain junctions by the project's rule (architecture,
*     "Junction areas").
.include junctions.inc
.subckt bias_gen nb_ctle nb_th vdd vss
* nb_ctle: 80 uA into 16 diode units of 1 fin
R1 vdd nb_ctle {4.5k*rscale}
ND1 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND2 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND3 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND4 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND5 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND6 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND7 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND8 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND9 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND10 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND11 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND12 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND13 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND14 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND15 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
ND16 nb_ctle nb_ctle vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
* nb_th: 80 uA into 16 diode units of 1 fin
R2 vdd nb_th {4.5k*rscale}
NE1 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE2 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE3 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE4 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE5 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE6 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE7 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE8 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE9 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE10 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE11 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE12 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE13 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE14 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE15 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE16 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE17 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE18 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE19 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE20 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE21 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE22 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE23 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE24 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE25 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE26 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE27 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE28 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE29 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE30 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE31 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NE32 nb_th nb_th vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
Cw1 nb_ctle vss {cwire}
Cw2 nb_th vss {cwire}
.ends bias_gen

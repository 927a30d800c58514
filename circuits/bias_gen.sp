* bias_gen: resistor-referenced bias voltages for the CTLE tails and the track-and-hold followers
* (Idryx, ASAP7, 0.7 V).
*
* Ports: nb_ctle nb_th vdd vss (the specification's block list; no extra ports).
*
* Topology: for each output, a resistor from vdd into a diode-connected nmos_lvt of nfin=2 at l=20n; the
* diode's gate-drain node is the output. A consumer mirrors it with nmos_lvt at l=20n and gets about
* 5 uA a fin when its drain sits near the diode's Vds (the output voltage, about 0.34 V at tt).
*
* Sizes and reasons:
*   - R = 36 kohm: (0.7 - 0.337) V / 36 kohm = 10.1 uA into 2 fins, i.e. 5 uA a fin, the reference of the
*     lane's mirrors (consumers use nmos_lvt at l=20n at about 5 uA a fin). The output is about 0.337 V at tt (op, tt models,
*     0.7 V, 25 C). The current follows vdd and the resistor's spread (rscale), so it falls at ss
*     (0.665 V, rscale 1.15) and rises at ff: the consumers are sized with that in mind.
*   - nfin = 2 for the diode: the lane's mirror reference (5 uA a fin), kept small so that each branch
*     costs only 10 uA (7 uW at tt); the consumers' gate load (hundreds of fins for the CTLE) only slows the
*     node's start-up, which matters nowhere here (static bias).
*   - The two branches are independent so that the track-and-hold's bias does not move with the CTLE's
*     large mirror and vice versa.
.subckt bias_gen nb_ctle nb_th vdd vss
R1 vdd nb_ctle {36k*rscale}
N1 nb_ctle nb_ctle vss vss nmos_lvt nfin=2 l=20n
R2 vdd nb_th {36k*rscale}
N2 nb_th nb_th vss vss nmos_lvt nfin=2 l=20n
Cw1 nb_ctle vss {cwire}
Cw2 nb_th vss {cwire}
.ends bias_gen

* rx_pad: receive pad metal and ESD clamps of both legs (Idryx, ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: padp padn vdd vss (the specification's block list; no extra ports).
*
* Topology, on each leg (padp and padn alike):
*   - a gate-grounded NMOS clamp from the pad to vss (drain at the pad; gate, source and bulk at vss),
*   - a gate-to-vdd PMOS clamp from the pad to vdd (drain at the pad; gate, source and bulk at vdd),
*   - the pad metal as a capacitor to vss,
*   - the estimated wire load {cwire}.
*   The kit netlists offer no diode, so the clamps are off transistors: in normal operation both are off
*   (Vgs = 0) and only their capacitance and leakage are seen.
*
* Sizes and reasons:
*   - Clamps nmos_rvt and pmos_rvt, nfin=600 at l=20n each (about 43 um of effective fin width): a plausible
*     clamp width for a high-speed pad; rvt for the lowest leakage into the termination's common-mode divider.
*     Each clamp carries its drain and source junctions by the project's rule (architecture,
*     "Junction areas": one finger, end diffusions, conservative; a 600-fin clamp drawn in fingers with shared
*     diffusions would carry less). The two clamps together load the pad with 43.31 fF a leg: overlap and
*     fringe 13.54 fF and their drain junctions to vss and to vdd about 29.8 fF (ac run, tt models, 0.7 V,
*     25 C, pad at 0.45 V, 1 to 4 GHz; 42.45 fF with the ss models, 44.18 fF with the ff models, same deck).
*   - Pad metal Cpad = 106.5 fF a leg, so that the leg's total is 106.5 + 43.31 + 0.15 (cwire) = 150.0 fF at
*     tt, the specification's 150 fF of pad and ESD (136.3 fF before the clamps' junctions were counted; the
*     design-failure note "rx_pad: the clamps' junctions took the pad past 150 fF"). Measured: an ac run of
*     this cell alone (tt models, 0.7 V, 25 C, rscale = cscale = 1, cwire = 0.15 fF, padp driven at 0.45 V
*     dc, 1 to 4 GHz) gives 149.96 fF on each leg, flat with frequency (schematic). The metal scales with
*     cscale over corners.
.include junctions.inc
.subckt rx_pad padp padn vdd vss
* ESD clamps, leg p
N1 padp vss vss vss nmos_rvt nfin=600 l=20n asej={jn_area(600)} adej={jn_area(600)} psej={jn_perim(600)} pdej={jn_perim(600)}
N2 padp vdd vdd vdd pmos_rvt nfin=600 l=20n asej={jn_area(600)} adej={jn_area(600)} psej={jn_perim(600)} pdej={jn_perim(600)}
* ESD clamps, leg n
N3 padn vss vss vss nmos_rvt nfin=600 l=20n asej={jn_area(600)} adej={jn_area(600)} psej={jn_perim(600)} pdej={jn_perim(600)}
N4 padn vdd vdd vdd pmos_rvt nfin=600 l=20n asej={jn_area(600)} adej={jn_area(600)} psej={jn_perim(600)} pdej={jn_perim(600)}
* pad metal
C1 padp vss {106.5f*cscale}
C2 padn vss {106.5f*cscale}
* wire loads
Cw1 padp vss {cwire}
Cw2 padn vss {cwire}
.ends rx_pad

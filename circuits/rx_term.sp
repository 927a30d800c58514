* rx_term: 50 ohm a leg to the centre tap, with the centre tap's common-mode bias (Idryx, ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: padp padn vcm vdd vss (the specification's block list; no extra ports).
*
* Topology:
*   - R1 from padp and R2 from padn to the centre tap vcm, 50 ohm each: the 100 ohm differential termination.
*     For a differential signal vcm is a virtual ground, so each leg sees 50 ohm.
*   - vcm biased by a resistor divider from vdd (R3 to vdd, R4 to vss) to the CTLE's input common mode,
*     target 0.45 V (architecture, "Signal path and levels"): 0.7 * 20k / (11k + 20k) = 0.452 V at tt.
*     The channel is AC-coupled in the bench, so no dc flows in R1 and R2 and vcm sets the pads' common mode
*     and the CTLE's gate bias. vcm = 0.452 V at tt (op of rx_afe, tt models, 0.7 V).
*   - C1 decouples vcm to vss (4 pF): with the divider's 7.1 kohm Thevenin resistance this sets a corner
*     near 5.6 MHz, and at 10 MHz and above the centre tap is held within a few ohms of ground for any
*     common-mode residue. Ideal with cscale, as the specification's passives are.
*
* Sizes and reasons:
*   - 50 ohm: the specification's termination, spread with rscale (15 % over corners). The return loss
*     row (at least 10 dB to 4 GHz) holds at every corner with rx_pad and the CTLE in place: worst
*     19.6 dB at tt, 16.8 dB at ss (57.5 ohm, 172 fF), 18.9 dB at ff (42.5 ohm), all at 4 GHz
*     (`signoff sim signoff/idryx.toml rl --corner tt|ss|ff`, schematic).
*   - Divider 11k / 20k: 22.6 uA from vdd (16 uW at tt), small next to the CTLE, and stiff against the
*     clamps' leakage (nA) and the CTLE's gate leakage. The ratio tracks vdd: vcm = 0.429 V at ss (0.665 V)
*     and 0.474 V at ff (0.735 V) (op of rx_afe with each corner's models); rscale cancels in the ratio.
.subckt rx_term padp padn vcm vdd vss
R1 padp vcm {50*rscale}
R2 padn vcm {50*rscale}
R3 vdd vcm {11k*rscale}
R4 vcm vss {20k*rscale}
C1 vcm vss {4p*cscale}
Cw1 padp vss {cwire}
Cw2 padn vss {cwire}
Cw3 vcm vss {cwire}
.ends rx_term

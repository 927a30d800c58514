* rx_term: 50 ohm a leg to the centre tap, with the centre tap's common-mode bias (Idryx, ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: padp padn vcm vdd vss (the specification's block list; no extra ports).
*
* Topology:
*   - R1 from padp and R2 from padn to the centre tap vcm, 50 ohm each: the 100 ohm differential termination.
*     For a differential signal vcm is a virtual ground, so each leg sees 50 ohm.
*   - vcm biased by a resistor divider from vdd (R3 to vdd, R4 to vss), 0.7 * 200k / (110k + 200k) = 0.452 V
*     open, with a Thevenin resistance of 71 kohm: the CTLE's common-mode loop pulls its output current
*     (about 1 uA at tt) through it and sets vcm where the CTLE's pair carries its designed current (0.372 V at tt,
*     0.351 V at ss, 0.384 V at ff: the ctle bench's term_vcm_v). The channel is AC-coupled in the bench, so no
*     dc flows in R1 and R2, and vcm sets the pads' common mode and the CTLE's gate bias.
*   - C1 decouples vcm to vss (4 pF): at 10 MHz and above the centre tap is held within a few ohms of ground
*     for any common-mode residue; with the divider's 71 kohm and the loop's output resistance it is the
*     loop's dominant pole when the pads see no coupling capacitors (the ctle cell's header, its loop).
*     Ideal with cscale, as the specification's passives are.
*
* Sizes and reasons:
*   - 50 ohm: the specification's termination, spread with rscale (15 % over corners). The return loss
*     row (at least 10 dB to 4 GHz) holds at every corner with rx_pad and the CTLE in place: worst
*     17.9 dB at tt, 16.0 dB at ss (57.5 ohm), 17.5 dB at ff (42.5 ohm), all at 4 GHz
*     (`signoff sim signoff/idryx.toml rl --corner tt|ss|ff`, schematic).
*   - Divider 110k / 200k: 2.3 uA from vdd (1.6 uW at tt). It was 11k / 20k (7.1 kohm) while the CTLE's
*     tails set its current and vcm was a plain ratio of vdd; the loop now needs a source resistance high
*     against which its few uA move vcm by tens of mV, and still low against the clamps' leakage (nA) and the
*     CTLE's gate leakage. rscale cancels in the ratio.
.subckt rx_term padp padn vcm vdd vss
R1 padp vcm {50*rscale}
R2 padn vcm {50*rscale}
R3 vdd vcm {110k*rscale}
R4 vcm vss {200k*rscale}
C1 vcm vss {4p*cscale}
Cw1 padp vss {cwire}
Cw2 padn vss {cwire}
Cw3 vcm vss {cwire}
.ends rx_term

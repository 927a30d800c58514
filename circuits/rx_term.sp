* rx_term: 50 ohm a leg to the centre tap, with the centre tap's common-mode bias (Idryx, ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: padp padn vcm vdd vss (the specification's block list), then tapp tapn: the taps halfway along each
*   leg, which feed the CTLE's gates (the block list allows ports after its own where the design needs them).
*
* Topology:
*   - Each leg is two resistors in series, R1A from padp to tapp and R1B from tapp to the centre tap vcm (R2A,
*     R2B on padn), 25 ohm each: 50 ohm a leg, the 100 ohm differential termination. For a differential
*     signal vcm is a virtual ground, so each leg sees 50 ohm and each tap carries half of its pad's signal.
*   - Why the CTLE reads the taps and not the pads (the design-failure note "The front end compressed the
*     outer PAM4 levels"): the CTLE's input pair runs in weak inversion and its degeneration is bypassed by its
*     capacitors across the data band, so its linear range is a few tens of mV against about +-0.33 V of
*     differential swing at the pads after the long channel; the outer PAM4 levels came out at 0.67 to 0.78 of
*     the inner spacing. Half the swing at the gates (the cubic term a quarter) with twice the load resistance
*     in the CTLE (the same gain) keeps the levels within a few % of linear; the pair's gate capacitance now
*     hangs behind 25 ohm instead of on the pad, which also raises the return loss.
*   - vcm biased by a resistor divider from vdd (R3 to vdd, R4 to vss), 0.7 * 200k / (110k + 200k) = 0.452 V
*     open, with a Thevenin resistance of 71 kohm: the CTLE's common-mode loop pulls its output current
*     (about 1 uA at tt) through it and sets vcm where the CTLE's pair carries its designed current (0.339 V at
*     tt, 0.320 V at ss, 0.349 V at ff: the ctle bench's term_vcm_v). The channel is AC-coupled in the bench, so
*     no dc flows in the legs, and vcm sets the pads', the taps' and so the CTLE's gate bias.
*   - C1 decouples vcm to vss (4 pF): at 10 MHz and above the centre tap is held within a few ohms of ground
*     for any common-mode residue; with the divider's 71 kohm and the loop's output resistance it is the
*     loop's dominant pole when the pads see no coupling capacitors (the ctle cell's header, its loop).
*     Ideal with cscale, as the specification's passives are.
*
* Sizes and reasons:
*   - 2 x 25 ohm a leg: the specification's 50 ohm, spread with rscale (15 % over corners). The tap at half
*     is set by the CTLE's loads: the same gain needs loads of 1 / (tap ratio) times the first cut's 90 ohm,
*     and the drop across them takes the pair's headroom (160 ohm at this tap, about 0.7 dB short of that
*     gain; the ctle cell's header gives its headroom at every corner). A deeper tap would need loads beyond
*     what the pair's headroom at ss allows (by that arithmetic; not simulated). The return loss row (at
*     least 10 dB to 4 GHz) holds at every corner with rx_pad and the CTLE in place: worst 19.5 dB at tt,
*     17.1 dB at ss, 18.5 dB at ff, all at 4 GHz (17.9 / 16.0 / 17.5 dB with the gates on the pads; `signoff
*     sim signoff/idryx.toml rl --corner tt|ss|ff`, schematic).
*   - Divider 110k / 200k: 2.3 uA from vdd (1.6 uW at tt). It was 11k / 20k (7.1 kohm) while the CTLE's
*     tails set its current and vcm was a plain ratio of vdd; the loop now needs a source resistance high
*     against which its few uA move vcm by tens of mV, and still low against the clamps' leakage (nA) and the
*     CTLE's gate leakage. rscale cancels in the ratio.
*   - Each tap carries its {cwire}, as every local net does.
.subckt rx_term padp padn vcm vdd vss tapp tapn
R1A padp tapp {25*rscale}
R1B tapp vcm {25*rscale}
R2A padn tapn {25*rscale}
R2B tapn vcm {25*rscale}
R3 vdd vcm {110k*rscale}
R4 vcm vss {200k*rscale}
C1 vcm vss {4p*cscale}
Cw1 padp vss {cwire}
Cw2 padn vss {cwire}
Cw3 vcm vss {cwire}
Cw4 tapp vss {cwire}
Cw5 tapn vss {cwire}
.ends rx_term

* rx_afe: the receive front end, a parent of leaf cells (not a sign-off cell) (Idryx, ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: padp padn outp outn long nb_th vdd vss pchg
*   padp/padn: the pads (AC-coupled channel in the benches); outp/outn: the CTLE outputs, to the four
*   track-and-holds; long: the channel mode (vdd = long setting); nb_th: bias_gen's track-and-hold bias,
*   exported for the four th_slice mirrors. pchg (after the others, as the CTLE has it): the CTLE's precharge
*   at power-up (vdd: the centre tap and the CTLE's outputs held at their bias; 0 in use), from the chip's
*   power-up sequencing.
*
* rx_pad + rx_term + ctle + bias_gen. The termination's centre tap vcm biases the pads and the CTLE's gates
* (0.35 to 0.39 V over the corners), set there by the CTLE's common-mode loop, whose output current flows into
* vcm against rx_term's divider; bias_gen's nb_ctle biases that loop's amplifier. The CTLE's outputs are
* AC-coupled inside it and sit at 0.7157*vdd, the calibration pair's centre. This file holds the parent only:
* the leaf cells come from the sign-off netlist (or the caller's includes), so no leaf file is included here.
* Its inner nets vcm and nb_ctle each carry one {cwire} for the wire between the blocks they join, as every
* local net of a parent does (the leaf cells' own {cwire}s stand for the wiring inside them).
.subckt rx_afe padp padn outp outn long nb_th vdd vss pchg
Xpad padp padn vdd vss rx_pad
Xterm padp padn vcm vdd vss tapp tapn rx_term
Xctle tapp tapn outp outn long nb_ctle vdd vss vcm pchg ctle
Xbias nb_ctle nb_th vdd vss bias_gen
Cw_vcm vcm vss {cwire}
Cw_nb nb_ctle vss {cwire}
Cw_tapp tapp vss {cwire}
Cw_tapn tapn vss {cwire}
.ends rx_afe

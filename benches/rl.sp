* Idryx rl bench: differential return loss at the pad of rx_pad + rx_term, with the CTLE and bias_gen behind
* SPDX-License-Identifier: Apache-2.0
*
* What it measures: the differential input impedance Zdd at the pads (padp - padn), seen through the bench's
* AC coupling, with rx_pad (150 fF of pad and ESD a leg), rx_term (50 ohm a leg to vcm), the CTLE's gates
* (long setting) and bias_gen in place. The port is 100 ohm differential: two 50 ohm sources driven +0.5 and
* -0.5 in ac (1 V differential EMF), each through a 10 nF coupling capacitor (bench parts, as the
* channel's AC coupling). Zero-volt sources at the pads give the leg currents.
*   Zdd = (v(padp) - v(padn)) / ((i_p - i_n) / 2),  S11dd = (Zdd - 100) / (Zdd + 100),
*   return loss = -20 log10 |S11dd|.
* ac from 10 MHz to 4 GHz, 50 points a decade. Figures:
*   min_return_loss_db  the worst (smallest) return loss from 10 MHz to 4 GHz, dB
*   rl_4ghz_db          the return loss at 4 GHz, dB
* The CTLE's precharge input pchg is tied to 0 (the front end in use, its precharge switches off).
* signoff supplies the models, the corner's temperature and parameters (vdd, rscale, cscale, cwire) and the
* cells rx_pad, rx_term, ctle, bias_gen.

Vdd vdd 0 {vdd}
* 100 ohm differential port: two 50 ohm legs, +-0.5 V ac, AC-coupled
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp cp 50
Rsn sn cn 50
Ccp cp ap 10n
Ccn cn an 10n
* current sensors at the pads
Vip ap padp 0
Vin an padn 0
* the cells
Xpad padp padn vdd 0 rx_pad
Xterm padp padn vcm vdd 0 tapp tapn rx_term
Xctle tapp tapn outp outn vdd nb_ctle vdd 0 vcm 0 ctle
Xbias nb_ctle nb_th vdd 0 bias_gen
* the wires that rx_afe and rx_lane give these blocks' nets (rx_afe's Cw_vcm and Cw_nb, rx_lane's Cw_cp and
* Cw_cn on the CTLE outputs): one {cwire} each, so the bench's loads are the lane's at any wire load
Cw_vcm vcm 0 {cwire}
Cw_nb nb_ctle 0 {cwire}
Cw_tapp tapp 0 {cwire}
Cw_tapn tapn 0 {cwire}
Cw_cp outp 0 {cwire}
Cw_cn outn 0 {cwire}
* the CTLE's outputs carry no load for the return loss (its gates isolate them from the pads)
.control
ac dec 50 10e6 4e9
let vd = v(padp) - v(padn)
let id = (i(vip) - i(vin)) / 2
let zdd = vd / id
let s11 = (zdd - 100) / (zdd + 100)
let rl = -20 * log10(mag(s11))
let min_return_loss_db = vecmin(rl)
let rl_4ghz_db = rl[length(rl) - 1]
print min_return_loss_db
print rl_4ghz_db
.endc
.end

* Idryx ctle bench: CTLE gain and boost in both settings, ac, in the front end, loaded by four track-and-holds
* SPDX-License-Identifier: Apache-2.0
*
* Two copies of the front end side by side, one in each setting (suffix _l: long = vdd; _s: short = 0).
* Each: a 50 ohm a leg source, +0.5 / -0.5 V ac (1 V differential EMF), AC-coupled through 10 nF a leg
* (bench parts, as the channel's coupling), into rx_pad, rx_term, ctle and bias_gen; the CTLE's outputs are
* loaded by four th_slice inputs (cal = 0, ck = vdd (tracking), ckb = 0, nbias = this copy's nb_th from
* bias_gen), whose outputs go to 1 Gohm bench resistors only (a dc path for them whether or not
* th_slice holds devices), and by one {cwire} on each output (Cw_cp_*, Cw_cn_*): the wire between the CTLE and
* the four track-and-holds, as rx_lane has it (its Cw_cp, Cw_cn), so the bench's output load is the lane's and
* a run at doubled wire loads (--at cwire=...) moves it. The four track-and-holds' calibration pair (calp_*,
* caln_*, shared as in rx_lane) comes from bench sources at 0.50 V through 15 kOhm with 1 pF on each net
* (cal_ref's output: its largest tap resistance and two TGs, its decoupling) and the lane's wires on the pair
* (rx_lane's Cw_calp, Cw_caln), so that the followers' off calibration TGs see the lane's far side; bench
* parts, not a cal_ref instance, since the lane bench gives every instance of this deck the lane's draws.
* Each CTLE has its own zero-volt sensor in its vdd lead. Each CTLE's precharge input pchg is tied to 0: the
* front end in use, its precharge switches off, at the operating point that every lane run starts from (its
* start from power-up is the record "The front end from power-up", `make startup`).
*
* ac from 10 MHz to 32 GHz, 50 points a decade; 10 MHz stands for dc (the CTLE is dc coupled and its zero
* is near 1 GHz, so its gain at 10 MHz is its dc gain to well under 0.1 dB). Figures:
*   boost_long_db, boost_short_db      |Hc(4 GHz)| / |Hc(10 MHz)| in dB, Hc = v(outp - outn) / v(inp - inn)
*                                      of the CTLE alone (its inputs are the pads)
*   dc_gain_long_db, dc_gain_short_db  |Hc(10 MHz)| in dB
*   peak_freq_long_ghz                 the frequency of the largest |Hc|, long setting, GHz
*   out_cm_v                           the CTLE's output common mode at the operating point, long setting, V
*   term_vcm_v                         the termination's centre tap at the operating point, long setting, V
*   ctle_supply_ua                     the CTLE's current from vdd (bias_gen not included), long setting, uA
* Files written into the run folder (the current directory) by wrdata, for the model:
*   afe_ac_long.txt, afe_ac_short.txt  three columns, no header, one line a frequency:
*                                      frequency (Hz), real part, imaginary part of
*                                      H = v(outp - outn) / (differential EMF of 1 V), the whole front end
*                                      from the source EMF (source 50 ohm a leg, pad, term, ctle, th_slice load),
*                                      10 MHz to 32 GHz, 50 points a decade (log grid).
* signoff supplies the models, the corner's temperature and parameters and the cells.

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------- long setting
Vsp_l sp_l 0 dc 0 ac 0.5
Vsn_l sn_l 0 dc 0 ac -0.5
Rsp_l sp_l cp_l 50
Rsn_l sn_l cn_l 50
Ccp_l cp_l padp_l 10n
Ccn_l cn_l padn_l 10n
Xpad_l padp_l padn_l vdd 0 rx_pad
Xterm_l padp_l padn_l vcm_l vdd 0 tapp_l tapn_l rx_term
Vdc_l vdd vdd_ctle_l 0
Xctle_l tapp_l tapn_l outp_l outn_l vdd nb_ctle_l vdd_ctle_l 0 vcm_l 0 ctle
Xbias_l nb_ctle_l nb_th_l vdd 0 bias_gen
Xth0_l outp_l outn_l vdd 0 t0p_l t0n_l 0 nb_th_l vdd 0 calp_l caln_l th_slice
Xth1_l outp_l outn_l vdd 0 t1p_l t1n_l 0 nb_th_l vdd 0 calp_l caln_l th_slice
Xth2_l outp_l outn_l vdd 0 t2p_l t2n_l 0 nb_th_l vdd 0 calp_l caln_l th_slice
Xth3_l outp_l outn_l vdd 0 t3p_l t3n_l 0 nb_th_l vdd 0 calp_l caln_l th_slice
* the lane's wire from the CTLE outputs to the track-and-holds (rx_lane's Cw_cp, Cw_cn)
Cw_cp_l outp_l 0 {cwire}
Cw_cn_l outn_l 0 {cwire}
* the calibration pair, idle (cal = 0): cal_ref's output stood for by bench parts, and its wires (rx_lane's
* Cw_calp, Cw_caln)
Vcalp_l calps_l 0 0.5
Vcaln_l calns_l 0 0.5
Rcalp_l calps_l calp_l 15k
Rcaln_l calns_l caln_l 15k
Ccalp_l calp_l 0 1p
Ccaln_l caln_l 0 1p
Cw_calp_l calp_l 0 {cwire}
Cw_caln_l caln_l 0 {cwire}
Rt0p_l t0p_l 0 1g
Rt0n_l t0n_l 0 1g
Rt1p_l t1p_l 0 1g
Rt1n_l t1n_l 0 1g
Rt2p_l t2p_l 0 1g
Rt2n_l t2n_l 0 1g
Rt3p_l t3p_l 0 1g
Rt3n_l t3n_l 0 1g

* ---------------------------------------------------------------- short setting
Vsp_s sp_s 0 dc 0 ac 0.5
Vsn_s sn_s 0 dc 0 ac -0.5
Rsp_s sp_s cp_s 50
Rsn_s sn_s cn_s 50
Ccp_s cp_s padp_s 10n
Ccn_s cn_s padn_s 10n
Xpad_s padp_s padn_s vdd 0 rx_pad
Xterm_s padp_s padn_s vcm_s vdd 0 tapp_s tapn_s rx_term
Vdc_s vdd vdd_ctle_s 0
Xctle_s tapp_s tapn_s outp_s outn_s 0 nb_ctle_s vdd_ctle_s 0 vcm_s 0 ctle
Xbias_s nb_ctle_s nb_th_s vdd 0 bias_gen
Xth0_s outp_s outn_s vdd 0 t0p_s t0n_s 0 nb_th_s vdd 0 calp_s caln_s th_slice
Xth1_s outp_s outn_s vdd 0 t1p_s t1n_s 0 nb_th_s vdd 0 calp_s caln_s th_slice
Xth2_s outp_s outn_s vdd 0 t2p_s t2n_s 0 nb_th_s vdd 0 calp_s caln_s th_slice
Xth3_s outp_s outn_s vdd 0 t3p_s t3n_s 0 nb_th_s vdd 0 calp_s caln_s th_slice
* the lane's wire from the CTLE outputs to the track-and-holds (rx_lane's Cw_cp, Cw_cn)
Cw_cp_s outp_s 0 {cwire}
Cw_cn_s outn_s 0 {cwire}
* the calibration pair, idle (cal = 0): cal_ref's output stood for by bench parts, and its wires (rx_lane's
* Cw_calp, Cw_caln)
Vcalp_s calps_s 0 0.5
Vcaln_s calns_s 0 0.5
Rcalp_s calps_s calp_s 15k
Rcaln_s calns_s caln_s 15k
Ccalp_s calp_s 0 1p
Ccaln_s caln_s 0 1p
Cw_calp_s calp_s 0 {cwire}
Cw_caln_s caln_s 0 {cwire}
Rt0p_s t0p_s 0 1g
Rt0n_s t0n_s 0 1g
Rt1p_s t1p_s 0 1g
Rt1n_s t1n_s 0 1g
Rt2p_s t2p_s 0 1g
Rt2n_s t2n_s 0 1g
Rt3p_s t3p_s 0 1g
Rt3n_s t3n_s 0 1g

.control
op
let out_cm_v = (v(outp_l) + v(outn_l)) / 2
let term_vcm_v = v(vcm_l)
let ctle_supply_ua = i(vdc_l) * 1e6
let out_cm_short_v = (v(outp_s) + v(outn_s)) / 2
let ctle_supply_short_ua = i(vdc_s) * 1e6
print out_cm_v
print term_vcm_v
print ctle_supply_ua
print out_cm_short_v
print ctle_supply_short_ua
ac dec 50 10e6 32e9
* the CTLE alone: output over its input (the pads)
let hc_l = (v(outp_l) - v(outn_l)) / (v(tapp_l) - v(tapn_l))
let hc_s = (v(outp_s) - v(outn_s)) / (v(tapp_s) - v(tapn_s))
let hcdb_l = db(hc_l)
let hcdb_s = db(hc_s)
* the whole front end from the 1 V differential EMF
let h_l = v(outp_l) - v(outn_l)
let h_s = v(outp_s) - v(outn_s)
meas ac dc_gain_long_db find hcdb_l at=10e6
meas ac g4_long_db find hcdb_l at=4e9
meas ac dc_gain_short_db find hcdb_s at=10e6
meas ac g4_short_db find hcdb_s at=4e9
meas ac peak_long_db max hcdb_l
meas ac peak_freq_long_hz max_at hcdb_l
let boost_long_db = g4_long_db - dc_gain_long_db
let boost_short_db = g4_short_db - dc_gain_short_db
let peak_freq_long_ghz = peak_freq_long_hz / 1e9
print boost_long_db
print boost_short_db
print dc_gain_long_db
print dc_gain_short_db
print peak_freq_long_ghz
wrdata afe_ac_long.txt h_l
wrdata afe_ac_short.txt h_s
.endc
.end

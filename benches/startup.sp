* Idryx start-up: the front end from power-up, with or without the CTLE's precharge (transient, uic)
* SPDX-License-Identifier: Apache-2.0
*
* The deck of the record "The front end from power-up" (`make startup`, records/startup.py, which runs it
* twice at each corner: pchg_on = 1, the precharge, and pchg_on = 0, none), not a sign-off bench: the front
* end from vdd = 0 against the same deck's operating point at full vdd with pchg = 0 (the lane in use, the
* state that every lane run starts from).
*
* Circuit: the ctle bench's long half. A 50 ohm a leg source at 0 V dc (the transmitter's common mode, as
* in every bench), AC-coupled through 10 nF a leg (bench parts, the channel's coupling: the centre tap's
* load at start-up), into rx_pad, rx_term, ctle (long = vdd) and bias_gen; the CTLE's outputs loaded by four
* th_slice inputs in track (cal = 0, ck = vdd, ckb = 0, nbias = nb_th) with their outputs on 1 Gohm, the
* lane's {cwire} on each output, and the four track-and-holds' calibration pair from bench sources at 0.50 V
* through 15 kOhm with 1 pF and the lane's wires on each net, as the ctle bench has them. The CTLE has its
* own zero-volt sensor in its vdd lead (its current, and while pchg is high the precharge divider's too).
*
* Stimulus: vdd ramps from 0 at t = 0 to its corner value at t_ramp (100 ns); every bench source that sits
* at a level (the calibration pair's 0.50 V; pchg at vdd while high) follows the ramp. With pchg_on = 1,
* pchg is high (vdd) from t = 0 and falls to 0 in t_edge (10 ns) at t_pchg (T1 of the datasheet's start-up
* sequence); with pchg_on = 0 it stays at 0. `op` first solves the operating point at full vdd with pchg = 0
* (the sources' dc values); the transient then starts from every node at 0 V (uic: no operating point) and
* runs to t_stop with steps of at most t_max, Gear's second order: the trapezoidal rule left the precharged
* run's centre tap alternating by about 0.2 mV from step to step after the release at steps of 1 us, never
* damped, and 3 to 30 uV off the Gear run (exploratory decks at ff). One front end a run: two side by side
* in one deck (the ctle bench's arrangement) took the steps down to ns once the second settled, 8 minutes
* for 0.65 ms at ff against 30 s for either alone (exploratory, Gear, 1 us).
*
* Printed (name = number): the operating point at full vdd with pchg = 0: op_vcm_v (the termination's centre
* tap), op_scm_v (the CTLE's sources' common mode, (sp + sn) / 2), op_dcm_v (its drains' common mode),
* op_ocm_v (its outputs' common mode), op_vb_v (the outputs' bias), op_supply_ua (the CTLE's current from
* vdd, bias_gen not included); the stimulus pchg_on_flag, t_pchg_s, t_ramp_s, t_stop_s, t_max_s; and
* startup_tran_done = 1 at the end of the transient.
* File written into the run folder (the current directory) by wrdata: startup_tran.txt, the transient at its
* own time points: a header line of vector names (wr_vecnames), then time, vcm, scm, dcm, ocm, vb (V) and
* supply (A), as above.
* signoff supplies the models, the corner's temperature and parameters and the cells.

.param pchg_on = 1
.param t_ramp = 100n
.param t_pchg = 100u
.param t_edge = 10n
.param t_stop = 2m
.param t_max = 0.5u
.csparam pchg_on = {pchg_on}
.csparam t_ramp = {t_ramp}
.csparam t_pchg = {t_pchg}
.csparam t_stop = {t_stop}
.csparam t_max = {t_max}

Vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vpchg pchg 0 dc 0 pwl(0 0 {t_ramp} {pchg_on * vdd} {t_pchg} {pchg_on * vdd} {t_pchg + t_edge} 0)

Vsp sp 0 0
Vsn sn 0 0
Rsp sp cp 50
Rsn sn cn 50
Ccp cp padp 10n
Ccn cn padn 10n
Xpad padp padn vdd 0 rx_pad
Xterm padp padn vcm vdd 0 tapp tapn rx_term
Vdc vdd vdd_ctle 0
Xctle tapp tapn outp outn vdd nb_ctle vdd_ctle 0 vcm pchg ctle
Xbias nb_ctle nb_th vdd 0 bias_gen
Xth0 outp outn vdd 0 t0p t0n 0 nb_th vdd 0 calp caln th_slice
Xth1 outp outn vdd 0 t1p t1n 0 nb_th vdd 0 calp caln th_slice
Xth2 outp outn vdd 0 t2p t2n 0 nb_th vdd 0 calp caln th_slice
Xth3 outp outn vdd 0 t3p t3n 0 nb_th vdd 0 calp caln th_slice
* the lane's wire from the CTLE outputs to the track-and-holds (rx_lane's Cw_cp, Cw_cn)
Cw_cp outp 0 {cwire}
Cw_cn outn 0 {cwire}
* the calibration pair, idle (cal = 0): cal_ref's output stood for by bench parts, and its wires (rx_lane's
* Cw_calp, Cw_caln)
Vcalp calps 0 dc 0.5 pwl(0 0 {t_ramp} 0.5)
Vcaln calns 0 dc 0.5 pwl(0 0 {t_ramp} 0.5)
Rcalp calps calp 15k
Rcaln calns caln 15k
Ccalp calp 0 1p
Ccaln caln 0 1p
Cw_calp calp 0 {cwire}
Cw_caln caln 0 {cwire}
Rt0p t0p 0 1g
Rt0n t0n 0 1g
Rt1p t1p 0 1g
Rt1n t1n 0 1g
Rt2p t2p 0 1g
Rt2n t2n 0 1g
Rt3p t3p 0 1g
Rt3n t3n 0 1g

.options method=gear
.control
op
let op_vcm_v = v(vcm)
let op_scm_v = (v(xctle.sp) + v(xctle.sn)) / 2
let op_dcm_v = (v(xctle.dp) + v(xctle.dn)) / 2
let op_ocm_v = (v(outp) + v(outn)) / 2
let op_vb_v = v(xctle.vb)
let op_supply_ua = i(vdc) * 1e6
print op_vcm_v
print op_scm_v
print op_dcm_v
print op_ocm_v
print op_vb_v
print op_supply_ua
let pchg_on_flag = pchg_on
let t_pchg_s = t_pchg
let t_ramp_s = t_ramp
let t_stop_s = t_stop
let t_max_s = t_max
print pchg_on_flag
print t_pchg_s
print t_ramp_s
print t_stop_s
print t_max_s
save v(vcm) v(xctle.sp) v(xctle.sn) v(xctle.dp) v(xctle.dn) v(outp) v(outn) v(xctle.vb) i(vdc)
tran $&t_max $&t_stop 0 $&t_max uic
let x_vcm = v(vcm)
let x_scm = (v(xctle.sp) + v(xctle.sn)) / 2
let x_dcm = (v(xctle.dp) + v(xctle.dn)) / 2
let x_ocm = (v(outp) + v(outn)) / 2
let x_vb = v(xctle.vb)
let x_supply = i(vdc)
set wr_singlescale
set wr_vecnames
wrdata startup_tran.txt x_vcm x_scm x_dcm x_ocm x_vb x_supply
echo "startup_tran_done = 1"
.endc
.end

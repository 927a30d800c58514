cal_ref DC bench: the calibration pair at every span code and k, loading the four track-and-holds (cal = vdd)
* SPDX-License-Identifier: Apache-2.0
* Bench (not IP; not in the sign-off configuration). signoff supplies the models, the corner's parameters and
*   the cells in every bench deck; this one is run with the header and cells of a sign-off run's deck ahead of
*   it (the cells cal_ref, th_slice and bias_gen), e.g. those of `signoff sim signoff/idryx.toml th --corner tt`
*   with cal_ref and bias_gen added (docs/calibration.md, "The pair's DC bench", gives the command used).
* Circuit: cal_ref as in rx_lane (span0/span1 from bench sources, ksel0..ksel6 one-hot from bench sources,
*   its own sensed vdd), its pair on four th_slices as the lane's four slices (cal = vdd, ck = vdd (tracking),
*   ckb = 0, the hold nodes to 1 Gohm bench resistors), their follower bias from bias_gen's nb_th, and their
*   CTLE inputs from bench sources through 133 ohm a leg (the CTLE's load resistance) at 0.55 / 0.45 V, a
*   +0.1 V differential that the pair must keep out of the followers' gates. One {cwire} on each pair net (rx_lane's
*   Cw_calp, Cw_caln). Nominal devices, operating points only.
* For each span code sc (n = sc + 2 units a step) and comparator k = -3..3 (ksel(k+3) = vdd), the ideal pair is
*   the string's resistor ratio: calp - caln = 2*k*n*(420/35098)*vdd, centred at (25120/35098)*vdd.
* Figures (name = number):
*   calref_pair_error_uv   worst |calp - caln - ideal| at cal_ref's outputs over the 28 (sc, k), uV
*   calref_gate_error_uv   worst |gp - gn - ideal| at the four track-and-holds' follower gates over the 28, uV
*   calref_cm_error_uv     worst |(calp + caln)/2 - (25120/35098)*vdd| over the 28, uV
*   calref_pair_max_mv     the largest |calp - caln| met (the outermost pair at span code 3: 6*5 units), mV
*   calref_supply_ua       cal_ref's current from vdd (its own sensor), largest over the 28, uA
*   calref_idle_calp_v, calref_idle_caln_v  the pair with every ksel at 0 and cal = 0 (the lane in use), where
*                          cal_ref holds both at its centre, (25120/35098)*vdd, V
Vdd vdd 0 {vdd}
Vdds vdd vddc 0
.param s0=0 s1=0 k0=0 k1=0 k2=0 k3=0 k4=0 k5=0 k6=0 c=1
Vs0 span0 0 {s0*vdd}
Vs1 span1 0 {s1*vdd}
Vk0 ks0 0 {k0*vdd}
Vk1 ks1 0 {k1*vdd}
Vk2 ks2 0 {k2*vdd}
Vk3 ks3 0 {k3*vdd}
Vk4 ks4 0 {k4*vdd}
Vk5 ks5 0 {k5*vdd}
Vk6 ks6 0 {k6*vdd}
Vcal cal 0 {c*vdd}
Xcal calp caln span0 span1 ks0 ks1 ks2 ks3 ks4 ks5 ks6 vddc 0 cal_ref
Cw_calp calp 0 {cwire}
Cw_caln caln 0 {cwire}
* the CTLE's outputs: bench sources through its load resistance, +0.1 V differential
Vcp cps 0 0.55
Vcn cns 0 0.45
Rcp cps cp {133*rscale}
Rcn cns cn {133*rscale}
Xbias nbc nbth vdd 0 bias_gen
Xth0 cp cn vdd 0 h0p h0n cal nbth vdd 0 calp caln th_slice
Xth1 cp cn vdd 0 h1p h1n cal nbth vdd 0 calp caln th_slice
Xth2 cp cn vdd 0 h2p h2n cal nbth vdd 0 calp caln th_slice
Xth3 cp cn vdd 0 h3p h3n cal nbth vdd 0 calp caln th_slice
Rh0p h0p 0 1g
Rh0n h0n 0 1g
Rh1p h1p 0 1g
Rh1n h1n 0 1g
Rh2p h2p 0 1g
Rh2n h2n 0 1g
Rh3p h3p 0 1g
Rh3n h3n 0 1g
.control
let worst_pd = 0
let worst_gd = 0
let worst_cm = 0
let pair_max = 0
let supply_max = 0
let ncases = 0
let b1 = 0
while b1 < 2
  let b0 = 0
  while b0 < 2
    alterparam s0 = $&b0
    alterparam s1 = $&b1
    let nunits = 2*b1 + b0 + 2
    let ii = 0
    while ii < 7
      alterparam k0 = 0
      alterparam k1 = 0
      alterparam k2 = 0
      alterparam k3 = 0
      alterparam k4 = 0
      alterparam k5 = 0
      alterparam k6 = 0
      alterparam k$&ii = 1
      reset
      op
      let vv = v(vdd)
      let ideal = 2*(ii - 3)*nunits*420/35098*vv
      let pd = v(calp) - v(caln)
      let e = abs(pd - ideal)
      if e > worst_pd
        let worst_pd = e
      end
      if abs(pd) > pair_max
        let pair_max = abs(pd)
      end
      let e = abs((v(calp) + v(caln))/2 - 25120/35098*vv)
      if e > worst_cm
        let worst_cm = e
      end
      let e = abs(v(xth0.gp) - v(xth0.gn) - ideal)
      if e > worst_gd
        let worst_gd = e
      end
      let e = abs(v(xth1.gp) - v(xth1.gn) - ideal)
      if e > worst_gd
        let worst_gd = e
      end
      let e = abs(v(xth2.gp) - v(xth2.gn) - ideal)
      if e > worst_gd
        let worst_gd = e
      end
      let e = abs(v(xth3.gp) - v(xth3.gn) - ideal)
      if e > worst_gd
        let worst_gd = e
      end
      let e = i(vdds)
      if e > supply_max
        let supply_max = e
      end
      let ncases = ncases + 1
      let ii = ii + 1
    end
    let b0 = b0 + 1
  end
  let b1 = b1 + 1
end
let calref_cases = ncases
let calref_pair_error_uv = worst_pd*1e6
let calref_gate_error_uv = worst_gd*1e6
let calref_cm_error_uv = worst_cm*1e6
let calref_pair_max_mv = pair_max*1e3
let calref_supply_ua = supply_max*1e6
print calref_cases
print calref_pair_error_uv
print calref_gate_error_uv
print calref_cm_error_uv
print calref_pair_max_mv
print calref_supply_ua
* the lane in use: every ksel at 0, cal = 0
alterparam k0 = 0
alterparam k1 = 0
alterparam k2 = 0
alterparam k3 = 0
alterparam k4 = 0
alterparam k5 = 0
alterparam k6 = 0
alterparam c = 0
reset
op
let calref_idle_calp_v = v(calp)
let calref_idle_caln_v = v(caln)
print calref_idle_calp_v
print calref_idle_caln_v
.endc
.end

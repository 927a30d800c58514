comparator: one strongarm with its sr_latch at 2 GHz, inputs at 0.245 V common mode behind 15 fF
* Characterisation bench of the flash comparator (schematic). Bench parts (sources, the 100 ohm clock
* source resistance, the input source resistors and 15 fF capacitors, the capture load) are not IP.
* signoff supplies the models, the temperature, the corner parameters and the cells.
*
* Figures:
*   cmp_decision_ps    ck 50 % rising (at the comparator pin) to the falling output's 50 % crossing, worse
*                      of a +2 mV and a -2 mV decision (trim code 0, refp = refn = vcm, the ladder's centre tap t4 at tt)
*   cmp_q_ps           ck 50 % rising to the sr_latch output's 50 % crossing (q rising at +2 mV, qb rising
*                      at -2 mV), the worse of the two: when the decision is ready for the capture
*   cmp_correct_pos    1 when +2 mV sets q = 1, else 0
*   cmp_correct_neg    1 when -2 mV sets q = 0, else 0
*   cmp_kick_mv        largest excursion of inp from its source value over one clock cycle, the input held
*                      by 15 fF behind 1 Mohm (a held node), +2 mV, trim code 0
*   cmp_trim_step_mv   (threshold at code +8 - threshold at code -8) / 16, each threshold by a bisection of
*                      14 steps on inp - inn over -300..+300 mV (37 uV resolution); a positive step means a
*                      positive code raises the threshold
*   cmp_thr0_mv        threshold at code 0 (no mismatch in this bench: near zero)
*   cmp_thr_p8_mv, cmp_thr_m8_mv   thresholds at codes +8 and -8
*   cmp_thr_code_L_mv  threshold at trim code L, L in m32 m24 m16 m8 m4 m2 m1 0 p1 p2 p4 p8 p16 p24 p31
*                      (m = minus, p = plus), each by the same bisection: the trim curve that the link
*                      model interpolates (model/offsets.py); the code is set on trim5..trim0 from its
*                      unsigned 6-bit value; a threshold within 1 mV of the search's +-300 mV ends fails
*                      the bench (no figures printed). 15 codes x 14 steps: 105 to 125 s at tt on one core.
*   cmp_supply_ua      average current from vdd of the comparator and its latch over two cycles at 2 GHz
*                      with alternating decisions
.param vcm=0.245 vd=0.002 rs=1k vmod=1
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0
VDD vdd 0 {vdd}
* clock: 2 GHz, 20 ps edges (0-100 %), through 100 ohm; first rising edge starts at 100 ps
VCK ckr 0 PULSE(0 {vdd} 100p 20p 20p 230p 500p)
RCK ckr ck 100
* inputs: inp - inn = vd * m(t) about vcm; refp = refn = vcm (the centre comparator, k = 0).
* m(t) = +1, -1, +1, -1 in the cycles that start at 100, 600, 1100 and 1600 ps when vmod = 1 (it changes
* while ck is low); m = +1 throughout when vmod = 0.
VM m 0 PWL(0 1 400p 1 420p {1-2*vmod} 900p {1-2*vmod} 920p 1 1400p 1 1420p {1-2*vmod})
BIP ipx 0 V={vcm}+{vd/2}*v(m)
BIN inx 0 V={vcm}-{vd/2}*v(m)
RIP ipx inp {rs}
RIN inx inn {rs}
CIP inp 0 15f
CIN inn 0 15f
VRP refp 0 {vcm}
VRN refn 0 {vcm}
* trim code (static levels 0 or vdd), trim5 the sign
VT0 trim0 0 {t0*vdd}
VT1 trim1 0 {t1*vdd}
VT2 trim2 0 {t2*vdd}
VT3 trim3 0 {t3*vdd}
VT4 trim4 0 {t4*vdd}
VT5 trim5 0 {t5*vdd}
XDUT inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd 0 strongarm
XL outn outp q qb vdd 0 sr_latch
* the slice's wires on the comparator's outputs and the latch's qb (adc_slice's Cw_op, Cw_on, Cw_qb: one
* {cwire} each), so the bench's loads are the lane's at any wire load
Cw_op outp 0 {cwire}
Cw_on outn 0 {cwire}
Cw_qb qb 0 {cwire}
* capture load on q and qb: a few fins of gate plus wire
CQ q 0 0.5f
CQB qb 0 0.5f
.control
set noaskquit
* Results are kept in shell variables (each analysis makes a new plot, which hides earlier vectors).
* A measurement that fails leaves its vector at the value set just before it, which is caught below.
set ok = 1
* ---- 1. decisions at +2 mV and -2 mV, alternating, code 0
alterparam vmod = 1
alterparam rs = 1k
reset
tran 0.5p 2.1n
let half = v(vdd)[0] / 2
set half = "$&half"
let tck3 = -1
let tn3 = -1
let tck4 = -1
let tp4 = -1
let q3 = -1
let q4 = -1
let iavg = 1
meas tran tck3 when v(ck)=$half rise=3
meas tran tn3 when v(outn)=$half fall=1 td=1100p
meas tran tck4 when v(ck)=$half rise=4
meas tran tp4 when v(outp)=$half fall=1 td=1600p
let tq3 = -1
let tqb4 = -1
meas tran tq3 when v(q)=$half rise=1 td=1100p
meas tran tqb4 when v(qb)=$half rise=1 td=1600p
meas tran q3 find v(q) at=1550p
meas tran q4 find v(q) at=2050p
meas tran iavg avg i(vdd) from=600p to=1600p
if q3 < 0 | q4 < 0 | iavg > 0 | tck3 < 0 | tck4 < 0
  set ok = 0
end
let cpos = 0
let cneg = 0
if q3 > $half
  let cpos = 1
end
if q4 < $half & q4 >= 0
  let cneg = 1
end
let dpos = 1e6
let dneg = 1e6
if tn3 > tck3
  let dpos = (tn3 - tck3) * 1e12
end
if tp4 > tck4
  let dneg = (tp4 - tck4) * 1e12
end
let dec = dpos
if dneg > dpos
  let dec = dneg
end
let qpos = 1e6
let qneg = 1e6
if tq3 > tck3
  let qpos = (tq3 - tck3) * 1e12
end
if tqb4 > tck4
  let qneg = (tqb4 - tck4) * 1e12
end
let qdel = qpos
if qneg > qpos
  let qdel = qneg
end
set qdel = "$&qdel"
let isup = -iavg * 1e6
set dec = "$&dec"
set cpos = "$&cpos"
set cneg = "$&cneg"
set isup = "$&isup"
* ---- 2. kickback: inputs held by 15 fF behind 1 Mohm, +2 mV, second cycle
alterparam vmod = 0
alterparam rs = 1meg
reset
tran 0.5p 1.1n
let vmx = -1
let vmn = -1
let v0 = -1
meas tran vmx max v(inp) from=550p to=1050p
meas tran vmn min v(inp) from=550p to=1050p
meas tran v0 find v(ipx) at=550p
if vmx < 0 | vmn < 0 | v0 < 0
  set ok = 0
end
let kup = (vmx - v0) * 1000
let kdn = (v0 - vmn) * 1000
let kick = kup
if kdn > kup
  let kick = kdn
end
set kick = "$&kick"
* ---- 3. threshold against trim code: the codes of the list below (unsigned 6-bit values u; code = u, or
* u - 64 when u > 31), each by a bisection of 14 steps on inp - inn over -300..+300 mV (37 uV resolution)
alterparam rs = 1k
set ulist = ( 32 40 48 56 60 62 63 0 1 2 4 8 16 24 31 )
set labs = ( )
set thrs = ( )
foreach uu $ulist
  let u = $uu
  let code = u
  if u > 31
    let code = u - 64
  end
  let b0 = u - 2 * floor(u / 2)
  let b1 = floor(u / 2) - 2 * floor(u / 4)
  let b2 = floor(u / 4) - 2 * floor(u / 8)
  let b3 = floor(u / 8) - 2 * floor(u / 16)
  let b4 = floor(u / 16) - 2 * floor(u / 32)
  let b5 = floor(u / 32)
  set b0 = "$&b0"
  set b1 = "$&b1"
  set b2 = "$&b2"
  set b3 = "$&b3"
  set b4 = "$&b4"
  set b5 = "$&b5"
  alterparam t0 = $b0
  alterparam t1 = $b1
  alterparam t2 = $b2
  alterparam t3 = $b3
  alterparam t4 = $b4
  alterparam t5 = $b5
  let ac = abs(code)
  set lab = "p$&ac"
  if code < 0
    set lab = "m$&ac"
  end
  if code = 0
    set lab = "0"
  end
  set lo = -0.3
  set hi = 0.3
  set k = 0
  while $k < 14
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam vd = $mid
    reset
    tran 1p 1.05n
    let qq = -1
    meas tran qq find v(q) at=1.0n
    if qq < 0
      set ok = 0
    end
    if qq > $half
      set hi = $mid
    else
      set lo = $mid
    end
    let kk = $k + 1
    set k = "$&kk"
  end
  let th = ($lo + $hi) / 2 * 1000
  if abs(th) > 299
    set ok = 0
  end
  set th = "$&th"
  set labs = ( $labs $lab )
  set thrs = ( $thrs $th )
  if $uu = 0
    set thr0 = "$th"
  end
  if $uu = 8
    set thrp8 = "$th"
  end
  if $uu = 56
    set thrm8 = "$th"
  end
end
let step = ($thrp8 - $thrm8) / 16
set step = "$&step"
if $ok = 1
  echo "cmp_decision_ps = $dec"
  echo "cmp_q_ps = $qdel"
  echo "cmp_correct_pos = $cpos"
  echo "cmp_correct_neg = $cneg"
  echo "cmp_kick_mv = $kick"
  echo "cmp_trim_step_mv = $step"
  echo "cmp_thr0_mv = $thr0"
  echo "cmp_thr_p8_mv = $thrp8"
  echo "cmp_thr_m8_mv = $thrm8"
  set j = 1
  foreach lab $labs
    echo "cmp_thr_code_{$lab}_mv = $thrs[$j]"
    let jj = $j + 1
    set j = "$&jj"
  end
  echo "cmp_supply_ua = $isup"
else
  echo "comparator bench: a measurement failed, no figures printed"
end
.endc
.end

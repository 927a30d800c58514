comparator: one strongarm with its sr_latch at 2 GHz, inputs at 0.266 V common mode behind 15 fF
* SPDX-License-Identifier: Apache-2.0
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
*   cmp_thr_code_L_mv  threshold (inp - inn at which q turns 1) at trim code L for all 64 codes, L = m32 .. m1,
*                      0, p1 .. p31 (m = minus, p = plus): the trim curve that the link model interpolates
*                      (model/offsets.py reads codes -32 -24 -16 -8 -4 -2 -1 0 1 2 4 8 16 24 31). All 64
*                      codes are searched side by side, one transient a bisection step: a warm-up cycle, then
*                      64 cycles at 2 GHz, cycle j (0..63) at code j - 32, each with its own midpoint on the
*                      input. The trim lines' sources step the code in the reset phase between two strobes
*                      (trim0 toggles every cycle, trim4 every 16, trim5 high for the negative codes), as the
*                      input does, so the comparator is reset between decisions as in use. 10 steps over
*                      -200..+200 mV: a 0.39 mV final interval, the threshold its midpoint (within 0.2 mV),
*                      so a code step is known within 0.39 mV, 0.09 of the 4.3 mV step, which is what the DNL
*                      row needs (and finer than the 12 mV trimmed-offset row needs of the curve). A threshold
*                      within 1 mV of the search's ends fails the bench (no figures printed). Step ceiling
*                      2.5 ps, the lane's (its comparators are simulated so). Exploratory runs of this search
*                      at tt (11 steps over +-300 mV): at a 1 ps ceiling every code's threshold came within
*                      0.15 mV of the earlier bench's (one code a search, the code held static, 1 ps), so
*                      stepping the code from cycle to cycle moves no threshold by more; at 2.5 ps every
*                      one within 1.2 mV of the 1 ps search (the curve 0.7 % narrower at its ends); at 5 ps
*                      within 2.9 mV (2.2 % narrower), at 10 ps the transient aborted ("Timestep too small"
*                      at node ck).
*   cmp_trim_step_mv   (threshold at code +8 - threshold at code -8) / 16; a positive step means a positive
*                      code raises the threshold
*   cmp_thr0_mv        threshold at code 0 (no mismatch in this bench: near zero)
*   cmp_thr_p8_mv, cmp_thr_m8_mv   thresholds at codes +8 and -8
*   trim_mean_step_mv  (threshold at +31 - threshold at -32) / 63: the trim's mean step over its whole range
*   trim_dnl_min_lsb   the most negative DNL(c) = (thr(c+1) - thr(c)) / trim_mean_step_mv - 1 over the major
*                      carries, the steps c -> c+1 with c odd (two or more trim bits change; -1 -> 0 all six):
*                      -1 or below means a step that moves the threshold back (the trim_monotonic row)
*   trim_dnl_min_from_code  the code c of that step (the first one on a tie)
*   trim_dnl_any_min_lsb    the most negative DNL over all 63 steps, carries or not
*   cmp_supply_ua      average current from vdd of the comparator and its latch over two cycles at 2 GHz
*                      with alternating decisions (the cycles from 1100 to 2100 ps, whose decisions are timed)
* Cost: 12 transients (2.1 and 1.1 ns at a 0.5 ps step, then 10 of 32.6 ns at 2.5 ps). User CPU of the
* whole run on one core (`/usr/bin/time` around `signoff sim`, on a machine shared with other runs, whose
* load moved the same run by up to 60 %): 75 to 87 s at tt, 76 to 100 s at ss and 82 to 95 s at ff, against
* 116 and 189 s at tt, 127 s at ss and 146 s at ff for the earlier bench (15 codes x 14 bisection steps, one
* transient of 1.05 ns at 1 ps each). ngspice's own resource report is printed at the end (`rusage
* totalcputime`), not as a figure: its value can't be read into a vector or variable in .control, and
* ngspice 45 as built here labels it "elapsed", the wall-clock seconds since ngspice started (the build
* reads no CPU clock).
.param vcm=0.266 vd=0.002 rs=1k vmod=1 ton=0
* KLU: one 32.6 ns search transient took 8.8 s of CPU against 11.0 s with the default Sparse solver (tt),
* with the same 14219 time points
.options klu
VDD vdd 0 {vdd}
* clock: 2 GHz, 20 ps edges (0-100 %), through 100 ohm; first rising edge starts at 100 ps
VCK ckr 0 PULSE(0 {vdd} 100p 20p 20p 230p 500p)
RCK ckr ck 100
* inputs: inp - inn = vd * m(t) + v(dd) about vcm; refp = refn = vcm (the centre comparator, k = 0).
* m(t) = +1, -1, +1, -1 in the cycles that start at 100, 600, 1100 and 1600 ps when vmod = 1 (it changes
* while ck is low); m = +1 throughout when vmod = 0. dd is 0 but in the trim search, where .control writes
* its PWL: cycle j's midpoint from 420 ps + 500 ps j (a 20 ps ramp from 400 ps, while ck is low).
VM m 0 PWL(0 1 400p 1 420p {1-2*vmod} 900p {1-2*vmod} 920p 1 1400p 1 1420p {1-2*vmod})
VD dd 0 PWL(0 0 1n 0)
BIP ipx 0 V={vcm}+{vd/2}*v(m)+v(dd)/2
BIN inx 0 V={vcm}-{vd/2}*v(m)-v(dd)/2
RIP ipx inp {rs}
RIN inx inn {rs}
CIP inp 0 15f
CIN inn 0 15f
VRP refp 0 {vcm}
VRN refn 0 {vcm}
* trim code, trim5 the sign: all 0 (code 0) while ton = 0; with ton = 1 the lines count the codes -32..31,
* one a cycle, in the order of the cycles that start at 600 ps + 500 ps j (j = 0..63, code j - 32, unsigned
* value j + 32 mod 64): trim b (b < 5) is bit b of j, trim5 is high while j < 32. Each edge starts at
* 400 ps + 500 ps j and lasts 20 ps, while ck is low; the warm-up cycle at 100 ps has code -32.
VT0 trim0 0 PULSE(0 {ton*vdd} 900p 20p 20p 480p 1n)
VT1 trim1 0 PULSE(0 {ton*vdd} 1400p 20p 20p 980p 2n)
VT2 trim2 0 PULSE(0 {ton*vdd} 2400p 20p 20p 1980p 4n)
VT3 trim3 0 PULSE(0 {ton*vdd} 4400p 20p 20p 3980p 8n)
VT4 trim4 0 PULSE(0 {ton*vdd} 8400p 20p 20p 7980p 16n)
VT5 trim5 0 PULSE({ton*vdd} 0 16400p 20p 20p 1u 2u)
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
* the supply over the two timed cycles (1100 to 2100 ps): from 600 ps, at ff, the operating point that KLU
* finds (a singular matrix at NV5's internal node) was still settling (12.80 against 14.27 uA with the default
* solver); from 1100 ps both solvers give the same current at tt, ss and ff
meas tran iavg avg i(vdd) from=1100p to=2100p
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
* ---- 3. threshold against trim code: all 64 codes side by side, one transient a bisection step (see the
* header). The search's vectors live in the const plot, which every later plot sees.
alterparam vd = 0
alterparam vmod = 0
alterparam rs = 1k
alterparam ton = 1
reset
setplot const
let lo = 0 * vector(64) - 0.2
let hi = 0 * vector(64) + 0.2
let pw = vector(254)
set k = 0
while $k < 10
  setplot const
  let mid = (lo + hi) / 2
  let pw[0] = 0
  let pw[1] = mid[0]
  let jc = 1
  while jc < 64
    let pw[4 * jc - 2] = 400e-12 + 500e-12 * jc
    let pw[4 * jc - 1] = mid[jc - 1]
    let pw[4 * jc] = 420e-12 + 500e-12 * jc
    let pw[4 * jc + 1] = mid[jc]
    let jc = jc + 1
  end
  alter @vd[pwl] = pw
  tran 1p 32.6n 0 2.5p
* cycle j's decision: q 450 ps after its strobe started (600 ps + 500 ps j), 50 ps before the next strobe
  let jc = 0
  while jc < 64
    let ta = 1.05e-9 + 500e-12 * jc
    set ta = "$&ta"
    let qq = -1
    meas tran qq find v(q) at=$ta
    if qq < 0
      set ok = 0
    end
    if qq > $half
      let hi[jc] = mid[jc]
    else
      let lo[jc] = mid[jc]
    end
    let jc = jc + 1
  end
  setplot const
  destroy all
  let kk = $k + 1
  set k = "$&kk"
end
setplot const
let thr = (lo + hi) / 2 * 1000
let jc = 0
while jc < 64
  if abs(thr[jc]) > 199
    set ok = 0
  end
  let jc = jc + 1
end
* ---- 4. trim DNL (begin): from thr, the 64 thresholds (mV) in code order -32..31, it makes mstep (the mean
* step over the whole range, mV), dnlmin (the most negative DNL at the major carries, the steps c -> c+1 with
* c odd), dnlc (that step's c, the first on a tie) and dnlany (the most negative DNL over every step); it sets
* ok = 0 for a vector of another length, a mean step that is not positive, or values that give no DNL.
set dnlok = 1
if length(thr) <> 64
  set dnlok = 0
end
if $dnlok = 1
  let mstep = (thr[63] - thr[0]) / 63
  if mstep <= 0
    set dnlok = 0
  end
end
if $dnlok = 1
  let dnlmin = 1e9
  let dnlany = 1e9
  let dnlc = -99
  let ix = 0
  while ix < 63
    let dnl = (thr[ix + 1] - thr[ix]) / mstep - 1
    if dnl < dnlany
      let dnlany = dnl
    end
    if ix - 2 * floor(ix / 2) = 1
      if dnl < dnlmin
        let dnlmin = dnl
        let dnlc = ix - 32
      end
    end
    let ix = ix + 1
  end
  if dnlmin > 1e8 | dnlany > 1e8
    set dnlok = 0
  end
end
if $dnlok = 0
  set ok = 0
  let mstep = 0
  let dnlmin = 0
  let dnlany = 0
  let dnlc = 0
end
set mstep = "$&mstep"
set dnlmin = "$&dnlmin"
set dnlany = "$&dnlany"
set dnlc = "$&dnlc"
* ---- 4. trim DNL (end)
let step = (thr[40] - thr[24]) / 16
set step = "$&step"
let t0v = thr[32]
set thr0 = "$&t0v"
let tp8 = thr[40]
set thrp8 = "$&tp8"
let tm8 = thr[24]
set thrm8 = "$&tm8"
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
  let jc = 0
  while jc < 64
    let code = jc - 32
    let ac = abs(code)
    set lab = "p$&ac"
    if code < 0
      set lab = "m$&ac"
    end
    if code = 0
      set lab = "0"
    end
    let tv = thr[jc]
    echo "cmp_thr_code_{$lab}_mv = $&tv"
    let jc = jc + 1
  end
  echo "trim_mean_step_mv = $mstep"
  echo "trim_dnl_min_lsb = $dnlmin"
  echo "trim_dnl_min_from_code = $dnlc"
  echo "trim_dnl_any_min_lsb = $dnlany"
  echo "cmp_supply_ua = $isup"
else
  echo "comparator bench: a measurement failed, no figures printed"
end
rusage totalcputime
.endc
.end

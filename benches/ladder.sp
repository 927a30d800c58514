ladder: the reference ladder's taps at every span code and in the zero setting, by .op
* SPDX-License-Identifier: Apache-2.0
* Characterisation bench of ref_ladder (schematic). Bench parts (sources) are not IP; signoff supplies the
* models, the temperature, the corner parameters and the cells.
*
* Figures:
*   spanC_tK_v       tap tK (K = 1..7) in volts at span code C = 2*span1 + span0 (0..3), zero = 0
*   (the full scale t7 - t1 of code C is spanC_t7_v - spanC_t1_v)
*   zero_spread_mv   largest tap minus smallest tap with zero = 1 (span code 11), in mV
*   ladder_supply_ua the largest current drawn from vdd over the five operating points, in uA
* Each tap is loaded by eight comparator reference gates in the lane; those draw no DC current, so this
* bench leaves them out. Each tap carries the lane's wire to the slices (rx_lane's Cw_t1 .. Cw_t7, one {cwire}
* each), which changes no operating point but keeps the bench's load the lane's at any wire load.
.param s0=0 s1=0 z=0
VDD vdd 0 {vdd}
VS0 span0 0 {s0*vdd}
VS1 span1 0 {s1*vdd}
VZ zero 0 {z*vdd}
XLAD t1 t2 t3 t4 t5 t6 t7 span0 span1 zero vdd 0 ref_ladder
* the lane's wires from the taps to the slices (rx_lane's Cw_t1 .. Cw_t7)
Cw_t1 t1 0 {cwire}
Cw_t2 t2 0 {cwire}
Cw_t3 t3 0 {cwire}
Cw_t4 t4 0 {cwire}
Cw_t5 t5 0 {cwire}
Cw_t6 t6 0 {cwire}
Cw_t7 t7 0 {cwire}
.control
set noaskquit
set imax = 0
* span code 00
alterparam s0 = 0
alterparam s1 = 0
alterparam z = 0
reset
op
let isup = -i(vdd) * 1e6
if isup > $imax
  set imax = "$&isup"
end
let tv = v(t1)
echo "span0_t1_v = $&tv"
let tv = v(t2)
echo "span0_t2_v = $&tv"
let tv = v(t3)
echo "span0_t3_v = $&tv"
let tv = v(t4)
echo "span0_t4_v = $&tv"
let tv = v(t5)
echo "span0_t5_v = $&tv"
let tv = v(t6)
echo "span0_t6_v = $&tv"
let tv = v(t7)
echo "span0_t7_v = $&tv"
* span code 01
alterparam s0 = 1
alterparam s1 = 0
alterparam z = 0
reset
op
let isup = -i(vdd) * 1e6
if isup > $imax
  set imax = "$&isup"
end
let tv = v(t1)
echo "span1_t1_v = $&tv"
let tv = v(t2)
echo "span1_t2_v = $&tv"
let tv = v(t3)
echo "span1_t3_v = $&tv"
let tv = v(t4)
echo "span1_t4_v = $&tv"
let tv = v(t5)
echo "span1_t5_v = $&tv"
let tv = v(t6)
echo "span1_t6_v = $&tv"
let tv = v(t7)
echo "span1_t7_v = $&tv"
* span code 10
alterparam s0 = 0
alterparam s1 = 1
alterparam z = 0
reset
op
let isup = -i(vdd) * 1e6
if isup > $imax
  set imax = "$&isup"
end
let tv = v(t1)
echo "span2_t1_v = $&tv"
let tv = v(t2)
echo "span2_t2_v = $&tv"
let tv = v(t3)
echo "span2_t3_v = $&tv"
let tv = v(t4)
echo "span2_t4_v = $&tv"
let tv = v(t5)
echo "span2_t5_v = $&tv"
let tv = v(t6)
echo "span2_t6_v = $&tv"
let tv = v(t7)
echo "span2_t7_v = $&tv"
* span code 11
alterparam s0 = 1
alterparam s1 = 1
alterparam z = 0
reset
op
let isup = -i(vdd) * 1e6
if isup > $imax
  set imax = "$&isup"
end
let tv = v(t1)
echo "span3_t1_v = $&tv"
let tv = v(t2)
echo "span3_t2_v = $&tv"
let tv = v(t3)
echo "span3_t3_v = $&tv"
let tv = v(t4)
echo "span3_t4_v = $&tv"
let tv = v(t5)
echo "span3_t5_v = $&tv"
let tv = v(t6)
echo "span3_t6_v = $&tv"
let tv = v(t7)
echo "span3_t7_v = $&tv"
* zero = 1 (with span code 11, the widest)
alterparam s0 = 1
alterparam s1 = 1
alterparam z = 1
reset
op
let isup = -i(vdd) * 1e6
if isup > $imax
  set imax = "$&isup"
end
let vmx = v(t1)
let vmn = v(t1)
if v(t2) > vmx
  let vmx = v(t2)
end
if v(t2) < vmn
  let vmn = v(t2)
end
if v(t3) > vmx
  let vmx = v(t3)
end
if v(t3) < vmn
  let vmn = v(t3)
end
if v(t4) > vmx
  let vmx = v(t4)
end
if v(t4) < vmn
  let vmn = v(t4)
end
if v(t5) > vmx
  let vmx = v(t5)
end
if v(t5) < vmn
  let vmn = v(t5)
end
if v(t6) > vmx
  let vmx = v(t6)
end
if v(t6) < vmn
  let vmn = v(t6)
end
if v(t7) > vmx
  let vmx = v(t7)
end
if v(t7) < vmn
  let vmn = v(t7)
end
let spread = (vmx - vmn) * 1000
echo "zero_spread_mv = $&spread"
echo "ladder_supply_ua = $imax"
.endc
.end

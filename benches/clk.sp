clk_buf characterisation: delays, out/outb skew and edges at the lane's two clk_buf loads
* SPDX-License-Identifier: Apache-2.0
* Bench (not IP). signoff supplies the models, the corner's parameters and the cells.
* Drive: a 2 GHz, 0-to-vdd clock with 20 ps (0-100 %) edges through one 100 Ohm into both buffers' inputs, as
*   in rx_lane, where each bench phase's 100 Ohm source feeds two clk_bufs (phase s: slice s's sampling
*   buffer and slice s+1's strobe buffer), so that the source sees the lane's load and the edge at the
*   buffers' pins is the lane's. (Each buffer through its own 100 Ohm, the first cut, left the source half
*   the lane's load: clk_delay_fall_ps 22.75 ps at tt, 28.66 ps at ss and 19.12 ps at ff.)
* Loads, as adc_slice and its children give them (transistor stand-ins are bench parts, drawn as the lane's
*   devices with the same junction rule):
*   xbuf, the track-and-hold clock (the buffer whose out/outb cross at the sampling switch and its dummy):
*     out drives the two sampling switches' gates (th_slice NSP, NSN: nmos_slvt nfin=24, 48 fins) and outb
*     the two half-size dummies' gates (NDP, NDN: nmos_slvt nfin=12, 24 fins); the stand-ins' drains and
*     sources sit at 0.23 V, the held common mode (a bench source), so their gates see the lane's channel
*     charge; each net carries the lane's two {cwire} (adc_slice's and th_slice's).
*   xstb, the comparator strobe: out drives seven StrongARM ck inputs (each a clock inverter of nmos_lvt and
*     pmos_lvt 3 fins, 42 fins in all; stand-ins with source, drain and body at their rail) and eight {cwire}
*     (one in each StrongARM and adc_slice's); outb is unloaded in the lane but for adc_slice's {cwire}.
* Figures (steady state, the second clock cycle, 50 % = vdd/2 at the clk_buf pins), of xbuf unless named stb:
*   clk_delay_fall_ps     in's 50 % falling crossing to out's 50 % falling crossing (the sampling edge)
*   clk_delay_rise_ps     in's 50 % rising crossing to out's 50 % rising crossing
*   clk_out_outb_skew_ps  the larger, over both edges, of |t50(out) - t50(outb)|
*   clk_out_fall_ps       out's 20-80 % fall time
*   clk_out_rise_ps       out's 20-80 % rise time
*   clk_supply_ua         xbuf's mean supply current over one cycle (its own vdd source)
*   clk_stb_delay_rise_ps xstb's in's 50 % rising crossing to the strobe's 50 % rising crossing (the comparators fire)
*   clk_stb_fall_ps       the strobe's 20-80 % fall time
*   clk_stb_rise_ps       the strobe's 20-80 % rise time
vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vstb vdds 0 {vdd}
vhold hold 0 0.23
vck cks 0 pulse(0 {vdd} 100p 20p 20p 230p 500p)
rck cks ckin 100
xbuf ckin out outb vddb 0 clk_buf
xstb ckin stb stbb vdds 0 clk_buf
* track-and-hold clock load: sampling switches on out, dummies on outb
NSPo hold out hold 0 nmos_slvt nfin=24 l=20n asej={jn_area(24)} adej={jn_area(24)} psej={jn_perim(24)} pdej={jn_perim(24)}
NSNo hold out hold 0 nmos_slvt nfin=24 l=20n asej={jn_area(24)} adej={jn_area(24)} psej={jn_perim(24)} pdej={jn_perim(24)}
cwo out 0 {2*cwire}
NDPb hold outb hold 0 nmos_slvt nfin=12 l=20n asej={jn_area(12)} adej={jn_area(12)} psej={jn_perim(12)} pdej={jn_perim(12)}
NDNb hold outb hold 0 nmos_slvt nfin=12 l=20n asej={jn_area(12)} adej={jn_area(12)} psej={jn_perim(12)} pdej={jn_perim(12)}
cwb outb 0 {2*cwire}
* comparator strobe load: seven StrongARM clock inverters' gates
N1sn 0 stb 0 0 nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N1sp vdd stb vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N2sn 0 stb 0 0 nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N2sp vdd stb vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N3sn 0 stb 0 0 nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N3sp vdd stb vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N4sn 0 stb 0 0 nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N4sp vdd stb vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N5sn 0 stb 0 0 nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N5sp vdd stb vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N6sn 0 stb 0 0 nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N6sp vdd stb vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N7sn 0 stb 0 0 nmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
N7sp vdd stb vdd vdd pmos_lvt nfin=3 l=20n asej={jn_area(3)} adej={jn_area(3)} psej={jn_perim(3)} pdej={jn_perim(3)}
cws stb 0 {8*cwire}
cwsb stbb 0 {cwire}
.control
* a 0.5 ps ceiling on the step: with one source feeding both buffers the tt run without it stopped at 0.6 ns
* with "timestep too small" (at vstb's branch); ss and ff ran, and with the ceiling all three do
tran 0.2p 1.2n 0 0.5p
let vh = v(vdd)[0]
let v50 = vh*0.5
let v20 = vh*0.2
let v80 = vh*0.8
meas tran tin_r when v(ckin)=$&v50 rise=1 from=550p
meas tran tin_f when v(ckin)=$&v50 fall=1 from=550p
meas tran tout_r when v(out)=$&v50 rise=1 from=550p
meas tran tout_f when v(out)=$&v50 fall=1 from=550p
meas tran toutb_r when v(outb)=$&v50 rise=1 from=550p
meas tran toutb_f when v(outb)=$&v50 fall=1 from=550p
meas tran tf80 when v(out)=$&v80 fall=1 from=550p
meas tran tf20 when v(out)=$&v20 fall=1 from=550p
meas tran tr20 when v(out)=$&v20 rise=1 from=550p
meas tran tr80 when v(out)=$&v80 rise=1 from=550p
meas tran qbuf integ i(vbuf) from=550p to=1050p
meas tran tins_r when v(ckin)=$&v50 rise=1 from=550p
meas tran tstb_r when v(stb)=$&v50 rise=1 from=550p
meas tran tsf80 when v(stb)=$&v80 fall=1 from=550p
meas tran tsf20 when v(stb)=$&v20 fall=1 from=550p
meas tran tsr20 when v(stb)=$&v20 rise=1 from=550p
meas tran tsr80 when v(stb)=$&v80 rise=1 from=550p
let clk_delay_fall_ps = (tout_f - tin_f)*1e12
let clk_delay_rise_ps = (tout_r - tin_r)*1e12
* out rises with in while outb falls, and the other way round
let skew_a = abs(tout_r - toutb_f)*1e12
let skew_b = abs(tout_f - toutb_r)*1e12
let clk_out_outb_skew_ps = skew_a
if skew_b > skew_a
  let clk_out_outb_skew_ps = skew_b
end
let clk_out_fall_ps = (tf20 - tf80)*1e12
let clk_out_rise_ps = (tr80 - tr20)*1e12
let clk_supply_ua = -qbuf/500p*1e6
let clk_stb_delay_rise_ps = (tstb_r - tins_r)*1e12
let clk_stb_fall_ps = (tsf20 - tsf80)*1e12
let clk_stb_rise_ps = (tsr80 - tsr20)*1e12
print clk_delay_fall_ps
print clk_delay_rise_ps
print clk_out_outb_skew_ps
print clk_out_fall_ps
print clk_out_rise_ps
print clk_supply_ua
print clk_stb_delay_rise_ps
print clk_stb_fall_ps
print clk_stb_rise_ps
.endc
.end

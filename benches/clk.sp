clk_buf characterisation: delays, out/outb skew and fall time at the comparator clock load
* Bench (not IP). signoff supplies the models, the corner's parameters and the cells.
* Drive: a 2 GHz, 0-to-vdd clock with 20 ps (0-100 %) edges through 100 Ohm into in.
* Load: the comparator clock of one adc_slice, the heavier of the slice's two clk_buf loads:
*   on out, seven StrongARM ck inputs stood in by seven nmos_lvt nfin=6 gates (sources, drains and bodies
*   at vss) and 6.7 cwire (1 fF at 0.15 fF) of route, which doubles with the wire loads; outb carries the
*   same (in the track-and-hold buffer outb drives the dummy switches, and an equal load keeps the out/outb
*   crossing honest). The stand-ins are bench parts.
* Figures (steady state, the second clock cycle, 50 % = vdd/2 at the clk_buf pins):
*   clk_delay_fall_ps     in's 50 % falling crossing to out's 50 % falling crossing
*   clk_delay_rise_ps     in's 50 % rising crossing to out's 50 % rising crossing
*   clk_out_outb_skew_ps  the larger, over both edges, of |t50(out) - t50(outb)|
*   clk_out_fall_ps       out's 20-80 % fall time
*   clk_out_rise_ps       out's 20-80 % rise time
*   clk_supply_ua         the buffer's mean supply current over one cycle (its own vdd source)
vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vck cks 0 pulse(0 {vdd} 100p 20p 20p 230p 500p)
rck cks ckin 100
xbuf ckin out outb vddb 0 clk_buf
* loads
N1o 0 out 0 0 nmos_lvt nfin=6 l=20n
N2o 0 out 0 0 nmos_lvt nfin=6 l=20n
N3o 0 out 0 0 nmos_lvt nfin=6 l=20n
N4o 0 out 0 0 nmos_lvt nfin=6 l=20n
N5o 0 out 0 0 nmos_lvt nfin=6 l=20n
N6o 0 out 0 0 nmos_lvt nfin=6 l=20n
N7o 0 out 0 0 nmos_lvt nfin=6 l=20n
cwo out 0 {6.7*cwire}
N1b 0 outb 0 0 nmos_lvt nfin=6 l=20n
N2b 0 outb 0 0 nmos_lvt nfin=6 l=20n
N3b 0 outb 0 0 nmos_lvt nfin=6 l=20n
N4b 0 outb 0 0 nmos_lvt nfin=6 l=20n
N5b 0 outb 0 0 nmos_lvt nfin=6 l=20n
N6b 0 outb 0 0 nmos_lvt nfin=6 l=20n
N7b 0 outb 0 0 nmos_lvt nfin=6 l=20n
cwb outb 0 {6.7*cwire}
.control
tran 0.2p 1.2n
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
print clk_delay_fall_ps
print clk_delay_rise_ps
print clk_out_outb_skew_ps
print clk_out_fall_ps
print clk_out_rise_ps
print clk_supply_ua
.endc
.end

# The transistor lane sampled one tracking delay later than the model's instant

**Status.** Fixed: the sampling instant is defined once (`model/blocks.py`, `bench_clock_fall_s`, with
`th_track_delay_ps`) and the lane and power benches use it, with the table below (0 bit errors in 384 at tt,
ss and ff); the further 2 to 7 ps that it names are not traced.

**Seen.** The lane deck placed each bench clock phase so that its slice's track-and-hold opened at
`t_sample - clk_delay_fall - th_aperture`, where `t_sample` is the model's sampling instant at the RTL's
phase code, `clk_delay_fall_ps` the clock buffer's delay (the clk bench) and `th_aperture_ps` the th bench's
effective sampling instant after the switch's clock crossing. `th_aperture_ps` is referred to the input:
the instant at which the track-and-hold's gain times the input equalled the held value. The model's held
sample at `t_sample` is the input through the track-and-hold's track-mode response
(`p_hold = p_in * H_th`, model/frontend.py), which carries the tracking delay. So the delay was counted
twice and the transistor lane sampled about one tracking delay after the model's instant. In the design
review of c4de231 (that run's saved lane waveforms, read through the bench's own `capture()` over the 192
counted symbols) the held value corresponded to the input 17.4, 25.3 and 12.5 ps later than the model's
held sample at tt, ss and ff, and at ss, where the CTLE's eye closes about 3 mV a picosecond at that
instant, that was most of the narrow eye at the flash (the design-failure note "The lane at ss: the eye at
the flash narrowed once the devices carried their junctions"). The review reran both pieces of that run's
decks with only the bench clocks moved earlier by 17.4, 25.3 and 12.8 ps: at ss the symbol errors went
from 6 to 0 and the pooled eye at the flash from 19.9 to 80.2 mV (slice minimum 39.7 to 94.1 mV); at tt
from 4 to 3 errors and 76.5 to 95.5 mV; at ff 0 and 0, 77.2 to 80.3 mV.

**Fix.** One definition of the sampling instant, written once in model/blocks.py (`bench_clock_fall_s`):
the bench edge is `t_sample - clk_delay_fall - th_aperture - th_track_delay`, with the tracking delay
`th_track_delay_ps` the mean group delay of the th bench's track-mode transfer from 10 MHz to 1 GHz
(`track_delay_s`, from the same `th_ac.txt` that gives the model its `H_th`). The lane bench computes it
from its own th block simulation and prints it; the lane deck and the power bench's decks use the function.
Its tests: a first-order track pole with a pure delay gives its known group delay, and an advance (a
swapped sign) fails.

**The further 2 to 7 ps.** The review's first guess was that the shared bench source (one 100 ohm
resistor feeding slice s's sampling buffer and slice s+1's strobe buffer in rx_lane, against one buffer in
the clk bench) made the lane's clock late. The clk bench now loads its source as the lane does; with two
buffers on the source the delay from the source's 50 % crossing moved by about 0.1 ps at tt (clk_buf's
header). The lane bench now saves each slice's clock at its th_slice's ck pin and prints the delay from its
bench phase's crossing (`clk_delay_lane_ps`, against the clk bench's `clk_delay_fall_ps`): 22.97, 28.95 and
19.32 ps at tt, ss and ff, 0.20, 0.26 and 0.19 ps more than the clk bench's, with the four slices within
0.42 ps of each other at tt. So the lane's clock edge is the clk bench's to 0.3 ps; the 2 to 7 ps that the
review fitted lie elsewhere (the review marked its hypothesis as not verified), and they are not traced
here.

**After** (the sign-off run of a clean-clone `.ci/run` at commit d22dde0, schematic, seed 7001 mismatch;
it also carries the calibration at each comparator's reference, so the two changes are not separated in
it; before: the sign-off run of 278a005):

| corner | clocks moved earlier by (the tracking delay) | bit errors in 384 before / after | pooled eye at the flash before / after (mV) | each slice's own, least, after (mV) | the model's at the flash (mV) | eye at the track-and-hold input, transistors / model (mV) |
|---|---|---|---|---|---|---|
| tt | 17.51 ps | 4 / 0 | 76.5 / 90.1 | 100.3 | 104.2 | 88.8 / 93.4 (5.1 %) |
| ss | 25.08 ps | 6 / 0 | 19.9 / 82.7 | 96.3 | 105.6 | 56.3 / 48.8 (13.4 %) |
| ff | 13.09 ps | 0 / 0 | 77.2 / 79.8 | 91.3 | 95.6 | 90.0 / 94.5 (5.0 %) |

The eye at the track-and-hold input is the CTLE's output read at the sampling instant itself, while the held
value corresponds to that input one tracking delay earlier; at ss, where the CTLE's eye closes fast there
(the review's 3 mV a picosecond), transistors and model both see 49 to 56 mV at the input against 83 mV held.
The row eye_agreement stays at the track-and-hold input, as the specification words it, and is met at every
corner.

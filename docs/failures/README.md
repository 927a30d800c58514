# Design-failure notes: index and status

The index of the design-failure notes in this folder: one row a note (what was tried, the figure, the cause
and the fix), grouped by area. The statuses were labelled by reading each record and the code on the day
written (2026-12-21, the main checkout at commit db02774); no simulation was run for them. Each note carries
its own status line near its top, with its ground. Where a note's own status line was written before a later
change (the lane with mismatch), the row below gives the status on that day and its ground.

The status words:
- **fixed**: the fix is in the design, and the note says what figure it brought;
- **listed miss**: a test case that stays in as a listed miss (a strict xfail), named in the row;
- **open**: a figure still not met, or a fix not built;
- **superseded**: a later note or design replaced it, named in the row;
- **unclear**: the note and the code do not settle it (none on that day).

On that day: 32 fixed, 3 listed misses, 2 open, 7 superseded, 0 unclear (44 notes). The notes written later are in the last two tables, each with its status there.

In all, counted from the tables below: 60 notes, 44 fixed, 7 superseded, 3 listed misses, 6 open. (The front
page's own table of these notes, which this index replaces, listed 46 of them: every row of it is here, with the
same title and status, and the two notes written after it, "Logic: the cells of the flow's synthesis" and
"Logic: the calibration's comparator select crossing into the capture clock", are in the last table.)

## CTLE and front end

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [afe-ctle-peak.md](afe-ctle-peak.md) | CTLE: the long setting's peak is not near 4 GHz | ctle | superseded: by "CTLE: the long setting's peak, moved into 4 to 8 GHz" | the first cut's long setting peaked at 13.3 to 23.2 GHz, its gain rising to the output pole above the degeneration pole |
| [afe-ctle-rs-switch.md](afe-ctle-rs-switch.md) | CTLE first cut: the setting switched the degeneration resistance | ctle | fixed | switching Rs raised the short setting's dc gain by 5.4 dB as it cut the boost; one resistor for both settings, the setting switches capacitance |
| [ctle-peak-output-pole.md](ctle-peak-output-pole.md) | CTLE: the long setting's peak, moved into 4 to 8 GHz | ctle | fixed | a C element on the outputs spread the peak 2.09 times over the corners; a MOS gate capacitor on each output, sizes chosen by the link model's eye |
| [ctle-bias-mismatch.md](ctle-bias-mismatch.md) | CTLE: its bias and its offset set by a few devices' mismatch | ctle, bias_gen | fixed (the tails' headroom left open here; fixed by "CTLE: the tails and the input pair out of saturation at the lane's low-frequency peaks") | three devices' draws set the CTLE's current and output common mode (46 mV sigma at tt); a common-mode loop and unit devices, 3.2 mV |
| [pad-clamp-junctions.md](pad-clamp-junctions.md) | rx_pad: the clamps' junctions took the pad past 150 fF | rx_pad | fixed | the clamps' drain junctions put a leg at 179.76 fF; the pad metal cut to 106.5 fF |

## Sampler

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [sampler-follower-level.md](sampler-follower-level.md) | th_slice: nmos_lvt source followers left the held common mode too low | th_slice | fixed | lvt followers held 0.17 V against 0.22 V; slvt followers, 0.231 V |
| [sampler-switch-bandwidth.md](sampler-switch-bandwidth.md) | th_slice: a 12-fin sampling switch missed 8 GHz of track bandwidth at the slow corner | th_slice | fixed | 7.85 GHz at ss with a 12-fin switch; 16 fins, 9.3 GHz |

## Flash and ladder

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [flash-ladder-span.md](flash-ladder-span.md) | Reference ladder: first span table too narrow for the signal at the flash | ref_ladder | fixed | the 60 to 150 mV table left the 218 mV outer level above every code; a table of 96 to 240 mV |
| [flash-ladder-common-mode.md](flash-ladder-common-mode.md) | Flash: reference ladder centred below the held common mode | ref_ladder, strongarm | fixed | t4 at 0.22 V, below the held common mode, scaled the thresholds up (44 bit errors in 280); t4 at 0.245 V |
| [flash-offset-sigma.md](flash-offset-sigma.md) | flash: first StrongARM sizing with slvt input devices | strongarm | superseded: by attempt 3 of "The lane with mismatch: a data slicer's threshold away from the one its trim was found for" (slvt inputs again) | slvt inputs gave about 36 mV sigma of offset; rvt inputs and a 10-fin tail, 33 mV |
| [flash-switched-cap-trim.md](flash-switched-cap-trim.md) | flash: switched-capacitor offset trim on the StrongARM's internal nodes (first cut) | strongarm | fixed | switched capacitors on the light internal nodes gave an 88 mV first step, not monotonic; PMOS varactors on the trim lines |

## Clocks

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [sampler-clkbuf-first-cut.md](sampler-clkbuf-first-cut.md) | clk_buf: first sizes gave edges faster than asked and a 3.7 ps out/outb skew | clk_buf | fixed | drivers twice too large, then a 3.7 ps skew from equal-fin middle inverters; nmos 2 / pmos 3, 2.9 ps |

## Channels

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [channels-fit-split.md](channels-fit-split.md) | Channels: first-cut ladder fits that missed | channels | fixed | the loss weighting, the bulk-delay split's ripple (an S-parameter refinement, 0.024 dB) and a 30 GHz refinement band not kept |
| [channels-regeneration-host.md](channels-regeneration-host.md) | Channels: the regeneration check failed on another host | channels | fixed | an element-by-element check failed at 7e-6 on another CPU; the check holds the fits' responses |

## Lane bench

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [lane-unpowered-supply-name.md](lane-unpowered-supply-name.md) | Lane bench: the whole lane ran unpowered | lane bench | fixed | ngspice 45 renamed the net `vdd` to `{vdd}` inside rx_lane's ports; the supply net is `vsup`, and a bias check |
| [lane-end-of-run-check.md](lane-end-of-run-check.md) | Lane bench: a whole run at ss judged as cut short | lane bench | fixed | the last point lay one grid step before tstop; a run within 1.5 steps of tstop is whole |
| [lane-operating-point.md](lane-operating-point.md) | Lane: the transient started from a non-converged operating point at tt and ff | lane bench | fixed | with the clocks low at t = 0 the operating point fell back to a transient op; the clocks start high and the start is checked against the ctle bench |
| [lane-ff-ctle-compression.md](lane-ff-ctle-compression.md) | Lane at ff: the eye closed at the CTLE output (read then as compression; the cause was the operating point) | lane bench, ctle | fixed | 51 to 67 bit errors in 280 at ff, first read as compression, from the non-converged start |
| [lane-ss-ffe-tap-overshoot.md](lane-ss-ffe-tap-overshoot.md) | Lane at ss: one bit error from the trained FFE's second post-cursor tap | lane, equaliser | superseded: by "Lane at ss: the taps that the logic adapts on the model flip decisions of the transistor lane" | the model's LMS left tap 3 at 9 where about 4 cancels the cursor: 1 bit error in 280 at ss |
| [lane-ss-adapted-taps.md](lane-ss-adapted-taps.md) | Lane at ss: the taps that the logic adapts on the model flip decisions of the transistor lane | lane, training sequencer | fixed (the model's optimistic hold node left open) | taps adapted on the model erred on the transistors' narrower eye at the flash; the sequencer tries the reset taps first |
| [lane-ss-flash-eye-junctions.md](lane-ss-flash-eye-junctions.md) | The lane at ss: the eye at the flash narrowed once the devices carried their junctions | lane | superseded: by "The transistor lane sampled one tracking delay later than the model's instant" | 19.9 mV at the flash at ss and 6 bit errors in 384; traced in part to the four slices pooled |
| [lane-sampling-instant.md](lane-sampling-instant.md) | The transistor lane sampled one tracking delay later than the model's instant | lane bench, model | fixed | the track-and-hold's tracking delay was counted twice (12.5 to 25.3 ps late); one definition of the instant, 0 bit errors in 384 at every corner |
| [bench-merged-units.md](bench-merged-units.md) | Merged parallel units move the lane by more than the tolerance | lane, offset and power benches | open | merged unit devices (a third less CPU) moved the lane's samples by up to 3.51 mV; not switched over, and the power bench's merged operating point not traced |

## Model

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [model-noise-nyquist-band.md](model-noise-nyquist-band.md) | Model: input noise counted only to 4 GHz | link model | fixed | the noise at the hold node integrated to 4 GHz only (2.28 against 7.56 mV rms); now over the whole band |
| [model-phase-first-cut.md](model-phase-first-cut.md) | Model: sampling phase from the widest open run of the eye | link model | fixed | the widest open run lay 25.4 ps late of the eye centre; the model locks with the logic's Mueller-Muller loop |
| [model-ser-linearised-jitter.md](model-ser-linearised-jitter.md) | Model: SER estimate with linearised jitter | SER estimate | fixed | the estimate with linearised jitter gave 1.8e-8 against a count of 1.7e-5; the jitter integrated through the second-order sample |
| [model-sslms-3bit.md](model-sslms-3bit.md) | Model: plain sign-sign LMS on 3-bit codes | equaliser (model and RTL) | superseded: by "Model: one-symbol sign-sign LMS with 1-LSB steps" | the plain LMS walked inside the ±64 band to wrong taps (33 483 of 40 000 decisions wrong); a leak as the first cut |
| [model-sslms-one-symbol.md](model-sslms-one-symbol.md) | Model: one-symbol sign-sign LMS with 1-LSB steps | equaliser | fixed (its every-stop exposure a listed miss: "Model: the adaptation case's errors depend on where the LMS is stopped") | one sign a word and 1-LSB steps walked as wide as the case's error-free region; 16 sign products a word, 1/32-LSB steps |
| [model-sslms-clipped-flash.md](model-sslms-clipped-flash.md) | Model: sign-sign LMS on a clipped flash | equaliser | fixed | the clipped outer level held the LMS at the reset taps' 5 038 errors; the outer-level rule |
| [model-sslms-sharp-comparators.md](model-sslms-sharp-comparators.md) | Model: sign-sign LMS against small ISI with sharp comparators (a listed miss) | equaliser | listed miss: `tests/test_equaliser.py::test_small_isi_with_sharp_comparators_keeps_the_decisions` (three cases) and `::test_long_channel_long_ctle_at_the_first_cut_phase_keeps_the_decisions` | ISI below a code step but above the noise walks the taps to the edge of correct decisions |
| [model-sslms-stop-point.md](model-sslms-stop-point.md) | Model: the adaptation case's errors depend on where the LMS is stopped | equaliser | listed miss: `tests/test_equaliser.py::test_lms_keeps_the_case_error_free_wherever_it_is_stopped` | one stop in eight leaves 65 or 180 errors, with or without the RTL's update delay |
| [model-sslms-wider-flash.md](model-sslms-wider-flash.md) | Model: the wider-flash over-equalised case is a listed miss again | equaliser | listed miss: `tests/test_equaliser.py::test_over_equalised_short_channel_is_corrected_with_a_wider_flash` | with the flash's thresholds scaled by 1.2 the main tap walks between 58 and 59: errors at 698 of 939 stops |

## Logic and flow

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [logic-adapted-taps-errors.md](logic-adapted-taps-errors.md) | Logic: adapted taps made errors in the closed loop | training sequencer, LMS | fixed | 23 bit errors in 102 752 after training, the 256-word check passed by chance; a 1024-word check and the reset taps restored once |
| [logic-mm-short-eye-edge.md](logic-mm-short-eye-edge.md) | Logic: the Mueller-Muller loop locks at an edge of the short setting's eye | training sequencer | fixed | the lock lay 43 ps from the eye centre in the short setting; a phase scan of the PRBS7 checker's errors |
| [logic-span-plateau.md](logic-span-plateau.md) | Logic: the span search chose a code on the plateau | training sequencer | fixed (the span against the short channel's outer level at ss left open) | the nearest count chose a plateau code; the first crossing, and code 3 or 0 when no pair crosses |
| [logic-timeouts-programmed-durations.md](logic-timeouts-programmed-durations.md) | Logic: fixed time-outs against programmable step durations | training sequencer | fixed | a legal calibration window timed out, and a 16-bit counter wrapped; each time-out derived from its step's settings, wider counters |
| [logic-capture-code-sum.md](logic-capture-code-sum.md) | Logic: the capture stage's code sum at 2 GHz after ABC's area mapping | idryx_capture, flow | fixed | -118 ps of setup slack at the slow corner on the code sum; the sum split at the register |
| [logic-flow-slow-setup.md](logic-flow-slow-setup.md) | Logic: setup slack at the slow corner in the stock OpenROAD flow | logic, flow | fixed | four attempts, from -5 025 ps after synthesis to a routed design with positive setup and hold slack at both corners |

## Power

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [power-supply-sensor-tolerance.md](power-supply-sensor-tolerance.md) | Power bench: the transient stops at a block group's supply sensor with all wire loads doubled | power bench | fixed | timestep too small at 0.3 fF on a near-zero group current; abstol 1e-10 A, 0.2193 pJ/b |

## Calibration

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [lane-mismatch-slicer-gain.md](lane-mismatch-slicer-gain.md) | The lane with mismatch: a data slicer's threshold away from the one its trim was found for | strongarm, th_slice, offset calibration | superseded: by the calibration at each comparator's reference ("Calibration at each comparator's reference: built, but its sign-off run does not fit CI's time", section "Landed"); prbs_long met since, 0 bit errors in 384 at every corner (the README's results) | trims found at zero reference missed at the references (10, 9 and 10 bit errors); three attempts, the best 6 in 1088 at tt |
| [offset-trim-scale.md](offset-trim-scale.md) | The comparators' trims found on the model missed the transistors by up to 19 mV | offset bench, calibration | superseded: by the lane bench's measurement at each comparator's reference (same note and section) | the comparator bench's trim curve was 25 % off a mismatched comparator's; two rounds with each comparator's scale, 4.64 mV |
| [calibration-reference-trim-step.md](calibration-reference-trim-step.md) | Calibration at each comparator's reference: a SAR's residue over the 4 mV aim with today's trim step | calibration, strongarm | open: the nearer-code rule built, no balance fins, 7.52 mV worst after trim in the sign-off run at bcee8d2 against the 4 mV aim | a SAR's one-sided residue of 5.16 mV at the references; the nearer code and balance fins explored |
| [calref-pair-floating.md](calref-pair-floating.md) | The calibration pair left floating in use: the lane's operating point failed in the short setting | cal_ref | fixed | the idle pair floated on leakage and the short setting's operating point failed; idle TGs hold it at the string's centre |
| [calibration-at-references-ci-time.md](calibration-at-references-ci-time.md) | Calibration at each comparator's reference: built, but its sign-off run does not fit CI's time | calibration, CI time | fixed | the branch's run projected to 130 to 190 minutes; landed by measuring each figure once, in the lane bench |

## Benches and runs (added after the index above was labelled)

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [bench-deck-title-line.md](bench-deck-title-line.md) | Bench decks: the licence line above the title left five decks with an empty netlist | bench decks | fixed | the SPDX comment above five decks' title lines made ngspice read each title as a netlist line; the title first again |
| [release-flow-time-out.md](release-flow-time-out.md) | The first release run: the flow bench timed out beside other simulations | flow bench, release | fixed (in how the release is run) | the release at 15aa69a failed only by the flow bench's 100-minute time-out, the router slowed by other sessions' simulations; the release bars now in CI's own sign-off phase |
| [lane-search-cpu.md](lane-search-cpu.md) | The lane bench's threshold searches: above 1 000 CPU seconds a corner | lane bench, slice decks | open: 1 069 to 1 185 CPU s a corner at b1d7b22, 807 to 914 at 6d89ab3 on a quieter machine, 1 040 to 1 159 at 45481d5 with the check measuring all 28 (from 1 348 / 1 362 / 2 809) | the span in use only, each threshold once at the resolution its use needs, cycles only for the comparators searched, one probe where the curve holds; the deck within 0.08 mV of the first searches' on slice 0, but 0.766 mV at ff over all four slices (the check since measures whole slices), and the worst trimmed errors moved by up to −2.9 mV as the trims moved; a larger step ceiling and coarser searches did not help |
| [lane-check-kept-probe2.md](lane-check-kept-probe2.md) | The lane bench's check kept second-probe thresholds beside a changed neighbour | lane bench, slice decks | fixed: the check measures every comparator of a slice in which any trim differs from its second probe's code | the threshold searches' record at 280bb3a: a neighbour's code moved a kept threshold by 0.766 mV at ff (slice 3), over the record's half millivolt |

## Logic and flow (added after the index above was labelled)

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [logic-flow-cells.md](logic-flow-cells.md) | Logic: the cells of the flow's synthesis | logic, flow | fixed: 25 802 cells after the flow's synthesis at 9632b9b against the 27 000 aimed at | from 39 716: the detector on the error signs, the design's adder map, ripple and plain sums, no reset on data flops, the FFE's products as two operands from the code's bits, the calibration's code written once, the raw word selected at capture; the platform's adder map's half-adder chains, the trials that gave no fewer cells, and the flow at that size |
| [logic-ksel-crossing.md](logic-ksel-crossing.md) | Logic: the calibration's comparator select crossing into the capture clock | logic, flow | fixed: two capture cycles of setup in the design's constraints, the hold checked at the launch edge | the flow at 9632b9b at -249 ps on the only word-to-capture crossing, the word clock's tree behind the divider |
| [logic-ksel-assertion-before-reset.md](logic-ksel-assertion-before-reset.md) | Logic: the calibration's ksel assertion fired before the first reset in Verilator | idryx_offset_cal, reset test | fixed: the assertion waits for the block's first reset | Verilator's drawn registers and time-0 edges ran the assertion before the reset test's reset |

## Front end (added after the index above was labelled)

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [ctle-tails-headroom.md](ctle-tails-headroom.md) | CTLE: the tails and the input pair out of saturation at the lane's low-frequency peaks | ctle, rx_term | fixed: no tail transistor, a loop on the termination's centre tap, AC-coupled outputs; the lane bench prints the pair's and the loop's headroom | the tails at -44.6 / -64.1 / -18.5 mV and the pair at -62 / -85 / -45 mV (dc sweeps); wider tails with raised common modes, PMOS injectors, a five-transistor OTA and an over-equalising first sizing tried; the planted long-capacitor fault left the model's row met at the grid's first point, and fails it again at the final sizes |
| [ctle-boost-ff.md](ctle-boost-ff.md) | CTLE: 6.85 dB of boost at ff, the zero moved by R and C together | ctle | fixed: 8.91 / 8.42 / 8.33 dB at tt / ss / ff | R and C both x0.85 at ff move the zero up 38 %; a lower zero over-equalised, MOS capacitors moved the shortfall to ss; sizes from a grid scored by the eye |
| [sampler-switch-doubled-wires.md](sampler-switch-doubled-wires.md) | th_slice: the 16-fin sampling switch kept 7.0 GHz at ss with doubled wire loads | th_slice | fixed: 24 fins and 10 fF, 8.9 GHz at ss at 0.3 fF; the th bench prints both wire loads | 7.0 GHz at ss at 0.3 fF; wider switches and a smaller hold capacitor explored |
| [front-end-headroom-margins.md](front-end-headroom-margins.md) | The front end with headroom: the margins that it cost | lane, model, ctle, th_slice | open: every row met, margins recorded | the eyes at the flash 62.7 / 35.0 / 73.4 mV (90.1 / 82.7 / 79.8 before), `offset_trimmed` 10.90 mV at tt, `eye_agreement` 16.32 % at ss, the model's SER estimates 3.9e-9 to 3.5e-14 on the long channel |
| [ctle-coupling-start.md](ctle-coupling-start.md) | CTLE: from power-up the front end takes about a millisecond to reach the operating point that every lane run starts from | ctle, rx_afe, rx_lane, start-up sequence | fixed: a precharge on the CTLE's new port pchg and the datasheet's start-up sequence (pchg high for T1 = 100 µs, rst_n no earlier than T2 = 1 ms); no lane run from power-up | the loop charges the channel's 2 × 10 nF of coupling on the centre tap, slewing, then with its τ (88 / 141 / 62 µs): to 0.1 mV in 0.80 / 1.15 / 0.59 ms at tt / ss / ff without the precharge, 0.38 / 0.36 / 0.32 ms with it (`make startup`, schematic, nominal) |
| [front-end-outer-level-compression.md](front-end-outer-level-compression.md) | The front end compressed the outer PAM4 levels | rx_term, ctle, th_slice, bias_gen, ref_ladder, lane, model | fixed for the long channel: RLM fitted 0.90 or more at every corner, the flash's smallest slice eye 80 mV or more; the plain means' 0.745 at ss (slice 2), the mid channels' long setting and the margins that moved the wrong way open (the model's held response since built: "Model: linear where the front end compresses the outer levels and lags at the full swing") | the CTLE's weak-inversion pair undegenerated across the band compressed the outer levels (RLM 0.68 at ss at the T/H input); the gates on the termination's taps with 160 ohm loads, 200-fin MOS capacitors and the sources 33 mV lower, 80-fin followers, the ladder re-centred; `eye_agreement` at ss 23.3 % at the sampling instant on the way, now read at the tracking delay before it |

## Model (added after the index above was labelled)

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [model-held-compression.md](model-held-compression.md) | Model: linear where the front end compresses the outer levels and lags at the full swing | link model, afe_th bench, span step | fixed: the held response with its cursor terms; the model bench's flash eye within 3.0 / 5.8 / 1.5 % of the lane's smallest slice at tt / ss / ff; the short setting's held response and the lane bench with it open | on the old front end the fitted compression put the span step on code 2 (`ser_long` 4.9e-2 at ss); on the tapped front end a memoryless cubic with a delay closed the model's eye to 72.0 / 69.9 / 77.7 mV and moved the lock (the large-signal pulse's neighbouring cursors), cursor terms brought it to 78.4 / 77.8 / 79.2 mV with `ser_long` below the linear model's |

## Flash and calibration (added after the index above was labelled)

| Note | Title | Block or area | Status | What it records |
|---|---|---|---|---|
| [flash-trim-line-drive.md](flash-trim-line-drive.md) | The trim's figures hold only with stiff trim lines | strongarm, benches | open: documented; the benches hold the lines by ideal sources, no fix built | with each trim line driven by an inverter, as in use, the step from code -1 to 0 moves the threshold back and code 0 is off balance (exploratory decks, tt); the varactors' channel charge moves the lines unequally |
| [calibration-temperature-supply.md](calibration-temperature-supply.md) | The trims hold only at the temperature and supply at which the calibration ran | offset calibration, training sequencer | open: documented (restart the training after either moves); no calibration in use built | codes found at 25 °C leave 24.0 mV at 100 °C and 0.665 V, and codes found at one end of the temperature range leave thresholds beyond the search window at the other (exploratory decks) |

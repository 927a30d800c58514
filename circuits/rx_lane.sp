* rx_lane: the Idryx receive lane (parent, not a sign-off cell).
* SPDX-License-Identifier: Apache-2.0
*
* Topology: rx_afe (pad and ESD, 50 ohm termination, the CTLE and the bias generator) drives the four
* interleaved adc_slices, which share the CTLE outputs cp/cn, the follower bias nbth, the seven
* taps of the one reference ladder and the calibration pair calp/caln of the one cal_ref. cal_ref reads
* the ladder's span bits, so that its pair sits at the target of comparator k (ksel(k+3) = 1) at the span
* in use; while cal = 1 every track-and-hold's followers take the pair in place of the CTLE's outputs, and
* the calibration trims each comparator at its own threshold. Slice s tracks on bench phase ck(s) and is
* strobed by phase ck((s+3) mod 4) (docs/architecture.md, "Clocks"), so symbol n is sampled by slice n mod 4:
* each bench phase's source feeds two clk_bufs, slice s's sampling buffer and slice s+1's strobe buffer.
*
*   padp/padn ─ Xafe (rx_pad, rx_term, ctle, bias_gen) ─ cp/cn ─┬─ Xs0 .. Xs3 (adc_slice: th_slice,
*                                                    nbth ───────┤   7 x strongarm + sr_latch, 2 x clk_buf)
*   span0/span1/zero ─ Xlad (ref_ladder) ─ t1 .. t7 ────────────┤
*   span0/span1, ksel0..6 ─ Xcal (cal_ref) ─ calp/caln ─────────┘   (the pair reaches the followers while cal = 1)
*
* Ports: padp padn          the pads (the channel's far end)
*        ck0 .. ck3         the four 2 GHz bench phases, ck(s) delayed by s x 125 ps
*        long               CTLE setting: 1 long channel, 0 short
*        span0 span1 zero   ladder span code and calibration collapse (register block)
*        cal                1 feeds every slice's followers from the calibration pair (offset calibration)
*        qS_I               thermometer bit I (0 = lowest threshold) of slice S
*        trS_I_B            trim bit B (0 = LSB, 5 = sign) of comparator I of slice S
*        vdd vss
*        ksel0 .. ksel6     one-hot: ksel(i) = 1 puts the calibration pair at comparator i's target
*                           (k = i - 3) while calibrating; all 0 in use (extra ports, after the lane's own)
*        pchg               the CTLE's precharge at power-up: vdd from power-up for the start-up sequence's
*                           T1 (the datasheet, "Start-up"), 0 in use; driven by the chip's power-up
*                           sequencing, not by the logic (extra port, after ksel6)
* Every local net carries {cwire}.
.subckt rx_lane padp padn ck0 ck1 ck2 ck3 long span0 span1 zero cal
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6
+ q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6
+ tr0_0_0 tr0_0_1 tr0_0_2 tr0_0_3 tr0_0_4 tr0_0_5
+ tr0_1_0 tr0_1_1 tr0_1_2 tr0_1_3 tr0_1_4 tr0_1_5
+ tr0_2_0 tr0_2_1 tr0_2_2 tr0_2_3 tr0_2_4 tr0_2_5
+ tr0_3_0 tr0_3_1 tr0_3_2 tr0_3_3 tr0_3_4 tr0_3_5
+ tr0_4_0 tr0_4_1 tr0_4_2 tr0_4_3 tr0_4_4 tr0_4_5
+ tr0_5_0 tr0_5_1 tr0_5_2 tr0_5_3 tr0_5_4 tr0_5_5
+ tr0_6_0 tr0_6_1 tr0_6_2 tr0_6_3 tr0_6_4 tr0_6_5
+ tr1_0_0 tr1_0_1 tr1_0_2 tr1_0_3 tr1_0_4 tr1_0_5
+ tr1_1_0 tr1_1_1 tr1_1_2 tr1_1_3 tr1_1_4 tr1_1_5
+ tr1_2_0 tr1_2_1 tr1_2_2 tr1_2_3 tr1_2_4 tr1_2_5
+ tr1_3_0 tr1_3_1 tr1_3_2 tr1_3_3 tr1_3_4 tr1_3_5
+ tr1_4_0 tr1_4_1 tr1_4_2 tr1_4_3 tr1_4_4 tr1_4_5
+ tr1_5_0 tr1_5_1 tr1_5_2 tr1_5_3 tr1_5_4 tr1_5_5
+ tr1_6_0 tr1_6_1 tr1_6_2 tr1_6_3 tr1_6_4 tr1_6_5
+ tr2_0_0 tr2_0_1 tr2_0_2 tr2_0_3 tr2_0_4 tr2_0_5
+ tr2_1_0 tr2_1_1 tr2_1_2 tr2_1_3 tr2_1_4 tr2_1_5
+ tr2_2_0 tr2_2_1 tr2_2_2 tr2_2_3 tr2_2_4 tr2_2_5
+ tr2_3_0 tr2_3_1 tr2_3_2 tr2_3_3 tr2_3_4 tr2_3_5
+ tr2_4_0 tr2_4_1 tr2_4_2 tr2_4_3 tr2_4_4 tr2_4_5
+ tr2_5_0 tr2_5_1 tr2_5_2 tr2_5_3 tr2_5_4 tr2_5_5
+ tr2_6_0 tr2_6_1 tr2_6_2 tr2_6_3 tr2_6_4 tr2_6_5
+ tr3_0_0 tr3_0_1 tr3_0_2 tr3_0_3 tr3_0_4 tr3_0_5
+ tr3_1_0 tr3_1_1 tr3_1_2 tr3_1_3 tr3_1_4 tr3_1_5
+ tr3_2_0 tr3_2_1 tr3_2_2 tr3_2_3 tr3_2_4 tr3_2_5
+ tr3_3_0 tr3_3_1 tr3_3_2 tr3_3_3 tr3_3_4 tr3_3_5
+ tr3_4_0 tr3_4_1 tr3_4_2 tr3_4_3 tr3_4_4 tr3_4_5
+ tr3_5_0 tr3_5_1 tr3_5_2 tr3_5_3 tr3_5_4 tr3_5_5
+ tr3_6_0 tr3_6_1 tr3_6_2 tr3_6_3 tr3_6_4 tr3_6_5
+ vdd vss ksel0 ksel1 ksel2 ksel3 ksel4 ksel5 ksel6 pchg
Xafe padp padn cp cn long nbth vdd vss pchg rx_afe
Xlad t1 t2 t3 t4 t5 t6 t7 span0 span1 zero vdd vss ref_ladder
Xcal calp caln span0 span1 ksel0 ksel1 ksel2 ksel3 ksel4 ksel5 ksel6 vdd vss cal_ref
Xs0 cp cn ck0 ck3 t1 t2 t3 t4 t5 t6 t7 cal nbth
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6
+ tr0_0_0 tr0_0_1 tr0_0_2 tr0_0_3 tr0_0_4 tr0_0_5
+ tr0_1_0 tr0_1_1 tr0_1_2 tr0_1_3 tr0_1_4 tr0_1_5
+ tr0_2_0 tr0_2_1 tr0_2_2 tr0_2_3 tr0_2_4 tr0_2_5
+ tr0_3_0 tr0_3_1 tr0_3_2 tr0_3_3 tr0_3_4 tr0_3_5
+ tr0_4_0 tr0_4_1 tr0_4_2 tr0_4_3 tr0_4_4 tr0_4_5
+ tr0_5_0 tr0_5_1 tr0_5_2 tr0_5_3 tr0_5_4 tr0_5_5
+ tr0_6_0 tr0_6_1 tr0_6_2 tr0_6_3 tr0_6_4 tr0_6_5
+ vdd vss calp caln adc_slice
Xs1 cp cn ck1 ck0 t1 t2 t3 t4 t5 t6 t7 cal nbth
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6
+ tr1_0_0 tr1_0_1 tr1_0_2 tr1_0_3 tr1_0_4 tr1_0_5
+ tr1_1_0 tr1_1_1 tr1_1_2 tr1_1_3 tr1_1_4 tr1_1_5
+ tr1_2_0 tr1_2_1 tr1_2_2 tr1_2_3 tr1_2_4 tr1_2_5
+ tr1_3_0 tr1_3_1 tr1_3_2 tr1_3_3 tr1_3_4 tr1_3_5
+ tr1_4_0 tr1_4_1 tr1_4_2 tr1_4_3 tr1_4_4 tr1_4_5
+ tr1_5_0 tr1_5_1 tr1_5_2 tr1_5_3 tr1_5_4 tr1_5_5
+ tr1_6_0 tr1_6_1 tr1_6_2 tr1_6_3 tr1_6_4 tr1_6_5
+ vdd vss calp caln adc_slice
Xs2 cp cn ck2 ck1 t1 t2 t3 t4 t5 t6 t7 cal nbth
+ q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6
+ tr2_0_0 tr2_0_1 tr2_0_2 tr2_0_3 tr2_0_4 tr2_0_5
+ tr2_1_0 tr2_1_1 tr2_1_2 tr2_1_3 tr2_1_4 tr2_1_5
+ tr2_2_0 tr2_2_1 tr2_2_2 tr2_2_3 tr2_2_4 tr2_2_5
+ tr2_3_0 tr2_3_1 tr2_3_2 tr2_3_3 tr2_3_4 tr2_3_5
+ tr2_4_0 tr2_4_1 tr2_4_2 tr2_4_3 tr2_4_4 tr2_4_5
+ tr2_5_0 tr2_5_1 tr2_5_2 tr2_5_3 tr2_5_4 tr2_5_5
+ tr2_6_0 tr2_6_1 tr2_6_2 tr2_6_3 tr2_6_4 tr2_6_5
+ vdd vss calp caln adc_slice
Xs3 cp cn ck3 ck2 t1 t2 t3 t4 t5 t6 t7 cal nbth
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6
+ tr3_0_0 tr3_0_1 tr3_0_2 tr3_0_3 tr3_0_4 tr3_0_5
+ tr3_1_0 tr3_1_1 tr3_1_2 tr3_1_3 tr3_1_4 tr3_1_5
+ tr3_2_0 tr3_2_1 tr3_2_2 tr3_2_3 tr3_2_4 tr3_2_5
+ tr3_3_0 tr3_3_1 tr3_3_2 tr3_3_3 tr3_3_4 tr3_3_5
+ tr3_4_0 tr3_4_1 tr3_4_2 tr3_4_3 tr3_4_4 tr3_4_5
+ tr3_5_0 tr3_5_1 tr3_5_2 tr3_5_3 tr3_5_4 tr3_5_5
+ tr3_6_0 tr3_6_1 tr3_6_2 tr3_6_3 tr3_6_4 tr3_6_5
+ vdd vss calp caln adc_slice
* estimated wire load on the lane's local nets
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_nbth nbth vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_calp calp vss {cwire}
Cw_caln caln vss {cwire}
.ends rx_lane

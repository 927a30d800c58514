* adc_slice: one of the four interleaved ADC slices of Idryx (parent, not a sign-off cell).
* SPDX-License-Identifier: Apache-2.0
*
* Topology: a clk_buf for the slice's own bench phase drives the track-and-hold (track while ck = 1,
* sample on its falling edge); a second clk_buf buffers the phase 270 degrees later (bench phase
* (k+3) mod 4), whose rising edge comes one UI (125 ps) after this slice's sampling edge and strobes
* the seven StrongARMs while the held value is settled (docs/architecture.md, "Clocks"). Two buffers a
* slice keep the track-and-hold's switch edges apart from the comparators' clock load. The seven
* comparators share the held nodes hp/hn; comparator i (i = 0..6, threshold index k = i - 3) reads
* t(4+k) = t(i+1) as refp and t(4-k) = t(7-i) as refn. Each drives a NAND SR latch with s_n = outn,
* r_n = outp, so q(i) = 1 when the held value is above threshold k.
*
* Ports: inp inn     the CTLE outputs (shared by the four slices)
*        ckin        the slice's bench clock phase
*        stbin       the bench phase (k+3) mod 4, buffered here into the comparator strobe
*        t1 .. t7    the shared reference ladder's taps
*        cal         1 feeds the track-and-hold from the calibration pair (offset calibration)
*        nbias       the follower bias from bias_gen (nb_th)
*        q0 .. q6    the thermometer bits, q0 the lowest threshold (k = -3)
*        trI_B       trim bit B (0 = LSB, 5 = sign) of comparator I
*        vdd vss
*        calp caln   the calibration pair from the lane's cal_ref, passed to the th_slice (after the
*                    slice's own ports: the pair is shared by the four slices)
* Every local net carries {cwire}.
.subckt adc_slice inp inn ckin stbin t1 t2 t3 t4 t5 t6 t7 cal nbias
+ q0 q1 q2 q3 q4 q5 q6
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5
+ tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5
+ tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5
+ tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5
+ tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5
+ tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5
+ tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5
+ vdd vss calp caln
* clocks
Xckb ckin ck ckb vdd vss clk_buf
Xstb stbin stb stbb vdd vss clk_buf
* track-and-hold
Xth inp inn ck ckb hp hn cal nbias vdd vss calp caln th_slice
* seven comparators and their latches
Xc0 hp hn t1 t7 stb tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 op0 on0 vdd vss strongarm
Xc1 hp hn t2 t6 stb tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 op1 on1 vdd vss strongarm
Xc2 hp hn t3 t5 stb tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 op2 on2 vdd vss strongarm
Xc3 hp hn t4 t4 stb tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5 op3 on3 vdd vss strongarm
Xc4 hp hn t5 t3 stb tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 op4 on4 vdd vss strongarm
Xc5 hp hn t6 t2 stb tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 op5 on5 vdd vss strongarm
Xc6 hp hn t7 t1 stb tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 op6 on6 vdd vss strongarm
Xl0 on0 op0 q0 qb0 vdd vss sr_latch
Xl1 on1 op1 q1 qb1 vdd vss sr_latch
Xl2 on2 op2 q2 qb2 vdd vss sr_latch
Xl3 on3 op3 q3 qb3 vdd vss sr_latch
Xl4 on4 op4 q4 qb4 vdd vss sr_latch
Xl5 on5 op5 q5 qb5 vdd vss sr_latch
Xl6 on6 op6 q6 qb6 vdd vss sr_latch
* estimated wire load on the slice's local nets
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_stb stb vss {cwire}
Cw_stbb stbb vss {cwire}
Cw_hp hp vss {cwire}
Cw_hn hn vss {cwire}
Cw_op0 op0 vss {cwire}
Cw_on0 on0 vss {cwire}
Cw_op1 op1 vss {cwire}
Cw_on1 on1 vss {cwire}
Cw_op2 op2 vss {cwire}
Cw_on2 on2 vss {cwire}
Cw_op3 op3 vss {cwire}
Cw_on3 on3 vss {cwire}
Cw_op4 op4 vss {cwire}
Cw_on4 on4 vss {cwire}
Cw_op5 op5 vss {cwire}
Cw_on5 on5 vss {cwire}
Cw_op6 op6 vss {cwire}
Cw_on6 on6 vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_qb4 qb4 vss {cwire}
Cw_qb5 qb5 vss {cwire}
Cw_qb6 qb6 vss {cwire}
.ends adc_slice

# The front end compressed the outer PAM4 levels

**Status.** Fixed for the long channel at every corner in the lane (RLM from the levels fitted with the
neighbours' ISI taken out 0.90 or more at the track-and-hold input and of every held slice, the flash's smallest
slice eye 80 mV or more, the model's flash eye within 2.1 % of it). Open: the RLM of the plain level means at ss
(0.745 of one slice in the sign-off run, 0.826 on a count three times as long: below the 0.85 aimed at; the level
means over PRBS7 read about 0.91 at ss on a front end with no compression at all, below), the less lossy channels
in the long setting (mid6: 0.73 from the means, 0.87 fitted; the page "The mid channels"), and the margins that
moved the wrong way (in bold in the lane's table). The model's large-signal response, open here before, is now
the held response fitted from a block bench (the design-failure note "Model: linear where the front end
compresses the outer levels and lags at the full swing").

**What was seen.** In the sign-off run at f395bd2 the flash's smallest slice eye was 73.3 / 47.5 / 86.3 mV at
tt / ss / ff against the linear model's 86.6 / 85.2 / 90.5 mV; the level separation mismatch ratio (RLM, PAM4's:
V0..V3 the level means, Vmid = (V0 + V3) / 2, ES1 = (V1 - Vmid) / (V0 - Vmid), ES2 = (V2 - Vmid) / (V3 - Vmid),
RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)) of the lane's samples was 0.71 / 0.68 / 0.82 at the
track-and-hold input, the worst held slice 0.62 / 0.49 / 0.78 (the design review's reading; 0.676 and 0.492 at
ss by the lane bench's new figures on a lane run of f395bd2 at ss, `signoff sim signoff/idryx.toml lane --corner
ss`, schematic). On a channel of less loss in the long setting the lane erred.

**Cause.** The CTLE's input pair runs in weak inversion, and its degeneration (RTP || R3/2) is bypassed by C1 and
the long setting's Cx across the data band (the zero near 0.28 GHz): its linear range is a few tens of mV of
differential input against about +-0.33 V at the pads after the long channel. The outer levels' spacing came out
at 0.67 to 0.78 of the inner one. The track-and-hold's followers added a little at ss: their tails, at 5 uA a
fin, lost room at the lowest held leg (about 90 mV).

**Attempts** (exploratory front-end transients: 143 symbols of PAM4 PRBS7 from the bench transmitter at 0.8 Vppd
through the long channel into rx_afe and four clocked th_slices, the hold nodes loaded by 2 fF, nominal devices,
schematic; the levels fitted with one symbol ahead and three behind taken out, at the phase of the best input
eye; and exploratory ac copies of the ctle bench; none of these decks is in the project):

| | RLM at the T/H input tt / ss / ff | smallest held slice eye | boost at 4 GHz (ac, nominal) | what it showed |
|---|---|---|---|---|
| f395bd2 (gates on the pads, 90 ohm loads) | 0.74 / 0.69 / 0.87 | 70 / 40 / 87 mV | 8.90 / 8.25 / 8.51 dB | the compression; the held gain 0.905 at ss with a cubic of -0.45 /V^2 against the tracked input |
| 1. gates on taps at half the leg, loads 180 ohm, MOS capacitors 800 fins | 0.94 / 0.92 / 0.96 | (at a misplaced phase) | 8.34 / 7.64 / 8.01 dB | the CTLE linear; the doubled loads lowered the peak to 4.4 / 3.3 / 5.3 GHz; at ss the followers' lowest leg 80 mV |
| 2. as 1, the followers and their tails 80 fins at 2.5 uA a fin | 0.92 at ss | (at a misplaced phase) | as 1 | the held gain 0.945 at ss, cubic -0.2 /V^2; the pair's Vds 107 mV at ss, near its saturation voltage |
| 3. as 2, MOS capacitors 200 fins, RTP 140 ohm with R3 620 ohm and sref 0.22*vdd | 0.94 / 0.92 / 0.96 | 94 / 83 / 102 mV | 8.79 / 8.12 / 8.46 dB | the peak back (5.3 / 4.0 / 7.0 GHz), the sources 20 mV lower; but at the pads' largest swing (a dc step of the transmitter's full 0.8 V, the loop frozen) the pair kept -2 mV at ss |
| 4. as 3, loads 160 ohm, RTP 127 ohm with R3 800 ohm and sref 0.20*vdd (170 ohm: +21 mV) | (not rerun) | (the lane below) | 8.97 / 8.34 / 8.61 dB | kept: the pair +83 / +38 / +121 mV and the loop +109 / +58 / +129 mV at the full swing's dc step; 0.7 dB less gain than 180 ohm |

**Fix** (in the circuits; each header gives its sizes and reasons): rx_term's legs are two 25 ohm resistors, the
CTLE's gates on the taps between them (new ports tapp, tapn after the block list's); the CTLE's loads 160 ohm, its
MOS capacitors 200 fins, RTP 127 ohm, R3 800 ohm, sref 0.20*vdd (the same degeneration and current); the
track-and-hold's followers and tails 80 fins with bias_gen's nb_th from 32 diode units (the same 200 uA a leg);
the ladder's centre re-centred on the followers' held common mode (0.38*vdd, 0.266 V at tt).

**The lane** (`signoff sim signoff/idryx.toml lane --corner tt|ss|ff` on a clean clone at cb09b9b, schematic, seed
7001's draws; the model bench `signoff sim signoff/idryx.toml model --corner tt,ss,ff` on the same tree):

| figure | tt | ss | ff | at f395bd2 |
|---|---|---|---|---|
| bit errors in 384 | 0 | 0 | 0 | 0 / 0 / 0 |
| the flash's smallest slice eye | 80.9 mV | 82.6 mV | 80.4 mV | 73.3 / 47.5 / 86.3 mV |
| the flash's pooled eye | 65.8 mV | 66.0 mV | 66.0 mV | 62.7 / 35.0 / 73.4 mV |
| the model's flash eye | 79.2 mV | 81.7 mV | 79.3 mV | 86.6 / 85.2 / 90.5 mV |
| RLM at the T/H input, level means / fitted | 0.918 / 0.942 | 0.854 / 0.928 | 0.945 / 0.958 | 0.71 / 0.68 / 0.82 (means) |
| RLM, worst held slice, level means / fitted | 0.893 / 0.930 | **0.745** / 0.902 | 0.876 / 0.951 | 0.62 / 0.49 / 0.78 (means) |
| `eye_agreement` (the input eye at the tracking delay) | 2.47 % | 15.95 % | 2.40 % | 2.87 / 16.32 / 4.34 % (at the instant) |
| `offset_trimmed` | 6.97 mV | 3.96 mV | **5.08 mV** | 10.90 / 5.62 / 4.56 mV |
| `ctle_pair_headroom_mv` | +125.5 | +73.2 | +162.8 | +89.9 / +41.2 / +133.6 |
| `ctle_loop_headroom_mv` | **+99.1** | **+48.4** | **+119.5** | +116.0 / +63.9 / +144.0 |
| the model bench's `ser_long` | 1.4e-11 | **2.2e-11** | 2.9e-11 | 3.8e-9 / 3.3e-14 / 4.0e-9 |
| the model bench's `ser_short` | **8.1e-22** | 7.5e-32 | **1.0e-10** | 2.9e-39 / 2.5e-18 / 7.0e-34 |
| the model bench's `training` (symbols, long channel) | 59 872 | 58 848 | **74 736** | 59 872 / 82 032 / 60 896 |

In bold, the figures that moved the wrong way, every row met: the loop's headroom (sref 0.20*vdd lowers the OTA's
input pair's source by as much as it lowers the CTLE's sources: its least device is NPA), `offset_trimmed` at ff
(half of the trim's step at k = -3, below), the model's SER estimates at ss (long) and at tt and ff
(short), all still under 3e-10 against the row's 1e-4 (the logic's span and scan choices on the levels as
the front end now places them, below), and the training at ff (the row's worst, 74 736 symbols, is below f395bd2's 82 032 at ss). Beside
them in the sign-off run at b3f0080: `trim_monotonic` -0.383 LSB at ff (-0.344; the comparator bench's inputs
now at the held common mode, 0.266 V), `energy_long` 0.2049 pJ/b (0.1982: the CTLE's 3 % more current and the
followers' bias). The 180 ohm design of attempt 3 gave, in the same lane at seed 7001: smallest slice 92.8 / 89.1 / 92.8
mV, RLM fitted 0.925 / 0.889 / 0.949 (worst held slice), `eye_agreement` 23.29 % at ss (at the sampling instant),
`offset_trimmed` 6.97 / 3.96 / 5.08 mV, the pair +78.5 / +30.8 / +116.3 mV and the loop +114.1 / +62.6 / +135.2
mV.

**The margins that moved, traced** (the runs of the lane table above; the model's figures re-read with
model/link.py's `evaluate` on each model run's own inputs and block figures, its drawn offsets and the RTL's
taps, one setting changed at a time, no count: exploratory, not kept):

- `offset_trimmed` at ff, 5.08 mV: slice 3's comparator at k = -3 (table "offset_table.md" of the ff run) is
  -100.5 mV from its target untrimmed, and ten codes take out 105.6 mV there (its trim scale 1.607 over the unit
  step): about 10.6 mV a code, so the logic's code +10 leaves +5.08 mV and code +9 would leave about -5.5 mV.
  The calibration chose the nearer code; the trimmed error is bounded by half of the trim's step at the outer
  references, and f395bd2's 4.56 mV at ff lay within the same half step. The front end did not move it; the
  fix is a trim whose step at the outer references is as fine as at zero (at most about 4.5 mV a code), not
  built here.
- `ser_short` at ff, 1.0e-10 (7.0e-34): the span step kept span code 1, whose outer threshold (151 mV) lies
  below the held outer level (182 mV) while span code 2's lies above it (202 mV); at span code 2 with the same
  taps and phase the estimate is 1.5e-15. The phase scan's centre, 21.5 ps after the eye's (phase code 12),
  costs the rest: 1.4e-11 at code 4 on span code 1. `ser_short` at tt, 8.1e-22 (2.9e-39): span code 2 at phase
  code 12, 17.6 ps before the eye's centre; 6.5e-32 eight codes later. `ser_long` at ss, 2.2e-11 (3.3e-14): span
  code 3, the ladder's widest, whose outer threshold (228 mV) lies below the held outer level (245 mV), at an
  eye of 81.1 mV against 4.35 mV rms of noise at the hold node; eight phase codes either side the estimate is
  1.9e-5 and 6.6e-4. Each is the logic's discrete choice (span code, scan position) on levels that the front end
  now places differently, 6 to 18 decades under the row's 1e-4; none was changed here.

**The mid channels** (`make mid-channels` at cb09b9b, the page "The mid channels: the transistor lane between
the short and the long channel"): 0 bit errors in 384 on mid6 and mid8 in either setting. RLM at the
track-and-hold input / of the worst held slice, from the level means and (from the runs' logs) fitted: mid6 long
setting 0.831 / 0.727 and 0.902 / 0.871; mid6 short 0.929 / 0.899 and 0.973 / 0.959; mid8 long 0.882 / 0.834 and
0.924 / 0.910; mid8 short 0.918 / 0.823 and 0.970 / 0.946. On mid6 in the long setting the boost over-equalises
the less lossy channel: the flash's smallest slice eye is 44.0 mV and the linear model's input eye 68.6 mV against
the lane's 20.0 mV. A setting between the two, or thresholds that follow the levels, would answer it (not built).

**A miss on the way: `eye_agreement` at ss.** Read at the sampling instant itself, the eye at the track-and-hold
input at ss sits on the input eye's falling edge, about 21 ps after the instant whose value the held sample holds
(the th bench's tracking delay): the lane's input eye there was 50.6 mV, 13.1 mV 5 ps later and 99.8 mV 15 ps
earlier (the same run's CTLE output re-read at other instants), and the model's 38.8 mV: 23.3 %, over the row's
20 %. The design review had found the same instant "where the flash never looks". Both the lane bench and the model
now read the input's eye at the sampling instant less the track-and-hold's tracking delay (the lane: the th
bench's th_track_delay_ps; the model: the same group delay of its th_ac): on the 180 ohm runs the model gave 96.4 / 99.3 / 94.8 mV
there at tt / ss / ff, the lane's CTLE output about 96 / 87 / 97 mV; at cb09b9b the model 82.1 / 88.9 / 82.1 mV
and the lane 84.2 / 76.7 / 84.2 mV (`eye_agreement` above). The model's
figure at the old instant stays printed as `model_eye_th_in_late_mv`. The row's limit is unchanged.

**The plain level means on a short count.** Each slice holds 48 of the 192 counted symbols, 12 a level: the
residual ISI of the neighbours that they happen to hold moves each level mean by several mV, about +-0.1 of RLM
at this front end's ISI (the slices' figures spread from 0.75 to 0.92 at ss where the fitted ones lie between
0.90 and 0.93 at cb09b9b). The lane bench prints both: `rlm_*` from the level means, as PAM4 defines the ratio, and
`rlm_fit_*` from the levels fitted with the neighbours' ISI taken out (model/measure.py's pam4_level_fit). The
plain figure's 0.745 at ss, slice 2 (0.734 with 180 ohm), is under the 0.85 aimed at.

**The longer count at ss, and what the level means read on a linear front end.** The lane at ss with 12 pieces
(`IDRYX_LANE_PIECES=12 signoff sim signoff/idryx.toml lane --corner ss`, the ss run of `make lane-long`, on a
clean clone at d6e8ea9, whose circuits are cb09b9b's; schematic, seed 7001; 8 952 CPU s): 0 bit errors in 1 152
(the RTL's checker 0 in 1 088); 576 counted symbols, 36 a level a slice. From the level means: 0.855 at the
track-and-hold input, the slices 0.827 / 0.882 / 0.826 / 0.852 (worst 0.826); fitted with the neighbours' ISI
taken out: 0.925, and 0.908 / 0.925 / 0.914 / 0.917. The longer count did not bring the means to the fitted
figures: the level means over PRBS7 carry a bias of their own. The linear model reads it (exploratory, not kept:
model/link.py's load_lane on each lane run's own model inputs and block figures, FrontEnd.tables at the hold
node and at the track-and-hold input over one whole PRBS7 period, 127 symbols, at the hold pulse's peak and 20 ps
either side; no compression at all): from the level means 0.955 to 0.975 at tt, 0.981 to 0.989 at ff and **0.888
to 0.915 at ss** at the hold node (0.891 to 0.919 at the input), fitted 0.996 to 0.999 everywhere. PRBS7's
symbols are not independent of their neighbours a few symbols away (each bit is the modulo-2 sum of the bits six
and seven before it), so the mean of a level keeps a part of the residual ISI, and at ss, with the least boost and
the longest tail, that part costs about 0.09 of RLM on a perfectly linear front end. So the plain figure at ss
reads the pattern's ISI and the front end's compression together: about 0.91 from each (the fitted 0.91 is the
compression), about 0.83 from both. To meet 0.85 from the level means at ss the front end's own RLM (fitted)
must reach about 0.94 at ss (0.91 at cb09b9b); not done. What is left is the input pair's own compression at
the full swing: the exploratory front-end transient of the attempts above (143 symbols, nominal devices, ss,
the circuits of cb09b9b, the phase of attempt 3) gave, fitted, 0.933 at the track-and-hold input and 0.876 to
0.913 of the held slices at the transmitter's 0.8 Vppd, and 0.982 and 0.930 to 0.970 at 0.4 Vppd (the pair's
Vds at least 157 and 247 mV: not its headroom). A smaller share of the swing at the pair costs the flash's eye
in proportion (taps that pass a third of the pads' swing in place of half would leave about 55 mV of the 82.6 at ss), and one stage's gm Rd is
bounded at 0.665 V (the first attempt's analysis), so 0.94 at ss wants a front end other than this stage's
sizing; not tried. On a pattern whose symbols are independent of their
neighbours, or with the ISI fitted out as above, the bias is gone.

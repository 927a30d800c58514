# Model: linear where the front end compresses the outer levels and lags at the full swing

**Status.** Fixed on the front end as it is now (the CTLE on the termination's taps), at every corner in the
model bench: the model carries the front end's held response, fitted at each corner to the afe_th block bench
(`benches/afe_th.py`), and its flash eye on the long channel is 78.4 / 77.8 / 79.2 mV at tt / ss / ff, within
3.0 / 5.8 / 1.5 % of the transistor lane's smallest slice (80.9 / 82.6 / 80.4 mV, the sign-off run at b3f0080);
its `ser_long` is lower than the linear model's at every corner and its training symbols are the same.
Open: the short setting's held response (not measured: the short channel's model stays linear), and the lane
bench with the held response in its model (not run with it: its figures are the sign-off run's, made with the
linear model).

**Seen.** In the design review of f395bd2 the model's flash eye at ss was 85.2 mV against the transistor lane's
47.5 mV smallest slice (`signoff sim signoff/idryx.toml lane --corner ss`, schematic): the model was linear
(small-signal pulses from the ctle bench's ac, the held value the tracked value at the instant, one signal for
the four slices, the span chosen on the linear main cursor), and the lane's held samples spaced the outer
levels at 0.67 / 0.65 / 0.78 of the inner ones at tt / ss / ff. A held response fitted then (a cubic of the
linear value with a delay, 108 fitted symbols) found the levels compressed to 0.67 of the inner spacing and the
held values following the linear ones 13 to 16 ps earlier; on those levels the span step settled on span code
2, the model's `ser_long` at ss was 4.9e-2 and the RTL's training on the long channel did not finish. The
front end was redesigned for linearity (the design-failure note "The front end compressed the outer PAM4
levels"); the linear model then agreed with the lane's flash within 2.1 % at the lane's settings, and the
review asked for the held response on the new front end all the same, with the span chosen on the real levels
and one gain convention for the measured thresholds and the model's signal.

**Tried**, on the front end as it is now (the afe_th bench: the bench transmitter at 0.8 Vppd, the long
channel, rx_afe and four track-and-holds with the flash's input stages as their load, nominal devices, 48
fitted PRBS7 symbols at the model's start phase; each attempt `signoff sim signoff/idryx.toml model --corner
tt`, then ss and ff, schematic):

1. The held response as first built (at c3ec5e8): each slice's held value a cubic of the linear model's value
   with a delay, f(x(tau + d)), the delay, the even terms and one set a slice kept where an F test and a
   0.5 mV change say so. The fit kept the odd cubic and the delay, one set: g1 1.013 / 1.000 / 1.009, g3 -1.15
   / -1.25 / -0.89 /V^2, d -3.4 / -1.5 / -2.8 ps, rms residual 2.02 / 2.74 / 0.95 mV (the linear model's 10.9 /
   15.0 / 5.0 mV). The model bench's flash eye fell to 72.0 / 69.9 / 77.7 mV (-11.0 / -15.4 / -3.3 % of the
   lane's smallest slice), its `ser_long` rose to 7.9e-11 / 1.3e-10 at tt / ss (1.4e-11 / 2.2e-11 linear), the
   RTL locked at phase codes -2 / -3 / -3 (-3 / -1 / -4 linear), and the training at ss took 59 872 symbols
   (58 848). Not kept. The cubic's residual has a structure: within each level the transistors' held values
   spread less than the fit's (at tt, 108 symbols: the outer levels' 15.7 and 14.9 mV rms against 16.3 and
   15.6 mV, the inner ones' 21.0 and 20.8 mV against 21.4 and 21.3 mV), and it is the neighbours' symbols that carry it: regressed on them, the pre-cursor and
   the first two post-cursors take +0.58, +0.29, +0.21 mV a unit of symbol at tt and +0.84, +0.52, +0.46 mV at
   ss, the others 0.12 mV or less, and the residual halves. The large-signal pulse's neighbouring cursors differ
   from the small-signal one's, and the delay took part of that up; the Mueller-Muller detector weighs exactly
   those cursors, so the lock moved (at ss two codes earlier, where that model's eye is 9 mV smaller).
2. Cursor terms (kept, at 9b6a746): y = f(x(tau + d)) + sum_j c_j s_(n-j) for the symbol before and the two
   after (j = -1, 1, 2), one set for the four slices, kept as a group by the same F test and 0.5 mV rule, and
   the delay kept only where it lowers the residual of the model with them (a lag moves the neighbouring cursors
   most). The fit kept the odd cubic and the cursor terms at every corner, and no delay (P 1.0), no even terms,
   one set: g1 1.012 / 1.009 / 1.008, g3 -1.14 / -1.36 / -0.88 /V^2, the cursor terms +0.38, +1.09, +0.15 /
   +0.50, +1.12, +0.56 / +0.23, +0.46, 0.00 mV a unit of symbol (P 5e-20 / 8e-22 / 6e-17), rms residual 0.91 /
   0.93 / 0.48 mV; on the bench's own fitted symbols the fit's smallest slice eye is 89.3 / 88.0 / 81.9 mV against
   the transistors' 89.2 / 86.5 / 81.8 mV (attempt 1: 85.0 / 81.3 / 80.2 mV).

An exploratory reading of the sign-off run's lane folders at b3f0080 (`signoff sim signoff/idryx.toml lane
--corner C`, schematic, seed 7001; the held values of the 192 counted symbols at each slice's strobe, not kept)
set the model beside the transistor lane on the lane's own symbols at its settings. After a gain and offset a
slice (the lane's mismatch), the lane's held values lie 1.1 / 1.3 / 0.7 mV rms from the held response's,
against 4.4 / 5.3 / 2.1 mV from the linear model's and 1.5 / 2.5 / 0.8 mV from attempt 1's. The model's flash
eye at the lane's settings (`link.evaluate` on the lane run's block data, span 3 / 3 / 2, phase codes -4 / -1 /
-4; the pattern's worst over the PRBS7, where the lane's is over its 48 symbols a slice) is 81.2 / 76.1 /
80.5 mV with the held response and 79.2 / 81.7 / 79.3 mV linear: +0.3 / -8.0 / +0.2 % of the lane's smallest
slice.

**The model bench before (b3f0080, the sign-off run, linear) and with the held response (9b6a746)**, same
commands, schematic; the held outer level for the span step (an isolated outer symbol through the held
response) is 228 / 227 / 200 mV at phase code 0 against the linear 241 / 245 / 206 mV, and the span codes did
not move:

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `ser_long` (estimate) | 1.38e-11 | 3.01e-12 | 2.19e-11 | 1.56e-11 | 2.90e-11 | 1.19e-11 |
| `ser_short` (estimate; the short setting stays linear) | 8.06e-22 | 8.06e-22 | 7.46e-32 | 7.46e-32 | 1.04e-10 | 1.04e-10 |
| training symbols, long / short channel | 59 872 / 73 712 | 59 872 / 73 712 | 58 848 / 59 872 | 58 848 / 59 872 | 74 736 / 72 688 | 74 736 / 72 688 |
| span code, phase code: long channel | 3, -3 | 3, -4 | 3, -1 | 3, -2 | 2, -4 | 2, -4 |
| span code, phase code: short channel | 2, +12 | 2, +12 | 3, +8 | 3, +8 | 1, +12 | 1, +12 |
| the model's eye at the flash (long), mV | 74.9 | 78.4 | 81.1 | 77.8 | 77.8 | 79.2 |
| the same against the lane's smallest slice | -7.4 % | -3.0 % | -1.9 % | -5.8 % | -3.2 % | -1.5 % |
| cpu_s (cpu_s_afe_th) | 153.0 | 329.7 (168.8) | 156.9 | 275.0 (124.6) | 153.8 | 285.8 (127.3) |

**Cause.** The model was linear where the flash decides; the held response as first built was memoryless, and
the front end's large-signal pulse differs from the small-signal one at its neighbouring cursors by about a
millivolt a unit of symbol, which the Mueller-Muller lock reads.

**Fix.** The held response with its cursor terms (model/held.py, the fit in model/frontend.py's fit_held), from
the afe_th bench that the model and lane benches run at every corner after the ctle, th and clk benches; the
long setting's tables on the long channel carry it, the span step reads the held outer level, and one
convention for the comparators' input: the held value in held volts, a voltage measured at the slice input
entering times the slice's own gain (model/README.md, "Held response"). The afe_th bench's record and step were
chosen for its CPU budget (its header: 48 fitted symbols, the clocks started 1 ns before the first sample, a
2.75 ps step ceiling; 125 to 169 CPU s a corner against 364 for 108 symbols at the lane's clocks and step).

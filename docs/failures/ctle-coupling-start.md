# CTLE: from power-up the front end takes about a millisecond to reach the operating point that every lane run starts from

**Status.** Open: the fix is proposed below, not built. Every row is met, because every lane transient starts
from its converged operating point; a lane powered up from zero would start training long before its front end
is there.

**The lane's start.** The lane bench solves the operating point at t = 0 (the clocks high, every track-and-hold
tracking) and checks its first point's centre tap and CTLE output common mode against the ctle bench's, within
5 mV (the design-failure note "Lane: the transient started from a non-converged operating point at tt and ff").
The CTLE's bias, its common-mode loop, the AC coupling's 1 pF and 2 MΩ and the channel's coupling capacitors all
start settled. The training counts symbols from reset: 100,000 symbols at 8 GBd are 12.5 µs.

**Run.** Exploratory decks, not kept in the repository: the ctle bench's long-setting half (its 50 Ω sources at
0 V dc behind 10 nF a leg, rx_pad, rx_term, ctle, bias_gen, the four th_slice loads in track and the lane's wire
loads), with the header and cells that `signoff sim signoff/idryx.toml ctle --corner tt` (and `--corner ss`)
writes at f395bd2; schematic, nominal devices, one ngspice thread. vdd ramps from 0 to its corner value in
100 ns, `tran ... uic` (no operating point), 2 ms at steps of at most 100 ns; the calibration pair's bench
sources follow vdd. Each quantity is compared with the same deck's `op` at full vdd, which equals the ctle
bench's (term_vcm_v 0.370 / 0.347 V, out_cm_v 0.501 / 0.476 V, 2329 / 1968 µA at tt / ss).

Time from the start of the ramp after which each stays within 1 mV / 0.1 mV of its operating-point value:

| Figure | tt | ss |
|---|---|---|
| termination's centre tap vcm | 0.61 / 0.80 ms | 0.83 / 1.12 ms |
| CTLE sources' common mode (sp + sn) / 2 | 0.59 / 0.78 ms | 0.80 / 1.09 ms |
| CTLE drains' common mode (dp + dn) / 2 | 0.54 / 0.73 ms | 0.73 / 1.02 ms |
| outputs' common mode against vb, (outp + outn) / 2 − vb | 10.8 µs / 0.42 ms | 13.6 µs / 0.51 ms |
| vb (the outputs' bias divider) | 2.8 / 7.5 µs | 3.3 / 9.5 µs |

At 12.5 µs, the training's length: vcm 19.7 mV at tt (against 370 mV) and 16.2 mV at ss (347 mV), the sources at
0.5 and 2.4 mV (180 and 175 mV), the drains at vdd, the CTLE drawing 108 µA of its 2329 / 1968 µA: the pair is
off and the lane passes no signal. The outputs' common mode is 0.3 / 1.6 mV from its operating point then, and
lags the drains' later drift through the 2 µs coupling by up to 0.88 / 0.82 mV until about 0.4 ms.

**Cause.** Not the CTLE's output coupling (τ = 2 µs: vb and the outputs settle within the training), but the
centre tap: vcm carries the channel's coupling capacitors, 2 × 10 nF of common mode in the benches' transmitter
through the termination's 50 Ω legs, which only the common-mode loop charges. First the loop slews, at about
its amplifier's 20 µA tail into 20 nF (vcm rises at 1.43 / 1.15 mV/µs at tt / ss over the first 60 µs), then it
settles with τ = 84 / 125 µs (fitted on vcm from 0.35 to 0.8 ms), as rx_term's 71 kΩ times 20 nF (1.4 ms)
over one plus the loop's dc gain (20.8 / 18.2 dB, the ctle header) predicts. The capacitors are the board's: at
100 nF a leg the same loop would be about ten times slower (an estimate, not run).

**Tried.** The same decks with a precharge (exploratory: ideal switches as bench stand-ins, not IP): for the
first 10 µs vcm tied through 100 Ω to 0.5289·vdd (tt's operating point as a ratio of vdd) and each output
through 1 kΩ to 0.7157·vdd.

| Figure | tt | ss |
|---|---|---|
| vcm within 1 mV / 0.1 mV from | 0.22 / 0.42 ms | 0.29 / 0.57 ms |
| sources' common mode within 1 mV / 0.1 mV from | 0.21 / 0.40 ms | 0.26 / 0.54 ms |
| outputs' common mode within 1 mV / 0.1 mV from | 10.0 / 36.7 µs | 0.25 / 14.4 µs |
| at 12.5 µs: vcm, sources against the operating point; CTLE current | −12.2, −9.9 mV; 2208 µA (−5.2 %) | −8.9, −7.0 mV; 1893 µA (−3.8 %) |

The outputs are then ready within the training, the bias is not: at release vcm falls to the coupling
capacitors' own voltage (the termination's and the source's 50 Ω in series with each capacitor still carried
its charging current, so the capacitors lagged vcm by about 4 mV), and what is left, with the ratio's error over the corners
(the operating point is 0.5289 / 0.5225 / 0.5189 of vdd at tt / ss / ff, the ctle bench's term_vcm_v) and any
mismatch on top, decays with the loop's own 84 / 125 µs.

**Fix proposed (not built).**
1. A start-up wait: the training sequencer starts only after a count of symbols from the front end's power-up,
   held in a register since the coupling is the board's; 2^24 symbols (2.10 ms at 8 GBd) is twice what ss
   needs to 0.1 mV with 2 × 10 nF. Cost: start-up time only; nothing in use.
2. With it, a precharge while a power-up signal is high: a TG from vcm to a divider at the loop's ratio
   (about 0.525·vdd, a Thevenin resistance near 100 Ω, about 1.7 mA from vdd while the signal is high, no
   current after it) and a TG across each 2 MΩ bias resistor (RBP, RBN) to vb. It removes the slew and cuts
   the wait to about 0.6 ms at ss (to 0.1 mV). Cost in use: the TGs' junctions on vcm (behind its 4 pF, no
   matter) and on each output (a few fF beside the four track-and-holds' load), and their leakage; the TG
   across RB sits at about 0 V across in use, so it leaks little current through its channel.
3. Not a fix for this: a smaller RB with a larger coupling C keeps τ = 2 µs, and the larger capacitor's bottom
   plate loads the drains (5 % of 1 pF from each drain to vss already costs 0.34 dB of boost at 4 GHz at tt and
   0.46 dB at ss, the long setting's peak moving from 5.06 to 4.40 GHz and from 4.02 to 3.34 GHz: exploratory ac
   decks of the ctle bench's front end with 50 fF × cscale on each drain, the same header and cells, schematic,
   nominal devices); a smaller RB at the same 1 pF
   shortens τ and raises the baseline wander in proportion (PRBS7's running sum, 27.7 level units times a UI
   within a period, is 0.17 % of a level unit at 2 µs, 1.7 % at 0.2 µs), while the slow part, vcm, stays.
4. Shortening the loop's own settling needs more output current in the loop at start-up (its slew is its tail
   into the channel's capacitors) or less capacitance on vcm; neither was tried.

**Not done.** ff was not run; no lane was run from a precharged or a powered-up start, so whether the lane
trains within its 100,000 symbols with the bias still 4 to 5 % low (the precharge case) is not known.

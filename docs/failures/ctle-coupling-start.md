# CTLE: from power-up the front end takes about a millisecond to reach the operating point that every lane run starts from

**Status.** Fixed by a precharge and a start-up sequence: the CTLE's new last port `pchg` (on ctle, rx_afe and
rx_lane) precharges the termination's centre tap and the CTLE's outputs at power-up, and the datasheet's section
"Start-up" gives the sequence (`pchg` high for at least T1 = 100 µs, the logic's `rst_n` released no earlier than
T2 = 1 ms after vdd's ramp), both driven by the chip's power-up sequencing outside the slice (the logic is
unchanged). With it every quantity of the front end is within 0.1 mV (0.1 % for the CTLE's current) of the
operating point by 0.38 ms at the worst corner, nominal. Every row is still met from the converged operating
point, where every lane run starts (`pchg` tied low by every bench). Not run: a lane trained from a powered-up
start, and the start with mismatch (the loop's offset is an estimate below).

**The lane's start.** The lane bench solves the operating point at t = 0 (the clocks high, every track-and-hold
tracking) and checks its first point's centre tap and CTLE output common mode against the ctle bench's, within
5 mV (the design-failure note "Lane: the transient started from a non-converged operating point at tt and ff").
The CTLE's bias, its common-mode loop, the AC coupling's 1 pF and 2 MΩ and the channel's coupling capacitors all
start settled. The training counts symbols from reset: 100,000 symbols at 8 GBd are 12.5 µs.

**First run (before the fix).** Exploratory decks, not kept: the ctle bench's long half (its 50 Ω sources at 0 V
dc behind 10 nF a leg, rx_pad, rx_term, ctle, bias_gen, the four th_slice loads in track and the lane's wire
loads) with the header and cells that `signoff sim signoff/idryx.toml ctle --corner tt` (and `--corner ss`)
writes at f395bd2, before the CTLE's gates moved to the termination's taps; schematic, nominal devices. From a
100 ns ramp of vdd the centre tap came within 1 / 0.1 mV of its operating point after 0.61 / 0.80 ms at tt and
0.83 / 1.12 ms at ss; at 12.5 µs it was at 19.7 mV (against 370 mV) and the CTLE drew 108 µA of its 2329 µA.

**Cause.** Not the CTLE's output coupling (τ = 2 µs), but the centre tap: vcm carries the channel's coupling
capacitors, 2 × 10 nF of common mode in the benches' transmitter through the termination's 50 Ω legs, which only
the common-mode loop charges: first it slews at about its amplifier's 20 µA tail into 20 nF, then it settles
with its own τ (rx_term's 71 kΩ times 20 nF over one plus the loop's dc gain). The capacitors are the board's.

**Fix.** The record "The front end from power-up" (`make startup` at 9275488: `signoff sim records/startup.toml
startup --corner tt,ss,ff --out build/startup`, the deck `benches/startup.sp` with each corner's header and cells, run
with `pchg` high for 100 µs and with it low; schematic, nominal devices, the same front end and loads as above
at the present circuit, from a 100 ns ramp, 2 ms, Gear, steps of at most 0.5 µs) and the CTLE's header give the
circuit and its sizes:

- vcm is pulled to a 530 / 470 Ω divider through NPH (nmos_slvt, 72 fins, above vcm) and NPL (pmos_slvt, 128
  fins, below), each switch's source on vcm: the divider draws current only while both are on, and in use each
  sits with its gate 0.35 V beyond its source (19 to 31 pA of leakage); each output is tied to vb across its
  2 MΩ by a one-fin pmos_rvt (83 pA at most at 0.15 V of swing, 0.13 % of the resistor's current; 61 aF). An
  inverter makes pchgb. Judged worse: a transmission gate from vcm to a divider's middle, with the divider
  gated by switches at the rails; those carry the divider's current and leak into vcm in use through it (about
  0.3 nA a fin of pmos_rvt at ss, tens of nA at the sizes that such a divider needs; exploratory op decks at
  each corner), where here the same two switches are the gate and the divider's gating.
- The precharge itself settles vcm in 39 / 46 / 34 µs at tt / ss / ff (to 0.1 mV of its end value). The
  divider, a ratio of vdd, misses the loop's operating point by −2.5 / −0.7 / +3.1 mV, which the loop takes out
  with τ = 88 / 141 / 62 µs.

| Time from the start of the ramp after which each stays within 0.1 mV (the current 0.1 %), with / without the precharge | tt | ss | ff |
|---|---|---|---|
| termination's centre tap vcm | 0.383 / 0.798 ms | 0.364 / 1.150 ms | 0.316 / 0.590 ms |
| CTLE sources' common mode | 0.361 / 0.776 ms | 0.324 / 1.110 ms | 0.301 / 0.575 ms |
| CTLE drains' common mode | 0.381 / 0.796 ms | 0.355 / 1.141 ms | 0.315 / 0.589 ms |
| CTLE outputs' common mode | 0.107 / 0.466 ms | 0.107 / 0.661 ms | 0.105 / 0.353 ms |
| CTLE current | 0.323 / 0.738 ms | 0.270 / 1.055 ms | 0.270 / 0.544 ms |

At T2 = 1 ms with the precharge every quantity is within 1.2 µV (vcm), 18 µV (the outputs' common mode, ss) and
0.0006 % (the current) of the operating point; without it vcm is 0.31 mV low at ss. In use the ctle bench's
boost and dc gain came out 0.0005 dB lower at tt and ss with the switches in place, the return loss at ss
unchanged to 0.0001 dB (`signoff sim signoff/idryx.toml ctle --corner tt|ss`, `rl --corner ss`, before on main
and after, schematic).

**Tried on the way.**
- An earlier exploratory precharge (ideal switches as bench stand-ins, 100 Ω to 0.5289·vdd for 10 µs, before
  the taps): 0.29 / 0.57 ms at ss to 1 / 0.1 mV; at its release the coupling capacitors still lagged vcm by
  about 4 mV (10 µs against a charging τ of about 3 µs), which the 100 µs of T1 removes.
- A second inverter (a buffered pchg on NPH's gate, so that both switches open within an inverter delay at any
  edge rate): the record's Gear transient stopped at the release (timestep too small) at ff and at ss; not
  kept. With one inverter NPH opens before NPL, so the lower half alone pulls on vcm for part of `pchg`'s falling
  edge: harmless with the record's 10 ns edge, 5.9 mV at ff with a 1 µs edge, 46 mV with 10 µs; the datasheet
  asks for a logic edge.
- The record's deck: the trapezoidal rule left the precharged run's centre tap alternating by about 0.2 mV from
  step to step after the release, never damped; two front ends side by side in one deck took Gear's steps down
  to ns once the second one settled (8 minutes for 0.65 ms at ff against 30 s for one alone). One front end a
  run, Gear.
- Not a fix: a smaller RB with a larger coupling C keeps τ = 2 µs and loads the drains with the larger
  capacitor's bottom plate, while vcm, the slow part, stays; a start-up boost of the loop's current would leave
  vcm off by the loop's finite-gain error (5 to 9 mV at the sources) when the boost ends (by that arithmetic;
  not simulated).

**Not done.** No lane was run from a powered-up start (the lane bench starts from the operating point by
design); the record runs nominal devices, so the loop's offset under the lane's draws (about 3.4 mV one sigma
at vcm, from 15 mV × √(2/40) for its amplifier's input pair) is an estimate, which T2's margin covers to 10 mV
at ss. A coupling other than 10 nF a leg was not run (T1 scales with it).

# CTLE: its bias and its offset set by a few devices' mismatch

**Status.** Fixed: the common-mode loop and the unit devices are in `circuits/ctle.sp` and
`circuits/bias_gen.sp`, with the figures under "Figures after" (output common mode sigma 3.2 mV, offset sigma
3.8 mV at tt); of what it lists as left, the KLU operating point is handled in the benches
(`benchlib/spice.py`, OP_OPTIONS) and the tails' headroom stays open (the README's results: the tails leave
saturation in the lane's transients, not repaired).

**Seen.** An operating point of the whole `rx_lane` at tt with the specification's mismatch (15 mV one
sigma of threshold a device instance, drawn by hierarchical name with `benchlib/mismatch.py`, seed 7001, every
device of `xlane`, pads floating, all clocks high; schematic) put the CTLE's output common mode at 0.575 V
against 0.501 V without mismatch (+74 mV) and gave a differential output offset of -9.7 mV. The largest draws
were on the bias path: bias_gen's `nb_ctle` diode (2 fins) +13.3 mV, the CTLE's two tails (320 fins each)
-22.4 and -17.9 mV. Over 40 seeds (7001 to 7040; exploratory op decks of `rx_afe` with its four `th_slice`
loads and the lane's wire load, every device of `xlane.xafe` and `xlane.xsK.xth` drawn under the lane's
names; the same deck reproduces the lane's seed-7001 figures to the last digit) the first cut's output
common mode had a sigma of 46 mV at tt (from 0.373 to 0.593 V), 36 mV at ss and 53 mV at ff, and its
differential offset a sigma of 36, 27 and 42 mV.

In the whole lane bench with the first cut (`signoff sim signoff/idryx.toml lane --corner tt`, schematic, seed
7001, at commit 0c9e7eb) the ctle block bench, carrying the lane's CTLE and bias with their draws, gave the same
0.575 V output common mode; the comparators' thresholds measured at that common mode (the followers' output
75 mV above their design level) needed trim codes of +31 for two comparators of slice 2, and the RTL's offset
calibration on the model stopped with its failure flag (cause 1, step 1: a comparator out of reach), so the
lane never reached its transient.

**Cause.** The tails run near weak inversion (about 5 uA a fin, gm/Id about 14/V at tt), so a 15 mV draw
moves a tail's current by about 20 %. With the tails mirrored from one 2-fin diode, three devices' draws set
the stage's current, and so its gain and its output common mode (which the track-and-hold followers and
the comparators inherit). The two tails' difference splits between the degeneration resistor and the pair,
about 2.2 mV of differential output per mV of threshold difference (40 mV sigma from the tails alone, 10 mV
from the input pair), an offset common to all 28 comparators and outside their calibration, which shorts the
track-and-hold inputs after the CTLE. The specification's sigma holds for a device instance whatever its size,
so one instance of 320 fins matches no better than one of 2 fins.

**Fix** (`circuits/ctle.sp`, `circuits/bias_gen.sp`; their headers give each size and its figure).
- A common-mode loop: two 20 kohm resistors sense the output common mode; a five-transistor error amplifier
  compares it with `nbias + 0.45*(vdd - nbias)` from a resistor pair (the first cut's common mode, so the
  corners keep their values: 0.480, 0.501, 0.517 V at ss, tt, ff) and drives the tails' gate, with 200 fF
  on that node as the dominant pole. The tails' current is now `2*(vdd - cm)/RL`, set by resistors.
- Every device whose threshold sets a dc level is drawn as separate unit instances, each with its own draw
  (K units average as one device of K times the area: sigma/sqrt(K)): the tails as 160 units of 2 fins a
  side, the input pair as 50 units of 8 fins, the amplifier's pair as 60 units of 1 fin (nmos_rvt), its
  degenerated mirror as 20 units, its tail as 4; bias_gen's two diodes as 16 units of 1 fin each (80 uA a
  branch, the same 5 uA a fin, so both outputs keep their voltage). The CTLE holds 587 transistors against 7
  and bias_gen 32 against 2: the lane deck has 1865 devices against 1255.

**Figures after** (same decks and seeds, schematic): output common mode sigma 3.2 / 3.1 / 3.2 mV at
tt / ss / ff, all 40 seeds within -8.9 to +6.2 mV of the value without mismatch; differential offset sigma
3.8 / 3.2 / 4.3 mV (largest 10.5 mV, ff). The loop (Middlebrook's injection at the tails' gate, ac,
exploratory deck): phase margin 77.5 / 85.8 / 69.5 degrees, unity gain 507 / 246 / 864 MHz, dc loop gain
34.3 / 26.8 / 35.4 dB; a 100 uA step into each output settles in 0.8 ns with no undershoot at tt.
The rows (`signoff sim signoff/idryx.toml ctle --corner tt,ss,ff` and `rl --corner tt,ss,ff`, schematic):

| corner | boost long (before → after) | peak | dc gain long | out cm | CTLE supply | return loss |
|---|---|---|---|---|---|---|
| tt | 8.09 → 8.10 dB | 6.08 → 6.08 GHz | -3.21 → -3.28 dB | 0.501 → 0.501 V | 2996 → 3011 uA | 19.5 → 19.5 dB |
| ss | 8.15 → 8.14 dB | 4.83 → 5.06 GHz | -3.51 → -3.50 dB | 0.483 → 0.480 V | 2382 → 2440 uA | 16.8 → 16.8 dB |
| ff | 6.82 → 6.85 dB | 7.31 → 7.31 GHz | -3.08 → -3.17 dB | 0.515 → 0.517 V | 3900 → 3881 uA | 18.7 → 18.7 dB |

bias_gen draws 160 uA against 20 uA (+98 uW at tt).

In the whole lane's op deck (every device of `xlane`, pads floating, all clocks high, tt, schematic) seed 7001
now gives 0.504 V and -1.4 mV against 0.575 V and -9.7 mV; seeds 7002 and 7003 agree with the front-end deck
within 0.02 mV.

**Left.**
- With KLU (`.options klu`, as the lane bench runs) the whole lane's operating point at seed 7001 did not
  converge with this CTLE: gmin stepping and source stepping failed, with singular-matrix warnings at the
  comparators' trim varactor nodes, also with `gminsteps=100 srcsteps=100`, with a `.nodeset` of the CTLE's
  nodes and with `rshunt=1e12`. The sparse solver (`.options sparse`) converged in 67 s, and so did seeds
  7002 and 7003 with KLU, and the first cut at seed 7001. Fixed in the benches, not the circuit: with more
  Newton iterations a step (`itl1=1000 itl2=1000`, against the defaults of 100 and 50) KLU's dynamic gmin
  stepping completes at seed 7001 and gives 0.5039 V, the sparse solver's value (the same op deck); the lane
  and offset decks carry these options (`benches/lane.py`, OP_OPTIONS).
- The tails' headroom is not improved: under a full low-frequency signal (0.7 Vppd in, dc sweep,
  exploratory deck) the low side's tail falls to 73 mV of Vds against a saturation voltage of 118 mV at tt
  (first cut 79 against 114 mV), because the loop restores the current that the first cut lost there; it
  leaves saturation at those peaks in both.
- The track-and-holds' held common mode still spreads by 14.6 mV (one sigma, tt) from slice to slice,
  mostly from the followers' and their tails' own single instances in `th_slice` (13.8 mV with those drawn
  alone); bias_gen's `nb_th` diode, 12.6 mV as one 2-fin instance, is now 3.0 mV as 16 units.
- The lane deck has 1865 devices against 1255; its transient costs more in proportion (not measured).

# CTLE: the tails and the input pair out of saturation at the lane's low-frequency peaks

**Status.** Fixed (the sign-off run at 6c3da59): the CTLE has no tail transistor; each source's dc path is a resistor to vss, a loop on the
termination's centre tap holds the stage's current, and the outputs are AC-coupled to the track-and-holds
(`circuits/ctle.sp`, its header). The lane bench prints the input pair's and the loop's least headroom over
the counted symbols (`ctle_pair_headroom_mv`, `ctle_loop_headroom_mv`); the figures under "Fix".

**Seen.** The lane bench's `ctle_tail_headroom_mv` (the least Vds - vdssat of the first unit of each side's
tail after the first sample) was -44.6 / -64.1 / -18.5 mV at tt / ss / ff in the sign-off run at 45481d5
(schematic, seed 7001). Dc sweeps of the front end (exploratory decks: rx_pad, rx_term, the CTLE, bias_gen and
four th_slice loads; the pads driven differentially about the termination's centre tap) at the pads' 0.35 V
differential (0.374 V at ss and 0.322 V at ff, where the termination's spread moves the pad voltage) gave the
tails -45 / -72 / -15 mV and the input pair -62 / -85 / -45 mV: the pair was out of saturation too, which no
bench printed.

**Cause.** In a degenerated stage each source follows its gate at low frequency (here by 110 to 130 mV a side
at the lane's peaks). Between vss and vdd the stack held a tail's saturation voltage (0.11 to 0.14 V), the
sources' swing (about 0.24 V across both sides), the pair's saturation voltage at its peak current (0.14 to
0.16 V), the load's drop and the output's swing: more than the slow corner's 0.665 V at the gain asked for.

**Tried.**
1. The tails three times wider at the same current (vdssat 91 mV against 119 mV at tt), the input common mode
   50 mV higher, the output common mode 50 mV higher (80 ohm loads). Dc sweeps at 0.35 V: tails +45 / +7 /
   +76 mV, pair -41 / -78 / -30 mV at tt / ss / ff. The two needs together still missed at ss by about
   110 mV; the output common mode could not rise further without leaving the track-and-holds', the
   ladder's and the calibration pair's centres (and it would have put cal_ref's outermost pair, its centre
   plus 126 mV, above vdd at ss).
2. No tail transistor: each source to vss through a resistor, and the current held by PMOS current sources
   injecting into the sources from a loop. Their drains swing with the sources, and at 20 nm their current
   moved with Vds (one side's injector carried four times the other's at the 0.374 V peak at ss): they took
   part in the degeneration, and the loop's gain was low.
3. The resistors to vss, the loop on the termination's centre tap through a five-transistor OTA with a PMOS
   input pair at the sources' common mode: its output device, whose drain sits at vcm (0.35 V at ss), had its
   source at 0.455 to 0.468 V: -54 mV of headroom at ss.
4. The same with a symmetrical OTA (the output devices mirrored to vcm from both sides) and the outputs
   AC-coupled: every device saturated, but the first sizes (Cx/2 = 1 pF, C1 = 300 fF, 79 ohm loads) boosted
   the long channel's middle band too much (second post-cursor -11 % of the main one). The lane bench
   (`signoff sim signoff/idryx.toml lane --corner ss`, schematic, seed 7001): 2 bit errors in 384 at ss,
   `eye_agreement` 86.4 %, the eye at the track-and-hold input 18.2 mV; tt 0 in 384, 62.2 mV.

**Fix.** Attempt 4 with its sizes chosen on a grid scored by the smallest noise-free PAM4 eye at the hold node
over the corners (the header, "Sizes and reasons"): R3 500 ohm, loads 90 ohm, the output capacitors 1600 fins,
C1 250 fF and C2 = C3 = 1.8 pF (350 fF and 1.4 pF first: the model's short channel failed at ss, the header);
the loop's amplifier with 40-unit inputs and degenerated 30-unit mirrors (its offset had spread the stage's
supply over 2100 to 2601 uA at tt under the lane's draws; now 2220 to 2355 uA), the NMOS mirrors slvt (with
lvt, under their 50 mV source resistors, the lane at ss left NPA 6.6 mV of headroom). Dc sweeps at 0.35 V (0.374 / 0.322 V): the pair +72 / +26 / +116 mV, the loop's
devices at least +78 mV (ss). The lane bench at the fix (`signoff sim signoff/idryx.toml lane --corner C`, schematic, seed 7001, each corner on
its own, the working tree of the change; the sign-off run at 6c3da59 gave the same figures):

| Figure | tt | ss | ff |
|---|---|---|---|
| `ctle_pair_headroom_mv` (least over the counted symbols; NIP1 at each corner) | +89.9 | +41.2 | +133.6 |
| `ctle_loop_headroom_mv` (NPA1 at each corner) | +116.0 | +63.9 | +144.0 |
| bit errors / bits | 0 / 384 | 0 / 384 | 0 / 384 |
| `eye_agreement` | 2.87 % | 16.32 % | 4.34 % |
| `offset_trimmed` | 10.90 mV | 5.62 mV | 4.56 mV |

**What moved elsewhere.** With the grid's first point (C1 = 350 fF, Cx/2 = 0.7 pF) the planted fault that
writes the long setting's capacitors a tenth of their value no longer moved the model's long-channel SER past
its limit (8.0e-5 at ff; `signoff sim signoff/idryx.toml model --corner ff` on a copy with the fault's patch
applied): that short setting's boost (3.3 dB at ff, 1.5 dB in the first cut) kept the long channel closed in
the model. With C1 = 250 fF the slip moves it again (ser_long 3.7e-4 at tt and 0.0113 at ff, 2.1e-18 at ss, in the
fault run of the sign-off run at 6c3da59), so the fault still names the model's row.

# Merged parallel units move the lane by more than the tolerance

**Status.** Open: the merged decks missed the tolerance set before the runs, the benches are not switched over
(`records/merged.py`, `MERGED = False`), and the power bench's operating point with the merged cells is not
traced.

**Tried.** The lane bench's transient costs about 3 CPU s a simulated bit at tt, most of it the evaluation of
its 2009 BSIM-CMG instances, of which 776 are unit devices in 27 parallel groups (the CTLE's, the four
track-and-holds' followers and tails, bias_gen's diodes): merged, 1260 instances. To first order N parallel units with their own
threshold draws act as one instance of N times the size at the mean of their draws. `records/merged.py` writes
a merged copy of a deck's cells (each group its first unit with `m = N`; ngspice's OSDI BSIM-CMG honours the
multiplier exactly) and gives each merged device the mean of its units' draws. Shown on block benches and one
lane piece at tt (schematic, seed 7001, 15 mV a device; the runs and every figure: the lane-cost page, "Merged
parallel units"), against a tolerance set before the runs: thresholds within 1 mV, the CTLE's offset within
1 mV and gains within 0.1 dB, every lane sample within 1 mV and no PAM4 decision changed.

**Figures.** The ctle bench's deck with the lane's draws: differential output offset −1.37 mV with units,
−1.82 mV merged (−0.45 mV), output common mode +0.62 mV, supply −0.31 %, dc gain +0.016 dB, boost +0.054 dB
(within). The offset bench's slice decks at trim code 0: 25 of the 28 thresholds moved, by up to −1.46 mV (two
comparators of slice 2; slice 0's seven all by +0.98 mV). Lane piece 0 (232 bits): the CTLE output at the
sampling instants moved by up to 2.69 mV, the held value by up to 3.51 mV; no latch bit and no PAM4 decision
changed; the smallest eye at the flash 1.53 mV smaller; 472.9 against 705.6 CPU s (2.04 against 3.04 s a bit,
one third less). With every draw zero the merged decks repeat the units' (ctle bench's deck within 0.3 µV and
1e-5 dB; the lane piece's samples within 0.0003 mV, 521 against 780 CPU s).

**Cause.** The mean draw is exact only to first order. Over a 15 mV spread a unit's current is not linear in its
threshold shift (gm/Id 14 to 35 /V in these groups), so the spread of the draws inside a group adds a
second-order term to the group's current that the mean discards; the two sides of a pair spread differently
and the term does not cancel. The followers' groups are 10 units, whose spreads differ most: each slice's held
value shifts by its own −1.0 to +1.3 mV. The CTLE's groups give −0.44 mV of offset and 0.66 % of gain at its
output.

**State.** Not fixed: the benches were not switched over (`MERGED` off in `records/merged.py`); the lane, offset
and power benches simulate every unit as before, and CI gains no room from this. Not tried: a merged offset
that matches each group's current at its operating point rather than the mean draw (it would still miss the
term's dependence on the signal), merging only the CTLE's large groups (its −0.44 mV and 0.66 % alone give
about 2 mV at the CTLE output's ±250 mV, an estimate from these figures), and for the power bench alone, which runs nominal devices, the merged
cells (exact there: the nominal lane piece above). That last was tried once and does not hold as wired: the power bench at tt with its switch turned to the merged cells (`signoff sim signoff/idryx.toml power --corner tt`, schematic, a working tree holding the junction areas, the lost-lock count and the merge code, an ancestor of commit 979f1cc, with the switch changed and not committed; the units run at 595159c) gave a single-supply operating point of 6 415 uA against 4 830 uA for the same bench with every unit; the run was stopped there and the difference is not traced (the split-supply copies of the parents, which that bench writes from the product files, are the first place to look). The power bench stays on the units.

# The lane bench's check kept second-probe thresholds beside a changed neighbour

**Status.** Fixed in the bench (`benches/references.py`, `slices_to_check`): the check at the logic's trims
measures every comparator of a slice in which any trim differs from its second probe's code; only a slice whose
seven trims are all their second-probe codes keeps the second probe's thresholds, measured in the same deck. In
the sign-off run of `bash .ci/run` on a clean clone of 45481d5 (schematic, seed 7001, long channel) the check
measured all 28 at every corner; the row offset_trimmed 7.527 / 3.453 / 4.506 mV at tt / ss / ff (7.527 / 3.109 /
4.506 at 6d89ab3, where the check kept 13 / 12 / 12 second-probe thresholds; the changelog's entry for 45481d5),
0 bit errors at every corner. The record run again on that run's lane points (`make search-record`, the page
"The threshold searches' record: each arrangement against the first searches' deck", which no longer holds the
second-probe arrangement): every arrangement left within 0.109 mV of the first searches' deck.

**Seen.** The page "The threshold searches' record: each arrangement against the first searches' deck" (`make
search-record` at 280bb3a, the tree clean, on lane points of the bench's measurement-only mode at tt, ss and ff;
schematic, seed 7001, long channel): with a slice's comparators at their second-probe codes, a comparator whose
logic trim is that code lay up to 0.328 / 0.062 / 0.766 mV from its threshold at the logic's trims at tt / ss / ff,
over the record's half millivolt at ff. At ff, slice 3, comparators 3, 4 and 6 sat one code off their second
probe's codes, and the thresholds of comparators 0, 1, 2 and 5 moved by +0.766, +0.563, +0.266 and −0.375 mV.
Every other slice at every corner lay within 0.094 mV.

**Cause.** The check kept a comparator's second-probe threshold wherever its own trim was its second probe's
code, on the ground that the same comparator at the same code had been measured once. But the second probe ran
with the slice's other comparators at their second-probe codes, and a neighbour's trim code moves a comparator's
threshold by more than the record allows at ff. Why it moves it (the shared ladder taps, the follower, the
neighbours' kickback) was not measured.

**Fix.** A slice is kept whole or measured whole: the kept thresholds come from the deck that the logic's trims
make. In the runs at this point no slice had all seven trims at their second-probe codes (at 280bb3a 4, 4, 3, 1 /
3, 3, 3, 2 / 6, 1, 1, 4 of 7 a slice at tt / ss / ff), so the check measures all 28: twelve or thirteen more
thresholds a corner at the check's 1 mV, its CPU seconds 211.7 to 221.2 a corner in the run at 45481d5 against
about 100 before.

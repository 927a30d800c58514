# The lane bench's threshold searches: above 1 000 CPU seconds a corner

**Status.** Open: the searches (the 28 comparators at code 0, the probes and the check at the logic's trims) take
1 076.1 / 1 068.6 / 1 184.5 CPU s at tt / ss / ff in the sign-off run of `bash .ci/run` on a clean clone of
b1d7b22 (the bench's own count), against the 1 000 aimed at; from 1 347.9 / 1 362.2 / 2 809.2 at 1076b17. The lane
point at ff, which measured two span codes, fell from 4 435.5 to 2 995.4 CPU s. Four attempts below; the best is
attempt 4's, now in the bench. All schematic (pre-layout, nothing extracted), seed 7001, long channel.
The same searches (the code moved between files since, no search changed) took 818.7 / 807.1 / 914.2 CPU s in
the sign-off run of `bash .ci/run` on a clean clone of 6d89ab3, on a quieter machine: within the aim in that run,
above it in the run at b1d7b22, so the figure depends on the load and the note stays open until it is met with
margin. Since the check measures every comparator of a slice in which any trim differs from its second probe's
code (28 thresholds where it measured 15 / 16 / 16 at 6d89ab3: the note "The lane bench's check kept second-probe
thresholds beside a changed neighbour"), its share grew from about 100 to about 210 CPU s a corner: the searches
took 350.7 + 475.2 + 221.2 = 1 047.1 / 352.1 + 476.5 + 211.7 = 1 040.3 / 362.2 + 578.2 + 218.7 = 1 159.1 CPU s at
tt / ss / ff in the sign-off run of `bash .ci/run` on a clean clone of 45481d5 (load about 15 to 28 on 8 cores
while it ran), and 972.9 / 965.8 / 1 081.9 in that of 4b16f95, the same lane code. In the sign-off run at 6c3da59
(the CTLE and track-and-hold of the front end with headroom, the same lane code): 310.4 + 421.1 + 198.5 = 930.0 /
304.8 + 406.6 + 202.2 = 913.6 / 341.7 + 483.5 + 188.1 = 1 013.3 CPU s at tt / ss / ff.

**The aim and the start.** Each search within 1 000 CPU s a corner, each threshold measured once at the resolution
that its use needs, and a new measurement only beside a record that it agrees with the old one on one slice at
every corner within half a millivolt. In the sign-off run of `bash .ci/run` on a clean clone at 1076b17 the
searches took 1 347.9 / 1 362.2 / 2 809.2 CPU s at tt / ss / ff (`cpu_s_untrimmed` + `cpu_s_probes` +
`cpu_s_check`; ff measured span codes 3 and 2): 24 transients a slice a span code of a warm-up cycle and seven 500
ps cycles. What a cycle costs sets the floor: one 500 ps cycle of a slice deck is about 200 time points at the 2.5
ps step ceiling, 2.85 Newton iterations a point, 1.3 to 1.8 CPU s (the evaluation of the deck's 422 BSIM-CMG
instances); the operating point is 3 to 5 % of a transient. So 1 000 CPU s a corner is about 140 cycles a slice,
against 194 at the start.

**Attempt 1: the slice decks' step ceiling.** The trapezoidal rule's ceiling at 3 and 5 ps in place of 2.5 ps
(`records/search_record.py RUN OUT --only-ceilings --ceiling 3e-12 --ceiling 5e-12` on the lane points of the run
at 1076b17; slice 0 at the logic's trims, bisected to 0.0156 mV): at 3 ps the thresholds moved by up to 0.484 /
0.141 / 0.609 mV at tt / ss / ff (over half a millivolt at ff) for about 15 % fewer points; at 5 ps by 2.722 /
0.844 mV at tt / ss, and at ff the transient stopped with "Timestep too small". Not taken (the page on the lane's
cost, "The threshold searches").

**Attempt 2: each threshold measured once, at the resolution its use needs.** Only the span where the RTL settles
(at ff the training on span 2's comparators alone gave the trims, taps, phase and training length of spans 2 and
3); code 0 at 3 mV (7 steps), the first probe at 8 mV (5 steps), the second at 0.75 mV (6 steps), the check at 1
mV only where a trim differs from the second probe's code (the rest keep that probe's threshold); a transient
holding a cycle only for each comparator searched; the warm-up edge at 0.1 ns; the model through the second
probe's thresholds. The record: every arrangement within 0.031 / 0.031 / 0.078 mV of the first searches' deck at
tt / ss / ff on slice 0 (`records/search_record.py`); over all four slices, in the page "The threshold searches'
record: each arrangement against the first searches' deck" (`make search-record` at 280bb3a), 0.328 / 0.109 /
0.766 mV, the second-probe arrangement over half a millivolt at ff (slice 3: the page on the lane's cost, "The
threshold searches"), so the check has since measured every comparator of a slice in which any trim differs from
its second probe's code (the note "The lane bench's check kept second-probe thresholds beside a changed
neighbour"). The deck's agreement is not the figures': with the changed searches the logic's trims moved for 4, 7
and 6 of the 28 comparators, and the worst trimmed errors with them, by up to −2.9 mV (7.523 / 6.006 / 6.063 mV at
1076b17, 7.527 / 3.109 / 4.506 mV after). Measured in the bench's measurement-only mode
(`IDRYX_LANE_MEASURE=offsets signoff sim signoff/idryx.toml lane --corner C`, a scratch copy of the working tree,
three corners side by side beside other runs, load about 16 on 8 cores): 1 199.8 / 1 187.6 / 1 266.8 CPU s.

**Attempt 3: coarser still.** Code 0 at 6 mV (6 steps), the first probe at 16 mV (4 steps), the second at ±16 mV,
5 steps (1 mV), the rest as attempt 2: 1 217.5 / 1 229.3 / 1 230.5 CPU s, no better: the tighter second probe
widened in two or three slices a corner, and fewer logic trims equalled its codes, so the check measured more (21,
16 and 16 of 28). Not taken.

**Attempt 4: one probe where the curve holds.** Attempt 2 with the first probe only for the comparators whose
first code moves their threshold by more than the second probe's half-bracket over the comparator bench's curve
(17 of 28 at each corner): 1 050.5 / 1 048.1 / 1 208.8 CPU s (the same mode, the three corners side by side and
nothing else on the machine). Taken: the bench's searches now.

**Why it stays above 1 000.** Per slice the searches are now 58 cycles at code 0 (7 transients of eight cycles and
the gain cycles), about 20 to 35 at the first probe (five transients of a warm-up and a cycle for each comparator
probed), 48 at the second and about 12 to 28 at the check: about 140 to 170 cycles, at the floor's edge, and the
CPU seconds of a cycle rise with the machine's load (code 0's search, the same in attempts 2 and 4, took 471.0 CPU
s at tt beside other runs and 390.3 alone). Coarser searches cost as much again in widenings and checks (attempt
3), and a larger ceiling moves the thresholds (attempt 1).

**What would reach it, not built.** A bench-side successive approximation inside one transient (each comparator's
next input set from its latch, so one transient a search and no warm-up cycles a step); a trim model with a shape
of its own a comparator (three points: code 0 and both probes), so that the check's bracket and the second probe's
could shrink; fewer devices in the slice deck's follower bias (32 unit devices, 8 % of the deck), which the
merged-units note shows moves the thresholds.

**The figures that moved.** With the searches of attempt 4 the RTL's training settles at the same span, phase code
and taps at every corner, in the same number of symbols, as in the run at 1076b17; the logic's trims moved for 4,
7 and 6 of the 28 comparators (one code, one at ff two); the worst trimmed error 7.527 / 3.109 / 4.506 mV against
7.523 / 6.006 / 6.063 mV; the sign-off run at b1d7b22 repeats those trims and errors, with every figure that does
not depend on the trims (the bits counted, the eyes at the track-and-hold input, the span, phase and taps) the
same to the digit printed (the page on the lane's cost, "The threshold searches").

# Bench decks: the licence line above the title left five decks with an empty netlist

**Status.** Fixed: the title line first again in benches/th.sp, clk.sp, comparator.sp, ladder.sp and
calref.sp, the SPDX comment second.

**Seen.** After the SPDX line went into each source file's header, the model bench at tt (`signoff sim
signoff/idryx.toml model --corner tt`) and the short channel's lane bench (`make short`) stopped in their
block simulations: ngspice on the th bench deck said "Error on line 4 or its substitute", "incomplete or
empty netlist". The project's own tests (pytest, 644 passed) did not see it: none of them runs a block deck.

**Cause.** ngspice takes a deck's first line as its title whatever it holds. Five bench decks had a title
line that is not a comment (for example "th_slice characterisation: ..."); the script that added the
licence line put it after the first line only where that line was a comment, and above it elsewhere, so the
SPDX comment became the title and the old title was read as a netlist line. The subcircuit files and the
decks whose title is a comment were not affected.

**Fix.** Each of the five decks has its title first and the SPDX comment on the second line. Found by the
model bench's run before any sign-off run of that commit.

# Logic: the calibration's ksel assertion fired before the first reset in Verilator

**Status.** Fixed in `rtl/idryx_offset_cal.sv` (simulation only, outside synthesis): the assertion that ksel
changes only on entry to a comparator's settle step or to 0 outside the run checks nothing before the block's
first reset.

**Seen.** With the assertion and the reset test that runs in Verilator with `--x-initial unique` and
`--x-initial-edge` together in one tree (`OMP_NUM_THREADS=1 .venv/bin/python -m pytest -q tests/test_logic.py -k
reset_test_passes`), the Verilator run at seed 2 stopped at time 0: "ksel changed from 1110110 to 0010110 neither
on entry to a comparator's settle step nor to 0 outside the run (state 1, phase 2, left 191, k 0)". Each had passed
on its own: the assertion in Icarus's cocotb benches, the reset test without the assertion.

**Cause.** `--x-initial unique` draws every register, the assertion's own arming flag among them, and
`--x-initial-edge` gives the drawn clocks and resets edges at time 0, before the test asserts its reset. The
assertion ran on that edge with drawn state. Icarus starts every register at X, and `if (X)` takes the else
branch there, so it never fired. (Verilator also printed the message's format, two concatenated strings, as a
number: one literal string now.)

**Fix.** A flag with an initial value of 0 (the one variable there with one) set by the block's reset; the check
and its arming wait for it. The logic bench and the unit tests pass, and the planted patch that clears ksel off
the settle step's entry still stops the calibration's benches.

# The mid channels' lane run folders (written, not simulated)

Written by `.venv/bin/python tests/cases/make_mid_case.py`; do not edit by hand. It holds what `make mid-channels` leaves in `build/mid`: for each of mid6 and mid8 in the long and the short CTLE setting, the run folder's `spec/lane/tt/` cut to what `docs/make_mid_channels.py` reads, and the command's output log with the Makefile's last line, with known figures, none of them from a simulation (commit abc1234, a clean tree). Every symbol is decided right but in mid8_short, where two planted symbol errors (symbols 40 and 101, each decided one level up) give 2 bit errors, the checker lost one word's lock and the bench's log ends in its failure line. Read by `tests/test_make_mid_channels.py`.

# A short-channel lane run folder (written, not simulated)

Written by `.venv/bin/python tests/cases/make_short_case.py`; do not edit by hand. It holds what
`IDRYX_LANE_CHANNEL=short signoff sim signoff/idryx.toml lane --corner tt --out FOLDER` leaves in
`spec/lane/tt/` and `docs/make_short.py` reads, cut down and with known figures, none of them from a
simulation: the bench's provenance record (commit abc1234, a clean tree), its log (every figure a distinct value), signoff's header of corner tt, the model's
output (settings and the model's figures at them), two piece decks (only the lines that name the channel and
the CTLE setting), and the replay's latch bits and decisions of a PRBS7 run decided right but for two planted
symbol errors in the counted window: slice 2's +2 data slicer reading a +3 as below it (symbol 22) and slice
1's 0 slicer reading a -1 as above it (symbol 37), 2 bit errors. Read by `tests/test_make_short.py`.

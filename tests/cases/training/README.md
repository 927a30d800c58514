A hand-written model bench run folder for the tests of docs/make_training.py (tests/test_training_trace.py):

- training_long.csv: eight trace rows, one every 8 words (128 symbols) from word 1, in model/cosim.py's format;
- model_out.json: only the long channel's figures that the generator checks against the trace's last row
  (span 2, phase code -3, FFE taps -2, 61, 3, -1, 0, DFE tap 5, done at 900 symbols) and the closed loop's
  step changes, which give each row's step (idle, cal, cal, phase, span, scan, lock, done);
- provenance.json: commit abc1234, clean tree;
- header.spice: the corner's line (tt).

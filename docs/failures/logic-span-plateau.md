# Logic: the span search chose a code on the plateau

- Seen: the model bench's closed loop at tt, short channel (RTL around the model, `benches.backend.model_figures`
  on the typical corner's block data of the sign-off model run, with the phase scan and its second span
  search): the second span search chose span code 0; the PRBS7 checker then did not lock after adaptation
  (cause 6) and the model's SER estimate at the settings left was 0.45. The counts of symbols coded 0 or 7
  in 512 at codes 0..3 were 253, 254, 254 and 2 (read with a temporary print in the sequencer, removed);
  in the first search, before the scan, 255, 254, 249 and 0, which chose code 2.
- Cause: the rule. The sequencer kept the code whose count was nearest the target (1/4 of the symbols, 128
  of 512), the lower code on a tie. When the outer level lies between the outer thresholds of two codes,
  every code below sits on a plateau near 1/2 (all outer symbols beyond the threshold) and the code above
  near 0, so the distances are all near 1/4 of the symbols and the choice among the plateau's codes is set
  by their noise. At code 0 the data slicers at +-4 delta lie inside the inner level.
- Fix (`rtl/idryx_train.sv`): the first pair of successive codes whose counts lie on either side of the
  target is found, and the nearer code of that pair is kept (the lower on a tie); the nearest code overall
  only when no pair crosses. The same run then chose code 2 and trained in 74 336 symbols (ser_short
  1.9e-25, model). cocotb tests with shares 0.5, 0.38, 0.46, 0 (the nearest alone would be the plateau's
  code 1: the crossing gives 2) and in the other order (0, 0.46, 0.38, 0.5: 1) are in
  `benches/logic/test_train.py`; the first-cut tests of the span choice keep their answers.

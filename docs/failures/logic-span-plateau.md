# Logic: the span search chose a code on the plateau

**Status.** Fixed: the first-crossing rule and, with no crossing, code 3 or 0 by the side of the counts are in
`rtl/idryx_train.sv` with the cocotb tests it names (`benches/logic/test_train.py`), ser_short 1.9e-25 at tt
and 1.0e-45 at ss after them (model); the ladder's span against the short channel's outer level at ss stays
open, as it says.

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

## Again, with no crossing at all (the short channel at ss)

- Seen: the sign-off run of a clean clone at commit 27336d8 (`.ci/run`, schematic block data, the model
  bench at ss, short channel): ser_short 0.127 (model estimate; the limit is 1e-4), training not finished
  (5 881 bit errors after done, cause 0), span code 1. The second span pass chose code 1, the second
  calibration ran there, and the check after the lock kept failing. At the scan's phase code the short
  channel's outer level at the flash is about 242 mV (the model's mean of the level-3 symbols; the lowest
  222 mV) against code 3's outer threshold of 228 mV: every code's count sits on the plateau near 1/2, no
  pair crosses the target, and the rule's last resort (the count nearest the target) chose among the
  plateau's codes by their noise. The model at those settings: SER 0.127 at code 1, 8.0e-10 at 2, 1.2e-49
  at 3 (`link.evaluate` on that run's block data and the RTL's settings, only the span changed).
- Fix (`rtl/idryx_train.sv`): when no pair crosses, every count lies on the side of the last code's, so
  code 3 when the counts lie above the target (the outer level beyond every code's outer threshold) and
  code 0 when below. The best-distance register that served the old last resort is gone. cocotb tests:
  shares 0.5, 0.49, 0.5, 0.47 give 3; 0.2, 0.05, 0.01, 0 give 0; 0.05, 0.1, 0.2, 0.22 (the other order)
  give 0, where the nearest count would give 3. `signoff sim signoff/idryx.toml model --corner ss` then:
  span code 3 on the short channel, ser_short 1.0e-45 (model), training 60 896 symbols, long channel
  unchanged (4.4e-17, 58 848 symbols).
- Still open: the short channel's outer level at ss lies beyond the ladder's largest span (the span's four
  codes, 48 mV apart at the outer threshold, were sized for the long channel); the design review's note
  that the span's codes leave the long channel's outer level on a knife edge stands.

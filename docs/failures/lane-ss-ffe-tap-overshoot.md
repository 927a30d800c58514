# Lane at ss: one bit error from the trained FFE's second post-cursor tap

**Status.** Superseded: this is attempt 1 of the design-failure note "Lane at ss: the taps that the logic
adapts on the model flip decisions of the transistor lane", whose fix (the sequencer tries the reset taps
first, `rtl/idryx_train.sv`) replaced it; the prbs_long row is met at ss since (the README's results).

- Seen: `signoff sim signoff/idryx.toml lane --corner ss` (schematic; the converged start of the note on
  the lane's operating point, the CTLE of the note on its output pole): 1 bit error in 280, smallest eye
  94.6 mV at the track-and-hold input (model 97.5 mV, 3.2 % apart) and 90.6 mV at the flash. Taps from
  the model: FFE 0, 61, 0, 9, 0 and DFE 0; the model's own count with them: 11 bit errors in 199872
  (symbol error ratio 9.9e-5). tt and ff: 0 errors in 280, FFE 0, 77, 0, 1 (or 0), 0.
- Cause: the error is symbol 70 of the second piece: sent +1 (level index 2), held at +78 mV, flash code
  4, which alone decides +1; two symbols before it the flash gave code 0 (-3). With tap 3 (the second
  post-cursor) at 9, the FFE output is 61 x 1 + 9 x (-7) = -2, below the 0 slicer: -1. With the main tap
  alone (64, others 0) the same captured codes give 0 errors in both pieces. The model's pulse at the
  hold node has a second post-cursor of -5.3 mV against a main cursor of 80.2 mV (-0.066), which a tap
  near 4 would cancel; sign-sign LMS on the 3-bit codes settled at 9. The front end is not the cause:
  every counted symbol's raw code is right, and the held levels (-240.6 to -199.8, -108.9 to -63.1,
  65.2 to 110.6, 201.2 to 238.6 mV) lie apart from the thresholds (0, +-76, +-152, +-228 mV).
- Also seen: with the same block data, CTLE variants whose ac responses differ by a few tenths of a dB
  moved the model's trained tap 3 between 1 and 13 and its own symbol error ratio at tt between 1e-10
  and 8e-2 (exploratory runs of the link model on ctle-bench data, schematic); with the first cut's
  CTLE at ss the model trains tap 3 to 13 (symbol error ratio 1.4e-2). The adaptation, not the analog,
  sets this miss (the note on sign-sign LMS on 3-bit codes).
- Fix: not made here. The model's adaptation must not leave a tap at twice the residual cursor that it
  cancels; until it does, the prbs_long row misses at ss by this bit.

# Logic: the Mueller-Muller loop locks at an edge of the short setting's eye

**Status.** Fixed: the phase-scan step (step 8 in `rtl/idryx_train.sv`; SCAN_WIN -56..+56 at a step of 2 in
`rtl/idryx_regs.sv`) is built, and the table below gives 0 symbol errors in 999 936 and an SER estimate of at
most 2.9e-7 at every corner on both channels (model).

- Seen: the model bench at tt (`signoff sim signoff/idryx.toml model --corner tt`, RTL around the model,
  typical corner's block data), short channel, short CTLE setting: the RTL's loop ended at phase_code +22,
  43 ps after the hold node's eye centre. There the model's smallest eye is 83.5 mV at the hold node
  (121 mV at the centre) and -26 mV at the track-and-hold input at that instant (whose own centre is 23 ps
  earlier still, the track-and-hold's delay); the SER estimate there is 8.5e-6, against below 1e-20 at
  phase codes 0 to +16 (model). On the long channel the loop ends 4 ps early of the centre.
- Cause: the pulse, not the loop. The type-A detector rests where the equalised pulse's first post- and
  pre-cursors are equal. In the short setting (2.4 dB of boost) the hold node's pulse has no first
  pre-cursor (below 0.1 mV a level up to phase_code +12) and a small positive post-cursor, 1.5 to 2.9 mV a
  level against a main cursor of 74 mV, over the whole open eye, so the detector reads "early" everywhere
  in it: its mean, with the codes averaged over the corner's noise and jitter, is +18 to +36 a symbol from
  phase_code -11 to +19, and -65 at +25 (`model.link.mm_detector_scan`, the RTL's taps and trims, span 2).
  Its only change of sign is at the late edge, where the next symbol's rise makes h(-1) equal to h(+1):
  about +20 codes on the pulse itself. The model's loop
  (`model.link.mm_lock`, the RTL's integers) with the reset taps that the sequencer's phase step uses
  locks at +20 from starts at -20, 0 and +12, at span 3 and at span 2; with the adapted taps (pre-cursor
  tap -1, which adds -h(0)/64 to g(-1)) at +21, and their detector's rest point is +21.0: so +22 is the
  pulse's rest point plus one or two codes from adaptation, with the loop tracking. The model's own
  choices (`model.link.run_model`, span 3, its own taps) lock at +19. In the long setting the post-cursor
  changes sign inside the eye (from +3.0 to -0.5 mV a level between phase codes -16 and -12), so the
  detector's zero lies near the eye centre there.
- The other corners (the same bench at ss and ff) show the same cause from the other side. At ss the
  short setting has more boost (3.4 dB) and its first post-cursor is slightly negative across the eye
  (-1.0 to -2.5 mV a level from phase_code -8 to +12, h(-1) below 0.2 mV): the detector reads "late"
  everywhere and the RTL's loop ended at -10, 43 ps before the hold node's eye centre, at the early edge
  (the eye there is still open; ser_short 1.0e-18). At ff (1.2 dB) it ended at +7, 14 ps late, and the
  training did not finish (cause 7, the check's time-out); the estimate there, 5.0e-4, is above the
  specification's 1e-4 (the count beside it: 517 in 999 936).
- Tried in the model: a detector bias does not help, since the mean is flat across the eye (a bias
  gives a rest point anywhere on that plateau, set by fractions of a millivolt); a post-cursor tap in
  force during the phase step that cancels h(+1) flattens the mean to about zero across the eye (tap -2:
  the loop wandered, spread 5.7 codes, ending at +17 after 2000 words) or moves the rest point to the early
  edge (tap -3: -10).
- Proposed before the fix (the model's reports, unchanged): the model reports the detector's scan and its
  rest points beside each lock and at given settings, `mm_detector_zero_code` from phase_code 0 and
  `mm_detector_rest_from_phase_code` from the phase in hand: +21.0 for both at the RTL's short-channel
  settings at tt. A smaller change, a signed phase offset register applied when the phase step ends
  (-21 codes for this channel at tt), would need about +22 at ss (its lock is at the early edge): a
  constant that the host cannot know for a channel and a corner, so it was not taken.
- Fix (RTL, `rtl/idryx_train.sv`, `rtl/idryx_regs.sv`, `rtl/idryx_rx.sv`; described in the logic page,
  section "Training sequencer"): a phase-scan step (step 8) after the span search, in every channel mode,
  with the loop held at its lock. It waits for the PRBS7 checker's lock, steps a phase offset (added to the
  loop's code by the top) over -56..+56 codes from the lock at a step of 2, and counts at each position
  (8 words to settle, 16 counted) the checker's new bit errors and lost locks; the offset goes to the
  centre of the longest run of clean positions, and the loop stays held from then on (the bench clocks have
  no frequency offset). The span search then runs again at the new phase. No clean position fails with
  cause 8, the time-out with cause 9. The count is of decision errors, i.e. codes more than one code from
  the *sent* level (|v - 2s| >= 3 with s the sent level): the same test against the RTL's own decisions
  counts nothing with the reset taps (every code lies within one code of the level that it is decided as),
  so the metric needs the symbols that the checker predicts.
- Figures after the fix (model, RTL around the model in Icarus, `benches.backend.model_figures` on the block
  data of each corner's sign-off model run, noise 2 mV rms, jitter 0.02 UI rms, the model bench's offsets
  and lane seeds; before: the same call on the same block data with the first-cut sequencer):

  | Corner, channel | training_symbols | phase_code | minus eye centre (ps) | eye at the flash (mV) | ser (estimate) | symbol errors counted in 999 936 |
  |---|---|---|---|---|---|---|
  | tt long | 71 312 (was 46 992) | -4 (was -13) | +13.7 (was -3.9) | 103.4 (was 113.9) | 7.8e-19 (was 2.5e-9) | 0 (was 0) |
  | tt short | 74 336 (was 50 064) | +2 (was +22) | +3.9 (was +43.0) | 120.8 (was 83.5) | 1.9e-25 (was 8.5e-6) | 0 (was 17) |
  | ss long | 70 240 (was 46 736) | -3 (was -7) | +5.9 (was -2.0) | 108.0 (was 115.1) | 2.9e-7 (was 2.7e-17) | 0 (was 0) |
  | ss short | 71 264 (was 47 136) | +3 (was -10) | -17.6 (was -43.0) | 125.9 (was 129.3) | 5.5e-61 (was 1.0e-18) | 0 (was 0) |
  | ff long | 69 120 (was 44 848) | -3 (was -7) | +11.7 (was +3.9) | 94.7 (was 97.3) | 5.0e-15 (was 4.5e-15) | 0 (was 0) |
  | ff short | 69 776 (was: not done, cause 7) | -11 (was +7) | -21.5 (was +13.7) | 81.6 (was 65.2) | 1.6e-24 (was 5.0e-4) | 0 (was 517) |

  The model bench through the sign-off command at each corner (`signoff sim signoff/idryx.toml model
  --corner C`, one at a time) printed the same figures: rows ser_long, ser_short and training met at tt
  (7.8e-19, 1.9e-25, 71 312 symbols), ss (2.9e-7, 5.5e-61, 70 240) and ff (5.0e-15, 1.6e-24, 69 120).
  The lane bench's settings step (`benches.backend.lane_settings`, no comparator mismatch) on the same
  block data ends in done at every corner: tt phase_code -5 (scan offset +8), ss -3 (+5), ff -3 (0),
  trained in 62 128 to 63 232 symbols (the transistor lane itself was not run).
  Every training ends in done within the specification's 100 000 symbols, and every ser estimate is at
  most the specification's 1e-4. The short channel's phase moves from the eye's edge to within 4 to 22 ps of
  its centre. The long channel's moves later by 6 to 14 ps from the loop's lock, with a smaller eye (tt
  103 against 114 mV): the scan's centre is the middle of the run with no error in 512 bits, not the
  phase of the largest eye, and the loop no longer tracks during adaptation. At ss long the estimate
  rises from 2.7e-17 to 2.9e-7 (below the limit; the same phase with a window of +-40 codes gave 1.6e-10,
  the difference is in the adapted taps). The scan costs 1368 words and the second span search 148, about
  24 000 symbols.
- First attempt, kept out: a window of -40..+40 codes. It gave the same phases within one code at every
  corner (short channel: tt +2, ss +2, ff -10); it was widened on the eye's width, not on a clipped run:
  from a lock at one edge the far edge lies some 45 codes away at tt, and the wider eyes could reach past
  40. In the +-56 run the second span search at tt on the short channel chose code 0 (where the +-40 run
  had chosen 3) and that training failed (cause 6): design-failure note "Logic: the span search chose a
  code on the plateau", fixed in the span rule; the table above is from the fixed rule.

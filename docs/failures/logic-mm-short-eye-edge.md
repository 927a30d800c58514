# Logic: the Mueller-Muller loop locks at an edge of the short setting's eye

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
- Fix (in the RTL: not done; the model now reports the detector's scan and its rest points beside each
  lock and at given settings, `mm_detector_zero_code` from phase_code 0 and
  `mm_detector_rest_from_phase_code` from the phase in hand: +21.0 for both at the RTL's short-channel
  settings at tt). The RTL needs a phase rule that measures the eye rather than the cursor balance
  in the short setting, and a loop that stays where that rule puts it. What the model shows would work: a
  phase-scan step after the phase lock, with the loop held, stepping phase_code over the lock -32 .. +8
  and counting, over 32 words a position, the symbols whose code lies more than one code from its
  decided level's two codes (|v - 2s| >= 3: the sample more than a ladder step from its level), then
  setting the phase to the centre of the run of positions with the least count and holding the loop from
  then on (also after done) in the short setting. In the model at tt (span 2, trims of the RTL) that count
  is 0 of 512 symbols from phase_code -16 to +20 and 86 at -24 and +28: the centre, +2, is where the hold
  node's eye is 121 mV. The scan costs about 20 positions of 36 words, some 12 000 symbols: the training
  would take about 62 000 symbols instead of 50 064, within the specification's 100 000. The smaller
  change, a signed phase offset register applied when the phase step ends with the loop held after it
  (-21 codes for this channel at tt), also lands on the centre at tt, but the same channel at ss would need
  about +22 (its lock is at the early edge): a constant a channel and a corner that the host cannot know.

# The front end with headroom: the margins that it cost

**Status.** Open: every row is met at every corner, but several margins shrank against the sign-off run at
45481d5 with the first cut's front end; the figures below are recorded for the offset budget, the
doubled-wire-load and the eye-agreement work that follows, which is where they are to be won back.

**Runs compared.** Before: the sign-off run at 45481d5 (the datasheet's tables from it). After: the working tree
with the CTLE of "CTLE: the tails and the input pair out of saturation at the lane's low-frequency peaks" and
the track-and-hold of "th_slice: the 16-fin sampling switch kept 7.0 GHz at ss with doubled wire loads":
the sign-off run of `bash .ci/run` on a clean clone at 6c3da59 (schematic, seed 7001; its lane figures equal
those of `signoff sim signoff/idryx.toml lane --corner C` run on its own on the same tree).

| Figure | before tt / ss / ff | after tt / ss / ff |
|---|---|---|
| eye at the track-and-hold input (lane) | 88.8 / 56.3 / 90.0 mV | 74.5 / 47.5 / 85.5 mV |
| eye at the flash, 0.8 UI after sampling (lane) | 90.1 / 82.7 / 79.8 mV | 62.7 / 35.0 / 73.4 mV |
| `eye_agreement` (at most 20 %) | 5.1 / 13.4 / 5.0 % | 2.87 / 16.32 / 4.34 % |
| `offset_trimmed` (at most 12 mV) | 7.53 / 3.45 / 4.51 mV | 10.90 / 5.62 / 4.56 mV |
| the model bench's `ser_long` (at most 1e-4) | 6.2e-21 / 4.4e-17 / 5.5e-17 | 3.8e-9 / 3.3e-14 / 4.0e-9 |
| the model bench's `ser_short` | 1.5e-56 / 1e-45 / 3.7e-32 | 2.9e-39 / 2.5e-18 / 7.0e-34 |
| the model bench's `training` (symbols) | 59 872 / 58 848 / 72 688 | 59 872 / 82 032 / 60 896 |
| `energy_long` at tt (gained, not lost) | 0.222 pJ/b | 0.198 pJ/b |
| `return_loss`, worst | 16.97 dB at ss | 15.95 dB at ss |

**Causes, as far as they were traced.**
- The eyes: the stage's gain is near the first cut's (dc gain -3.42 / -3.90 / -3.22 dB against -3.28 / -3.50 /
  -3.17 dB), but its response is shaped for 8 dB of boost at every corner with a ceiling near 12 dB, and the
  long channel's middle band ends slightly over-equalised (the noise-free eyes of the header's scoring:
  96.4 / 86.3 / 102.7 mV against the first cut's 113.1 / 114.4 / 99.6 mV). The flash's eye fell more than the
  input's at ss (35.0 against 82.7 mV); a likely share is the hold capacitor's 10 fF in place of 12 fF, on
  which the comparators' kickback moves the held value further before they fire: not measured apart.
- `offset_trimmed` at tt: slice 3's comparator k = +3 is +157.5 mV from its target untrimmed; its first probe
  sat at the trim's end (code -32) and the logic's code, -21, leaves -10.90 mV (the lane bench's offset table).
  The trim's reach and its step at the references are the offset budget's to fix.
- `eye_agreement` at ss: the eye at the track-and-hold input is read on its slope at ss (the design review's
  finding), where a faster edge moves the figure more; not traced further.
- The model's `training` at ss rose to 82 032 symbols (the short channel's span and phase search), under the
  limit of 100 000.

**Not done.** The hold capacitor was not tried at 12 fF with the 24-fin switch in the lane (it would give back
some of the flash's eye and cost 0.75 GHz of the doubled-wire-load bandwidth at ss).

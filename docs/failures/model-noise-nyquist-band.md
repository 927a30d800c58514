# Model: input noise counted only to 4 GHz

**Status.** Fixed: `model/link.py`'s `noise_gain` integrates the noise through the whole measured band and the
high-band extension (the first cut's rule kept as `noise_gain_nyquist`, for comparison only), 7.56 mV rms at
the hold node against 2.28 mV in the case below.

- Tried: the first link model put the specification's 2 mV rms input noise at the hold node as
  noise_rms * sqrt(mean over 0..4 GHz of |2 H_afe H_th|^2), i.e. only the noise below the symbol rate's
  Nyquist frequency.
- Figure (model, `tests/cases/blocks_tt/`, tt, long setting): 2.28 mV rms at the hold node; the same density
  integrated over the whole band gives 7.56 mV rms (short setting: 1.34 against 5.19 mV). Only 9 % of the
  long setting's noise power through 2 H_afe H_th lies below 4 GHz.
- Cause: a sampler aliases all the noise within its bandwidth, and the long setting's gain keeps rising to
  about 18 GHz, above the track-and-hold's 13.5 GHz bandwidth: the model's noise was optimistic by the front
  end's excess noise bandwidth.
- Fix: the noise is taken as white at the pad over 0..4 GHz (density (2 mV)^2 / 4 GHz) and integrated
  through |2 H_afe H_th|^2 over the whole measured band and the model's high-band extension
  (`model/frontend.py`, `link.noise_gain`); the test holds a one-pole response's known noise bandwidth.

# Model: sampling phase from the widest open run of the eye

**Status.** Fixed: the model locks with the logic's Mueller-Muller detector and loop (`model/timing.py`;
`mm_lock` in `model/link.py`) and reports the eye centre beside the lock, 3492.2 ps on the hold node's eye
centre (104.5 mV) in the case below.

- Tried: the first link model sampled at the centre of the widest run of phases (one UI about the hold
  node's pulse peak) at which all three noise-free PAM4 eyes were open.
- Figure (model, `tests/cases/blocks_tt/`, tt, long channel and setting): that rule chose 3517.6 ps, where
  the smallest eye at the flash is 84.8 mV; the largest smallest-eye at the hold node, 104.5 mV, lies
  25.4 ps earlier (at the track-and-hold input 43 ps earlier, 110.3 mV).
- Cause: the widest open run is skewed by the pulse's long falling tail, so its centre lies late of the
  largest eye; and it is not what a receiver locks to.
- Fix: the model locks with the Mueller-Muller detector and loop of the logic (`model/timing.py`) on its own
  equalised samples and decisions from the hold node's pulse peak; at tt on the long channel it locks at
  3492.2 ps, on the hold node's eye centre (104.5 mV). The lock and the eye centre are both reported.

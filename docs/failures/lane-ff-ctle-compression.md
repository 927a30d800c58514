# Lane at ff: the eye closes at the CTLE output

- Tried: the first-cut lane (sized at tt) at ff (ff models, 0.735 V, 0 C), with the model's taps, span
  code 2 and phase from the ff block simulations: `signoff sim signoff/idryx.toml lane --corner ss,ff`
  (schematic).
- Figure: 67 bit errors in 280 at ff; smallest eye height 17.8 mV at the track-and-hold input against the
  model's 83.6 mV (best sampling offset +20 ps: 44 mV). The CTLE outputs' common mode is 0.569 V in the
  lane against 0.515 V in the ctle bench at ff (0.517 against 0.501 V at tt), and the held common mode
  is 0.292 to 0.295 V against the ladder's centre of 0.257 V, so the flash's thresholds also scale up
  (outer levels of 149 to 245 mV read below the 128 mV slicer). At ss the same run gave 0 errors and an
  eye of 79.1 mV (model 84.1 mV).
- Cause (read from those figures, not yet traced to a device): the CTLE compresses under the full PAM4
  swing at ff, where its tail current is 3.9 mA and its loads drop more while its sources sit higher, so
  its input pair has the least headroom; the linear model, built from the ac responses, cannot see it.
- The sign-off run (`make test`, `signoff run signoff/idryx.toml`, schematic) gave 51 errors in 280 at
  ff, an eye of 30.9 mV at the track-and-hold input (model 83.6 mV, 170.8 % apart) and 25.5 mV at the
  flash; ss 0 errors (79.1 mV), tt 0 errors (102.4 mV). The two ff runs differ by a wire load of 0.15 fF
  on two bias nets and a refit of the channels to a few parts in a million, so the ff lane sits on an edge.
- Fix: not made in this cut; the prbs_long and eye_agreement rows stay pending with these figures.
  Candidates: a bias that holds the load drop over corners (a replica of the load), a lower dc gain
  setting for ff, and a ladder centre taken from a replica of the follower instead of a ratio of vdd.

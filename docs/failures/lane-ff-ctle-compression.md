# Lane at ff: the eye closed at the CTLE output (read then as compression; the cause was the operating point)

**Status.** Fixed: the cause was the operating point, fixed as the design-failure note "Lane: the transient
started from a non-converged operating point at tt and ff" records, after which the lane at ff made 0 bit
errors in 280 with an eye of 95.1 mV at the track-and-hold input (the last item below).

- Tried: the first-cut lane (sized at tt) at ff (ff models, 0.735 V, 0 C), with the model's taps, span
  code 2 and phase from the ff block simulations: `signoff sim signoff/idryx.toml lane --corner ss,ff`
  (schematic).
- Seen then: 67 bit errors in 280 at ff; smallest eye height 17.8 mV at the track-and-hold input against
  the model's 83.6 mV (best sampling offset +20 ps: 44 mV). The CTLE outputs' common mode was 0.569 V in
  the lane against 0.515 V in the ctle bench at ff (0.517 against 0.501 V at tt), and the held common
  mode 0.292 to 0.295 V against the ladder's centre of 0.257 V, so the flash's thresholds also scaled up
  (outer levels of 149 to 245 mV read below the 128 mV slicer). At ss the same run gave 0 errors and an
  eye of 79.1 mV (model 84.1 mV). The sign-off run (`make test`, `signoff run signoff/idryx.toml`,
  schematic) gave 51 errors in 280 at ff, an eye of 30.9 mV (model 83.6 mV, 170.8 % apart) and 25.5 mV
  at the flash; ss 0 errors (79.1 mV), tt 0 errors (102.4 mV). Two ff runs that differed only by a wire
  load of 0.15 fF on two bias nets and a refit of the channels gave 67 and 51 errors.
- Read then (wrongly): the CTLE compresses under the full PAM4 swing at ff, where its tail current is
  highest and its input pair has the least headroom.
- Known now: the lane never started from its operating point at tt and ff. With every bench clock low
  at t = 0 the operating point failed (singular matrix at the trim varactors' internal nodes, gmin and
  source stepping failed) and ngspice fell back to a transient op. Its end state left the termination's
  centre tap at 0.340 V at ff and 0.395 V at tt against 0.474 and 0.452 V converged (the lane deck with
  `op` in place of the transient, schematic), and with its 28 ns RC the tap never settled in the 16 ns
  run: the CTLE tails were starved, its output common mode sat high (0.552 V at t = 0 at ff), the held
  common mode sat above the ladder's centre, and the boost was lost. That, not compression, closed the
  eye; the fallback's end state depends on small details of the deck, which is why the two ff runs
  differed. The tt figures of the sign-off run (102.4 mV) came from the same kind of start.
- Fix: the bench clocks start high (every track-and-hold tracks at t = 0) and the lane bench fails unless
  the centre tap and the CTLE's output common mode at t = 0 lie within 5 mV of the ctle bench's (the note
  on the lane's operating point). The sign-off run's ff and tt decks rerun with only the clocks starting
  high gave 0 errors in 280 at both (eyes 81.6 and 81.2 mV, model 83.6 and 84.6 mV). With that start and
  the CTLE whose long setting peaks between 4.8 and 7.3 GHz (the note on the CTLE's output pole),
  `signoff sim signoff/idryx.toml lane --corner ff` (schematic) gives 0 errors in 280, an eye of 95.1 mV
  at the track-and-hold input (model 99.1 mV, 4.2 % apart) and 90.9 mV at the flash; the operating point
  there converges by gmin stepping and matches the ctle bench's to 0.001 mV.

# Lane: the transient started from a non-converged operating point at tt and ff

**Status.** Fixed: the bench clocks start high (`benches/lane.py`, `clock_sources`) and
`check_operating_point` holds the centre tap and the CTLE's output common mode within 5 mV of the ctle
bench's, and the result below lands on the ctle bench's figures within 0.001 mV at tt, ss and ff.

- Seen: the lane at tt and ff ran from a transient op. The lane deck with the transient replaced by
  `op` (tt and ff models, schematic, every bench clock low at t = 0, as the first cut had them) logs
  `singular matrix: check node n.xlane.xs0.xc0.nv0#di`, `Dynamic gmin stepping failed`, `True gmin
  stepping failed`, `source stepping failed`, then `Transient op started`, and gives the termination's
  centre tap at 0.395 V at tt and 0.340 V at ff, against 0.452 and 0.474 V in the ctle bench's operating
  point, and the CTLE's output common mode at 0.511 and 0.552 V against 0.501 and 0.515 V. The sign-off
  run's lane logs at tt and ff hold the same lines; at ss its gmin stepping completed.
- Cause: every bench clock started low (the track-and-holds holding, the comparators in reset), and from
  that state Newton's method met a singular matrix at the StrongARMs' trim varactors' internal nodes;
  ngspice fell back to a transient op, whose end state is not the circuit's operating point. The centre
  tap (7.1 kohm and 4 pF, 28 ns) then never settled in the 16 ns run: the CTLE tails were starved, the
  held common mode sat above the ladder's centre, and the flash's thresholds moved out (51 bit errors
  at ff, an eye of 30.9 mV against the model's 83.6 mV). The bench's bias check (CTLE common mode between
  40 and 95 % of vdd) was far too loose to see it.
- Fix: the bench clocks start high (`benches/lane.py`, `clock_sources`: PULSE from vdd to 0, same edges
  and phases), so at t = 0 every track-and-hold tracks as in the ctle bench; the `op` deck above then
  converges at tt, ss and ff (by dynamic gmin stepping in 1 to 2 s; at tt with span code 3 gmin
  stepping fails and source stepping completes, in 26 s) and lands on the ctle bench's figures to
  0.01 mV. The runner already fails a run whose operating point fell back to a transient op or a
  failed source stepping; the lane bench now also checks the transient's first point
  (`check_operating_point`): the centre tap and the CTLE's output common mode must lie within 5 mV of the
  ctle bench's `term_vcm_v` and `out_cm_v` at the same corner, or the bench fails.
- Result (`signoff sim signoff/idryx.toml lane --corner tt|ss|ff`, schematic, with the CTLE of the note
  on its output pole): every piece's operating point converged and passed the check. tt: dynamic and
  true gmin stepping failed and source stepping completed; centre tap 0.45162 V and CTLE output common
  mode 0.50078 V, both within 0.001 mV of the ctle bench. ss and ff: dynamic gmin stepping completed;
  0.43077 / 0.48283 V and 0.47417 / 0.51456 V, within 0.001 mV. Bit errors in 280: 0 at tt (eye 105.6
  mV, model 108.0 mV), 0 at ff (95.1 mV, model 99.1 mV), 1 at ss (94.6 mV, model 97.5 mV; the note on
  the FFE's second post-cursor tap at ss).

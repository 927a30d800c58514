# Flash: reference ladder centred below the held common mode

**Status.** Fixed: RTOP 3.35 kohm and RBOT 1.25 kohm are in `circuits/ref_ladder.sp` (t4 at 0.245 V, the
datasheet's flash table), and the later finding below records the lane error-free at every corner with it.

- Tried: the ladder's centre tap t4 at 0.22 V (RTOP 3.6 kohm, RBOT 1.0 kohm), the held common mode that
  the architecture first planned; span code 3 (data slicers at 0 and +-160 mV differential).
- Figure: the first powered lane run, `signoff sim signoff/idryx.toml lane --corner tt` (schematic),
  gave 44 bit errors in 280 with the eye open at the flash (100 mV smallest eye height). Every error was
  an outer level read as an inner one: held values of 196 to 229 mV gave code 5 (below the 160 mV slicer)
  as often as code 6, and -198 to -237 mV gave code 2 as often as code 1, while the inner levels
  (+-56 to +-98 mV) gave codes 3 and 4 only.
- Cause: the held common mode in the lane is 0.245 to 0.248 V (0.231 V in the track-and-hold bench: the
  CTLE's output common mode rises by about 16 mV under the full swing). The StrongARM weighs the signal
  pair's currents against the reference pair's; with the reference pair 26 mV lower (more gate drive on
  a PMOS pair) every threshold scales up, here by about 1.3, so the outer slicers acted at 200 to 215 mV.
- Fix: RTOP 3.35 kohm and RBOT 1.25 kohm put t4 at 0.245 V at tt (still 7 kohm, 100 uA); the span table
  (96 to 240 mV) is unchanged and every tap is still a ratio of vdd. The comparator and track-and-hold
  benches now hold the references at 0.245 V.

**Later finding.** The lane runs of this note started from an operating point that had not converged (the
design-failure note on the lane's operating point): the held common mode of 0.245 to 0.248 V and the CTLE's
16 mV rise under the full swing were read from them. From a converged start the held common mode is 0.240 to
0.241 V and the CTLE's output common mode 0.503 V under the swing against 0.501 V at rest (tt, schematic,
`signoff sim signoff/idryx.toml lane --corner tt`); the ladder's centre at 0.245 V is within 5 mV of it, and
the lane is error-free at every corner with it.


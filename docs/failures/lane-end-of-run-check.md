# Lane bench: a whole run at ss judged as cut short

**Status.** Fixed: `benches/lane.py`'s `capture` takes a run as whole when its last point lies within 1.5
steps of tstop, and `tests/test_lane_bench.py` holds both cases.

- Tried: the lane bench failed a piece whose last waveform point lay before tstop by more than one part
  in a million.
- Figure: `signoff sim signoff/idryx.toml lane --corner ss,ff` (schematic) stopped at ss with "the
  transient ... stopped at 1.5977e-08 s, short of 1.5977e-08 s"; the log showed the analysis complete.
- Cause: `linearize` puts the last point on the 1 ps grid, up to one step before tstop (0.06 parts in a
  thousand of a 16 ns run), so whether the check passed depended on where tstop fell on the grid.
- Fix: a run is whole when its last point lies within 1.5 steps of tstop; an analysis that stops early
  ends further back, and its abort is caught in the log as before. The bench's test holds both cases.

# Logic: the capture stage's code sum at 2 GHz after ABC's area mapping

**Status.** Fixed: the code sum is split at the register (`half_q` beside `therm_q` in
`rtl/idryx_capture.sv`), +22.7 ps of worst setup slack after the floorplan's repair, and the routed flow meets
its rows since (the design-failure note "Logic: setup slack at the slow corner in the stock OpenROAD flow",
attempt 4).

**Seen.** In the stock flow with flat synthesis (`flow/run.sh`, eight threads, the logic with the offset
calibration at the word rate), the worst setup slack of the capture clock's group was -118 ps after the
floorplan's repair and -107 ps after the clock-tree step's repair, at the slow corner, on the word buffer
`u_cap.buf_q[*]`: the path from `therm_q` through the bubble correction and the sum of the seven majority
bits to the buffer's selection was ten gates (XNOR, XNOR, OA21, AND3, OR2, AO32, AO222, MAJ, a buffer,
AOI21), 454 ps after the flop's 102 ps clock-to-output, in a 500 ps capture cycle (OpenSTA on the flow's
database after the clock-tree step, slow libraries, propagated clocks, placement parasitics). The repair
steps size and buffer; they do not restructure logic, so they gained 4 ps.

**Cause.** Synthesis maps the whole logic with one delay target, the word clock's 2000 ps (`flow/config.mk`):
ABC's area mapping then builds the capture stage's 7-bit sum as a slow chain, though the RTL wrote it as a
tree of three-bit adds. A tree of full adders written out gate by gate and registered after the majority
(the majority bits registered beside the latch bits) was still mapped to eleven gates: -48 ps after the
floorplan.

**Fix.** The sum is split at the register where the time is: the latch bits arrive 40 % into the capture
cycle at the port, and the capture clock's own tree delay at the register is on their side, so the majority
and the first level of full adders (two side by side) go ahead of the register, and `half_q` (five bits a
slice: the two sums, the two carries and the seventh majority bit) is registered beside `therm_q`; after the
register, one full adder on the sums and one on the carries, then the word buffer's selection. The latency
is unchanged (the capture stage's cocotb test at every 7-bit pattern, the logic bench's closed loop). After
the floorplan's repair the worst setup slack of the whole design was +22.7 ps (a recovery check in the word
domain), the capture paths no longer the worst. The later steps' figures are in the flow bench's run.

# The calibration pair left floating in use: the lane's operating point failed in the short setting

**Status.** Fixed: cal_ref holds calp and caln at its centre c4 through its idle TGs (`circuits/cal_ref.sp`),
after which the `op` deck converges and the idle pair sits at 0.50100 V (the datasheet's flash table: 0.501 V
on both halves).

- Seen: the power bench at tt (`signoff sim signoff/idryx.toml power --corner tt`, schematic, nominal devices),
  with cal_ref's pair multiplexers all off in use (every ksel at 0, so calp and caln reached only off switches:
  the four track-and-holds' cal TGs and cal_ref's own): the long-setting transient ran (its operating point by
  dynamic gmin stepping), and the short-setting one stopped: `Dynamic gmin stepping failed`, `True gmin
  stepping failed`, `source stepping failed`, `Transient op failed, timestep too small` (trouble with node
  `xlane.cp`). An `op` of that deck (the bench's split-supply short-setting deck with its transient replaced by
  `op`) failed the same way. The pair's DC bench (`records/calref.sp`, tt) put the idle pair at 0.378 V (calp)
  and 0.362 V (caln), set by leakage alone.
- Tried: the same `op` deck with the first cut's circuit (no cal_ref, the track-and-hold's short) converged
  by dynamic gmin stepping; with ksel3 at vdd (the pair held at the string's centre through the k = 0
  switches) gmin stepping failed and source stepping completed.
- Cause: two nets in use with no DC path but leakage through off switches, against which Newton's method and
  the steppings (gmin pulls them toward 0 V) had nothing to hold.
- Fix: cal_ref holds calp and caln at its centre c4 through two more TGs while no ksel is high (idle = AND of
  the seven kselb: a NAND4, a NAND3 and a NOR2 of 1-fin devices; the TGs the pair multiplexer's size). The
  `op` deck then converges (dynamic and true gmin stepping fail, source stepping completes, as the lane's
  operating point at tt does: the design-failure note on the lane's operating point), and the idle pair sits
  at 0.50100 V on both halves, the centre; the pair's DC errors over the 28 span codes and k rose from 2.70 to
  2.91 µV at cal_ref's outputs (the idle TGs' leakage). The ports and the ksel convention are unchanged.

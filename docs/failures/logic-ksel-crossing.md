# Logic: the calibration's comparator select crossing into the capture clock

**Status.** Fixed in the constraints: `flow/constraint.sdc` gives the path from the calibration's `ksel`
register to the capture stage's `kbit_q` two capture cycles of setup and its hold as a one-cycle path's
(`-hold -end 1`, below); the routed figures with it are the flow bench's (the logic page, section "The stock
OpenROAD flow"), the path's own hold slack among them (`ksel_hold_slack_slow_ns`, `ksel_hold_slack_fast_ns`).

**Seen.** With the raw word selected in the capture stage (the capture stage takes comparator k's latch bit
of each slice with the calibration's one-hot `ksel` at 2 GHz, `u_cap.kbit_q`, in place of all 28 latch bits
of four capture cycles), `flow/run.sh` on a clean clone of 9632b9b (eight threads, the machine otherwise
idle) routed with 0 violations but ended at -249.4 ps of worst setup slack at the slow corner and -42.4 ps at
the fast corner, both on this path (the flow's final report): `u_cal.ksel[2]` launched by the word clock at
564 ps of clock latency (the capture clock's tree to the divider flop `u_cap.ph[1]`, its inverter, then the
word clock's own tree), 108 ps of clock-to-output, an inverter, an AO222 and an OR3, at 831.6 ps, against
the next capture edge at 500 ps plus its 94 ps of tree.

**Cause.** The only crossing from the word clock into the capture clock. The word clock is the divider's
flop output, so its tree starts about 470 ps after the capture clock's: a one-capture-cycle check from any
word-domain flop to a capture flop is left with nothing. Before, every crossing ran the other way (the
capture stage's word, flag and raw word into the word domain, with their own multicycle hold).

**Fix.** The path's timing is what its function needs: `ksel` changes only where a comparator's search
starts or ends, and the calibration counts no raw word for SETTLE_K = 10 words after a change, so the
selected bit only has to settle within two capture cycles. `set_multicycle_path -setup 2` and `-hold 1` from
`u_cal.ksel*` to `u_cap.kbit_q*` (the constraints case netlist names both registers, and a pattern that
matches nothing stops the bench). In simulation the new `ksel` is in force at `kbit_q` one capture edge
after its word edge, in the routed design at the second; the words that the calibration counts are the same
either way (the capture stage's header).

**The hold, later.** The hold exception as first written, `set_multicycle_path -hold 1` without `-end`, is
counted by OpenSTA in the start clock's cycles, the word clock's 2 ns: the hold check sat 1.5 ns before the
launch edge, so the path had no real hold check (on the flow's synthesised netlist, ideal clocks: +1.659 ns
of hold slack at the slow corner and +1.570 ns at the fast one, against +0.159 ns and +0.070 ns with the
check at the launch edge). `-hold -end 1` counts it in the capture clock's cycles, so the check is against
the capture edge at the word clock's own launch edge, as a one-cycle path's; the flow's final report gives
the path's hold slack apart at each corner. The flow bench at 049e537 (`signoff sim signoff/idryx.toml flow`,
eight threads, a clean tree): +0.379 ns at the slow corner and +0.246 ns at the fast one (OpenSTA on the same
routed design with the hold exception without `-end`: +1.879 ns and +1.746 ns); the flow's rows as in the
sign-off run at 6d89ab3 (0 route violations, setup +0.1258 and +0.2313 ns, hold +0.0674 and +0.0276 ns), and
26 544 cells: the path's hold was never the worst, and these figures did not move. In the RTL, SETTLE_K >= 2
is checked at elaboration and, in simulation only, that ksel changes only on entry to a comparator's settle
step or to 0 outside the run (the logic page, section "Offset calibration").

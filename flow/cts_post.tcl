# Idryx flow, after the clock-tree step (the stock flow's POST_CTS_TCL): the constraints read again from the
# design's SDC (IDRYX_SDC: the stock flow has unset SDC_FILE by then), which makes the word clock again on
# the same pin with its uncertainty and the capture-to-word exception; both clocks propagated through their
# trees; then the stock timing repair and legalisation that the step skipped (SKIP_CTS_REPAIR_TIMING), now
# with both clocks in force.
set ::clock_tree_built 1
read_sdc $::env(IDRYX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

# SPDX-License-Identifier: Apache-2.0
# Idryx flow, after the clock-tree step (the stock flow's POST_CTS_TCL): the constraints read again from the
# design's SDC (IDRYX_SDC: the stock flow has unset SDC_FILE by then), which makes the word clock again with
# its uncertainty and the capture-to-word exception; the step stops with an error unless clk_word is back on
# the pin that flow/cts_pre.tcl found and clocks as many registers as it did before the trees were built.
# Then both clocks propagated through their trees, and the stock timing repair and legalisation that the
# step skipped (SKIP_CTS_REPAIR_TIMING), now with both clocks in force.
set ::clock_tree_built 1
read_sdc $::env(IDRYX_SDC)
set word_clocks [get_clocks -quiet clk_word]
if {[llength $word_clocks] != 1} {
  error "cts_post.tcl: the word clock clk_word did not come back after the clock-tree step"
}
set word_pin [get_full_name [lindex [get_property $word_clocks sources] 0]]
if {$word_pin ne $::idryx_word_pin} {
  error "cts_post.tcl: clk_word is back on $word_pin, not on $::idryx_word_pin"
}
set word_sinks [llength [all_registers -clock clk_word]]
if {$word_sinks != $::idryx_word_sinks} {
  error "cts_post.tcl: clk_word clocks $word_sinks registers after the clock-tree step, $::idryx_word_sinks before"
}
puts "idryx: clk_word back on $word_pin with its $word_sinks register sinks"
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

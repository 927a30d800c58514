# SPDX-License-Identifier: Apache-2.0
# Idryx flow, before the clock-tree step (the stock flow's PRE_CTS_TCL): the generated word clock is taken
# out, and the tree builder is given the capture clock and the word clock's net as its roots by name. The
# word clock's pin, net and number of register sinks are kept for flow/cts_post.tcl, which makes the clock
# again and checks that it comes back on the same pin with the same sinks.
set ::idryx_word_pin [get_full_name [lindex [get_property [get_clocks clk_word] sources] 0]]
set ::idryx_word_net [get_full_name [get_nets -of_objects [get_pins $::idryx_word_pin]]]
set ::idryx_word_sinks [llength [all_registers -clock clk_word]]
puts "idryx: word clock on pin $::idryx_word_pin, net $::idryx_word_net, $::idryx_word_sinks register sinks"
if {$::idryx_word_sinks == 0} {
  error "cts_pre.tcl: the word clock clk_word clocks no register"
}
# The cell that drives the word clock's net (the divider's output stage, an inverter after the flop's QN in
# the synthesised netlist) is the tree's root driver, which neither the tree builder nor the repair steps
# size: at the smallest drive it gave the root a 341 ps edge and 197 ps of delay at the slow corner (21 fF).
# An inverter or buffer there is taken to drive 4, the other cells are left as they are.
set word_driver [get_cells -of_objects [get_pins $::idryx_word_pin]]
set word_master [get_property $word_driver ref_name]
if {[regexp {^(INV|BUF)x[0-9p]+(_.*)$} $word_master -> kind tail]} {
  replace_cell $word_driver ${kind}x4$tail
  puts "idryx: word clock's driver [get_full_name $word_driver] $word_master -> ${kind}x4$tail"
} else {
  puts "idryx: word clock's driver [get_full_name $word_driver] is $word_master, left as it is"
}
delete_generated_clock [get_clocks clk_word]
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [list clk_cap $::idryx_word_net]]

# Idryx flow, before the clock-tree step (the stock flow's PRE_CTS_TCL): the generated word clock is taken
# out, and the tree builder is given the capture clock and the word clock's net as its roots by name.
set ::idryx_word_pin [get_full_name [lindex [get_property [get_clocks clk_word] sources] 0]]
set ::idryx_word_net [get_full_name [get_nets -of_objects [get_pins $::idryx_word_pin]]]
puts "idryx: word clock on pin $::idryx_word_pin, net $::idryx_word_net"
delete_generated_clock [get_clocks clk_word]
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [list clk_cap $::idryx_word_net]]

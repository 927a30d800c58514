# SPDX-License-Identifier: Apache-2.0
# Idryx logic (idryx_rx): timing constraints for the stock OpenROAD flow on asap7. Units: ps and fF.
# Read by the flow (its synthesis step and flow/cts_post.tcl) and by the constraints bench alike.
#
# Object patterns: every get_cells, get_pins, get_nets, get_ports and get_clocks pattern of this file goes
# through idryx_objects, which looks each pattern of its list up alone and stops the reading with an error
# when one matches nothing (OpenSTA itself only warns, and the constraint would then constrain nothing).
proc idryx_objects {kind patterns} {
  if {[lsearch -exact {cells pins nets ports clocks} $kind] < 0} {
    error "constraint.sdc: idryx_objects: no object kind $kind"
  }
  set found {}
  foreach pattern $patterns {
    set objects [get_$kind $pattern]
    if {[llength $objects] == 0} {
      error "constraint.sdc: get_$kind $pattern matches nothing"
    }
    set found [concat $found $objects]
  }
  return $found
}

# Clocks. clk_cap is the 2 GHz capture clock (500 ps) from the lane's clock buffers. The 500 MHz word
# clock (2000 ps) is clk_cap divided by four inside the logic (idryx_capture: the top bit of its 2-bit
# cycle counter); it is generated on the cell that drives the net clk_word.
set cap_period 500
create_clock -name clk_cap -period $cap_period [idryx_objects ports clk_cap]
set word_driver [get_pins -of_objects [idryx_objects nets clk_word] -filter "direction==output"]
if {[llength $word_driver] != 1} {
  error "constraint.sdc: the net clk_word has [llength $word_driver] driving pins, not one"
}
create_generated_clock -name clk_word -source [idryx_objects ports clk_cap] -divide_by 4 $word_driver
set word_period [expr {4 * $cap_period}]
set_clock_uncertainty 10 [all_clocks]

# On-chip variation: a 5 % derate, late paths 5 % slower and early paths 5 % faster, cells and wires.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The capture-to-word crossings. idryx_capture writes word_q, full_q and raw_q (the word's raw latch bits,
# which the offset calibration counts in the word domain; synthesis names its flops after the output port
# raw that they drive, u_cap.raw[...]) one capture cycle before clk_word rises and holds
# them for the three capture cycles after that edge, so their hold check is against the next write, three
# capture cycles later (the setup check keeps its one capture cycle).
set_multicycle_path -hold -start 3 -from [idryx_objects cells {u_cap.word_q* u_cap.full_q* u_cap.raw*}] -to [idryx_objects clocks clk_word]

# The one word-to-capture crossing: the calibration's comparator select. idryx_capture selects comparator
# k's latch bit of each slice at 2 GHz (u_cap.kbit_q) with idryx_offset_cal's one-hot ksel, a word-domain
# register. ksel changes only where a comparator's search starts or ends, and the calibration counts no raw
# word for its SETTLE_K = 10 words after a change, so the selected bit has to settle within two capture
# cycles, not one. A one-cycle check can't be met: the word clock's tree starts behind the divider, after the
# capture clock's (about 470 ps in the routed design of the flow at 9632b9b, -249 ps of setup slack at the
# slow corner on this path; on this path in the flow at 049e537 the clock latencies at the slow corner are
# 318.8 ps for the word clock and 111.0 ps for the capture clock). Setup within two capture cycles (the capture edge 1 000 ps after the word
# clock's launch edge); hold as for a one-cycle path: against the capture edge at the word clock's own launch
# edge (0 ps), one capture cycle before the hold edge that the setup multicycle alone would imply. The hold
# multiplier is counted in the capture clock's cycles (-end): without -end OpenSTA counts it in the start
# clock's, the word clock's 2 000 ps, and the check sat 1 500 ps before the launch edge (no real check).
# Every other crossing is timed as it stands: the calibration, its flags and the trims are word-domain logic.
set_multicycle_path -setup 2 -from [idryx_objects cells {u_cal.ksel*}] -to [idryx_objects cells {u_cap.kbit_q*}]
set_multicycle_path -hold -end 1 -from [idryx_objects cells {u_cal.ksel*}] -to [idryx_objects cells {u_cap.kbit_q*}]

# Inputs. therm: the 28 SR-latch bits, settled 40 % of a capture cycle after the clock edge (the latches
# resolve behind the comparators' decision). The register port: 20 % of a word cycle, from the host logic
# in the word domain. Each is driven by a kit buffer of drive 2.
set_input_delay [expr {0.4 * $cap_period}] -clock clk_cap [idryx_objects ports {therm[*]}]
set_input_delay [expr {0.2 * $word_period}] -clock clk_word [idryx_objects ports {reg_en reg_we reg_addr[*] reg_wdata[*]}]
# rst_n is asynchronous: it reaches only the two-flop reset synchronisers of the two domains (their
# asynchronous reset pins; their first flop's D is a constant 1), whose outputs reset the logic and are
# timed as any register's. Its own arrival has no clock to be timed against.
set_false_path -from [idryx_objects ports rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# Outputs, 20 % of the word cycle to the register or line that takes them, 2 fF each: the trim codes, the
# calibration pair's selects and the other analog controls (span, ladder zero, track-and-hold cal, CTLE
# mode), the phase code, the flags and the read data, all from the word domain. The word clock leaves as a
# clock.
set word_outputs [idryx_objects ports {trim[*] cal_ksel[*] ctle_long span[*] ladder_zero th_cal phase_code[*] train_done train_fail reg_rdata[*]}]
set_output_delay [expr {0.2 * $word_period}] -clock clk_word $word_outputs
set_load 2 [all_outputs]

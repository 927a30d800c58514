# SPDX-License-Identifier: Apache-2.0
# Idryx's OpenSTA report, its one writer: the procs that write a report's sections, sourced (never run alone)
# by flow/final_report.tcl in the stock flow's final report step and by benches/constraints.tcl in the
# constraints bench's session. Both find this file through the environment's IDRYX_STA_REPORT_TCL:
# flow/config.mk exports it for the flow's steps, benches/constraints.py sets it for its sta.
# benches/flow.py reads the reports (sections, clock_figures, group_slacks).
#
# A report is a file of sections: a line "== NAME", then what one OpenSTA command reported, then an empty
# line. Lines before the first section are "#" comments.
#   idryx_sta_section OUT NAME COMMAND ...  one section on the open channel OUT: COMMAND's report under
#                                           "== NAME"; an error of COMMAND writes no section and is raised
#   idryx_sta_units_clocks OUT              the sections both reports hold: "== units" (report_units, the
#                                           time unit that every time of the report is in) and "== clocks"
#                                           (report_clock_properties: each clock's period and waveform)
#   idryx_sta_ksel_hold OUT CORNER          "== ksel hold CORNER": the worst hold slack at CORNER (a scene of
#                                           the session) of the one word-to-capture crossing, from the
#                                           calibration's select register (cells u_cal.ksel*) to the capture
#                                           stage's selected bits (cells u_cap.kbit_q*), the multicycle path of
#                                           flow/constraint.sdc (report_checks -format slack_only); a pattern
#                                           that matches no cell raises, and then no section is written

proc idryx_sta_section {out name args} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $args} err opts]
  set text [sta::redirect_string_end]
  if {$failed} {
    return -options $opts $err
  }
  puts $out "== $name"
  puts $out $text
}

proc idryx_sta_units_clocks {out} {
  idryx_sta_section $out units report_units
  idryx_sta_section $out clocks report_clock_properties
}

proc idryx_sta_ksel_hold {out corner} {
  set ends {}
  foreach pattern {u_cal.ksel* u_cap.kbit_q*} {
    set cells [get_cells -quiet $pattern]
    if {[llength $cells] == 0} {
      error "idryx_sta_ksel_hold: no cell matches $pattern"
    }
    lappend ends $cells
  }
  idryx_sta_section $out "ksel hold $corner" report_checks -path_delay min -from [lindex $ends 0] \
    -to [lindex $ends 1] -scenes $corner -format slack_only -digits 4
}

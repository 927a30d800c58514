# SPDX-License-Identifier: Apache-2.0
# The constraints bench's OpenSTA session (benches/constraints.py runs it: sta -no_init -no_splash -threads 1
# -exit benches/constraints.tcl). It reads the flow's synthesised netlist, the flow's slow and fast libraries
# as the flow's corners (one corner each, the lists of the flow's CORNERS, SLOW_LIB_FILES and FAST_LIB_FILES),
# and the design's SDC itself, then writes what the session holds:
#   IDRYX_REPORT       "== units" (report_units), "== clocks" (report_clock_properties), written by the procs
#                      of flow/sta_report.tcl (at IDRYX_STA_REPORT_TCL, the path the flow's make gives),
#                      then "== end"
#   IDRYX_WRITTEN_SDC  the constraints in force, written back by OpenSTA (write_sdc), whose set_timing_derate
#                      lines give the derates
# Inputs (environment): IDRYX_CORNERS, IDRYX_LIBS_<CORNER> (upper case), IDRYX_NETLIST, IDRYX_TOP,
# IDRYX_SDC, IDRYX_REPORT, IDRYX_WRITTEN_SDC, IDRYX_STA_REPORT_TCL. Any error (a missing file, a library or
# netlist that doesn't read, an SDC pattern that matches nothing) ends the session with exit 1 and writes no
# "== end".

proc idryx_session {} {
  foreach name {IDRYX_CORNERS IDRYX_NETLIST IDRYX_TOP IDRYX_SDC IDRYX_REPORT IDRYX_WRITTEN_SDC IDRYX_STA_REPORT_TCL} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      error "constraints.tcl: $name is not set"
    }
  }
  set corners $::env(IDRYX_CORNERS)
  define_corners {*}$corners
  foreach corner $corners {
    set key "IDRYX_LIBS_[string toupper $corner]"
    if {![info exists ::env($key)] || [llength $::env($key)] == 0} {
      error "constraints.tcl: no libraries for the corner $corner ($key)"
    }
    foreach lib $::env($key) {
      if {![file isfile $lib]} {
        error "constraints.tcl: no library file $lib"
      }
      read_liberty -corner $corner $lib
    }
  }
  foreach name {IDRYX_NETLIST IDRYX_SDC IDRYX_STA_REPORT_TCL} {
    if {![file isfile $::env($name)]} {
      error "constraints.tcl: no file $::env($name) ($name)"
    }
  }
  source $::env(IDRYX_STA_REPORT_TCL)
  read_verilog $::env(IDRYX_NETLIST)
  if {![link_design $::env(IDRYX_TOP)]} {
    error "constraints.tcl: the netlist does not link as $::env(IDRYX_TOP)"
  }
  read_sdc $::env(IDRYX_SDC)
  write_sdc -no_timestamp $::env(IDRYX_WRITTEN_SDC)

  set out [open $::env(IDRYX_REPORT) w]
  puts $out "# written by benches/constraints.tcl (OpenSTA), read by benches/constraints.py"
  idryx_sta_units_clocks $out
  puts $out "== end"
  close $out
}

if {[catch idryx_session err]} {
  puts stderr "constraints.tcl: $err"
  exit 1
}
exit 0

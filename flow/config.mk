# SPDX-License-Identifier: Apache-2.0
# Idryx logic (idryx_rx) through the kit's stock OpenROAD flow, platform asap7: the design's settings.
# Read by the stock flow's Makefile (flow/run.sh passes it as DESIGN_CONFIG); IDRYX_ROOT is the project's root.
export PLATFORM          = asap7
export DESIGN_NAME       = idryx_rx
export DESIGN_NICKNAME   = idryx_rx
# The RTL in dependency order, as rtl/files.f lists it; the stock flow reads SystemVerilog through slang.
export VERILOG_FILES     = $(addprefix $(IDRYX_ROOT)/,$(shell grep -v '^//' $(IDRYX_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(IDRYX_ROOT)/flow/constraint.sdc

# Flat synthesis (the stock flow's default): the whole logic optimised as one netlist, so that the outputs that
# this top leaves unread (the PRBS generator held still) and their logic go, and the SDC's patterns name flat
# instances.
export SYNTH_HIERARCHICAL = 0

# Adders: extract_fa finds the full and half adders of the logic and the design's adder map
# (flow/adders.v) puts each full adder on the kit's full-adder cell and leaves each half adder to ABC as an
# XOR and an AND. The platform's own map also puts the half adders on the kit's half-adder cell, whose one
# weak drive and inverted outputs made every counter and increment of the control logic a chain of them
# (the sequencer's 21-bit step timer and the calibration's word counter were -180 to -360 ps at the slow
# corner after synthesis). The word pipeline's sums are carry-save trees of full adders, written out in
# the RTL. At 8c8f04d's RTL the flow's synthesis gave 39 716 cells without any adder map (ABC alone, as
# until the offset calibration left the 2 GHz domain) and 33 333 with the platform's; with this map, and
# the RTL's changes for it, no path is negative after synthesis (the trials of the design-failure note
# "Logic: the cells of the flow's synthesis"). Without the full-adder cell (this map with plain gates for
# the full adders too) the same RTL took 34 441 cells against 28 197.
export ADDER_MAP_FILE    = $(IDRYX_ROOT)/flow/adders.v
# The stock flow's synthesis adds its Kogge-Stone carry map to Yosys's arguments unless
# SYNTH_OPERATIONS_ARGS is set; set here only to name the top (which the flow's hierarchy step has named
# already), so that the adders the map leaves (counters, compares) take Yosys's own Brent-Kung carry
# chain: 466 fewer cells, with positive slack after synthesis in the same trials.
export SYNTH_OPERATIONS_ARGS = -top idryx_rx

# Synthesis maps to the slow (SS) libraries; the flow times and repairs both corners in one session.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# Floorplan: a square core at 40 % utilisation (the kit's own asap7 designs use 25 to 40 %), placement
# density 0.62, so that the router has room and the repair steps have space to size and buffer.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.62
# Two sites of padding beside each cell in global placement and one in detailed placement, and global
# placement timing-driven but not routability-driven (the global route uses about a fifth of the
# resources, with no overflow). Kept because two runs of the same netlist show it shortening the route: with
# these settings the detailed route took 661 s of wall and 4 619 CPU s (7 267 violations after its first
# iteration) and the whole flow 1 333 s; with the kit's own asap7 designs' settings (no padding,
# routability-driven placement) 761 s and 5 335 CPU s (8 496 violations) and 1 504 s (the design-failure
# note "Logic: the cells of the flow's synthesis", section "The flow at this size"). The two settings were
# changed together, so each one's own share is not measured.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN = 0

# No IR-drop analysis: no row reads it (its time in the stock flow's final step was not measured here).
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Repair to 30 ps of setup and of hold margin at both corners, so that the routed design keeps at least
# 20 ps of each (the repair's own margin was the whole of the hold slack, +12 ps, with 10 ps here); setup
# repair works on the worst path always and on the worst 5 % of the violating endpoints for the total (the
# stock flow's figure for run time: a count, not a clock).
export HOLD_SLACK_MARGIN = 30
export SETUP_SLACK_MARGIN = 30
export TNS_END_PERCENT   = 5

# The word clock: a generated clock on the divider's output stops the tree builder (signal 11 seen in
# this flow's clock_tree_synthesis), so it is taken out for the tree builder, which is given its net as a
# root by name, and made again after the trees are built, before timing repair (flow/cts_pre.tcl,
# flow/cts_post.tcl). The stock repair after the tree is therefore run in cts_post.tcl, with the word clock.
export PRE_CTS_TCL       = $(IDRYX_ROOT)/flow/cts_pre.tcl
export POST_CTS_TCL      = $(IDRYX_ROOT)/flow/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export IDRYX_SDC         = $(IDRYX_ROOT)/flow/constraint.sdc
# Inputs are buffered; outputs are not: a buffer on the word clock's output port would stand between the
# divider and its tree (the tree builder skips a net that already has a clock buffer).
export BUFFER_PORTS_ARGS = -inputs
export SKIP_LAST_GASP    = 1
# Synthesis's delay target: the word clock, which clocks nearly all of the logic (the stock flow would read
# the first -period of the SDC, which is written through a variable here). The capture logic's 500 ps
# paths are few and short, and the flow's repair after placement and after the tree times them at 500 ps.
export ABC_CLOCK_PERIOD_IN_PS = 2000
export POST_FINAL_REPORT_TCL = $(IDRYX_ROOT)/flow/final_report.tcl
# The procs that write the OpenSTA report's sections (flow/sta_report.tcl), sourced by final_report.tcl and by
# the constraints bench's session (benches/constraints.py asks this make for the path).
export IDRYX_STA_REPORT_TCL = $(IDRYX_ROOT)/flow/sta_report.tcl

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

# Adders are left to ABC with the other logic: the platform's adder map turns every +, - and > into a chain
# of its half- and full-adder cells (the smallest drives, which the resizer can't size up), which made the
# calibration's 10-bit counters 800 ps at the slow corner against a 500 ps capture cycle (worst slack after
# synthesis -357 ps with the map, -97 ps without, for 22 % more cells).
export ADDER_MAP_FILE    =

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
# Two sites of padding beside each cell in global placement and one in detailed placement: room for the
# detailed router's pin access on M1 and M2 (its pin-access step took 23 CPU s with it against 946 without,
# on the same netlist; its first pass left 10 489 violations against 11 494, but that run also differed in the
# routability-driven placement below, so the padding's own share of it was not measured). The global placement is
# timing-driven but not routability-driven: the global route uses 18 % of the resources, with no overflow.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN = 0

# No IR-drop analysis: no row reads it (its time in the stock flow's final step was not measured here).
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Repair to 10 ps of hold margin at the fast corner and 0 of setup margin; setup repair works on the worst
# path always and on the worst 5 % of the violating endpoints for the total (the stock flow's figure for
# run time: a count, not a clock).
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0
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

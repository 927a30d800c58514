# Idryx logic (idryx_rx) through the kit's stock OpenROAD flow, platform asap7: the design's settings.
# Read by the stock flow's Makefile (flow/run.sh passes it as DESIGN_CONFIG); IDRYX_ROOT is the project's root.
export PLATFORM          = asap7
export DESIGN_NAME       = idryx_rx
export DESIGN_NICKNAME   = idryx_rx
# The RTL in dependency order, as rtl/files.f lists it; the stock flow reads SystemVerilog through slang.
export VERILOG_FILES     = $(addprefix $(IDRYX_ROOT)/,$(shell grep -v '^//' $(IDRYX_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(IDRYX_ROOT)/flow/constraint.sdc

# Synthesis keeps the modules that are large enough apart (the stock flow's hierarchical synthesis): ABC maps
# each alone, four times faster here than the flat netlist at 10 % more cells (3.7 against 14.9 minutes).
export SYNTH_HIERARCHICAL = 1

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

# Floorplan: a square core at 50 % utilisation, placement density 0.6 (routable with margin on asap7).
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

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

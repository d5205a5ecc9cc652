#-------------------------------------------------------------------------------
# config.mk  Control register settings for the stock OpenROAD flow
#-------------------------------------------------------------------------------
CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/..)
CTRL_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(CTRL_FLOW)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners: the kit's own Liberty, slow 1.08 V 125 C and fast 1.32 V -40 C.
# Synthesis maps against the slow one, the corner that binds setup.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CTRL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Floorplan: synthesis keeps 7 flip-flops (bits 7:2 of the word drive
# nothing), about 510 um2 of cells. The platform's power grid needs a core
# over 53.6 um wide for its TopMetal1 straps, hence 60 x 60 um, and 20 um
# to the die's edge for its ring (16.5 um from the core). At half density
# the cells stay in one cluster with short nets.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.50
export MAKE_TRACKS   = $(CTRL_FLOW)/make_tracks.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair once the tree is built (flow/post_cts.tcl). The margins
# cover the difference between the flow's own two-corner timing and the STA of
# one corner at a time that judges the layout.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW)/post_cts.tcl
export CTRL_SDC               = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.1

# Routing
export FASTROUTE_TCL        = $(CTRL_FLOW)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CTRL_FLOW)/fill.tcl

# Unrouted nets, counted into the final report's log
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW)/final.tcl

# Two threads for OpenROAD
export NUM_CORES = 2

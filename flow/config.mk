# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the test logic
# ----------------------------------------------------------------------------
# Read by the flow's own Makefile (flow/flow.mk passes it as DESIGN_CONFIG),
# with PROJECT_ROOT set to the project's root.

export DESIGN_NAME     = caepa60_test
export DESIGN_NICKNAME = caepa60_test
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/caepa60_test.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/constraint.sdc

export OR_SEED         = 60

# Shell results are taken once here, because every sub-make of the flow
# would otherwise run them again at each use of the variable.
ifeq ($(origin NUM_CORES), undefined)
  export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
endif
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '$$2 == "clk_period" { print $$3 * 1000 }' $(SDC_FILE))

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Repair and report at both Liberty corners, not at the typical one alone

LIBERTY_DIR            = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
# Cells are mapped against the slow corner, where setup binds. The source is
# read by slang, because the default reader stops at the return statement of
# its decode function.

export SYNTH_HDL_FRONTEND = slang
export LIB_FILES          = $(SLOW_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(PROJECT_ROOT)/flow/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# The kit's Liberty limits every net to a fanout of 8, clock nets included.
# The tree is built from buf_4 and buf_8 alone, because leaves of buf_2 gave
# 0.07 ns of skew at the slow corner against 0.05 ns.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_LIST       = sg13g2_buf_4 sg13g2_buf_8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# ----------------------------------------------------------------------------
# Routing, fill and reports
# ----------------------------------------------------------------------------
# Only filler cells fill the rows, without the decap cells that the platform
# adds, and they are placed ahead of detailed routing so that the router's
# own DRC covers them.

export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL  = $(PROJECT_ROOT)/flow/place_fill.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/figures.tcl

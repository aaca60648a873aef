# ------------------------------------------------------------------------------
# config.mk  Control logic through the stock flow on IHP SG13G2
# ------------------------------------------------------------------------------
here := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME          = tulip_ctrl
export PLATFORM             = ihp-sg13g2
export VERILOG_FILES        = $(sort $(wildcard $(here)/../rtl/tulip_*.sv))
export VERILOG_INCLUDE_DIRS = $(here)/../rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(here)/tulip_ctrl.sdc
export TULIP_SDC            = $(here)/tulip_ctrl.sdc

export CORE_UTILIZATION     = 40
export PLACE_DENSITY        = 0.60

# Both corners in every repair, hold repaired after the tree with the port budgets
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(here)/post_cts.tcl
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

export MAKE_TRACKS          = $(here)/make_tracks.tcl
export FASTROUTE_TCL        = $(here)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED              = 7

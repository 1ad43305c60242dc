#------------------------------------------------------------------------------
# config.mk  ORFS design configuration of tm_ctrl
#------------------------------------------------------------------------------

TM_CTRL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TM_CTRL_ROOT     := $(abspath $(TM_CTRL_FLOW_DIR)/../..)

# ---- design --------------------------------------------------------------------

export DESIGN_NAME        = tm_ctrl
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(TM_CTRL_ROOT)/rtl/tm_ctrl.sv
export SDC_FILE           = $(TM_CTRL_FLOW_DIR)constraint.sdc

# ---- corners -------------------------------------------------------------------

# The flow repairs and reports at both corners. The platform sets both
# Liberty lists.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan -----------------------------------------------------------------

# The core follows the synthesised area, so the die stays small as the RTL
# changes. The platform's CORE_MARGIN of 17.5 um holds the TopMetal power ring.
export CORE_UTILIZATION = 45
export MAKE_TRACKS      = $(TM_CTRL_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL    = $(TM_CTRL_FLOW_DIR)fastroute.tcl

# ---- clock tree ----------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- finish --------------------------------------------------------------------

# plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

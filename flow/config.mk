# Controller flow settings

export DESIGN_NAME     = cal_ctrl
export PLATFORM        = sky130hd
export FLOW_DIR       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT   := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset before clock tree synthesis: the post-tree script reads this name.
export CAL_CTRL_SDC    = $(SDC_FILE)

# ABC reads the period in ps; taken from the SDC it would read "50" as 50 ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Two library corners, timed and repaired together. The product runs at 1.62-1.98 V,
# -20 to 85 C; its slow and fast corners are cold. The kit's nearest Liberty: ss at
# 1.60 V, -40 C (at 1.60 V cells are slower cold than hot: inv_2 rises in 43 ps against
# 35 ps at 100 C, least load) and ff at 1.95 V, -40 C (of the two ff 1.95 V views it
# leaves this block the least hold slack). Both lie just outside the product's range.
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 150 cells: a fixed square large enough for two met5 straps (27.2 um pitch).
export DIE_AREA        = 0 0 90 90
export CORE_AREA       = 10 10 80 80
export PLACE_DENSITY   = 0.50

# Port budgets count from the clock tree's mean arrival, so the flow's own repair after
# the tree is skipped and run again once the SDC has been read with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(FLOW_DIR)/post_cts.tcl
# Repair hold to 50 ps over zero: margin for the move to routed parasitics.
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for the SAR control
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = sar_control
export DESIGN_NICKNAME    = sar_control
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar_control.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The router's result can depend on its thread count, so the count is fixed.
export NUM_CORES = 2

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
# Both lie outside the specified 1.7 to 1.9 V and -40 to 85 C. Of the two
# slow libraries at 1.6 V the cold one gives the smaller setup slack.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ----------------------------------------------------------------------------
# floorplan, placement and clock tree
# ----------------------------------------------------------------------------
# At 40% utilization detailed routing took eleven minutes to clear local
# shorts; at 25% it takes three.

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45

# The clock is 800 kHz and the tree has about 30 sinks, so the smallest
# clock buffer serves. The default choice of clkbuf_16 cost a third of the
# logic's power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

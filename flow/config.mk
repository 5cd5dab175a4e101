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

# Setup slack is hundreds of nanoseconds, so synthesis maps for area, which
# gives the smallest cells and the least switched capacitance.
export ABC_AREA = 1

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
# Both lie outside the specified 1.7 to 1.9 V and -40 to 85 C. Of the two
# slow libraries at 1.6 V the cold one gives the smaller setup slack.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# floorplan and placement
# ----------------------------------------------------------------------------
# Without a clock tree and hold buffers the design is small enough to route
# in about three minutes at 45% utilization, and a smaller die keeps the
# switched nets short.

export CORE_UTILIZATION  = 45
export PLACE_DENSITY     = 0.65
export GPL_TIMING_DRIVEN = 0

# The switching outputs and the clock and comparator inputs share one edge,
# next to the logic that drives them. The ports reach standard cells of the
# analog core, so they get no port buffers.
export IO_CONSTRAINTS    = $(FLOW_DIR)/io.tcl
export DONT_BUFFER_PORTS = 1

# Synthesis buffers the fan-out of comp and of the decodes, and placement
# repair would add more on the decoder lines. Each buffer switches with its
# net, so the synthesis buffers are removed and the repair only resizes.
export REMOVE_ABC_BUFFERS = 1
export PRE_RESIZE_TCL     = $(FLOW_DIR)/resize.tcl

# ----------------------------------------------------------------------------
# clock and timing repair
# ----------------------------------------------------------------------------
# One clock buffer drives the few sinks of clk, and no tree is built: the hook
# inserts the buffer, and the clock tree step then finds clk already buffered.
# The derived clocks run at most a few edges a frame and are not buffered.
export PRE_CTS_TCL = $(FLOW_DIR)/clock_buffer.tcl
export CTS_ARGS    = -clk_nets clk

# A session that loads both corners mixes them in a generated clock's
# latency, and the hold repair then chases violations that neither corner
# has (about 0.5 ns at the bit gates). Setup and hold are timed one corner a
# session by the flow bench instead, so the flow repairs neither.
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

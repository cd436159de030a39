# Sequencer flow settings

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export PROJECT_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# POST_CTS_TCL sources the constraints again, and SDC_FILE is unset by then
export SEQUENCER_SDC = $(SDC_FILE)

# Slow and fast Liberty
# At 1.60 V the -40 C view is slower than the 100 C one, and at 1.95 V the
# -40 C view has the faster flip-flops, so both corners are cold.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Hand-placed cells and the clk net
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep.tcl
export PRE_PDN_TCL = $(PROJECT_ROOT)/flow/release.tcl
export POST_PDN_TCL = $(PROJECT_ROOT)/flow/keep.tcl

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

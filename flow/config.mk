FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dawif_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dawif_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
# Without -noabc, abc maps the adders on sky130hd to slow ripple chains.
export SYNTH_ARGS = -noabc

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# TIMING REPAIR AT BOTH CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

export OR_SEED = 1

export DESIGN_NAME = spotloc_ctrl
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../rtl/spotloc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/spotloc_ctrl.sdc

# CORNERS
# The slice runs from ss at 1.62 V and -20 C to ff at 1.98 V and 85 C. The
# slow view lies just outside that range. The kit has no ff view at 1.98 V,
# and its fastest one is taken for hold.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2

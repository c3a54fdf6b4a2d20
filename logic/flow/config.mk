# kohstep controller flow configuration

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME      = lna_ctrl
export PLATFORM         = sky130hd
export VERILOG_FILES    = $(FLOW_CONFIG_DIR)/../../rtl/lna_ctrl.sv
export SDC_FILE         = $(FLOW_CONFIG_DIR)/lna_ctrl.sdc

# Keep the one-hot step registers as written, as logic/synth.tcl does
export SYNTH_ARGS       = -nofsm

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Repair and report at both Liberty corners
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

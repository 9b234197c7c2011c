PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
SC_HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/cal_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing is repaired at both ends of the product's supply and temperature range
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.45

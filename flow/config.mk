FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = brusk_ctrl
export DESIGN_NICKNAME = brusk_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

export OR_SEED = 1

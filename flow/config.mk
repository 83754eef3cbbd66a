export DESIGN_NAME = minstim_ctrl
export DESIGN_NICKNAME = minstim_ctrl
export PLATFORM = sky130hd

MINSTIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
MINSTIM_ROOT := $(patsubst %/,%,$(dir $(MINSTIM_FLOW)))

export VERILOG_FILES = $(MINSTIM_ROOT)/rtl/minstim_ctrl.sv
export SDC_FILE = $(MINSTIM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no views at the channel's 1.62 V and 1.98 V, so the slow corner uses the 1.60 V,
# 100 C view and the fast corner the 1.95 V, -40 C view.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

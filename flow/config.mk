# test_ctrl in the stock flow, sky130hd, repaired and timed at the slow and fast corners
export DESIGN_NAME = test_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/test_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repair margin, ns
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

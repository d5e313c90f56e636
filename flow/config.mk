flow_dir := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = agc_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES ?= $(flow_dir)/../rtl/agc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# corners repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing repair after the tree is rebuilt
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export AGC_CTRL_SDC = $(SDC_FILE)

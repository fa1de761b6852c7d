# tramp_ctrl on sky130hd, for the stock OpenROAD-flow-scripts flow

design_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_root := $(abspath $(design_dir)/../..)
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tramp_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_root)/rtl/tramp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(design_dir)/constraint.sdc

# The flow reads the clock period from the SDC as picoseconds, but sky130hd's SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair
# The stock repair after the tree is replaced by post_cts.tcl, which first moves the port
# budgets to the mean clock arrival. SDC_FILE is gone by then, so the path goes as TRAMP_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(design_dir)/post_cts.tcl
export TRAMP_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

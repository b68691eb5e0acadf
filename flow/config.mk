# tidmix_trim through the stock OpenROAD flow on sky130hd
TIDMIX_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
TIDMIX_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tidmix_trim
export DESIGN_NICKNAME = tidmix_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TIDMIX_FLOW)/../logic/tidmix_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TIDMIX_FLOW)/tidmix_trim.sdc
export TIDMIX_SDC = $(SDC_FILE)

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# corners
# The stock flow repairs only the corners it is given, so it gets the slow and the fast one. Their
# Liberty (1.60 V at 100 C, 1.95 V at -40 C) lies outside the mixer's 1.71 to 1.89 V and -40 to 85 C,
# and the final timing pairs each with its own extreme of RC.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TIDMIX_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TIDMIX_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
TIDMIX_SLOW_RC_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
TIDMIX_FAST_RC_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

# repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TIDMIX_FLOW)/post_cts.tcl

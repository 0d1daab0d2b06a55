export DESIGN_NAME     = kadro_qual
export DESIGN_NICKNAME = kadro_qual
export PLATFORM        = sky130hd

KADRO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KADRO_ROOT := $(abspath $(KADRO_FLOW)/..)

export VERILOG_FILES = $(KADRO_ROOT)/rtl/kadro_qual.sv
export SDC_FILE      = $(KADRO_FLOW)/kadro_qual.sdc

# the flow drops SDC_FILE after synthesis, so POST_CTS_TCL reads it under this name
export KADRO_SDC_FILE = $(KADRO_FLOW)/kadro_qual.sdc

# timing corners
# The kit's fastest Liberty is ff at -40 C and 1.95 V, while VCCD reaches
# 1.98 V: hold, 0.234 ns there, is timed 30 mV below the top of the supply.
KADRO_LIB_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KADRO_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KADRO_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KADRO_FLOW)/post_cts.tcl

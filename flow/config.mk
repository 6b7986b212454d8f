# kohl_rail_trim on sky130hd
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kohl_rail_trim
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kohl_rail_trim.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/constraint.sdc

# time both ends of the amplifier's range (1.7 to 1.9 V, -40 to 85 C) in one session
# Slow is ss_n40C_1v60, the nearest ss file not above 1.7 V, and at 1.6 V the cold file is slower
# than the 100 C one. Fast is ff_n40C_1v95, the nearest ff file not below 1.9 V; it is faster
# than ff_100C_1v95 (worst hold 0.21 against 0.23 ns on the routed block), so it bounds hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair hold 0.1 ns past zero so that the final extraction keeps it positive
export HOLD_SLACK_MARGIN = 0.1

# fit the 311 synthesised cells (3160 um2, 58% of the core), their buffers and taps in a 74 um
# square core
export DIE_AREA  = 0 0 85 85
export CORE_AREA = 5.52 5.44 79.58 78.88

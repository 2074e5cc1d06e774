# Clock generator through the stock flow on sky130hd

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = clkgen
export DESIGN_NICKNAME = clkgen
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../../rtl/clkgen.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc

# Repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# Size the die for the power grid
# The met5 straps have a 27.2 um pitch, so a smaller core gets no strap to connect to.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.35

export OR_SEED = 1

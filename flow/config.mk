# emelna_sar on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = emelna_sar
export DESIGN_NICKNAME = emelna_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/emelna_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/emelna_sar.sdc

# Slow and fast corners
# The slowest library is characterised at 1.28 V and -40 C, above the 1.08 V
# supply, so the gate-level SPICE bench times the logic at the real supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is sized for the met4 and met5 straps rather than for the few cells.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3

# Repeatable runs
export OR_SEED = 1
export NUM_CORES ?= 2

# Pins placed for the macro's wiring
export IO_CONSTRAINTS = $(FLOW_CONFIG_DIR)/io.tcl

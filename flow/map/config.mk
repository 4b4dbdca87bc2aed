# alykvco_map on sky130hd

export DESIGN_NAME = alykvco_map
export PLATFORM = sky130hd

MAP_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
MAP_ROOT := $(abspath $(MAP_FLOW_DIR)/../..)

export VERILOG_FILES = $(MAP_ROOT)/rtl/alykvco_map.sv
export SDC_FILE = $(MAP_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full-adder cells take about 1 ns each at the slow corner, which left the
# multiply-add 2.3 ns short of the period. abc builds it from plain gates instead.
export ADDER_MAP_FILE :=

# Yosys's abc hangs when TMPDIR is a long path.
export TMPDIR = /tmp

# corners
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
export PLACE_DENSITY = 0.5

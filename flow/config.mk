FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = rumble_flip_ctrl
export DESIGN_NICKNAME = rumble_flip_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES ?= $(PROJECT_DIR)/rtl/rumble_flip_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# Adders are mapped by ABC rather than to the kit's full-adder cells. With the fa
# cells the worst slack at the slow corner was -9.40 ns, against -6.46 ns without
# (RTL at 32dd9be).
export ADDER_MAP_FILE :=

# ABC's area recovery chained maj3 cells (0.8 to 1.0 ns each at the slow corner) into
# ripple carries on every adder. Without them the synthesised netlist's worst setup
# slack, timed without wires, rose from -1.08 to +1.21 ns with the chop-combining
# arithmetic, and from +0.03 to +1.83 ns on the controller before it, for 1.4 and
# 1.9 % more cell area.
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# CORNERS
# The slow view is ss at 1.60 V and -40 C, because at the low supply the cells are
# slower cold than at 100 C (about 20 % on an inverter).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# RUN TIME
export NUM_CORES = 2

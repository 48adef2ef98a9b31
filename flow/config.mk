export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = tapline_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tapline_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Synthesis keeps the platform's typical library. Placement, clock trees and routing are
# repaired at both ends of the supply range (1.62 to 1.98 V) with the kit's nearest views. The
# kit has no view at -20 C, so its -40 C views stand in for the cold end. At 1.60 V the cold
# view is the slower one (by 18 % on the longest path), and at 1.95 V the cold and hot views
# differ by about 1 %.
PDK_ROOT ?= /opt/pdk
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# POWER REPORT
# Not used by the flow. flow/report.tcl takes the power at typical, with the activity of a
# gate-level run of flow/activity_tb.sv on these cell models.
TYPICAL_LIB_FILES = $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_MODELS       = $(CELL_LIBRARY)/verilog/primitives.v $(CELL_LIBRARY)/verilog/sky130_fd_sc_hd.v

# FLOORPLAN
export CORE_UTILIZATION = 40

# CLOCK TREES
# Each tree drives about 20 flops. The default clkbuf_16 drew half the power at typical.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

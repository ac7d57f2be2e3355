PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# The flow places the project's own netlist (make sequencer), the one that the
# circuit benches simulate, so the layout differs from it only by the flow's
# buffers, clock tree and sizing.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/sequencer/sequencer.v
export SDC_FILE = $(PROJECT_DIR)/flow/sequencer.sdc

# repair at the slow and fast corners
# The cold view of each binds here (ss_n40C_1v60 for setup, ff_n40C_1v95 for
# hold), so the flow repairs at those. flow/corners.tcl then times the routed
# design at all four views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The die is wider than the core needs so that the met4 and met5 straps of
# the stock power grid, 27 um apart, land inside it.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# code leaves its flop through one inverter, as in the RTL, so only the
# inputs get port buffers
export BUFFER_PORTS_ARGS = -inputs

export DESIGN_NAME = gotsam_sequencer
export PLATFORM    = sky130hd

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT ?= /opt/pdk
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/gotsam_sequencer.sv
export SDC_FILE      = $(SEQUENCER_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# At 1.6 V the cold slow view is slower than the hot one, and the cold fast view has the shorter clock-to-Q.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# The kit lists cells whose own layout breaks its DRC rules, and the flow is kept off them.
DRC_EXCLUDED := $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells
$(if $(wildcard $(DRC_EXCLUDED)),,$(error no list of excluded cells at $(DRC_EXCLUDED)))
export DONT_USE_CELLS += $(file < $(DRC_EXCLUDED))

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# PORT BUFFERS
# Left to itself the placer buffers the ports with a delay cell, which gives the phase lines
# a 1 ns edge at the slow corner. A plain buffer of drive 4 is used instead.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# REPAIR AFTER THE TREE
# The flow's own repair after CTS is skipped and redone in the hook, because the hook reads the
# constraints again with the tree built. SDC_FILE is erased by that stage, so the hook gets its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

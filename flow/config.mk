# ------------------------------------------------------------------------------
#  config.mk   ORFS settings of burst_ctrl on sky130hd
# ------------------------------------------------------------------------------

PROJECT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = burst_ctrl
export DESIGN_NICKNAME    = burst_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/burst_ctrl.sv
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Work area
export WORK_HOME    = $(PROJECT)/build/flow
export FLOW_VARIANT = base
export NUM_CORES    = 1

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.45

# Port buffers
# Left to itself, buffer_ports picks clkdlybuf4s50_1, a delay cell of 3.7 ns
# at the slow corner, and puts it into the pump clock.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Timing repair
# The SDC counts port delays from the tree's mean arrival, so timing is
# repaired only once the tree is built, in the post-tree script.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT)/flow/post_cts.tcl
export BURST_CTRL_SDC         = $(SDC_FILE)

# Layout check
# run.sh writes this copy of the kit's deck with one thread in place of four.
export KLAYOUT_DRC_FILE = $(WORK_HOME)/sky130hd.lydrc

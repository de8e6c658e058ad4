# ORFS design configuration of the control logic on ihp-sg13g2
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(abspath $(flow_dir)/../rtl)/, \
                       control.sv sequencer.sv gain_ctrl.sv)
export SDC_FILE      = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring is placed outside the core, so the die leaves 30 um around
# it (PDN-0351 with less). Edges are on the 0.48 by 3.78 um site grid.
export DIE_AREA  = 0 0 160.80 162.54
export CORE_AREA = 30.24 30.24 130.56 132.30
export PLACE_DENSITY = 0.5

# clock tree
# CTS pads short branches with dummy loads whose outputs drive no net, which
# leaves drivers without parasitics in the routed timing. We build the tree
# without them and keep ORFS's other CTS options.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# routing grid on the cells' pitch
export MAKE_TRACKS   = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Kentri logic on the kit's stock OpenROAD flow, run by benches/flow.py

KENTRI_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

ifeq ($(strip $(KENTRI_RTL)),)
  $(error KENTRI_RTL must list the RTL files; run the flow through benches/flow.py)
endif

export DESIGN_NAME = kentri_logic
export DESIGN_NICKNAME = kentri_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KENTRI_RTL)
export SDC_FILE = $(KENTRI_FLOW)/kentri_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# Yosys maps at the typical corner, so ABC aims at the fb period scaled to it
export ABC_CLOCK_PERIOD_IN_PS = 3500

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring needs a core of at least 100 um with 20 um around it
export CORE_UTILIZATION = 45
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60

# Timing repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT = 100

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(KENTRI_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KENTRI_FLOW)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells fill the rows
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

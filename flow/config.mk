# lomda_sequencer in the stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = lomda_sequencer
export PLATFORM = ihp-sg13g2

LOMDA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(LOMDA_FLOW)/../rtl/lomda_sequencer.sv
export SDC_FILE = $(LOMDA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# timing repair at both corners
# The flow repairs only the corners it is given. Hold is repaired to 0.1 ns, so
# that the 5 % early derate of the timing run after the flow still finds it met.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid, so ours take the technology's
# pitches (0.48 um across, 0.42 um up) on Metal1 to Metal5.
export MAKE_TRACKS = $(LOMDA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOMDA_FLOW)/fastroute.tcl

# Decap cells are left out of the fill, because they can break Metal1 spacing
# next to the routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

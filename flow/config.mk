# Trim search through the stock flow on sg13g2 cells
export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT)/rtl/trim_search.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.7

# Keep every clock buffer within the Liberty fanout of 8
# At 100 um the root buffer drove 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Route on the cells' pin grid
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Fill with filler cells only, because the decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

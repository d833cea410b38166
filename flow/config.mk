# Trim search through the stock flow on sg13g2 cells
export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT)/rtl/trim_search.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

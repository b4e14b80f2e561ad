# Trim decoder through the stock OpenROAD flow on ihp-sg13g2 (run by scripts/flow.py)
SIGMA_RAIL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = trim_decoder
export DESIGN_NICKNAME = trim_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SIGMA_RAIL_ROOT)/rtl/trim_decoder.sv
export SDC_FILE = $(SIGMA_RAIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, a little hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan sized for the 70 pins rather than for the 80-odd cells
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

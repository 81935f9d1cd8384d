# spf_ctrl through the stock flow for ihp-sg13g2
SPF_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = spf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(SPF_FLOW_DIR)/../../rtl/spf_ctrl.sv)
export SDC_FILE = $(SPF_FLOW_DIR)/constraint.sdc

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty limits every driver to a fanout of 8, the clock buffers included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routing grid
# The platform's own tracks miss the cells' pin grid, which doubles the
# detailed-route time, so we lay them at the cells' 0.48 by 0.42 um pitch.
export MAKE_TRACKS = $(SPF_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SPF_FLOW_DIR)/fastroute.tcl

export NUM_CORES = 2

# DESIGN_CONFIG is given as an absolute path.
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = rctune
export DESIGN_NICKNAME = rctune
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/rctune.sv $(PROJECT_DIR)/rtl/detseq.sv \
  $(PROJECT_DIR)/rtl/rcsearch.sv
export SDC_FILE = $(FLOW_DIR)/rctune.sdc
export RCTUNE_SDC = $(FLOW_DIR)/rctune.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# TIMING
# The flow repairs the slow and the fast Liberty corner. Timing repair after
# the clock tree runs in POST_CTS_TCL, after the SDC is read again.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Liberty limits every fanout to 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

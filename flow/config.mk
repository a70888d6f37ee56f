# BOBRA counter flow settings

FLOW_FOLDER := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME = bobra_counter
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/bobra_counter.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Repair at both library corners
# The stock flow repairs one corner unless it is given both. It times without derate, so hold is
# repaired to 0.1 ns to leave room for the 5 percent derate of the final timing.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty limits fanout to 8, on the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DESIGN_NAME = ardelt_logic
export DESIGN_NICKNAME = ardelt_logic
export PLATFORM = ihp-sg13g2

ARDELT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ARDELT_RTL_DIR := $(abspath $(ARDELT_FLOW_DIR)/../rtl)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ARDELT_RTL_DIR)/ardelt_seq.sv \
                       $(ARDELT_RTL_DIR)/ardelt_decim.sv \
                       $(ARDELT_RTL_DIR)/ardelt_logic.sv
export SDC_FILE = $(ARDELT_FLOW_DIR)/ardelt_logic.sdc

# The clock period is 7.8 us, so ABC maps for area; the gain multiplier is most of the cells.
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ARDELT_FLOW_DIR)/make_tracks.tcl

# CORNERS
export CORNERS = slow fast
# Hold is repaired to 0.1 ns at both corners, with the SDC's derates, as a margin for the routed wires.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree's leaves and root. At 100 um between buffers the
# root drove all 16 leaf buffers, so branch buffers come every 20 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# ROUTING
export FASTROUTE_TCL = $(ARDELT_FLOW_DIR)/fastroute.tcl

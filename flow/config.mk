# nyacol logic flow configuration
# The stock ORFS flow reads this file as DESIGN_CONFIG, from its own folder.

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = nyacol_logic
export DESIGN_NICKNAME = nyacol_logic
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog with slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/nyacol_ctrl.sv \
                       $(PROJECT_DIR)/rtl/column_digital.sv \
                       $(PROJECT_DIR)/rtl/nyacol_logic.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Time the slow and fast corners together
# The stock flow repairs only one corner unless both are listed. The Liberty comes from the kit,
# whose characterisation is newer than the platform's copy; the platform's LEF stays for the router.
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Repair hold with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Move the tracks onto the cells' grid
# The platform's tracks miss it, which slows the detailed router.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Build the clock tree within the fanout limit of 8
# With buffers 100 um apart the root drove all 16 leaf buffers, so they go 50 um apart.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Fill with fillers only
# The platform's fill list adds decap cells after detailed routing, where no route check follows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report each corner's slack after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/final_slack.tcl

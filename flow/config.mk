# bgr_ctrl on ihp-sg13g2, for the stock OpenROAD flow (flow/run.sh)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = bgr_ctrl
export DESIGN_NICKNAME = bgr_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/bgr_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads it under this name.
export BGR_CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# corners, from the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan: fifteen rows of 3.78 um, the core's lower edge on a row boundary
export DIE_AREA = 0 0 98.88 94.5
export CORE_AREA = 19.2 18.9 79.68 75.6
export PLACE_DENSITY = 0.6

# clock tree: Liberty's fanout limit of 8 holds on the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, against both corners
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# abide_hold_sequencer on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PLATFORM_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

# Design
export DESIGN_NAME = abide_hold_sequencer
export DESIGN_NICKNAME = abide_hold_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/abide_hold_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before POST_CTS_TCL, which reads the SDC again.
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The core edges sit on the 0.48 um x 0.42 um track grid and hold 125 sites by 15 rows,
# and the margins leave room for the platform's power ring (16.5 um wide).
export DIE_AREA = 0 0 94.56 94.50
export CORE_AREA = 17.28 18.90 77.28 75.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock tree too, so leaves get 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# The repair after the tree runs in post_cts.tcl, once the SDC has been read again so that
# the port budgets follow the built tree. Hold is repaired to 100 ps, which leaves room for
# another extraction.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DESIGN_NAME = dac_logic
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The flow unsets SDC_FILE before POST_CTS_TCL runs, so the hook finds the SDC under this name.
export DAC_LOGIC_SDC = $(DESIGN_DIR)/constraint.sdc

# CORNERS
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The core is 209 sites by 27 rows, just over 100 um square, on the site grid so that the floorplan does not shrink
# it. The power ring sits in the 20 um or more between core and die.
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty limits fanout to 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is built before timing repair, so the port delays can be taken from its mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells are left out of the fill to keep detailed routing clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl

# RUN
export OR_SEED = 7
export NUM_CORES ?= 3

export DESIGN_NAME = elmtx_ctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/txctl.sv $(LOGIC_ROOT)/rtl/lotrim.sv $(LOGIC_ROOT)/rtl/elmtx_ctl.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is given by hand on the track grid. At 25% utilisation txctl alone came out 41 um wide,
# and the platform grid could not place its TopMetal1 stripes there (PDN-0185).
export DIE_AREA = 0 0 152 152
export CORE_AREA = 20.16 18.9 130.56 132.3
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 also binds the tree, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so the design brings its own.
export MAKE_TRACKS = $(LOGIC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill, which is placed ahead of detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 2
export OR_SEED = 7

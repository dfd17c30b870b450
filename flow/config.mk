flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = cb_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/cb_seq.sv)
export SDC_FILE      = $(flow_dir)/cb_seq.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The platform's ring and TopMetal stripes need a core of about 100 um with
# 20 um of die around it, far more than the sequencer's cells. The core edges
# sit on the site grid (0.48 um by 3.78 um).
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20.16 22.68 119.52 117.18
export PLACE_DENSITY = 0.65

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid. MAKE_TRACKS is written at run
# time, and an empty FASTROUTE_TCL lets the flow apply the adjustment below.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export OR_SEED = 42

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Leabit controller on ihp-sg13g2

export DESIGN_NAME = leabit_ctrl
export DESIGN_NICKNAME = leabit_ctrl
export PLATFORM = ihp-sg13g2

LEABIT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LEABIT_ROOT := $(abspath $(LEABIT_FLOW)/..)

export VERILOG_FILES = $(LEABIT_ROOT)/rtl/leabit_ctrl.sv
export SDC_FILE = $(LEABIT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The stock power ring needs a core of about 100 um, 20 um inside the die, so
# the die is larger than the cells need.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125

# Tracks and global routing
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get tracks at
# 0.48 um by 0.42 um, and global routing a layer adjustment of 0.3.
export MAKE_TRACKS = $(LEABIT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LEABIT_FLOW)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The SDC is read again once the tree is built, so the flow repairs against
# propagated clocks. SDC_FILE is gone by then, so its path goes under its own name.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LEABIT_FLOW)/post_cts.tcl
export LEABIT_SDC = $(SDC_FILE)

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

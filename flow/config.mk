# lampwake_seq on ihp-sg13g2
export DESIGN_NAME = lampwake_seq
export DESIGN_NICKNAME = lampwake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LAMPWAKE_ROOT)/rtl/lampwake_seq.sv
export SDC_FILE = $(LAMPWAKE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Floorplan
# The core holds the cells and the port buffers at about half of its area, which the
# placement density of 0.5 needs. The 20 um margin carries the platform's power ring.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks and routing
export MAKE_TRACKS = $(LAMPWAKE_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LAMPWAKE_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

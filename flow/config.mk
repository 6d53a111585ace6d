export DESIGN_NAME = dunlin_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/dunlin_seq.sv)
export SDC_FILE      = $(DESIGN_DIR)/dunlin_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform parses the period out of the SDC and gets 0 from a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 100000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The flow repairs without the 5 % derate of the final timing, so hold keeps 0.1 ns in hand
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring takes 16.5 um outside the core and wants a core of 100 um or more.
# The core corners lie on the site and row grid (0.48 um by 3.78 um) about 20 um inside the die.
export DIE_AREA  = 0 0 145 145
export CORE_AREA = 20.16 22.68 124.80 124.74
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 applies to the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
# Decap cells break rule M1.b in the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
export OR_SEED = 1

export DESIGN_NAME = fesca_seq
export DESIGN_NICKNAME = fesca_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FESCA_ROOT)/rtl/fesca_seq.sv
export SDC_FILE = $(FESCA_ROOT)/flow/fesca_seq.sdc
export FESCA_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring sits 4.5 um outside the core and is 12 um wide, and it needs a
# core of about 100 um, so the die is far larger than the 15 flops need.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(FESCA_ROOT)/flow/tracks.tcl

# clock tree
# Liberty allows a fanout of 8, which binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FESCA_ROOT)/flow/post_cts.tcl

# route and finish
export FASTROUTE_TCL = $(FESCA_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export OR_SEED = 42

export DESIGN_NAME = menca_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/menca_seq.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty, slow 1.08 V 125 C and fast 1.32 V -40 C; synthesis maps at the slow one
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# Decap cells leak by gate tunnelling and the routed netlist drops them, so power-down would
# read low: fill with the empty cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too. Its leaves drive four flip-flops each,
# so the smallest buffer serves. It saved 10 uW at typical against the stock sg13g2_buf_4 (seq_spice).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export MENCA_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

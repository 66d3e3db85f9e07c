# Gated counter on ihp-sg13g2

export DESIGN_NAME = gated_counter
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog through slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/gated_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/gated_counter.sdc

# Time and repair at the kit's slow and fast Liberty corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 55

# Keep every clock net within the Liberty fanout of 8. With a buffer every 100 um the root drove all
# 16 leaf buffers of this small die, so the tree is buffered every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Route on the cells' own grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decap cells, which are placed after detailed routing and never checked by it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report the slacks of each corner
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

export DESIGN_NAME = bedro_ready
export DESIGN_NICKNAME = bedro_ready
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../bedro_ready.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the cts hook reads the constraints again, and the flow unsets SDC_FILE by then
export BEDRO_SDC = $(SDC_FILE)

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7

# die and core on the 0.48 x 0.42 track grid. The stock grid needs a core at
# least 54 um wide for its TopMetal1 straps, and the rings take the margin.
export DIE_AREA = 0 0 100.80 100.80
export CORE_AREA = 20.16 20.16 80.64 80.64
export PLACE_DENSITY = 0.5

# liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fill cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

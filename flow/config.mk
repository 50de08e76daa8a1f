export DESIGN_NAME = foyvane_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FOYVANE_ROOT)/rtl/foyvane_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FOYVANE_ROOT)/flow/foyvane_ctrl.sdc

# the flow unsets SDC_FILE before clock tree synthesis
export FOYVANE_SDC = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.4

# tracks on the cells' grid
export MAKE_TRACKS = $(FOYVANE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FOYVANE_ROOT)/flow/fastroute.tcl

# output stage fixed after port buffering
export POST_GLOBAL_PLACE_TCL = $(FOYVANE_ROOT)/flow/output_stage.tcl

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair with the tree built and the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FOYVANE_ROOT)/flow/post_cts.tcl

# filler only, because decap cells placed after routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

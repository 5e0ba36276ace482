# OpenROAD-flow-scripts configuration of ampdac_logic
export DESIGN_NAME     = ampdac_logic
export DESIGN_NICKNAME = ampdac_logic
export PLATFORM        = ihp-sg13g2

LOGIC_FLOW      := $(dir $(DESIGN_CONFIG))
LOGIC_RTL       := $(abspath $(LOGIC_FLOW)/../rtl)
export VERILOG_FILES = $(LOGIC_RTL)/ampdac_logic.v
export SDC_FILE      = $(LOGIC_FLOW)ampdac_logic.sdc
# SDC_FILE is unset when POST_CTS_TCL runs, so the path goes under a name of its own
export LOGIC_SDC     = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 25000

# timing at the slow and the fast corner, repaired after the tree
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL   = $(LOGIC_FLOW)post_cts.tcl

# floorplan: a strip under the DAC core, rails and straps without a ring. Rows of 3.78 um
# start on the site grid, one row up from the die's edge, with the pins in the margins.
export DIE_AREA   = 0 0 147.84 33.60
export CORE_AREA  = 0.96 3.78 146.88 30.24
export PDN_TCL         = $(LOGIC_FLOW)pdn.tcl
export MAKE_TRACKS     = $(LOGIC_FLOW)make_tracks.tcl
export IO_CONSTRAINTS  = $(LOGIC_FLOW)pins.tcl

# port buffers of the bank outputs under their pins, fixed before detailed placement
export POST_GLOBAL_PLACE_TCL = $(LOGIC_FLOW)place_outputs.tcl

# clock tree: Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b; plain fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

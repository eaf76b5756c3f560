# Weight controller on the stock flow, IHP SG13G2

WCTL_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
WCTL_ROOT := $(abspath $(WCTL_FLOW_DIR)/../..)

export DESIGN_NAME = wctl
export DESIGN_NICKNAME = wctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(WCTL_ROOT)/rtl/wctl.sv
export SDC_FILE = $(WCTL_FLOW_DIR)/wctl.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is read again after the tree is built, when SDC_FILE is no longer set
export FLOW_SDC = $(WCTL_FLOW_DIR)/wctl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# About 9,200 um2 of cells in a 154.56 x 151.2 um core, near 40% full. The
# core's y origin and height are whole rows (3.78 um).
export DIE_AREA = 0 0 190.08 189.0
export CORE_AREA = 17.76 18.9 172.32 170.1
export IO_CONSTRAINTS = $(WCTL_FLOW_DIR)/io.tcl

# run_flow.sh writes both hooks into the work folder
export MAKE_TRACKS = $(WORK_HOME)/hooks/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/hooks/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WCTL_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

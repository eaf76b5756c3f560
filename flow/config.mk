# Sequencer on the stock flow, IHP SG13G2

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/..)

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is read again after the tree is built, when SDC_FILE is no longer set
export FLOW_SDC = $(SEQ_FLOW_DIR)/seq.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The stock power grid needs a core of about 54 um each way, so the block is
# far larger than its handful of cells. The core's y origin lands on a row.
export DIE_AREA = 0 0 89.76 94.5
export CORE_AREA = 17.76 18.9 72.0 75.6
export IO_CONSTRAINTS = $(SEQ_FLOW_DIR)/io.tcl

# The platform's tracks miss the cell grid. run_flow.sh writes both hooks
# into the work folder.
export MAKE_TRACKS = $(WORK_HOME)/hooks/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/hooks/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# clock tree
# Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

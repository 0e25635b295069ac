# loopctl flow setup

export DESIGN_NAME = loopctl
export DESIGN_NICKNAME = loopctl
export PLATFORM = ihp-sg13g2

# DESIGN_CONFIG must be an absolute path, since make runs in $(FLOW_HOME)
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# work outside the installed flow
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES ?= 1

# sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/loopctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# clock, 10.24 MHz
export CLOCK_PERIOD = 97.65625
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { print $(CLOCK_PERIOD) * 1000 }')

# Liberty from the kit, repaired at both corners
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# The platform's tracks miss the cell grid, and routing took three times as long on them.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty limits fanout to 8, clock buffers included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow fills after detailed routing, where the decap cells' Metal1 can clash with routes,
# so fill with spacers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

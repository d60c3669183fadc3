# Kremono correction logic through the kit's stock ORFS flow (ihp-sg13g2).
# Run by scripts/flow.sh as: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<project>/build/flow
KREMONO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KREMONO_ROOT := $(abspath $(KREMONO_FLOW)/../..)

export DESIGN_NAME     = kremono_correct
export DESIGN_NICKNAME = kremono_correct
export PLATFORM        = ihp-sg13g2

# SystemVerilog (always_ff, logic, unpacked arrays) read by Yosys' built-in slang frontend
export VERILOG_FILES      = $(KREMONO_ROOT)/rtl/kremono_correct.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KREMONO_FLOW)/constraint.sdc

# repair at both Liberty corners, not the stock single one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 60 registers: a small core
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree: small leaf clusters, buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 x, 0.42 y) and a lighter layer adjustment: routing a third of the time
export MAKE_TRACKS   = $(KREMONO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KREMONO_FLOW)/fastroute.tcl

# fill without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, like every other run in CI
export NUM_CORES = 1

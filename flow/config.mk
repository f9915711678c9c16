# The macro's logic, gain trim and self-test, through the stock OpenROAD-flow-scripts flow on ihp-sg13g2
PROJECT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = downmixer_logic
export DESIGN_NICKNAME = downmixer_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(addprefix $(PROJECT_FLOW_DIR)/../rtl/,trim_sar.sv self_test.sv downmixer_logic.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_FLOW_DIR)/constraint.sdc

# ORFS unsets SDC_FILE before the tree is built, so the hook reads it under this name.
export PROJECT_SDC_FILE = $(SDC_FILE)

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The power ring needs a core of 100 um or more, 20 um inside the die.
# The core's edges lie on the site grid of 0.48 by 3.78 um, so the floorplan keeps them.
export DIE_AREA = 0 0 142 145
export CORE_AREA = 20.16 22.68 121.92 124.74
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in the hook, once the port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_FLOW_DIR)/post_cts.tcl

# No decap cells. The fill goes in before detailed routing, so the router's count covers it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_FLOW_DIR)/fill.tcl

export OR_SEED = 7

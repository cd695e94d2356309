WOOSHIFT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WOOSHIFT_ROOT := $(abspath $(WOOSHIFT_FLOW_DIR)/..)
WOOSHIFT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = wooshift_monitor
export DESIGN_NICKNAME = wooshift_monitor

export VERILOG_FILES = $(WOOSHIFT_ROOT)/logic/wooshift_monitor.sv
export SDC_FILE = $(WOOSHIFT_FLOW_DIR)/constraint.sdc

# The period is read from the SDC in ns, but synthesis takes it in ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.55

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WOOSHIFT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(WOOSHIFT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port budgets count from the mean clock arrival at the registers, which
# exists only once the tree is built. The stock repair after the tree is
# skipped, and post_cts.tcl reads the SDC again and repairs. SDC_FILE is
# unset by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WOOSHIFT_FLOW_DIR)/post_cts.tcl
export WOOSHIFT_SDC = $(SDC_FILE)

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(WOOSHIFT_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(WOOSHIFT_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WOOSHIFT_FLOW_DIR)/padding.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(WOOSHIFT_FLOW_DIR)/corner_slack.tcl

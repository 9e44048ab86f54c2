# piro_logic on sky130hd, for ORFS's Makefile (make -C $FLOW_HOME DESIGN_CONFIG=...)

PIRO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PIRO_ROOT := $(abspath $(PIRO_FLOW)/..)
export PIRO_RTL ?= $(PIRO_ROOT)/rtl

export DESIGN_NAME = piro_logic
export DESIGN_NICKNAME = piro_logic
export PLATFORM = sky130hd

# synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PIRO_RTL)/*.sv))
export SDC_FILE = $(PIRO_FLOW)/piro_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 6400
# Extracted full adders ripple their carry at about 0.9 ns a bit at the slow corner, and
# ABC can't rework them, so adders are left to ABC with the flow's Kogge-Stone carry map.
export ADDER_MAP_FILE =

# floorplan
# At 50% and a density of 0.65 the router's first pass left over 5,000 violations and its
# first optimisation iteration ran for more than half an hour on two threads, so the core
# stays at the 30% that routed clean in eight iterations.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(PIRO_FLOW)/pins.tcl

# library corners, repaired and timed together
PIRO_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PIRO_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PIRO_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the tree is built and timing is repaired then, in
# post_cts.tcl. ORFS unsets SDC_FILE by that step, hence PIRO_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PIRO_FLOW)/post_cts.tcl
export PIRO_SDC = $(SDC_FILE)

# routing bounds
# The route of revision 66afd5f reached zero violations in 8 iterations, so 16 leaves room
# and stops a route that does not converge long before the stock 64.
export DETAILED_ROUTE_END_ITERATION = 16

# The flow is the last bench of the sign-off run and starts as the lanes end, so it can take
# most of the machine: pin access and the router scale with threads.
export NUM_CORES ?= 8

# trim_sar on sky130_fd_sc_hd
SKALDER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(SKALDER_FLOW)/../rtl/trim_sar.sv
export SDC_FILE = $(SKALDER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The post-tree hook sources the SDC again, and the flow has unset SDC_FILE by then.
export SKALDER_SDC = $(SDC_FILE)

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# The repair aims 0.2 ns past zero because the final report adds a 5 % derate and reads the
# extracted wiring, neither of which the repair sees.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# The port budgets count from the mean clock arrival, which exists only once the tree is
# built, so the hook repairs after the tree in place of the flow's own repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SKALDER_FLOW)/post_cts.tcl

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(SKALDER_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SKALDER_FLOW)/padding.tcl
export PRE_CTS_TCL = $(SKALDER_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SKALDER_FLOW)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(SKALDER_FLOW)/padding.tcl

# routing
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# no supply-drop analysis, to keep the run short
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

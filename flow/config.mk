CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tdc_ctrl
export DESIGN_NICKNAME = tdc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_FLOW_DIR)/../rtl/tdc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export CTRL_SDC = $(CTRL_FLOW_DIR)/constraint.sdc

# SYNTHESIS
# The popcount built from the kit's full adders missed setup by about 3 ns at the slow corner,
# while ABC's own gates meet it. ABC maps with the typical Liberty, which is about 2.3 times
# faster than the slow one, so it aims at 4 ns.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 4000

# CORNERS
# At 1.60 V the ss cells are slower at -40 C than at 100 C, and at 1.95 V the ff flops are
# faster cold, so both bounds of the 1.71-1.89 V, -20-85 C range are the cold files.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The stock repair after the tree runs before the port delays follow it, so the SDC is read
# again with the tree built and the repair runs in POST_CTS_TCL.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW_DIR)/padding.tcl

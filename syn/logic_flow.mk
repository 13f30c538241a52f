export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(LOGIC_ROOT)/syn/sar_logic.sdc
export LOGIC_SDC := $(LOGIC_ROOT)/syn/sar_logic.sdc

# CORNERS
# No Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow corner is the lowest that does.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# Timing is repaired once the tree is built, in post_cts.tcl, against the design's own SDC with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/syn/post_cts.tcl

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

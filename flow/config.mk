FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = savrel_byte
export PLATFORM    = sky130hd

# SOURCES
# run.sh passes the RTL list of the project's Makefile in SAVREL_RTL.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(SAVREL_RTL)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SAVREL_SDC         = $(FLOW_DIR)/constraint.sdc

# Adders are left to ABC's speed script. The kit's full-adder cells made ripple chains of about
# 1 ns a bit at the slow corner in the error counters and the sequencer's comparisons.
export ADDER_MAP_FILE =
export ABC_AREA       = 0

# CORNERS
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# The tree is built with ideal port budgets, so timing is repaired only after the SDC is read
# again with the tree in place (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# FINAL REPORT
# The bench times the routed layout itself, so the flow's IR drop analysis is left out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

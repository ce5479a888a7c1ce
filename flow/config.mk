export DESIGN_NAME     = medlar_cal
export DESIGN_NICKNAME = medlar_cal
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/medlar_cal.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export MEDLAR_SDC    = $(SDC_FILE)

# SYNTHESIS
# Yosys's own Verilog reader rejects the return statements in the RTL's functions.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# CORNERS
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# Port budgets hang on the built tree, so the stock repair after CTS is replaced by
# post_cts.tcl, which reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

export NUM_CORES = 2

# ---------------------------------------------------------------------------
# config.mk  Search logic on sky130hd for the stock flow
# ---------------------------------------------------------------------------
BAYREX_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BAYREX_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = bayrex_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(BAYREX_FLOW_DIR)/../rtl/bayrex_search.sv
export SDC_FILE           = $(BAYREX_FLOW_DIR)/bayrex_search.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The kit has no Liberty at 1.62 V or 1.98 V, so the slow corner is 1.60 V at
# -40 C, the slower of its two temperatures, and the fast one 1.95 V at -40 C,
# which leaves the least hold slack.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(BAYREX_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BAYREX_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and repair
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# config.mk   band-select logic on the stock sky130hd flow
# ------------------------------------------------------------------------------

# ---- Design ----
BANDSEL_FLOW_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BANDSEL_ROOT       := $(abspath $(BANDSEL_FLOW_DIR)/..)
BANDSEL_LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = bandsel
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(BANDSEL_ROOT)/rtl/bandsel.sv
export SDC_FILE           = $(BANDSEL_FLOW_DIR)/constraint.sdc

# ---- Synthesis ----
export SYNTH_ARGS         = -noabc

# ---- Corners ----
# Every OpenROAD step loads both corners, so repair sees the slow and the fast library
# at once. Synthesis still maps to the platform's typical library.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(BANDSEL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(BANDSEL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement ----
export CORE_UTILIZATION   = 30
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# ---- Timing repair ----
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

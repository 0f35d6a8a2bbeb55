# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the DOLAC control logic
# ----------------------------------------------------------------------------

export DESIGN_NAME     = dolac_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR              := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR           := $(abspath $(FLOW_DIR)/..)

# ============================================================================
# Sources and constraints
# ============================================================================

export VERILOG_FILES   = $(PROJECT_DIR)/rtl/dolac_fbcount.sv \
                         $(PROJECT_DIR)/rtl/dolac_watchdog.sv \
                         $(PROJECT_DIR)/rtl/dolac_regs.sv \
                         $(PROJECT_DIR)/rtl/dolac_logic.sv
export SDC_FILE        = $(FLOW_DIR)/dolac_logic.sdc

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS      = -noabc

# ============================================================================
# Corners
# ============================================================================

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION = 65
export PLACE_DENSITY   = 0.76
export MAKE_TRACKS     = $(FLOW_DIR)/make_tracks.tcl

# ============================================================================
# Clock tree
# ============================================================================

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ============================================================================
# Routing and finish
# ============================================================================

export FASTROUTE_TCL   = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED         = 42

# Metal fill down to the kit's smallest filler (1 um, 0.42 um apart), because
# the stock shapes leave Metal1 to Metal3 far below their density. The
# platform sets FILL_CONFIG after this file, hence the override.
export USE_FILL        = 1
override export FILL_CONFIG = $(FLOW_DIR)/fill.json

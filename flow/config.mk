# ----------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings of the control block
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = lowifpole_ctrl
export DESIGN_NICKNAME = lowifpole_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lowifpole_trim.sv \
                            $(FLOW_DIR)/../rtl/lowifpole_cal.sv \
                            $(FLOW_DIR)/../rtl/lowifpole_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/lowifpole_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# two cores on a shared machine
export NUM_CORES ?= 2

# ---- Corners ----------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan --------------------------------------------------------------

# The platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 20 20 140 140
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid, which the platform's tracks miss, and a global
# route adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---- Clock tree -------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- Finish -----------------------------------------------------------------

# Fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

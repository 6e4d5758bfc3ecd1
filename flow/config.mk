# ==========================================================================
# config.mk    ORFS design configuration of the sinc3 decimator
# ==========================================================================

DECIMATOR_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)
CELL_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
export DESIGN_NAME   = sinc3_decimator
export PLATFORM      = sky130hd
export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE      = $(DECIMATOR_ROOT)/flow/sinc3_decimator.sdc

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
# The kit's views nearest the supply and temperature range. No sky130_fd_sc_hd
# view reaches 125 C, so the slow corner is ss at 1.60 V and 100 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# --------------------------------------------------------------------------
# Floorplan and repair
# --------------------------------------------------------------------------
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.25
export OR_SEED           = 1

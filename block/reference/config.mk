# ----------------------------------------------------------------------------
# config.mk   ORFS design config of counter18_sync
# ----------------------------------------------------------------------------

REFERENCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---- design ----------------------------------------------------------------

export PLATFORM      = sky130hd
export DESIGN_NAME   = counter18_sync

export VERILOG_FILES = $(REFERENCE_DIR)/counter18_sync.v
export SDC_FILE      = $(REFERENCE_DIR)/constraint.sdc

# ---- floorplan -------------------------------------------------------------

# The core is fixed instead of set by CORE_UTILIZATION. At 40 percent the
# rows are 24.84 um wide, and the platform's met4 and met5 straps need
# 28.8 um (13.6 um offset plus one VDD/VSS pair of 15.2 um), so pdn stops
# with PDN-0185. The core below is 68 sites by 11 rows (31.28 um x 29.92 um),
# given on the site grid to avoid the floorplan's snapping.
export DIE_AREA      = 0 0 35.88 35.36
export CORE_AREA     = 2.3 2.72 33.58 32.64

# ---- routing ---------------------------------------------------------------

# OR_SEED is missing from variables.yaml, but scripts/detail_route.tcl hands
# it to detailed_route as -or_seed. No other step of the flow takes a seed.
export OR_SEED       = 42

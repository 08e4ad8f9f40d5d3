# Control logic on asap7
WENMERE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = wenmere_ctrl
export DESIGN_NICKNAME  = wenmere_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(WENMERE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(WENMERE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesise slow, repair at both corners
# The platform defaults to its fast library, which would leave synthesis optimistic.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair margins in ps
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN  = 30

# Floorplan and placement
# The dense floorplan shortens the div4 half-cycle paths, which set the worst setup slack.
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.68

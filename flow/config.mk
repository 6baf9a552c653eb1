# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for the lane logic
# ---------------------------------------------------------------------------

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = rx14_ctrl

# ---------------------------------------------------------------------------
# Sources and synthesis
# ---------------------------------------------------------------------------

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's default corner is the fast one
export CORNER = WC

# The platform maps adders onto full-adder cells ahead of ABC, which leaves
# 32-bit ripple carries in the checker counters, 0.8 ns over at the slow
# corner. Without the map ABC builds the carries to the clock.
export ADDER_MAP_FILE =

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Every step after synthesis loads both corners, so repair sees setup at
# the slow one and hold at the fast one in the same session.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# One site of padding each side cuts the router's pin-access analysis of
# abutting cells from 70 s to 17 s a stage.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing peaks at 25 % on M2, so placement is not run again for
# congestion.
export GPL_ROUTABILITY_DRIVEN = 0

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The bench times the final layout in a session of its own, so the flow's
# reports at every stage are left out. The router takes every core: its
# wall time falls with the thread count and its CPU time does not. nproc
# alone follows OMP_NUM_THREADS, which the sign-off sets to 1 for ngspice.
# Idle threads sleep rather than spin, because spinning made global
# placement take four times its elapsed time in CPU time.

export OMP_WAIT_POLICY     = PASSIVE
export NUM_CORES           := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export SKIP_REPORT_METRICS = 1

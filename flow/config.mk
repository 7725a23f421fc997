ifeq ($(NIKSO_ROOT),)
  NIKSO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif

export PLATFORM    = asap7
export DESIGN_NAME = nikso_logic

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(NIKSO_ROOT)/rtl/*.sv))
export SDC_FILE           = $(NIKSO_ROOT)/flow/constraint.sdc
export NIKSO_SDC          = $(SDC_FILE)

# LIBRARIES
# Synthesis maps on the slow corner, and the flow repairs both.
export ASAP7_USE_VT   = LVT
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
# A core near 60% of the cell area keeps the wires short enough for the detailed router to
# finish in a few passes.
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.70

# PORTS AND CLOCK TREE
# An output buffer on ck1g would stop the tree builder at CK1G, so only inputs get one.
export BUFFER_PORTS_ARGS = -inputs
export PRE_CTS_TCL       = $(NIKSO_ROOT)/flow/pre_cts.tcl

# TIMING REPAIR
# The port budgets follow the built tree, so the SDC is read again after it and the
# repair runs there.
export HOLD_SLACK_MARGIN      = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NIKSO_ROOT)/flow/post_cts.tcl
export SKIP_LAST_GASP         = 1
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
# The bench extracts and times the routed design itself, so the stage reports are skipped.
export SKIP_REPORT_METRICS = 1

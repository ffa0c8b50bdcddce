# Lane logic on the ASAP7 platform

export PLATFORM            = asap7
export DESIGN_NAME         = rx_logic
export DESIGN_NICKNAME     = rx_logic

export FLOW_DIR           := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES       = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE            = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# leave adders to Yosys and ABC
# The platform's map to full-adder cells gives ripple chains that ABC cannot
# restructure, and the loop filter's adders then miss the word clock at slow.
export ADDER_MAP_FILE      =

# synthesise on the slow Liberty, repair and time at slow and fast
# The platform's default corner is the fast one.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION    = 45
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60

# leave the ports unbuffered
# A port buffer on the word clock's net makes the clock-tree builder skip
# the word clock as already buffered.
export DONT_BUFFER_PORTS   = 1

# place by wire length alone
# Timing-driven global placement aborts inside OpenSTA (an assertion in
# RequiredCmp) on this design with both corners loaded. Timing is repaired
# after placement and after the clock tree.
export GPL_TIMING_DRIVEN   = 0

# repair
# Hold is repaired 10 ps past zero, so the fast corner keeps some room after
# the final extraction.
export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 0
export SKIP_LAST_GASP      = 1

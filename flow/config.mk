# BUSTAR control logic on asap7

export PLATFORM = asap7
export DESIGN_NAME = bustar_ctrl
export DESIGN_NICKNAME = bustar_ctrl

export VERILOG_FILES = $(sort $(wildcard $(BUSTAR_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BUSTAR_ROOT)/flow/bustar_ctrl.sdc

# Synthesise at the slow corner, repair and time at both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Clock the N flip-flops ahead of the clock tree
export POST_CTS_TCL = $(BUSTAR_ROOT)/flow/handover_clock.tcl

# Repair margins
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# The calibration controller in the stock ORFS flow of the ihp-sg13g2 platform
# (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>; flow/run.py sets WORK_HOME).
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = stiloop_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/stiloop_cal.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair timing at the platform's slow and fast Liberty, the corners that sign-off times
export CORNERS = slow fast

# 160 cells after synthesis: the platform's power ring wants a core of 100 um or more, inside a margin
# of 17.5 um (CORE_MARGIN)
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# the flow's one seed, fixed so that a run repeats
export OR_SEED = 1

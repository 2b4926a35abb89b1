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

# 832 cells, 10,788 um2 after synthesis (the triangular-weighted count and the final +/-1 code
# comparison of design review N6; 160 cells and 2,903 um2 before): a 160 um core, under half
# filled, inside the platform's power-ring margin of 17.5 um (CORE_MARGIN)
export DIE_AREA  = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.60

# the platform's clock-tree arguments (sink clustering, clock-net repair) without the dummy
# loads that balance the leaves: with the larger controller of design review N6, CTS left one
# (clkload0) whose output drives no net, which sign-off's STA counts as a driver without
# parasitics; at 256 kHz the leaves' balance buys nothing
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# the flow's one seed, fixed so that a run repeats
export OR_SEED = 1

#-------------------------------------------------------------------------------
# config.mk   ORFS design configuration of etal_ctrl on ihp-sg13g2
#-------------------------------------------------------------------------------
ETAL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export DESIGN_NAME        = etal_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ETAL_FLOW)/../rtl/etal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ETAL_FLOW)/etal_ctrl.sdc

# Liberty of the kit, not the platform's older copy, so that the flow repairs against the
# views that judge it
ETAL_LIB                  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
export TYP_LIB_FILES      = $(ETAL_LIB)_typ_1p20V_25C.lib
export SLOW_LIB_FILES     = $(ETAL_LIB)_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(ETAL_LIB)_fast_1p32V_m40C.lib

# corners: the flow repairs at slow and fast together
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing grid on the cells' 0.48 / 0.42 um grid
export MAKE_TRACKS        = $(ETAL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(ETAL_FLOW)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# one thread a step: two saved 5 s of a minute and cost as much CPU
export NUM_CORES         ?= 1

# OpenROAD flow scripts configuration of the counter block (make block).
# Paths are absolute because the flow runs from $(FLOW_HOME); ROOT is the
# project's root and BLOCK_SRC the folder of the generated clock chain.
export DESIGN_NAME     = counter
export DESIGN_NICKNAME = counter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(ROOT)/block/counter/counter.v
export VERILOG_INCLUDE_DIRS = $(BLOCK_SRC)
export SDC_FILE             = $(ROOT)/block/counter/constraint.sdc

# the spx cells: the committed LEF and Liberty, and the GDS built by make cells.
# The platform reads extra Liberty from ADDITIONAL_TYP_LIBS and
# ADDITIONAL_SLOW_LIBS only; the spx cells have no fast corner.
export ADDITIONAL_LEFS      = $(sort $(wildcard $(ROOT)/lef/spx_*.lef))
export ADDITIONAL_TYP_LIBS  = $(ROOT)/lib/spx_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ROOT)/lib/spx_slow_1p08V_125C.lib
export ADDITIONAL_GDS       = $(sort $(wildcard $(ROOT)/build/gds/spx_*.gds))

export PRE_FLOORPLAN_TCL = $(ROOT)/block/counter/dont_touch.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export USE_FILL         = 0

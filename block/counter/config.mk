# OpenROAD flow scripts configuration of the counter block (make block).
# Paths are absolute because the flow runs from $(FLOW_HOME); ROOT is the
# project's root and BLOCK_SRC the folder of the generated clock chain.
# SPX_CELLS names the spx cells of the tier's chain (none in the kit twin),
# and CLOCK_BUFFERS the only cells that the clock-tree step may use.
export DESIGN_NAME     = counter
export DESIGN_NICKNAME = counter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(ROOT)/block/counter/counter.v
export VERILOG_INCLUDE_DIRS = $(BLOCK_SRC)
export SDC_FILE             = $(ROOT)/block/counter/constraint.sdc

# the spx cells: the committed LEF and Liberty, and the GDS built by make cells.
# The platform reads extra Liberty from ADDITIONAL_TYP_LIBS and
# ADDITIONAL_SLOW_LIBS only; the spx cells have no fast corner.
ifneq ($(strip $(SPX_CELLS)),)
export ADDITIONAL_LEFS      = $(foreach cell,$(SPX_CELLS),$(ROOT)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS  = $(ROOT)/lib/spx_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ROOT)/lib/spx_slow_1p08V_125C.lib
export ADDITIONAL_GDS       = $(foreach cell,$(SPX_CELLS),$(ROOT)/build/gds/$(cell).gds)
endif

export CTS_BUF_LIST = $(CLOCK_BUFFERS)

export PRE_FLOORPLAN_TCL = $(ROOT)/block/counter/dont_touch.tcl

# at 40% the detailed router spent four minutes of a two-core run clearing one
# Metal3 spacing fault beside a VDD stripe; at 30% it routes in 16 s
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65
export USE_FILL         = 0

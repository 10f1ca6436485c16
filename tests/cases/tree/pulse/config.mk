# OpenROAD flow scripts configuration of pulse_top, a two-level block for
# span tree's hierarchical netlists. 6_final.v keeps the core as a module of
# its own only when the flow runs with both hierarchy settings:
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/tests/cases/tree/pulse/config.mk \
#     WORK_HOME=$PWD/build/pulse/flow SYNTH_HIERARCHICAL=1 OPENROAD_HIERARCHICAL=1 \
#     NUM_CORES=2 finish
PULSE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = pulse_top
export DESIGN_NICKNAME = pulse_top
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PULSE_DIR)/pulse.v
export SDC_FILE      = $(PULSE_DIR)/constraint.sdc

export SYNTH_KEEP_MODULES = pulse_core
export CTS_BUF_LIST       = sg13g2_buf_4 sg13g2_buf_8
export PRE_FLOORPLAN_TCL  = $(PULSE_DIR)/dont_touch.tcl

# the core is set larger than its cells need, because the power grid's
# TopMetal1 straps take 40 um and do not fit a smaller one (PDN-0185)
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 20 20 100 100
export PLACE_DENSITY = 0.35
export USE_FILL         = 0

# One instance of each drawn cell, placed and routed by the ORFS flow:
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/doc/orfs_example/config.mk WORK_HOME=$PWD/build/orfs_example

export OGEE := $(or $(OGEE),$(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..))

export DESIGN_NAME = one_of_each
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(OGEE)/doc/orfs_example/one_of_each.v
export SDC_FILE = $(OGEE)/doc/orfs_example/one_of_each.sdc

# our views beside the kit's; the GDS exists only after make library (or make cells)
export ADDITIONAL_LEFS = $(wildcard $(OGEE)/lef/og_*.lef)
export ADDITIONAL_LIBS = $(OGEE)/lib/ogee_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(OGEE)/lib/ogee_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OGEE)/lib/ogee_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(wildcard $(OGEE)/build/gds/og_*.gds)

# the platform's power grid needs a core wider than its TopMetal1 straps
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.5

# the TSPC cells are dynamic and placed by hand, never inferred
export DONT_USE_CELLS += og_tspc_*

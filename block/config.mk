export DESIGN_NAME = shuttle_core
export PLATFORM = ihp-sg13g2

# ORFS runs in $(FLOW_HOME), so every path is taken from this file's place
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))

# netlist, placed as generated
export VERILOG_FILES = $(BLOCK_DIR)/shuttle_core.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/shuttle_core.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# library
UGUISU_CELLS = uguisu_half_c_1 uguisu_clocked_half_c_1 uguisu_acff_1
export ADDITIONAL_LEFS = $(foreach cell,$(UGUISU_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(UGUISU_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)

# This platform reads Liberty by corner and leaves ADDITIONAL_LIBS out of LIB_FILES.
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/lib/uguisu_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/uguisu_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_DIR)/lib/uguisu_fast_1p32V_m40C.lib

# output
export WORK_HOME = $(PROJECT_DIR)/build/block
export FLOW_VARIANT = base

# ORFS sets RESULTS_DIR unconditionally. The override puts 6_final.odb and 6_final.gds
# directly in build/block, where the sign-off reads them.
override RESULTS_DIR = $(WORK_HOME)
export RESULTS_DIR

# floorplan
# The core is 210 sites by 27 rows. Its corner sits on whole sites and rows from the die
# origin (42 x 0.48, 5 x 3.78), so rows and tracks line up, and the platform's core ring
# fits in the margin.
export DIE_AREA = 0 0 141.12 139.86
export CORE_AREA = 20.16 18.9 120.96 120.96
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl

# The platform's fastroute.tcl fixes the layer adjustment at 0.05. Without it, ORFS
# applies ROUTING_LAYER_ADJUSTMENT to Metal2 to Metal5.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export OR_SEED = 1723

# Decap cells break rule M1.b, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

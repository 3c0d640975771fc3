# orvote_tmr4 for OpenROAD-flow-scripts on its ihp-sg13g2 platform: `make block` in the project
# runs it into build/block. The orvote cells join the platform's views through ADDITIONAL_LEFS,
# ADDITIONAL_LIBS and ADDITIONAL_GDS.

ORVOTE := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = orvote_tmr4
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ORVOTE)/block/orvote_tmr4.v
export SDC_FILE      = $(ORVOTE)/block/orvote_tmr4.sdc

# the row cells that the block instantiates, each at least twice
ORVOTE_CELLS = or_mux2_x1 or_maj3_x1 or_dfftg_x1 or_tfilt_x1 or_mux2n_x1 or_xor2_x1 or_maj3_x2 \
               or_dfftgr_x1

export ADDITIONAL_LEFS = $(foreach cell,$(ORVOTE_CELLS),$(ORVOTE)/lef/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(ORVOTE_CELLS),$(ORVOTE)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(ORVOTE)/lib/orvote_tt.lib
# The platform builds LIB_FILES from its typical list and leaves ADDITIONAL_LIBS out of it, so
# the same file goes into that list; the slow list gets the slow Liberty.
export ADDITIONAL_TYP_LIBS  = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(ORVOTE)/lib/orvote_ss.lib

# Yosys reads the Liberty cells as black boxes, so the instances stay as written; marking the
# orvote cells dont_use keeps ABC and dfflibmap from mapping the glue onto them as well.
export DONT_USE_CELLS += $(ORVOTE_CELLS)

# A core of 100 um by 100 um, 20 um inside the die, leaves room for the platform's power ring.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

export NUM_CORES := $(shell nproc)
export OR_SEED = 1

# or_tfilt_x1 is a buffer by its function; keep_filters.tcl marks its instances dont_touch
export POST_SYNTH_TCL = $(ORVOTE)/block/keep_filters.tcl

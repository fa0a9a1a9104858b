# mult8 in the OpenROAD flow (ORFS, sky130hd): an 8x8 unsigned multiplier of
# our row cells between kit flops, its structural Verilog written by
# scripts/gen_mult8.tcl into build/block/mult8/mult8.v. Run by mk/block.mk,
# which sets WORK_HOME and the results/logs/objects/reports folders under
# build/block/mult8/, passes the row cell list (NEMAT_ROW_CELLS, the
# Makefile's CELLS_row) and GDS_FILES (the kit's own GDS; the platform's older
# copy has cells that fail Magic's licon.8a) on the command line, since the
# platform sets GDS_FILES with `=`.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NEMAT_ROOT ?= $(abspath $(BLOCK_DIR)/../..)
ifeq ($(strip $(NEMAT_ROW_CELLS)),)
$(error mult8 config.mk: NEMAT_ROW_CELLS (the row cell list) is not set; run it through make block)
endif

export DESIGN_NAME = mult8
export PLATFORM    = sky130hd

export VERILOG_FILES = $(NEMAT_ROOT)/build/block/mult8/mult8.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# our cells' views (built by mk/layout.mk, mk/views.mk, mk/char.mk): every
# row cell of the library, from its cell list
export ADDITIONAL_LEFS = $(NEMAT_ROOT)/build/row/lib/nemat_row.lef
export ADDITIONAL_LIBS = $(NEMAT_ROOT)/build/row/lib/nemat_row__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach c,$(NEMAT_ROW_CELLS),$(NEMAT_ROOT)/build/row/$c/nemat_row__$c.gds)
export NEMAT_DONT_TOUCH = $(foreach c,$(NEMAT_ROW_CELLS),nemat_row__$c)
export POST_SYNTH_TCL  = $(BLOCK_DIR)/post_synth.tcl

# structural netlist kept as written; flat (a hierarchical flow writes nested
# modules that netgen mismatched)
export SYNTH_ARGS = -noabc
export SYNTH_HIERARCHICAL = 0
export OR_SEED = 1729

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

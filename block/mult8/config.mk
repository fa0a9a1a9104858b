# pp8 in the OpenROAD flow (ORFS, sky130hd): an 8-bit partial-product row of
# nemat_row__and2b_1 between kit flops. Run by mk/block.mk, which sets WORK_HOME
# and the results/logs/objects/reports folders under build/block/pp8/ and passes
# GDS_FILES (the kit's own GDS; the platform's older copy has cells that fail
# Magic's licon.8a) on the command line, since the platform sets it with `=`.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NEMAT_ROOT ?= $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = pp8
export PLATFORM    = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/pp8.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# our cell's views (built by mk/views.mk, mk/char.mk, mk/layout.mk)
export ADDITIONAL_LEFS = $(NEMAT_ROOT)/build/row/lib/nemat_row.lef
export ADDITIONAL_LIBS = $(NEMAT_ROOT)/build/row/lib/nemat_row__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(NEMAT_ROOT)/build/row/and2b_1/nemat_row__and2b_1.gds
export NEMAT_DONT_TOUCH = nemat_row__and2b_1
export POST_SYNTH_TCL  = $(BLOCK_DIR)/post_synth.tcl

# structural netlist kept as written; flat (a hierarchical flow writes nested
# modules that netgen mismatched)
export SYNTH_ARGS = -noabc
export SYNTH_HIERARCHICAL = 0
export OR_SEED = 1729

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

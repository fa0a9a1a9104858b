# nemat: the entry point. `make lib` builds every cell and view and refreshes
# lib/, datasheets/ and UNMET.md; `make test` rebuilds from source into build/ and runs
# every check (tests/run.tcl), ending with "N passed, N failed".
SHELL := bash
.DELETE_ON_ERROR:
ROOT := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE ?= /opt/eda/bin/python3
export TCLLIBPATH := $(ROOT)/tcl
export NEMAT_ROOT := $(ROOT)
export TMPDIR := /tmp
NPROC := $(shell nproc)
.DEFAULT_GOAL := all

# the cells and their facts (function, nearest kit cell) come from the
# descriptions cells/<cell>.tcl, through build/cells.mk; adding a cell is
# adding cells/<cell>.tcl and cells/<cell>.cdl
build/cells.mk: $(wildcard cells/*.tcl) scripts/cells_mk.tcl tcl/nemat/template.tcl
	@mkdir -p $(@D) && tclsh scripts/cells_mk.tcl $@ $(filter cells/%,$^)
include build/cells.mk

# the templates, the cells of each (every cell in every template) and the
# characterisation corners
TEMPLATES := row slice
$(foreach t,$(TEMPLATES),$(eval CELLS_$t := $(CELLS)))
CORNERS := tt_025C_1v80 ss_100C_1v60
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# committed views (lib/) and datasheets: each part's fragment in mk/ adds to these
LIB_FILES :=
REPORT_FILES :=

.PHONY: all setup lib lib-files test test-prebuild cell clean
all: lib

# tools and kit, checked on every run (so a changed PDK_ROOT is seen);
# missing Debian packages are installed
setup:
	@bash scripts/setup.sh

include $(sort $(wildcard mk/*.mk))

# refresh the committed views from build/ (after setup, in a second make)
lib: setup
	@$(MAKE) --no-print-directory lib-files
lib-files: $(LIB_FILES) $(REPORT_FILES)

test: setup
	@tclsh tests/run.tcl

# what the tests read, built in build/ only (the committed copies stay the
# tests' to compare): tests/run.tcl builds it with -j$(NPROC) -k before a
# full run, so the long single-threaded runs (characterisation, benches, the
# block's flow) share the cores; a failure here is left to the test that needs the file
test-prebuild: liberty lef pex bench datasheet block

clean:
	rm -rf build

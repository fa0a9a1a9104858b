# block: the mult8 block (block/mult8/, an 8x8 multiplier) through the
# OpenROAD flow (ORFS, sky130hd) with our row cells, then its sign-off: KLayout
# and Magic DRC of the merged GDS, Magic+netgen LVS against the flow's netlist
# with power pins, OpenRCX per corner and OpenSTA at both corners. Its
# structural Verilog is written by scripts/gen_<block>.tcl from the row cell
# list into build/block/mult8/mult8.v. Everything lands in build/block/mult8/.
# Each tool exits 0 whatever it finds: these rules only build the reports, the
# tests in tests/1-central/8* decide pass or fail from them.

BLOCK := mult8
BLOCK_SRC := block/$(BLOCK)
BLOCK_RUN := build/block/$(BLOCK)
# the flow's WORK_HOME: results/, logs/, objects/, reports/ of ORFS
BLOCK_FLOW := $(BLOCK_RUN)/flow
BLOCK_RES := $(BLOCK_FLOW)/results/sky130hd/$(BLOCK)/base
# fixed, not nproc: the routed result must not depend on the machine
BLOCK_CORES := 2
BLOCK_KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
BLOCK_CORNERS := $(CORNERS)

# our cell's views the block uses (built by mk/layout.mk, mk/views.mk, mk/char.mk)
BLOCK_CELL_LEF := build/row/lib/nemat_row.lef
BLOCK_CELL_GDS := $(foreach c,$(CELLS_row),build/row/$c/nemat_row__$c.gds)
BLOCK_CELL_LIBS := $(foreach c,$(BLOCK_CORNERS),build/row/lib/nemat_row__$c.lib)
BLOCK_CELL_SPICE := $(foreach c,$(CELLS_row),build/row/$c/lvs/nemat_row__$c.sch.spice)

# the block's structural Verilog, generated (never written by hand) from the
# row cell list: ours where the library has the cell, else the kit's
BLOCK_GEN := scripts/gen_$(BLOCK).tcl
BLOCK_V := $(BLOCK_RUN)/$(BLOCK).v
BLOCK_FLOW_SRC := $(addprefix $(BLOCK_SRC)/,config.mk constraint.sdc post_synth.tcl) $(BLOCK_V)
BLOCK_SPEC := $(BLOCK_SRC)/spec.tcl
BLOCK_SPEF := $(foreach c,$(BLOCK_CORNERS),$(BLOCK_RUN)/spef/$(BLOCK).$c.spef)

.PHONY: block block-flow block-signoff block-verilog
# the sign-off ends with its summary: cells (ours, kit), utilisation, slacks
block: block-signoff $(BLOCK_RUN)/summary.txt
	@cat $(BLOCK_RUN)/summary.txt
block-verilog: $(BLOCK_V)
block-flow: $(BLOCK_RUN)/flow.ok
block-signoff: $(BLOCK_RUN)/drc/klayout.lyrdb $(BLOCK_RUN)/drc/magic.txt $(BLOCK_RUN)/lvs/lvs.txt \
	$(BLOCK_RUN)/sta/signoff/inuse.txt $(foreach c,$(BLOCK_CORNERS),$(BLOCK_RUN)/sta/blackbox.$c.txt)

# run a tool ($(2)) with its log in $(1); on a non-zero exit print the log's
# error line and name, and fail
block_run = $(2) >$(1) 2>&1 </dev/null; rc=$$?; if [ $$rc -ne 0 ]; then \
	echo "block: $$(grep -m1 -i 'error' $(1) || echo exit $$rc) ($(1))"; exit 1; fi

# the row cell list the block is built from, rewritten only when it changes:
# build/cells.mk is rewritten whole by any make that remakes it (a test's
# `make -n -B` does), which must not rerun the flow
$(BLOCK_RUN)/cells.txt: build/cells.mk
	@mkdir -p $(@D) && echo '$(CELLS_row)' >$@.tmp
	@if cmp -s $@.tmp $@; then rm -f $@.tmp; else mv $@.tmp $@; fi

$(BLOCK_V): $(BLOCK_GEN) $(BLOCK_RUN)/cells.txt
	@mkdir -p $(@D)
	@tclsh $(BLOCK_GEN) $@ $(CELLS_row) >$(BLOCK_RUN)/gen.log 2>&1 || { echo "block: $$(tail -1 $(BLOCK_RUN)/gen.log) ($(BLOCK_RUN)/gen.log)"; exit 1; }

# the flow, from scratch each time (ORFS does not track our views), in a
# staging folder that replaces $(BLOCK_FLOW) only when the flow succeeds.
# GDS_FILES: the kit's own GDS and ours; the platform's older kit GDS has cells
# that fail Magic's licon.8a, and it sets GDS_FILES with `=`, so only the
# command line overrides it (ADDITIONAL_GDS is expanded by the flow's make).
# NEMAT_ROW_CELLS: the row cell list, from which config.mk derives the GDS and
# the don't-touch masters. The flow's make runs with none of our make's flags
# (MAKEFLAGS emptied): under -j2 ORFS asks for a stage's SDC before the stage
# that writes it ("No rule to make target 2_1_floorplan.sdc"), and -k would
# carry on past a failed stage. It is called as `make`, not $(MAKE), so that a
# dry run (make -n) prints the flow instead of running it.
$(BLOCK_RUN)/flow.ok: $(BLOCK_FLOW_SRC) $(BLOCK_CELL_LEF) $(BLOCK_CELL_GDS) \
		$(filter %__tt_025C_1v80.lib,$(BLOCK_CELL_LIBS)) mk/block.mk $(BLOCK_RUN)/cells.txt
	@test -f $(BLOCK_KIT_GDS) || { echo "block: nokit: no kit GDS $(BLOCK_KIT_GDS)"; exit 1; }
	@rm -rf $(BLOCK_FLOW).tmp && mkdir -p $(BLOCK_FLOW).tmp
	@cd $(BLOCK_FLOW).tmp && $(call block_run,$(ROOT)/$(BLOCK_RUN)/flow.log,\
	  env MAKEFLAGS= MFLAGS= make --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(ROOT)/$(BLOCK_SRC)/config.mk WORK_HOME=$(ROOT)/$(BLOCK_FLOW).tmp \
	    NUM_CORES=$(BLOCK_CORES) NEMAT_ROW_CELLS='$(CELLS_row)' GDS_FILES='$(BLOCK_KIT_GDS) $$(ADDITIONAL_GDS)' TMPDIR=/tmp finish)
	@for f in 6_final.gds 6_final.odb 6_final.v; do \
	  if [ ! -s $(BLOCK_FLOW).tmp/results/sky130hd/$(BLOCK)/base/$$f ]; then \
	    echo "block: flow wrote no $$f ($(BLOCK_RUN)/flow.log)"; exit 1; fi; done
	@rm -rf $(BLOCK_FLOW) && mv $(BLOCK_FLOW).tmp $(BLOCK_FLOW) && touch $@

$(BLOCK_RES)/6_final.gds $(BLOCK_RES)/6_final.odb $(BLOCK_RES)/6_final.v: $(BLOCK_RUN)/flow.ok

# the GDS we sign off: the flow's merged GDS with its pins copied to drawing
$(BLOCK_RUN)/$(BLOCK).gds: $(BLOCK_RES)/6_final.gds scripts/block_gds_pins.py
	@$(call block_run,$(BLOCK_RUN)/gds_pins.log,\
	  klayout -b -r scripts/block_gds_pins.py -rd input=$< -rd output=$(@:.gds=.tmp.gds) -rd top=$(BLOCK))
	@mv $(@:.gds=.tmp.gds) $@

# netlist with power pins for LVS, and the instance table (orientation, class)
$(BLOCK_RUN)/lvs/$(BLOCK)_pwr.v $(BLOCK_RUN)/$(BLOCK).insts &: $(BLOCK_RES)/6_final.odb scripts/block_netlist.tcl
	@mkdir -p $(BLOCK_RUN)/lvs
	@$(call block_run,$(BLOCK_RUN)/netlist.log,\
	  BLOCK_ODB=$(ROOT)/$< BLOCK_PWR_V=$(ROOT)/$(BLOCK_RUN)/lvs/$(BLOCK)_pwr.v \
	  BLOCK_INSTS=$(ROOT)/$(BLOCK_RUN)/$(BLOCK).insts openroad -no_init -exit scripts/block_netlist.tcl)

# DRC: the kit's KLayout deck with FEOL, BEOL and off-grid; Magic's full style
$(BLOCK_RUN)/drc/klayout.lyrdb: $(BLOCK_RUN)/$(BLOCK).gds
	@mkdir -p $(@D) && rm -f $@
	@$(call block_run,$(@D)/klayout.log,\
	  klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
	    -rd input=$(ROOT)/$< -rd top_cell=$(BLOCK) -rd report=$(ROOT)/$@ \
	    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2)
	@test -s $@ || { echo "block: KLayout wrote no $@ ($(@D)/klayout.log)"; exit 1; }

$(BLOCK_RUN)/drc/magic.txt: $(BLOCK_RUN)/$(BLOCK).gds scripts/block_drc_magic.tcl scripts/block_load_gds.tcl
	@mkdir -p $(@D)
	@$(call block_run,$(@D)/magic.log,\
	  BLOCK_GDS=$(ROOT)/$< BLOCK_TOP=$(BLOCK) BLOCK_DRC_OUT=$(ROOT)/$@ $(MAGIC) scripts/block_drc_magic.tcl)

# LVS: Magic extraction (run in its own folder: .ext files land there)
$(BLOCK_RUN)/lvs/$(BLOCK).lay.spice: $(BLOCK_RUN)/$(BLOCK).gds scripts/block_extract.tcl scripts/block_load_gds.tcl
	@rm -rf $(BLOCK_RUN)/lvs/ext && mkdir -p $(BLOCK_RUN)/lvs/ext
	@cd $(BLOCK_RUN)/lvs/ext && $(call block_run,$(ROOT)/$(BLOCK_RUN)/lvs/extract.log,\
	  BLOCK_GDS=$(ROOT)/$< BLOCK_TOP=$(BLOCK) BLOCK_SPICE=$(ROOT)/$@ $(MAGIC) $(ROOT)/scripts/block_extract.tcl)

$(BLOCK_RUN)/lvs/lvs.txt: $(BLOCK_RUN)/lvs/$(BLOCK).lay.spice $(BLOCK_RUN)/lvs/$(BLOCK)_pwr.v \
		$(BLOCK_CELL_SPICE) scripts/block_lvs.tcl
	@rm -f $@
	@$(call block_run,$(BLOCK_RUN)/lvs/netgen.log,\
	  BLOCK_LAY=$(ROOT)/$< BLOCK_PWR_V=$(ROOT)/$(BLOCK_RUN)/lvs/$(BLOCK)_pwr.v BLOCK_TOP=$(BLOCK) \
	  BLOCK_CELL_SPICE="$(addprefix $(ROOT)/,$(BLOCK_CELL_SPICE))" BLOCK_LVS_OUT=$(ROOT)/$@ \
	  netgen -batch source scripts/block_lvs.tcl)
	@test -s $@ || { echo "block: netgen wrote no $@ ($(BLOCK_RUN)/lvs/netgen.log)"; exit 1; }

# OpenRCX at each corner of the spec
$(BLOCK_SPEF) &: $(BLOCK_RES)/6_final.odb $(BLOCK_SPEC) scripts/block_rcx.tcl
	@$(call block_run,$(BLOCK_RUN)/rcx.log,\
	  BLOCK_ODB=$(ROOT)/$< BLOCK_SPEC=$(ROOT)/$(BLOCK_SPEC) BLOCK_SPEF_DIR=$(ROOT)/$(BLOCK_RUN)/spef \
	  openroad -no_init -exit scripts/block_rcx.tcl)

# sign-off STA at both corners (reports; tests/1-central/84-86 judge them)
# our Liberty per corner, @CORNER@ standing for the corner (empty: kit cells only)
BLOCK_OUR_LIB = $(if $(BLOCK_CELL_LIBS),$(ROOT)/build/row/lib/nemat_row__@CORNER@.lib)
BLOCK_STA_ENV = BLOCK_SPEC=$(ROOT)/$(BLOCK_SPEC) BLOCK_V=$(ROOT)/$(BLOCK_RES)/6_final.v \
	BLOCK_SPEF_DIR=$(ROOT)/$(BLOCK_RUN)/spef BLOCK_OUR_LIB=$(BLOCK_OUR_LIB)
$(BLOCK_RUN)/sta/signoff/inuse.txt: $(BLOCK_RES)/6_final.v $(BLOCK_SRC)/constraint.sdc $(BLOCK_SPEC) \
		$(BLOCK_SPEF) $(BLOCK_CELL_LIBS) scripts/block_sta.tcl
	@mkdir -p $(@D)
	@$(call block_run,$(BLOCK_RUN)/sta/signoff.log,\
	  $(BLOCK_STA_ENV) BLOCK_SDC=$(ROOT)/$(BLOCK_SRC)/constraint.sdc BLOCK_STA_OUT=$(ROOT)/$(@D) \
	  sta -no_init -no_splash -exit scripts/block_sta.tcl)

# black boxes: one corner a session, its Liberty files only
$(BLOCK_RUN)/sta/blackbox.%.txt: $(BLOCK_RES)/6_final.v $(BLOCK_RUN)/$(BLOCK).insts $(BLOCK_CELL_LIBS) \
		scripts/block_blackbox.tcl
	@mkdir -p $(@D)
	@$(call block_run,$(BLOCK_RUN)/sta/blackbox.$*.log,\
	  BLOCK_V=$(ROOT)/$< BLOCK_TOP=$(BLOCK) BLOCK_CORNER=$* BLOCK_INSTS=$(ROOT)/$(BLOCK_RUN)/$(BLOCK).insts \
	  BLOCK_OUR_LIB=$(BLOCK_OUR_LIB) BLOCK_BB_OUT=$(ROOT)/$@ \
	  sta -no_init -no_splash -exit scripts/block_blackbox.tcl)

# the closing lines of the sign-off: cells by type, utilisation, slacks per corner
$(BLOCK_RUN)/summary.txt: $(BLOCK_RUN)/$(BLOCK).insts $(BLOCK_RUN)/flow.ok $(BLOCK_SPEC) \
		$(BLOCK_RUN)/sta/signoff/inuse.txt scripts/block_summary.tcl
	@tclsh scripts/block_summary.tcl $(BLOCK_RUN)/$(BLOCK).insts $(BLOCK_FLOW)/logs/sky130hd/$(BLOCK)/base/6_report.log \
	  $(BLOCK_SPEC) $(BLOCK_RUN)/sta/signoff $@ >/dev/null

# Layout: cells drawn from their Tcl descriptions by Magic, and the two LVS
# netlists (Magic's extraction, and the hand-written CDL turned into SPICE).
#   make cell CELL=<cell> TEMPLATE=row
#     build/<T>/<c>/nemat_<T>__<c>.mag and .gds
#   build/<T>/<c>/ext/nemat_<T>__<c>.lvs.spice   Magic extraction, no parasitics
#   build/<T>/<c>/lvs/nemat_<T>__<c>.sch.spice   cells/<c>.cdl as SPICE for netgen
CELL ?= $(firstword $(CELLS))
TEMPLATE ?= row
# the package parts a drawing depends on (not the characteriser's)
LAYOUT_PKG := tcl/nemat/rules.tcl tcl/nemat/paint.tcl tcl/nemat/compact.tcl tcl/nemat/template.tcl tcl/nemat/retarget.tcl

# the rules of one cell in one template: $(1) template, $(2) cell
define LAYOUT_rules
build/$(1)/$(2)/nemat_$(1)__$(2).mag build/$(1)/$(2)/nemat_$(1)__$(2).gds build/$(1)/$(2)/nemat_$(1)__$(2).geom.tcl &: cells/$(2).tcl cells/$(2).cdl scripts/build_cell.tcl $(LAYOUT_PKG)
	@mkdir -p build/$(1)/$(2)
	@cd build/$(1)/$(2) && CELL=$(2) TEMPLATE=$(1) OUT=$(ROOT)/build/$(1)/$(2) \
	  $(MAGIC) $(ROOT)/scripts/build_cell.tcl </dev/null >build.out 2>&1; \
	  grep -h '^build_cell' build.out; grep -q '^build_cell: nemat_' build.out

build/$(1)/$(2)/ext/nemat_$(1)__$(2).lvs.spice: build/$(1)/$(2)/nemat_$(1)__$(2).mag scripts/extract_lvs.tcl
	@mkdir -p build/$(1)/$(2)/ext
	@cd build/$(1)/$(2)/ext && MAG=$(ROOT)/$$< OUT=$(ROOT)/$$@ \
	  $(MAGIC) $(ROOT)/scripts/extract_lvs.tcl </dev/null >extract.out 2>&1; \
	  grep -h '^extract_lvs' extract.out; grep -q '^extract_lvs: wrote' extract.out

build/$(1)/$(2)/lvs/nemat_$(1)__$(2).sch.spice: cells/$(2).cdl scripts/cdl_to_spice.tcl tcl/nemat/template.tcl
	@mkdir -p build/$(1)/$(2)/lvs
	@tclsh scripts/cdl_to_spice.tcl $$< $(2) nemat_$(1)__$(2) $$@

# DRC arrangements beside tap cells (scripts/drc_arrange.tcl): a row cell
# between the kit's taps and in an abutment array with its kit cell at both
# ends, a slice cell between the slice's taps and in two mirrored bits of
# three stacked cells
build/$(1)/$(2)/drc/nemat_$(1)__$(2)_taps.mag build/$(1)/$(2)/drc/nemat_$(1)__$(2)_taps.gds build/$(1)/$(2)/drc/nemat_$(1)__$(2)_array.mag build/$(1)/$(2)/drc/nemat_$(1)__$(2)_array.gds &: build/$(1)/$(2)/nemat_$(1)__$(2).mag scripts/drc_arrange.tcl $(LAYOUT_TAP_$(1))
	@mkdir -p build/$(1)/$(2)/drc
	@cd build/$(1)/$(2)/drc && MAG=$(ROOT)/build/$(1)/$(2)/nemat_$(1)__$(2).mag OUT=$(ROOT)/build/$(1)/$(2)/drc \
	  TEMPLATE=$(1) TAP=$(addprefix $(ROOT)/,$(LAYOUT_TAP_$(1))) KIT=$(CELL_KIT_$(2)) \
	  $(MAGIC) $(ROOT)/scripts/drc_arrange.tcl </dev/null >arrange.out 2>&1; \
	  grep -h '^arrange' arrange.out; ! grep -q '^arrange: error' arrange.out
endef

# the tap cell of a template that has its own (the slice's; a row uses the
# kit's tap cells): build/<T>/tap/nemat_<T>__tap.{mag,gds}
LAYOUT_TAP_slice := build/slice/tap/nemat_slice__tap.mag
build/slice/tap/nemat_slice__tap.mag build/slice/tap/nemat_slice__tap.gds &: scripts/build_tap.tcl $(LAYOUT_PKG)
	@mkdir -p $(@D)
	@cd $(@D) && TEMPLATE=slice OUT=$(ROOT)/$(@D) $(MAGIC) $(ROOT)/scripts/build_tap.tcl </dev/null >build.out 2>&1; \
	  grep -h '^build_tap' build.out; grep -q '^build_tap: nemat_' build.out

# a damaged copy of a built cell (fault checks): $(1) template, $(2) cell, $(3) fault
define LAYOUT_fault_rules
build/$(1)/$(2)/faults/$(3)/nemat_$(1)__$(2).mag: build/$(1)/$(2)/nemat_$(1)__$(2).mag build/$(1)/$(2)/nemat_$(1)__$(2).geom.tcl scripts/drc_lvs_fault.tcl scripts/lvs_swap_labels.tcl
	@rm -rf build/$(1)/$(2)/faults/$(3) && mkdir -p build/$(1)/$(2)/faults/$(3)
	@cp build/$(1)/$(2)/nemat_$(1)__$(2).mag $$@.tmp && mv $$@.tmp $$@
	@cd build/$(1)/$(2)/faults/$(3) && if [[ $(3) == swap-* ]]; then IFS=- read -r _ l1 l2 <<<'$(3)'; \
	  tclsh $(ROOT)/scripts/lvs_swap_labels.tcl $(ROOT)/$$@ $$$$l1 $$$$l2; else \
	  MAG=$(ROOT)/$$@ GEOM=$(ROOT)/build/$(1)/$(2)/nemat_$(1)__$(2).geom.tcl FAULT=$(3) \
	  $(MAGIC) $(ROOT)/scripts/drc_lvs_fault.tcl </dev/null >damage.out 2>&1; grep -h '^damage' damage.out; \
	  grep -q '^damage: $(3)' damage.out || { rm -f $(ROOT)/$$@; exit 1; }; fi

build/$(1)/$(2)/faults/$(3)/nemat_$(1)__$(2)_taps.mag build/$(1)/$(2)/faults/$(3)/nemat_$(1)__$(2)_taps.gds &: build/$(1)/$(2)/faults/$(3)/nemat_$(1)__$(2).mag scripts/drc_arrange.tcl $(LAYOUT_TAP_$(1))
	@cd build/$(1)/$(2)/faults/$(3) && MAG=$(ROOT)/build/$(1)/$(2)/faults/$(3)/nemat_$(1)__$(2).mag OUT=$(ROOT)/build/$(1)/$(2)/faults/$(3) ONLY=taps \
	  TEMPLATE=$(1) TAP=$(addprefix $(ROOT)/,$(LAYOUT_TAP_$(1))) \
	  $(MAGIC) $(ROOT)/scripts/drc_arrange.tcl </dev/null >arrange.out 2>&1; \
	  grep -h '^arrange' arrange.out; ! grep -q '^arrange: error' arrange.out

build/$(1)/$(2)/faults/$(3)/ext/nemat_$(1)__$(2).lvs.spice: build/$(1)/$(2)/faults/$(3)/nemat_$(1)__$(2).mag scripts/extract_lvs.tcl
	@mkdir -p build/$(1)/$(2)/faults/$(3)/ext
	@cd build/$(1)/$(2)/faults/$(3)/ext && MAG=$(ROOT)/$$< OUT=$(ROOT)/$$@ \
	  $(MAGIC) $(ROOT)/scripts/extract_lvs.tcl </dev/null >extract.out 2>&1; \
	  grep -h '^extract_lvs' extract.out; grep -q '^extract_lvs: wrote' extract.out
endef
# faults: the damages of scripts/drc_lvs_fault.tcl (cut-<node> for every
# node of the cell's CDL that is not a pin), and swap-<L1>-<L2> (two labels'
# texts exchanged: every ordered pair of the cell's inputs, and the pair
# whose exchange changes its function, CELL_SWAP_<cell>, which the function
# checks take); a test asks for the cell and fault it checks
LAYOUT_FAULTS := li3_cut li3_under li3_at nocontact
LAYOUT_FAULTS_OF = $(sort $(LAYOUT_FAULTS) $(addprefix cut-,$(CELL_NODES_$(1))) \
	$(foreach a,$(CELL_INPUTS_$(1)),$(foreach b,$(filter-out $a,$(CELL_INPUTS_$(1))),swap-$a-$b)) \
	$(if $(CELL_SWAP_$(1)),swap-$(CELL_SWAP_$(1))))
$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(foreach f,$(call LAYOUT_FAULTS_OF,$c),$(eval $(call LAYOUT_fault_rules,$t,$(c),$(f))))))

# faults the retargeter emits in the slice (scripts/build_cell.tcl with
# RETARGET_FAULT): strap_gap, the straps one grid step under met1.2 apart
# where cells stack; strap_at, exactly met1.2 apart (must stay clean); each
# with its taps arrangement (tap / cell / tap)
define LAYOUT_retarget_fault
build/slice/$(1)/faults/$(2)/nemat_slice__$(1).mag: cells/$(1).tcl cells/$(1).cdl scripts/build_cell.tcl $(LAYOUT_PKG)
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@cd $$(@D) && CELL=$(1) TEMPLATE=slice OUT=$(ROOT)/$$(@D) RETARGET_FAULT=$(2) \
	  $(MAGIC) $(ROOT)/scripts/build_cell.tcl </dev/null >build.out 2>&1; \
	  grep -h '^build_cell' build.out; grep -q '^build_cell: nemat_' build.out

build/slice/$(1)/faults/$(2)/nemat_slice__$(1)_taps.mag build/slice/$(1)/faults/$(2)/nemat_slice__$(1)_taps.gds &: build/slice/$(1)/faults/$(2)/nemat_slice__$(1).mag scripts/drc_arrange.tcl $(LAYOUT_TAP_slice)
	@cd $$(@D) && MAG=$(ROOT)/$$< OUT=$(ROOT)/$$(@D) ONLY=taps TEMPLATE=slice TAP=$(ROOT)/$(LAYOUT_TAP_slice) \
	  $(MAGIC) $(ROOT)/scripts/drc_arrange.tcl </dev/null >arrange.out 2>&1; \
	  grep -h '^arrange' arrange.out; ! grep -q '^arrange: error' arrange.out
endef
$(foreach c,$(CELLS_slice),$(foreach f,strap_gap strap_at,$(eval $(call LAYOUT_retarget_fault,$c,$f))))

LAYOUT_PAIRS := $(sort $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$t/$(c))) $(TEMPLATE)/$(CELL))
$(foreach p,$(LAYOUT_PAIRS),$(eval $(call LAYOUT_rules,$(firstword $(subst /, ,$(p))),$(lastword $(subst /, ,$(p))))))

.PHONY: cell
cell: build/$(TEMPLATE)/$(CELL)/nemat_$(TEMPLATE)__$(CELL).mag

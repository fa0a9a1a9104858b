# views: Magic extraction with parasitics (ours and kit cells), per-cell LEF,
# the library LEF of each template and its committed copy in lib/<template>/.
# Each output is written under a temporary name and renamed when complete, so
# a failed step leaves the earlier output untouched.

KIT_MAG_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
LIB_FILES += $(foreach t,$(TEMPLATES),lib/$t/nemat_$t.lef)

.PHONY: pex lef
pex: $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),build/$t/$c/ext/nemat_$t__$c.pex.spice))
lef: $(foreach t,$(TEMPLATES),build/$t/lib/nemat_$t.lef)

# run a Magic stage script ($(1)) with environment settings ($(2)); its log
# goes to $(3); a stage that fails prints its error line and the log's name
views_magic = $(2) $(MAGIC) $(ROOT)/scripts/$(1) </dev/null >$(3) 2>&1; \
	rc=$$?; if [ $$rc -ne 0 ]; then \
	  echo "$(1): $$(grep -m1 ERROR $(3) || echo exit $$rc) ($(3))"; exit 1; fi

# a cell's extraction with C and R, and its LEF: $(1) template, $(2) cell
define views_cell
build/$(1)/$(2)/ext/nemat_$(1)__$(2).pex.spice: build/$(1)/$(2)/nemat_$(1)__$(2).mag scripts/extract_pex.tcl
	@mkdir -p $$(@D)
	@$$(call views_magic,extract_pex.tcl,PEX_MAG=$(ROOT)/$$< PEX_OUT=$(ROOT)/$$(@:.spice=.tmp.spice),$(ROOT)/$$(@D)/pex.log)
	@mv $$(@:.spice=.tmp.spice) $$@

build/$(1)/$(2)/nemat_$(1)__$(2).lef: build/$(1)/$(2)/nemat_$(1)__$(2).mag scripts/write_lef.tcl tcl/nemat/lef.tcl
	@$$(call views_magic,write_lef.tcl,LEF_MAG=$(ROOT)/$$< LEF_OUT=$(ROOT)/$$(@D)/lef.tmp.lef,$(ROOT)/$$(@D)/lef.log)
	@mv $$(@D)/lef.tmp.lef $$@
endef
$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(eval $(call views_cell,$t,$c))))

# a damaged copy's extraction with C and R (faults simulated by the bench):
# $(1) template, $(2) cell, $(3) fault
define views_fault
build/$(1)/$(2)/faults/$(3)/ext/nemat_$(1)__$(2).pex.spice: build/$(1)/$(2)/faults/$(3)/nemat_$(1)__$(2).mag scripts/extract_pex.tcl
	@mkdir -p $$(@D)
	@$$(call views_magic,extract_pex.tcl,PEX_MAG=$(ROOT)/$$< PEX_OUT=$(ROOT)/$$(@:.spice=.tmp.spice),$(ROOT)/$$(@D)/pex.log)
	@mv $$(@:.spice=.tmp.spice) $$@
endef
$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(foreach f,swap-$(CELL_SWAP_$c) $(addprefix cut-,$(CELL_CUTS_$c)),$(eval $(call views_fault,$t,$c,$f)))))

# a kit cell's extraction, the same way: build/kit/<kitcell>/ext/<kitcell>.pex.spice
build/kit/%.pex.spice: scripts/extract_pex.tcl
	@kc=$(notdir $*); mag=$(KIT_MAG_DIR)/$$kc.mag; \
	  if [ ! -d $(KIT_MAG_DIR) ]; then echo "views: nokit: no kit cells at $(KIT_MAG_DIR)"; exit 1; fi; \
	  if [ ! -f $$mag ]; then echo "views: no kit cell $$kc ($$mag)"; exit 1; fi; \
	  if [ "$(*D)" != "$$kc/ext" ]; then \
	    echo "views: kit extraction goes to build/kit/$$kc/ext/$$kc.pex.spice, not $@"; exit 1; fi; \
	  mkdir -p $(@D); \
	  $(call views_magic,extract_pex.tcl,PEX_MAG=$$mag PEX_OUT=$(ROOT)/$(@:.spice=.tmp.spice),$(ROOT)/$(@D)/pex.log)
	@mv $(@:.spice=.tmp.spice) $@

# a cell's reference where its description wires kit cells together
# (`reference`, CELL_REF_<cell> = nemat_ref__<cell>): one netlist of the kit
# cells' extractions and the subckt that wires them with our pins, and a LEF
# of their area (scripts/ref_netlist.tcl): $(1) cell
define views_ref
build/kit/$(CELL_REF_$(1))/ext/$(CELL_REF_$(1)).pex.spice build/kit/$(CELL_REF_$(1))/$(CELL_REF_$(1)).lef &: cells/$(1).tcl cells/$(1).cdl \
		scripts/ref_netlist.tcl $(foreach k,$(sort $(CELL_REFKITS_$(1))),build/kit/$k/ext/$k.pex.spice)
	@tclsh scripts/ref_netlist.tcl cells/$(1).tcl cells/$(1).cdl $(CHAR_KIT_LEF) build/kit/$(CELL_REF_$(1))/ext/$(CELL_REF_$(1)).pex.spice \
	  build/kit/$(CELL_REF_$(1))/$(CELL_REF_$(1)).lef $(foreach k,$(sort $(CELL_REFKITS_$(1))),build/kit/$k/ext/$k.pex.spice) >/dev/null
endef
$(foreach c,$(CELLS),$(if $(filter nemat_ref__%,$(CELL_REF_$c)),$(eval $(call views_ref,$c))))

# the library LEF of a template: the kit's header and one MACRO per cell
define views_lib
build/$(1)/lib/nemat_$(1).lef: $(foreach c,$(CELLS_$(1)),build/$(1)/$c/nemat_$(1)__$c.lef) scripts/assemble_lef.tcl tcl/nemat/lef.tcl
	@tclsh scripts/assemble_lef.tcl $$@ $$(filter %.lef,$$^)

lib/$(1)/nemat_$(1).lef: build/$(1)/lib/nemat_$(1).lef
	@mkdir -p $$(@D) && cp $$< $$@
endef
$(foreach t,$(TEMPLATES),$(eval $(call views_lib,$t)))

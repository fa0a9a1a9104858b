# char: characterisation of every cell of every template with ngspice (one
# session per cell and corner, one thread), the Liberty per template and
# corner, the Verilog models and their committed copies (the datasheets,
# against the kit cell or the row version, are in mk/datasheet.mk).
#   build/<T>/<cell>/char/<corner>/nemat_<T>__<cell>.char   (figures; run/ holds deck and log)
#   build/kit/<ref>/char/<corner>/<ref>.char                (the reference, CELL_REF_<cell>: the kit cell
#                                                            or nemat_ref__<cell>, same bench)
#   build/<T>/lib/nemat_<T>__<corner>.lib, build/<T>/lib/nemat_<T>.v
# Each corner is its own target, so make -j2 runs the two side by side.

# a cell's function (<output>=<Liberty expression>) and its nearest kit cell
# are CELL_FUNC_<cell> and CELL_KIT_<cell>, from its description (build/cells.mk)
# the corner of the datasheets' comparisons, and the Verilog's specify point (ns, pF)
CHAR_REPORT_CORNER := tt_025C_1v80
CHAR_V_SLEW := 0.1
CHAR_V_LOAD := 0.01

CHAR_PKG := tcl/nemat/nemat.tcl tcl/nemat/spice.tcl
CHAR_KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

LIB_FILES += $(foreach t,$(TEMPLATES),$(foreach k,$(CORNERS),lib/$t/nemat_$t__$k.lib) lib/$t/nemat_$t.v)

.PHONY: char liberty
char: $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(foreach k,$(CORNERS),build/$t/$c/char/$k/nemat_$t__$c.char)))
liberty: $(foreach t,$(TEMPLATES),$(foreach k,$(CORNERS),build/$t/lib/nemat_$t__$k.lib) build/$t/lib/nemat_$t.v)

# one cell of a template at one corner: $(1) template, $(2) cell, $(3) corner
define char_cell
build/$(1)/$(2)/char/$(3)/nemat_$(1)__$(2).char: build/$(1)/$(2)/ext/nemat_$(1)__$(2).pex.spice scripts/characterise.tcl $(CHAR_PKG)
	@mkdir -p $$(@D)
	@tclsh scripts/characterise.tcl $$< nemat_$(1)__$(2) '$(CELL_FUNC_$(2))' $(3) $$@ >$$(@D)/characterise.out
endef
$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(foreach k,$(CORNERS),$(eval $(call char_cell,$t,$c,$k)))))

# a row cell's reference at the report corner: its kit cell, or the kit
# cells its description wires together (CELL_REF_<cell>, mk/views.mk)
define char_kit_cell
build/kit/$(CELL_REF_$(1))/char/$(CHAR_REPORT_CORNER)/$(CELL_REF_$(1)).char: build/kit/$(CELL_REF_$(1))/ext/$(CELL_REF_$(1)).pex.spice scripts/characterise.tcl $(CHAR_PKG)
	@mkdir -p $$(@D)
	@tclsh scripts/characterise.tcl $$< $(CELL_REF_$(1)) '$(CELL_FUNC_$(1))' $(CHAR_REPORT_CORNER) $$@ >$$(@D)/characterise.out
endef
$(foreach c,$(CELLS_row),$(eval $(call char_kit_cell,$c)))

# the Liberty of a template at one corner, its Verilog, their committed copies:
# $(1) template
define char_lib
$(foreach k,$(CORNERS),build/$(1)/lib/nemat_$(1)__$(k).lib): build/$(1)/lib/nemat_$(1)__%.lib: \
		$(foreach c,$(CELLS_$(1)),build/$(1)/$c/char/%/nemat_$(1)__$c.char build/$(1)/$c/nemat_$(1)__$c.lef) \
		scripts/write_liberty.tcl tcl/nemat/liberty.tcl tcl/nemat/lef.tcl
	@tclsh scripts/write_liberty.tcl $$@ nemat_$(1)__$$* $$(foreach c,$(CELLS_$(1)),build/$(1)/$$c/char/$$*/nemat_$(1)__$$c.char build/$(1)/$$c/nemat_$(1)__$$c.lef) >/dev/null

build/$(1)/lib/nemat_$(1).v: build/$(1)/lib/nemat_$(1)__tt_025C_1v80.lib scripts/write_verilog.tcl tcl/nemat/verilog.tcl tcl/nemat/liberty.tcl
	@tclsh scripts/write_verilog.tcl $$@ $$< $(CHAR_V_SLEW) $(CHAR_V_LOAD) >/dev/null

$(foreach k,$(CORNERS),lib/$(1)/nemat_$(1)__$(k).lib) lib/$(1)/nemat_$(1).v: lib/$(1)/%: build/$(1)/lib/%
	@mkdir -p $$(@D) && cp $$< $$@
endef
$(foreach t,$(TEMPLATES),$(eval $(call char_lib,$t)))

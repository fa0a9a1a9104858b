# char: characterisation of the row cells with ngspice (one session per cell
# and corner, one thread), the Liberty per corner, the Verilog models, the
# cell reports against the kit, and their committed copies.
#   build/row/<cell>/char/<corner>/nemat_row__<cell>.char   (figures; run/ holds deck and log)
#   build/kit/<kitcell>/char/<corner>/<kitcell>.char        (the kit cell, same bench)
#   build/row/lib/nemat_row__<corner>.lib, build/row/lib/nemat_row.v
#   build/row/<cell>/report/<cell>.md and unmet.rows -> reports/<cell>.md, UNMET.md
# Each corner is its own target, so make -j2 runs the two side by side.

# a cell's function (<output>=<Liberty expression>) and its nearest kit cell
# are CELL_FUNC_<cell> and CELL_KIT_<cell>, from its description (build/cells.mk)
# the corner of the reports, and the Verilog's specify point (ns, pF)
CHAR_REPORT_CORNER := tt_025C_1v80
CHAR_V_SLEW := 0.1
CHAR_V_LOAD := 0.01

CHAR_PKG := tcl/nemat/nemat.tcl tcl/nemat/spice.tcl
CHAR_KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
CHAR_LIBS_row := $(foreach k,$(CORNERS),build/row/lib/nemat_row__$k.lib)

LIB_FILES += $(foreach k,$(CORNERS),lib/row/nemat_row__$k.lib) lib/row/nemat_row.v
REPORT_FILES += $(foreach c,$(CELLS_row),reports/$c.md)

.PHONY: char liberty
char: $(foreach c,$(CELLS_row),$(foreach k,$(CORNERS),build/row/$c/char/$k/nemat_row__$c.char))
liberty: $(CHAR_LIBS_row) build/row/lib/nemat_row.v

# one row cell at one corner
define char_row_cell
build/row/$(1)/char/$(2)/nemat_row__$(1).char: build/row/$(1)/ext/nemat_row__$(1).pex.spice scripts/characterise.tcl $(CHAR_PKG)
	@mkdir -p $$(@D)
	@tclsh scripts/characterise.tcl $$< nemat_row__$(1) '$(CELL_FUNC_$(1))' $(2) $$@ >$$(@D)/characterise.out
endef
$(foreach c,$(CELLS_row),$(foreach k,$(CORNERS),$(eval $(call char_row_cell,$c,$k))))

# a row cell's kit counterpart at the report corner
define char_kit_cell
build/kit/$(CELL_KIT_$(1))/char/$(CHAR_REPORT_CORNER)/$(CELL_KIT_$(1)).char: build/kit/$(CELL_KIT_$(1))/ext/$(CELL_KIT_$(1)).pex.spice scripts/characterise.tcl $(CHAR_PKG)
	@mkdir -p $$(@D)
	@tclsh scripts/characterise.tcl $$< $(CELL_KIT_$(1)) '$(CELL_FUNC_$(1))' $(CHAR_REPORT_CORNER) $$@ >$$(@D)/characterise.out
endef
$(foreach c,$(CELLS_row),$(eval $(call char_kit_cell,$c)))

# the Liberty of the row template at one corner
define char_lib
build/row/lib/nemat_row__$(1).lib: $(foreach c,$(CELLS_row),build/row/$c/char/$(1)/nemat_row__$c.char build/row/$c/nemat_row__$c.lef) scripts/write_liberty.tcl tcl/nemat/liberty.tcl
	@tclsh scripts/write_liberty.tcl $$@ nemat_row__$(1) $$(foreach c,$(CELLS_row),build/row/$$c/char/$(1)/nemat_row__$$c.char build/row/$$c/nemat_row__$$c.lef) >/dev/null
endef
$(foreach k,$(CORNERS),$(eval $(call char_lib,$k)))

build/row/lib/nemat_row.v: build/row/lib/nemat_row__tt_025C_1v80.lib scripts/write_verilog.tcl tcl/nemat/verilog.tcl tcl/nemat/liberty.tcl
	@tclsh scripts/write_verilog.tcl $@ $< $(CHAR_V_SLEW) $(CHAR_V_LOAD) >/dev/null

# a cell's report against its kit cell, and its UNMET rows
define char_report
build/row/$(1)/report/$(1).md: build/row/$(1)/char/$(CHAR_REPORT_CORNER)/nemat_row__$(1).char build/row/$(1)/nemat_row__$(1).lef build/kit/$(CELL_KIT_$(1))/char/$(CHAR_REPORT_CORNER)/$(CELL_KIT_$(1)).char scripts/report_cell.tcl tcl/nemat/liberty.tcl
	@tclsh scripts/report_cell.tcl $(1) row $$(word 1,$$^) $$(word 2,$$^) $$(word 3,$$^) $(CHAR_KIT_LEF) $$@ $$(@D)/unmet.rows >/dev/null

reports/$(1).md: build/row/$(1)/report/$(1).md scripts/update_unmet.tcl
	@mkdir -p $$(@D) && cp $$< $$@
	@tclsh scripts/update_unmet.tcl UNMET.md reports/$(1).md build/row/$(1)/report/unmet.rows >/dev/null
endef
$(foreach c,$(CELLS_row),$(eval $(call char_report,$c)))

# committed copies
$(foreach k,$(CORNERS),lib/row/nemat_row__$k.lib) lib/row/nemat_row.v: lib/row/%: build/row/lib/%
	@mkdir -p $(@D) && cp $< $@

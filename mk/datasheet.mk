# datasheet: one page per cell and template, datasheets/<T>/<cell>.md, and its
# layout picture beside it, datasheets/<T>/<cell>.png (nemat::datasheet):
#   build/<T>/<cell>/datasheet/compare.md, unmet.rows   against the reference
#       (scripts/report_cell.tcl): a row cell's reference (CELL_REF_<cell>:
#       its kit cell, or the kit cells its description wires together),
#       for another template the cell's row version, on the arcs its
#       description compares (CELL_COMPARE_<cell>)
#   build/<T>/<cell>/datasheet/<cell>.png   the layout (scripts/render_cell.py)
#   build/<T>/<cell>/datasheet/<cell>.md    the page (scripts/write_datasheet.tcl),
#       from the Liberty at the report corner, the LEF and compare.md
#   -> datasheets/<T>/<cell>.md and .png; each page's rows of UNMET.md are
#      rewritten from its unmet.rows by one recipe (unmet-rows), never by two
#      jobs at once
#   build/<T>/<cell>/bench/grid_<corner>/figures.txt   the independent bench
#       over the whole slew x load grid of the compared arcs (tests/bench/run_grid.tcl)
# Cells come from CELLS_<T>, templates from TEMPLATES.
DATASHEET_PKG := tcl/nemat/nemat.tcl tcl/nemat/datasheet.tcl tcl/nemat/liberty.tcl tcl/nemat/lef.tcl tcl/nemat/spice.tcl
DATASHEET_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
DATASHEET_WIDTH := 400

DATASHEET_PAIRS := $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$t/$c))
REPORT_FILES += $(foreach p,$(DATASHEET_PAIRS),datasheets/$p.md datasheets/$p.png) unmet-rows

.PHONY: datasheet unmet-rows
datasheet: $(foreach p,$(DATASHEET_PAIRS),build/$p/datasheet/$(notdir $p).md build/$p/datasheet/$(notdir $p).png)
bench: $(foreach p,$(DATASHEET_PAIRS),build/$p/bench/grid_$(CHAR_REPORT_CORNER)/figures.txt)

# a cell's reference at the report corner, characterisation and LEF: the kit
# cell for a row cell, the row version otherwise. $(1) template, $(2) cell
datasheet_ref_char = $(if $(filter row,$(1)),build/kit/$(CELL_REF_$(2))/char/$(CHAR_REPORT_CORNER)/$(CELL_REF_$(2)).char,build/row/$(2)/char/$(CHAR_REPORT_CORNER)/nemat_row__$(2).char)
datasheet_ref_lef = $(if $(filter row,$(1)),$(if $(filter nemat_ref__%,$(CELL_REF_$(2))),build/kit/$(CELL_REF_$(2))/$(CELL_REF_$(2)).lef,$(CHAR_KIT_LEF)),build/row/$(2)/nemat_row__$(2).lef)

# one cell of a template: $(1) template, $(2) cell
define datasheet_cell
build/$(1)/$(2)/datasheet/compare.md build/$(1)/$(2)/datasheet/unmet.rows &: build/$(1)/$(2)/char/$(CHAR_REPORT_CORNER)/nemat_$(1)__$(2).char \
		build/$(1)/$(2)/nemat_$(1)__$(2).lef $(call datasheet_ref_char,$(1),$(2)) $(filter build/%,$(call datasheet_ref_lef,$(1),$(2))) \
		scripts/report_cell.tcl $(DATASHEET_PKG)
	@mkdir -p $$(@D)
	@tclsh scripts/report_cell.tcl $(2) $(1) $$(word 1,$$^) $$(word 2,$$^) $$(word 3,$$^) $(call datasheet_ref_lef,$(1),$(2)) \
	  build/$(1)/$(2)/datasheet/compare.md build/$(1)/$(2)/datasheet/unmet.rows '$(CELL_COMPARE_$(2))' >/dev/null

build/$(1)/$(2)/datasheet/$(2).png: build/$(1)/$(2)/nemat_$(1)__$(2).gds scripts/render_cell.py
	@mkdir -p $$(@D)
	@$(PYTHON_EXE) scripts/render_cell.py $$< nemat_$(1)__$(2) $(DATASHEET_LYP) $(DATASHEET_WIDTH) $$@ >/dev/null

build/$(1)/$(2)/datasheet/$(2).md: build/$(1)/lib/nemat_$(1)__$(CHAR_REPORT_CORNER).lib build/$(1)/$(2)/nemat_$(1)__$(2).lef \
		build/$(1)/$(2)/datasheet/compare.md build/$(1)/$(2)/datasheet/$(2).png scripts/write_datasheet.tcl $(DATASHEET_PKG)
	@tclsh scripts/write_datasheet.tcl $(2) $(1) $$(word 1,$$^) $$(word 2,$$^) $$(word 3,$$^) $$@ '$(CELL_COMPARE_$(2))' >/dev/null

datasheets/$(1)/$(2).md: build/$(1)/$(2)/datasheet/$(2).md
	@mkdir -p $$(@D) && cp $$< $$@

datasheets/$(1)/$(2).png: build/$(1)/$(2)/datasheet/$(2).png
	@mkdir -p $$(@D) && cp $$< $$@

build/$(1)/$(2)/bench/grid_$(CHAR_REPORT_CORNER)/figures.txt: build/$(1)/$(2)/ext/nemat_$(1)__$(2).pex.spice $(BENCH_SRC) cells/$(2).tcl cells/$(2).cdl
	tclsh tests/bench/run_grid.tcl $$< nemat_$(1)__$(2) $(CHAR_REPORT_CORNER) $$(@D) -arcs '$(CELL_COMPARE_$(2))'
endef
$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(eval $(call datasheet_cell,$t,$c))))

# every page's rows of UNMET.md, one page after another
unmet-rows: $(foreach p,$(DATASHEET_PAIRS),datasheets/$p.md build/$p/datasheet/unmet.rows) scripts/update_unmet.tcl
	@$(foreach p,$(DATASHEET_PAIRS),tclsh scripts/update_unmet.tcl UNMET.md datasheets/$p.md build/$p/datasheet/unmet.rows >/dev/null && ) true

# Independent bench (tests/bench/): re-simulates Magic extractions with
# parasitics in ngspice, one session per netlist and corner, apart from the
# characteriser. Run folders, per row cell: build/row/<cell>/bench/<corner>/
# (ours, with the function probes through tests/cases/<cell>_vectors.txt and
# the A_N/B-swapped fault copy) and build/row/<cell>/bench/kit_<corner>/ (its
# nearest kit cell, CELL_KIT_<cell> from its description, on the same bench).
BENCH_SRC := $(wildcard tests/bench/*.tcl tests/bench/deck/*.sp)

.PHONY: bench
bench: $(foreach c,$(CELLS_row),$(foreach k,$(CORNERS),build/row/$c/bench/$k/figures.txt) \
	build/row/$c/bench/kit_tt_025C_1v80/figures.txt)

# one row cell: $(1) cell
define bench_row_cell
$(foreach k,$(CORNERS),build/row/$(1)/bench/$(k)/figures.txt): build/row/$(1)/bench/%/figures.txt: \
		build/row/$(1)/ext/nemat_row__$(1).pex.spice $(BENCH_SRC) tests/cases/$(1)_vectors.txt
	tclsh tests/bench/run_bench.tcl $$< nemat_row__$(1) $$* $$(@D) -func

$(foreach k,$(CORNERS),build/row/$(1)/bench/kit_$(k)/figures.txt): build/row/$(1)/bench/kit_%/figures.txt: \
		build/kit/$(CELL_KIT_$(1))/ext/$(CELL_KIT_$(1)).pex.spice $(BENCH_SRC)
	tclsh tests/bench/run_bench.tcl $$< $(CELL_KIT_$(1)) $$* $$(@D)
endef
$(foreach c,$(CELLS_row),$(eval $(call bench_row_cell,$c)))

# Independent bench (tests/bench/): re-simulates Magic extractions with
# parasitics in ngspice, one session per netlist and corner, apart from the
# characteriser. Run folders, per template and cell:
# build/<T>/<cell>/bench/<corner>/ (ours, with the function probes through
# tests/cases/<cell>_vectors.txt, a copy with the pins of CELL_SWAP_<cell>
# swapped (the first pair whose exchange changes the function) and the
# extraction of the layout with those labels exchanged),
# and for a row cell build/row/<cell>/bench/kit_<corner>/ (its reference,
# CELL_REF_<cell> from its description: its nearest kit cell, or the kit
# cells its `reference` wires together, on the same bench, with our
# description's function).
BENCH_SRC := $(wildcard tests/bench/*.tcl tests/bench/deck/*.sp)

.PHONY: bench
bench: $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(foreach k,$(CORNERS),build/$t/$c/bench/$k/figures.txt))) \
	$(foreach c,$(CELLS_row),build/row/$c/bench/kit_tt_025C_1v80/figures.txt)

# one cell of a template: $(1) template, $(2) cell
define bench_cell
$(foreach k,$(CORNERS),build/$(1)/$(2)/bench/$(k)/figures.txt): build/$(1)/$(2)/bench/%/figures.txt: \
		build/$(1)/$(2)/ext/nemat_$(1)__$(2).pex.spice $(BENCH_SRC) tests/cases/$(2)_vectors.txt cells/$(2).tcl cells/$(2).cdl \
		build/$(1)/$(2)/faults/swap-$(CELL_SWAP_$(2))/ext/nemat_$(1)__$(2).pex.spice \
		$(foreach n,$(CELL_CUTS_$(2)),build/$(1)/$(2)/faults/cut-$n/ext/nemat_$(1)__$(2).pex.spice)
	tclsh tests/bench/run_bench.tcl $$< nemat_$(1)__$(2) $$* $$(@D) -func build/$(1)/$(2)/faults/swap-$(CELL_SWAP_$(2))/ext/nemat_$(1)__$(2).pex.spice \
	  $(foreach n,$(CELL_CUTS_$(2)),-cut $n build/$(1)/$(2)/faults/cut-$n/ext/nemat_$(1)__$(2).pex.spice)
endef
$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS_$t),$(eval $(call bench_cell,$t,$c))))

# a row cell's kit cell on the same bench: $(1) cell
define bench_kit
$(foreach k,$(CORNERS),build/row/$(1)/bench/kit_$(k)/figures.txt): build/row/$(1)/bench/kit_%/figures.txt: \
		build/kit/$(CELL_REF_$(1))/ext/$(CELL_REF_$(1)).pex.spice $(BENCH_SRC) cells/$(1).tcl cells/$(1).cdl
	tclsh tests/bench/run_bench.tcl $$< $(CELL_REF_$(1)) $$* $$(@D) -desc $(1)
endef
$(foreach c,$(CELLS_row),$(eval $(call bench_kit,$c)))

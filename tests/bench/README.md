# Independent bench

Re-simulates Magic extractions (C and R) of and2b_1, in both templates
(`nemat_row__and2b_1`, `nemat_slice__and2b_1`), in ngspice, written apart from
the characteriser: its own decks (`deck/*.sp`, with their `.meas` lines), its
own Liberty reader (`libread.tcl`), no code shared with `tcl/nemat/` or
`scripts/`. It reads only the characteriser's outputs (Liberty, Verilog,
`datasheets/<template>/and2b_1.md`, `UNMET.md`). Its probes know and2b_1's
pins (A_N, B, X); a cell with other pins needs its own.

One ngspice session per netlist and corner (`run_bench.tcl`, make targets in
`mk/bench.mk`): `.lib` of `libs.tech/combined/sky130.lib.spice` with the
corner's section, the kit's `combined/spinit` settings and one thread in
`.spiceinit`. Every probe is its own copy of the cell with its own supplies,
so one `op` (leakage) and one `tran` (5 ps step limit) measure them all:

| probe | what | figures |
|---|---|---|
| arc | A_N (B=1) or B (A_N=0) rises then falls; ramp 0-100% = slew/0.6; at 100 ps/10 fF, 10 ps/100 fF, 1000 ps/0.5 fF | delay 50-50, transition 20-80, sense, energy |
| hidden | the same pin with the other at its controlling level (X holds), each slew | input-pin energy |
| cap | pin through 10 kohm from a 100 ps ramp, other pin non-controlling, 10 fF on X (the definition the Liberty header states) | linear C with the same 50% lag (closed-form RC ramp response) |
| capref | 1, 2, 4 fF through the same resistor | calibration, within 0.5% |
| leak | the four input states, operating point, gmin 1e-15 | power from VPWR and VPB |
| func | the cell, a copy of its netlist with A_N and B swapped, and the extraction of its layout with the A_N and B labels exchanged (the swap-A_N-B fault copy), through `tests/cases/<cell>_vectors.txt` (`gen_vectors.tcl`) | X after each vector |

`run_grid.tcl` runs the arc probe over the whole slew x load grid of the
main arc (A_N->X), for the datasheets' tables.

Energies: supply energy (VPWR and VPB) over the edge; an output edge's
internal energy less half C V^2 of the load and less the related pin's own
(hidden) energy for the same input edge and slew, which is the kit's split
(its and2b_1 Liberty agrees with it, not without the last term).

Checks: `tests/1-central/40_extraction_vs_icarus.tcl` (ngspice vs Icarus on the
Verilog model, `vsim.tcl`), `70_bench_liberty.tcl` (every Liberty entry type,
tolerances and their reasons in `libcheck.tcl`), `71_bench_datasheets.tcl`
(every datasheet figure and UNMET.md, `repcheck.tcl`). Each has damaged copies
that must be caught.

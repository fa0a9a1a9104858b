# Independent bench

Re-simulates Magic extractions (C and R) of our cells, in every template
(`nemat_<T>__<cell>`), and of their kit cells, in ngspice, written apart from
the characteriser: its own decks (`deck/*.sp`, with their `.meas` lines), its
own Liberty reader (`libread.tcl`), no code shared with `tcl/nemat/` or
`scripts/`. It reads only the characteriser's outputs (Liberty, Verilog,
`datasheets/<template>/<cell>.md`, `UNMET.md`) and the cell's description
and CDL: its signal inputs (the CDL's pins that a function reads, CDL order)
and its outputs with their functions (`function` of `cells/<cell>.tcl`). It
finds the arcs itself: per output and input, for each sense the input can
give the output, one state of the other inputs, as the Liberty header
states it: per input the fewest states, first in their order (first pin
slowest, 0 before 1), that give each (output, sense) once with every output
an edge moves there given in it (fa_1: one arc for each input to COUT, two
to SUM, in the first state giving each; cmpr42_1's X1: COUT+, SUM+ and
CARRY- in 0011, SUM- and CARRY+ in 0001).

One ngspice session per netlist and corner for the measurements
(`run_bench.tcl`, make targets in `mk/bench.mk`), and for our cells a second
for the function probes: `.lib` of `libs.tech/combined/sky130.lib.spice` with
the corner's section, the kit's `combined/spinit` settings and one thread in
`.spiceinit`. The measurement deck holds one copy of the cell, each input
driven from its own source through a resistor (a short but for the
capacitance probe) and each output loaded; its `.control` block runs every
probe in turn (`alterparam`, `reset`, then `tran` with a 5 ps step limit,
plus 0.2 ps per fF of the probe's largest load, as its output's transition
grows, as long as that probe needs, or `op`; `meas` lines from `deck/`; the
load's term moved fa_1's figures under 0.8%, its delays under 0.4%, and
took its run from 40 s to 24 s). The function
deck holds the cell and its damaged copies stepping through the vectors in
one transient, with a 50 ps step limit (it reads only settled levels). (One transient over a copy of the cell per probe, as before,
took 14 minutes for fa_1's extraction; the figures agree within 1%, the
largest differences on the smallest values, inside every tolerance.)

| probe | what | figures |
|---|---|---|
| event (arc) | an input rises then falls in an arc's side state; ramp 0-100% = slew/0.6; its output at 100 ps/10 fF, 10 ps/100 fF, 1000 ps/0.5 fF, the other outputs at 0.5 fF (the Liberty header's reference load); where the edge moves several outputs, also every output at 0.5 fF | delay 50-50, transition 20-80, sense and level of every output, supply energy |
| hidden | an input toggling in the first state that holds every output (every output at 0.5 fF), each slew; none where no state does (fa_1's inputs) | input-pin energy |
| cap | input through 10 kohm from a 100 ps ramp, the other inputs in its first state that moves an output, every output 10 fF (the definition the Liberty header states) | linear C with the same 50% lag (closed-form RC ramp response) |
| capref | 1, 2, 4, 8 fF through the same resistor | calibration, within 0.5% |
| leak | every input state, operating point, gmin 1e-15 | power from VPWR and VPB, every output's level |
| func | the cell, a copy of its netlist with the first pair of pins swapped whose exchange changes the function (inputs first, then outputs: and2b_1 A_N and B; fa_1's inputs are symmetric, so COUT and SUM), and the extraction of its layout with those labels exchanged (the `swap-<p1>-<p2>` fault copy), through `tests/cases/<cell>_vectors.txt` (`gen_vectors.tcl`) | every output after each vector |

`run_grid.tcl` runs the event probe over the whole slew x load grid of the
arcs a datasheet shows (the description's `compare`), for its tables.

Energies: supply energy (VPWR and VPB) over the edge; an output edge's
internal energy less half C V^2 of its load and less the related pin's own
(hidden) energy for the same input edge and slew, which is the kit's split
(its and2b_1 Liberty agrees with it, not without the last term). Where one
input edge moves k outputs (fa_1's SUM and COUT), each arc takes its own
load's part and 1/k of the edge's internal energy with every output at the
reference load, as the Liberty header states; and the bench checks the
whole (`sum`): the arcs of the outputs an edge moves (one at the point's
load, the others at the reference) plus the pin's power add up to the
edge's internal energy, nothing dropped and nothing counted twice.

Checks: `tests/1-central/40_extraction_vs_icarus.tcl` (ngspice vs Icarus on the
Verilog model, `vsim.tcl`), `70_bench_liberty.tcl` (every Liberty entry type,
tolerances and their reasons in `libcheck.tcl`), `71_bench_datasheets.tcl`
(every datasheet figure and UNMET.md, `repcheck.tcl`). Each has damaged copies
that must be caught.

# nemat

Standard cells for SKY130 (sky130A), painted by script in Magic 8.3 by the Tcl
package `nemat`, in two templates from one description per cell: `row` (abuts
sky130_fd_sc_hd) and `slice` (pitch-matched datapath bit slices). Every cell is
signed off in both templates in Magic and KLayout DRC, netgen LVS against a
hand-written CDL, ngspice on the Magic extraction, and (row) in a routed
OpenROAD block, and compared with the kit's nearest cell (row) or its row
version (slice).

## The two templates

- `row`: 2.72 um high, a whole number of 0.46 um sites (the compacted length
  rounded up), met1 rails 0.48 um, pins on li1 each over a crossing of the
  platform's li1 tracks (x 0.23 + 0.46k, y 0.17 + 0.34k) with room for an mcon
  (an input that the cell itself runs on met1, as fa_1's A, B and CIN, is a
  pin on both li1 and that met1),
  pfet_01v8_hvt / nfet_01v8, areaid.standardc, kit tap cells beside it.
- `slice`: a bit slice P = 2.72 um wide, 8 met1 pitches of 0.34 um. P is the
  row's own cross-section: a slice cell is the row cell turned a quarter
  (reflected about its anti-diagonal, x = P - v, y = length - u: its columns
  follow one another along the strip, and every pair of shapes keeps the
  diagonal it has in the row, so Magic's cifoutput bridges npc between poly
  contacts as it does in the row; a plain quarter turn left npc.2 gaps in
  fa_1 that the kit's deck found), so every cell whose CDL
  widths fit a row (the central cells all must) fits the slice, and 2.72 um is
  the smallest pitch that does: a datapath's height is P times its bits. The
  row's rails become vertical met1 straps 0.48 um wide centred on the strip's
  long edges (VPWR at x = 0, VGND at x = P), shared with the neighbouring bit,
  which is mirrored about the shared edge so that nwell meets nwell. No site:
  each cell is exactly P wide and as long as the compactor makes it, and
  cells stack along the strip with straps and wells running on. Well ties
  come from the slice's own tap cell (`nemat_slice__tap`, 0.46 um long,
  n-tap under VPWR and p-tap under VGND, each reaching half a diff/tap.3
  from its ends as a cell's diffusion does): a slice tap cell at least every 15.0 um
  of strip, the latch-up distance of LU.2 and LU.3 in the tech file. Each
  slice cell ships as a macro LEF (CLASS BLOCK, power pins on the straps,
  signal pins on li1, OBS).

One description draws into either template: `nemat::retarget` places the
drawing (as it is for a row, turned and reflected for a slice; rails to straps, wells
against their straps) and the template core compacts it with
`nemat::compact`, a 1-D constraint graph along the columns: positions of
column parts, contact columns, poly contacts, route segments across the
axis, pin pads and cell ends, joined by minimum distances from the rule table
(spacing, enclosure, extension, gate to contact; corner to corner where
shapes stand apart across the axis) between shapes whose extents across the
axis overlap, solved by longest path. In a row, each signal pin reaches a
li1 track crossing near it: the choice of crossings that gives the shortest
cell, over every combination up to 64 of them, else the pins added one at a
time at their best crossing and then changed one at a time, at most three
passes (limits by count). The build prints the critical path as the chain of
rules that bind; an infeasible set is one line naming its items.

## The two commands

On a fresh machine with the tools of `scripts/setup.sh` on PATH and the kit at
`$PDK_ROOT` (default /opt/pdk), from the root of a clone:

    make lib     # builds every cell and view into build/, refreshes lib/, datasheets/ and UNMET.md
    make test    # rebuilds from source into build/ and runs every check

Test command: `make test`

`make test` ends with the line `N passed, N failed`. It runs in stages, the
central cells and the routed block first, then sequential cells with their
Liberty arcs, then every other cell, and stops at the first stage that fails.
Both commands first run `scripts/setup.sh`, on every run, which installs any
missing Debian package (after `apt-get update`) and checks the tools and the
kit at `$PDK_ROOT` (so a changed `PDK_ROOT` is seen); with no kit they stop at
one `nokit` line. `.ci/run` prints `UNMET.md` (figures not yet met) and then
runs the test command above.

One check alone, from a fresh shell at the root of a clone:

    tclsh tests/run.tcl '<glob>'      # e.g. '30_*' or '*lvs*'

The runner takes `PDK_ROOT`, `PDK`, `FLOW_HOME` and `PYTHON_EXE` from the
environment, else the Makefile's defaults (`/opt/pdk`, `sky130A`,
`/opt/orfs/flow`, `/opt/eda/bin/python3`), builds what the check needs with
make, and with no kit prints one `nokit` line and runs nothing.

`make -j2 lib` runs the two characterisation corners side by side. `make lib`
also rewrites each cell's rows of `UNMET.md` from its datasheet.

Parts on their own (each a file target under `build/`, so any check can ask
for what it needs):

| command | writes |
|---|---|
| `make cell CELL=and2b_1 TEMPLATE=slice` | `build/slice/and2b_1/nemat_slice__and2b_1.{mag,gds}` (and its critical path) |
| `make pex`, `make lef` | extraction with C and R (`build/<T>/<cell>/ext/*.pex.spice`), cell and library LEF |
| `make build/kit/<kitcell>/ext/<kitcell>.pex.spice` | a kit cell extracted the same way, to compare on one bench |
| `make char`, `make liberty` | ngspice characterisation of every cell of both templates at both corners; Liberty and Verilog in `build/<T>/lib/` |
| `make bench` | the independent bench (`tests/bench/`) on ours and the kit's cell, and over each datasheet's slew x load grid |
| `make datasheet` | each cell's datasheet and layout picture in `build/<T>/<cell>/datasheet/<cell>.{md,png}` |
| `make block` | the routed block `mult8` (`block/mult8/`): its Verilog, the flow and its sign-off in `build/block/mult8/`, ending with its summary |

## Cells

Adding a cell is adding two files, `cells/<cell>.tcl` (the description) and
`cells/<cell>.cdl` (its hand-written schematic): nothing in the Makefile or
`mk/` names a cell. The cell list, each output's Liberty function (the
description's `function`, e.g. `function {X (!A_N&B)}`, or for two outputs
`function {COUT ((A&B)|(A&CIN)|(B&CIN)) SUM (A^B^CIN)}`), the nearest kit
cell its datasheet compares with (`kit sky130_fd_sc_hd__and2b_1`) and the
arcs it compares, input then output (`compare {A SUM CIN COUT}`; by default
the first input to the first output) are read from the descriptions into
`build/cells.mk` by `scripts/cells_mk.tcl`. A cell the kit has no match
for is compared with kit cells wired together, its description's
`reference` (cmpr42_1: `reference {cells {fa_a {sky130_fd_sc_hd__fa_1 {A X1
B X2 CIN X3 COUT COUT SUM S1}} fa_b {sky130_fd_sc_hd__fa_1 {A S1 B X4 CIN
CIN COUT CARRY SUM SUM}}}}`, two full adders in series): `nemat_ref__<cell>`,
one netlist of the kit cells' Magic extractions wired with our pins and a
LEF of their area side by side (`scripts/ref_netlist.tcl`), characterised,
benched and compared like a kit cell. A
description key the template does not know (`lil` for `li1`) and a malformed
CDL line (a missing terminal, a bad number, a device model our templates do
not draw) stop the build with one line naming the file, the item or line,
and what is wrong, before anything is drawn.

| cell | template | size | function | compared with |
|---|---|---|---|---|
| and2b_1 | row | 6 sites, 2.76 x 2.72 um | X = !A_N & B (inverter, NAND2, inverter) | sky130_fd_sc_hd__and2b_1 (6 sites) |
| and2b_1 | slice | 2.72 x 2.75 um | the same | its row version |
| fa_1 | row | 17 sites, 7.82 x 2.72 um | COUT = majority(A, B, CIN), SUM = A ^ B ^ CIN (28-transistor mirror adder) | sky130_fd_sc_hd__fa_1 (16 sites) |
| fa_1 | slice | 2.72 x 7.79 um | the same | its row version |
| ha_1 | row | 10 sites, 4.60 x 2.72 um | COUT = A & B, SUM = A ^ B (NAND2, OAI21, two inverters: 14 transistors) | sky130_fd_sc_hd__ha_1 (10 sites) |
| ha_1 | slice | 2.72 x 4.435 um | the same | its row version |
| cmpr42_1 | row | 34 sites, 15.64 x 2.72 um | COUT = majority(X1, X2, X3), S1 = X1 ^ X2 ^ X3, CARRY = majority(S1, X4, CIN), SUM = S1 ^ X4 ^ CIN (two mirror adders in series, 56 transistors) | two sky130_fd_sc_hd__fa_1 in series (32 sites) |
| cmpr42_1 | slice | 2.72 x 15.26 um | the same | its row version |

Each cell has a one-page datasheet, `datasheets/<template>/<cell>.md`, with a
picture of its layout beside it (`<cell>.png`, KLayout with the kit's layer
properties): functions and truth table (every output), pins, size, the
compared arcs' tables at tt (a non-unate pair, such as a sum's, as its
positive and negative Liberty groups, `A->SUM+` and `A->SUM-`), energy per
output edge, leakage per input state, and its figures against the kit cell
(a row cell; both Magic-extracted and run on one bench) or against its row
version (a slice: area and the compared arcs' delays). Figures not yet met
are rows of `UNMET.md`, each naming its datasheet.

Liberty: per output and input one timing group, or for a non-unate output
(a sum) one positive_unate and one negative_unate group, each measured in
one state of the other inputs: per input the fewest states, first in their
order, that give each of its (output, sense) pairs once with every output an
edge moves there measured in it (for a full adder, the first state giving
each; for cmpr42_1's X1, 0011 for COUT+, SUM+ and CARRY- and 0001 for SUM-
and CARRY+), so that the groups of each measured edge share its energy; a
group carries its state as `when` and `sdf_cond` where its output is
non-unate in the input or the state is not the first that switches it;
internal power per group. The energy of an input
edge is carried once: by the input pin's internal power where a state of
the other inputs holds every output (and2b_1), otherwise (every input of a
full adder) all of it by the output groups, an edge that moves k outputs
split into each output's own load-dependent part plus 1/k of the rest at
the reference load (0.5 fF); the Liberty header states it, and the bench
checks that the groups of each such edge add up to its energy. The Verilog
models carry a conditional path per sensitising state for a non-unate arc
and drop their specify blocks (and unused supply nets) under `FUNCTIONAL`,
as the kit's models do.

## Sign-off, per cell

- Magic DRC (full style) and the kit's KLayout deck (`sky130A_mr.drc`, feol,
  beol, offgrid) report 0 on the cell between tap cells and in an abutment
  array: a row cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1` and in tap,
  kit cell, cell, mirrored cell, cell, mirrored kit cell, tap (its nearest kit
  cell on both sides), with a tap cell between two of them where the run
  between taps would pass twice the latch-up distance less a tap (fa_1: after
  the mirrored cell); a slice cell between slice tap cells and in
  two bits mirrored about their shared VPWR strap, three cells stacked in
  each, tap cells included, with a tap cell between two of them where the
  run would pass twice the latch-up distance less a tap, as in the row
  (cmpr42_1: after each cell, its ends then checked against the taps'
  diffusion). The slice's frame, straps, wells and tap cell are
  checked from its layout; three stacked cells without tap cells fail the
  latch-up rules.
- The compactor's output holds every constraint as the rule table gives it;
  its length is the longest path; each binding edge of the critical path one
  grid step shorter fails Magic's DRC on that rule, and the KLayout deck
  where the deck has it (it has no licon.5a or licon.11 check).
- netgen LVS of Magic's extraction against the hand-written CDL matches
  uniquely with no property errors, and the pin order equals the CDL's; each
  LVS fault is caught as its own finding (a cut node as a mismatch, swapped
  labels as failed pin matching, a swapped port order as the order itself).
- ngspice on the extraction with parasitics gives the Verilog model's value
  (Icarus) for every input state and single-input transition at
  tt_025C_1v80 and ss_100C_1v60.
- The GDS frame (nwell, nsdm, psdm, hvtp, areaid.standardc) sits on the cell box as in its kit cell's GDS.
- A KLayout XOR of diff, poly, li1 and met1, in all eight orientations,
  finds the cell equal to no kit cell of its footprint (a slice cell: of the
  kit cells within one site of it).
- The committed LEF equals the regenerated one, each committed Liberty figure
  lies within 1% (or 0.5 ps) of it, the Verilog delays are the Liberty's, and
  every LEF pin lies on a layout label of its name.
- Every signal pin of a row cell in its LEF covers a crossing of the
  platform's li1 tracks (read from the flow's make_tracks.tcl) with room for
  an mcon.
- Liberty area = LEF SIZE, limits within the characterised grid; pg_pins,
  supply pins and Verilog port order as the kit cell's.
- OpenSTA reads each Liberty; Yosys reads the Verilog with `read_slang
  -DFUNCTIONAL` (every output its function in every state) and the Liberty
  with `read_liberty -lib` beside the kit's (`hierarchy -check` clean).
- The independent bench (`tests/bench/`, its own decks and Liberty reader)
  checks every Liberty entry type and every datasheet figure.
- Each committed datasheet equals the regenerated one within the Liberty
  tolerances, its picture byte for byte (KLayout renders deterministically
  here), and `UNMET.md` has exactly one row per figure not met.
- The block `mult8` (`block/mult8/`), an 8x8 unsigned multiplier p = a*b
  registered in and out (p follows a and b by two rising clock edges), is
  placed and routed by the OpenROAD flow with a fixed seed and passes
  KLayout and Magic DRC, Magic+netgen LVS and sign-off STA with OpenRCX
  parasitics at both corners against its spec (`block/mult8/spec.tcl`), and
  Icarus runs the flow's final netlist with our Verilog models and the kit's
  for all 65,536 operand pairs. Its structural Verilog is never written by
  hand: `scripts/gen_mult8.tcl` writes it from the row cell list into
  `build/block/mult8/mult8.v` (flat, one explicit instance a line). Inside:
  64 partial products by `nemat_row__and2b_1` (X = !A_N & B, A_N from the
  a register's Q_N), a Dadda tree over the partial products' columns of
  4:2 compressors (`nemat_row__cmpr42_1`: COUT goes to the next column's
  CIN or X4, which COUT does not read, so no carry ripples through the
  compressors of a stage) with full and half adders (`nemat_row__fa_1`,
  `nemat_row__ha_1`) where a column needs them, stage targets 4 then 2
  rows, and a final ripple of half and full adders over the two rows left.
  A logic cell is ours when the library has it and the kit's cell of the
  same name and pins otherwise (the kit has no 4:2 compressor: without
  cmpr42_1 the tree is of full adders); the kit cells it uses:
  `sky130_fd_sc_hd__dfxbp_1` (the a register, its Q_N feeding A_N),
  `sky130_fd_sc_hd__dfxtp_1` (the b and p registers); the
  flow adds kit cells of its own: `sky130_fd_sc_hd__clkdlybuf4s50_1` (the
  port buffers), `sky130_fd_sc_hd__clkbuf_8` and `_1` (the clock tree),
  `sky130_fd_sc_hd__tapvpwrvgnd_1` and `sky130_fd_sc_hd__fill_1/2/4/8`. The
  clock is 15.0 ns (the spec's), which both corners close with margin. The
  flow takes every row cell's GDS and marks every row cell don't-touch from
  the cell list (`NEMAT_ROW_CELLS`, which `mk/block.mk` passes), and the
  block must use every row cell of the library. `make block` ends with the
  summary `build/block/mult8/summary.txt`: cells (ours against the kit's, by
  type), utilisation, setup and hold slack at both corners.
- Fault checks damage copies in `build/` (a spacing under its rule, a removed
  contact, swapped labels, a moved LEF pin, a halved Liberty delay, the
  slice's straps one grid step under met1.2 apart from the retargeter, A_N
  labelled B on the slice cell, in the multiplier's final netlist the nets
  of two adder inputs of different weights exchanged and one fa_1's COUT and
  SUM exchanged, ...) and each must be caught.

## Tools

Magic 8.3 with the kit's sky130A tech file, netgen, KLayout (its Python module
for the XOR and GDS pin layers), ngspice with the kit's combined model library,
Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd),
OpenROAD's OpenRCX and OpenSTA. Every package the requirements name is served
on this machine; none is replaced.

## Tree

| path | what |
|---|---|
| `tcl/nemat/` | the package: one file a part, each a namespace `nemat::<part>` (rules, paint, compact, template, retarget, lef, spice, liberty, verilog, datasheet) |
| `cells/<cell>.tcl`, `cells/<cell>.cdl` | a cell's Tcl description (function, nearest kit cell, columns in Euler order with their jogs, widths, breaks, routes, pins; positions along the columns are only hints of order, the compactor places them; coordinates across use `rule(<name>)` and the template's anchors, so it holds no rule value and nothing template-specific) and its hand-written schematic |
| `lib/<template>/` | committed views: LEF, Liberty per corner, Verilog |
| `datasheets/<template>/` | committed datasheets, one page and one layout picture per cell |
| `mk/*.mk` | Makefile fragments, one per part of the flow |
| `scripts/` | small scripts named for what they do: a Magic, netgen, OpenROAD or KLayout stage each (`build_cell`, `extract_*`, `drc_*`, `lvs_*`, `write_lef`, `characterise`, `block_*`); each decides pass or fail from what its tool printed |
| `block/<block>/` | a routed OpenROAD block: its one spec file (`spec.tcl`), SDC, flow config, post-synthesis script; its structural Verilog is written by `scripts/gen_<block>.tcl` into `build/block/<block>/` |
| `tests/<stage>/NN_*.{tcl,sh,py}` | checks, run in order by `tests/run.tcl` |
| `tests/bench/` | the independent bench: its own ngspice decks, `.meas` lines and Liberty reader, sharing no code with the characteriser |
| `tests/cases/`, `tests/fixtures/` | test inputs we write, and files taken from elsewhere |
| `UNMET.md` | every figure not yet met; CI prints it |

Generated files go to `build/<template>/<cell>/...` (one run folder per cell),
never committed; nor are GDS, extraction output, waveforms or routed results.

## Writing a check

A test prints one line per case, `ok <case>` or
`FAIL <case>: <what failed> (<where>)`, and exits non-zero if any case failed
(`tests/lib/testlib.tcl` has `ok`, `fail`, `check`, `need`, `done`). The tools
exit 0 whatever they find, so each check decides from what the tool printed or
wrote, and each fault check damages a copy and must see the check fail.

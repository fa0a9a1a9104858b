# Runs the independent bench over the whole Liberty grid for the arcs a
# datasheet shows (-arcs, the description's compare pairs as
# CELL_COMPARE_<cell> gives them, 'A:SUM CIN:COUT'; default the first input
# to the first output): each arc's input rising then falling in the arc's
# side state, at every input slew (10, 100, 1000 ps) and load (0.5, 10,
# 100 fF), with the pins' own (hidden) energy probes and the capacitance and
# leakage probes, in one ngspice session (bench.tcl, its decks and settings
# unchanged otherwise). Writes <outdir>/figures.txt like run_bench.tcl; the
# datasheets' tables are checked against it (repcheck.tcl, test 71).
# usage: tclsh tests/bench/run_grid.tcl NETLIST CELL CORNER OUTDIR ?-desc DESC? ?-arcs PAIRS?
source [file join [file dirname [info script]] bench.tcl]
if {[llength $argv] < 4} { puts stderr "usage: run_grid.tcl NETLIST CELL CORNER OUTDIR ?-desc DESC? ?-arcs PAIRS?"; exit 2 }
lassign $argv netlist cell corner outdir
set opts [dict merge {-desc "" -arcs ""} [lrange $argv 4 end]]
set netlist [file normalize $netlist]
set outdir [file normalize $outdir]
# the grid, in the bench's own numbers: 20-80% slew (s) x load (F)
set bench::points {}
foreach s {10e-12 100e-12 1000e-12} { foreach l {0.5e-15 10e-15 100e-15} { lappend bench::points [list $s $l] } }
if {[catch {
    set desc [dict get $opts -desc]
    if {$desc eq ""} { set desc [bench::desc_of $cell] }
    bench::use $desc
    set pairs [lmap w [dict get $opts -arcs] {split $w :}]
    if {![llength $pairs]} { set pairs [list [list [lindex $bench::inputs 0] [lindex [dict keys $bench::outputs] 0]]] }
    set bench::only [lmap p $pairs {join $p " "}]
    if {[bench::transistors $netlist $cell] == 0} { error "$netlist: subckt $cell has no transistors" }
    file mkdir $outdir
    file delete [file join $outdir figures.txt]
    bench::simulate $outdir $netlist $cell $corner
} err]} {
    puts stderr "run_grid: $cell at $corner: $err"
    exit 1
}

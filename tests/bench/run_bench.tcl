# Runs the independent bench once: one ngspice session for one netlist at one
# corner, every probe in it, and writes <outdir>/figures.txt (SI units).
# With -func (one of our cells, nemat_<T>__<cell> of any template), also
# steps the cell and a copy with A_N and B swapped (a fault that must be
# caught) through tests/cases/<cell>_vectors.txt.
# usage: tclsh tests/bench/run_bench.tcl NETLIST CELL CORNER OUTDIR ?-func?
source [file join [file dirname [info script]] bench.tcl]
if {[llength $argv] < 4} { puts stderr "usage: run_bench.tcl NETLIST CELL CORNER OUTDIR ?-func?"; exit 2 }
lassign $argv netlist cell corner outdir func
set netlist [file normalize $netlist]
set outdir [file normalize $outdir]
if {[catch {
    if {[bench::transistors $netlist $cell] == 0} { error "$netlist: subckt $cell has no transistors" }
    file mkdir $outdir
    file delete [file join $outdir figures.txt]
    set opts {}
    if {$func eq "-func"} {
        set vectors [bench::vectors_file $cell]
        set fault [file join $outdir ${cell}__swapAB.spice]
        bench::swap_nodes $netlist $fault $cell ${cell}__swapAB A_N B
        set opts [list funcs [list [list $netlist $cell] [list $fault ${cell}__swapAB]] vectors $vectors]
    }
    bench::simulate $outdir $netlist $cell $corner {*}$opts
} err]} {
    puts stderr "run_bench: $cell at $corner: $err"
    exit 1
}

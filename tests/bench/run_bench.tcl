# Runs the independent bench once: one ngspice session for one netlist at one
# corner, every probe in it, and writes <outdir>/figures.txt (SI units).
# With -func (one of our cells, nemat_<T>__<cell> of any template), also
# steps the cell and a copy with A_N and B swapped (a fault that must be
# caught) through tests/cases/<cell>_vectors.txt.
# With -func LABELS, LABELS is the extraction of a copy of the layout with
# the A_N and B labels exchanged (a fault that must be caught too), stepped
# through the same vectors as <cell>__labels.
# usage: tclsh tests/bench/run_bench.tcl NETLIST CELL CORNER OUTDIR ?-func ?LABELS??
source [file join [file dirname [info script]] bench.tcl]
if {[llength $argv] < 4} { puts stderr "usage: run_bench.tcl NETLIST CELL CORNER OUTDIR ?-func ?LABELS??"; exit 2 }
lassign $argv netlist cell corner outdir func labels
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
        set funcs [list [list $netlist $cell] [list $fault ${cell}__swapAB]]
        if {$labels ne ""} {
            # the labels fault as its own subckt (renamed; no node exchanged)
            set lab [file join $outdir ${cell}__labels.spice]
            bench::swap_nodes [file normalize $labels] $lab $cell ${cell}__labels A_N A_N
            lappend funcs [list $lab ${cell}__labels]
        }
        set opts [list funcs $funcs vectors $vectors]
    }
    bench::simulate $outdir $netlist $cell $corner {*}$opts
} err]} {
    puts stderr "run_bench: $cell at $corner: $err"
    exit 1
}

# Runs the independent bench once: one ngspice session for one netlist at one
# corner, every probe in it, and writes <outdir>/figures.txt (SI units).
# The cell's inputs and functions come from the description -desc names
# (cells/<desc>.tcl and .cdl; by default the <cell> of nemat_<T>__<cell>; a
# kit cell gives the description of ours it stands beside).
# With -func (one of our cells), also steps the cell and a copy with the
# first pair of pins whose exchange changes the function swapped (a fault
# that must be caught; and2b_1: A_N and B, fa_1: COUT and SUM) through
# tests/cases/<desc>_vectors.txt. With -func LABELS, LABELS is the
# extraction of a copy of the layout with those two labels exchanged (a
# fault that must be caught too), stepped through the same vectors as
# <cell>__labels. Each -cut NODE COPY (after -func) is the extraction of a
# copy of the layout with that node cut in two (a fault that must be caught
# too), stepped as <cell>__cut_<NODE>.
# usage: tclsh tests/bench/run_bench.tcl NETLIST CELL CORNER OUTDIR ?-desc DESC? ?-func ?LABELS?? ?-cut NODE COPY ...?
source [file join [file dirname [info script]] bench.tcl]
if {[llength $argv] < 4} { puts stderr "usage: run_bench.tcl NETLIST CELL CORNER OUTDIR ?-desc DESC? ?-func ?LABELS?? ?-cut NODE COPY ...?"; exit 2 }
lassign $argv netlist cell corner outdir
set rest [lrange $argv 4 end]
set desc ""; set func 0; set labels ""; set cuts {}
while {[llength $rest]} {
    set rest [lassign $rest opt]
    switch -- $opt {
        -desc { set rest [lassign $rest desc] }
        -cut { set rest [lassign $rest node copy]; lappend cuts $node $copy }
        -func { set func 1; if {[llength $rest] && [string index [lindex $rest 0] 0] ne "-"} { set rest [lassign $rest labels] } }
        default { puts stderr "run_bench: unknown option $opt"; exit 2 }
    }
}
set netlist [file normalize $netlist]
set outdir [file normalize $outdir]
if {[catch {
    if {$desc eq ""} { set desc [bench::desc_of $cell] }
    bench::use $desc
    if {[bench::transistors $netlist $cell] == 0} { error "$netlist: subckt $cell has no transistors" }
    file mkdir $outdir
    file delete [file join $outdir figures.txt]
    set opts {}
    if {$func} {
        set vectors [bench::vectors_file $desc]
        lassign [bench::swap_pair] a b
        set fault [file join $outdir ${cell}__swap.spice]
        bench::swap_nodes $netlist $fault $cell ${cell}__swap $a $b
        set funcs [list [list $netlist $cell] [list $fault ${cell}__swap]]
        if {$labels ne ""} {
            # the labels fault as its own subckt (renamed; no node exchanged)
            set lab [file join $outdir ${cell}__labels.spice]
            bench::swap_nodes [file normalize $labels] $lab $cell ${cell}__labels $a $a
            lappend funcs [list $lab ${cell}__labels]
        }
        foreach {node copy} $cuts {
            # a cut-node fault as its own subckt (renamed; no node exchanged)
            set cut [file join $outdir ${cell}__cut_$node.spice]
            bench::swap_nodes [file normalize $copy] $cut $cell ${cell}__cut_$node $a $a
            lappend funcs [list $cut ${cell}__cut_$node]
        }
        set opts [list funcs $funcs vectors $vectors]
    }
    bench::simulate $outdir $netlist $cell $corner {*}$opts
} err]} {
    puts stderr "run_bench: $cell at $corner: $err"
    exit 1
}

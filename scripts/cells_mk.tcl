# Write the cell list and each cell's facts, read from the descriptions
# (cells/<cell>.tcl), as a Makefile fragment that the Makefile includes:
#   CELLS := <cell> ...                 every description, sorted
#   CELL_FUNC_<cell> := <out>=<expr>    each output's Liberty function
#   CELL_KIT_<cell> := <kit cell>       the nearest sky130_fd_sc_hd cell
#   CELL_REF_<cell> := <name>           what its datasheet compares it with:
#                                       the kit cell, or nemat_ref__<cell>
#                                       (its description's `reference`: kit
#                                       cells wired together)
#   CELL_REFKITS_<cell> := <kit cell> ... the kit cells of that reference,
#                                       one per instance
#   CELL_COMPARE_<cell> := <in>:<out> ... the arcs its datasheet compares
#                                       (the description's `compare`)
#   CELL_INPUTS_<cell> := <pin> ...     the signal inputs its function reads,
#                                       in CDL order
#   CELL_NODES_<cell> := <net> ...      the CDL's nets that are not pins
#                                       (the nodes a fault check may cut)
#   CELL_SWAP_<cell> := <p1>-<p2>       the first two signal pins (inputs,
#                                       then outputs, CDL order) whose labels
#                                       exchanged change the function: the
#                                       layout fault the function checks catch
#   CELL_CUTS_<cell> := <node> ...      the nodes whose cut LVS and the
#                                       extracted function check must catch
#                                       (the description's `cuts`)
# Adding a cell is adding cells/<cell>.tcl and cells/<cell>.cdl: nothing
# names a cell in the Makefile or mk/. A bad description gives one line
# naming its file and item, and the earlier fragment stays as it was.
# usage: tclsh scripts/cells_mk.tcl <out.mk> <cells/x.tcl>...
package require nemat

# every output's value in an input state
proc values {fn s} { lmap {o e} $fn {nemat::spice::fn_eval $e $s} }

# the first pair of inputs, then of outputs, whose exchange changes the function
proc swap_pair {fn ins file} {
    for {set i 0} {$i < [llength $ins]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ins]} {incr j} {
            set a [lindex $ins $i]; set b [lindex $ins $j]
            foreach s [nemat::spice::states $ins] {
                if {[values $fn $s] ne [values $fn [dict replace $s $a [dict get $s $b] $b [dict get $s $a]]]} { return $a-$b }
            }
        }
    }
    set os [dict keys $fn]
    for {set i 0} {$i < [llength $os]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $os]} {incr j} {
            set a [lindex $os $i]; set b [lindex $os $j]
            foreach s [nemat::spice::states $ins] {
                if {[nemat::spice::fn_eval [dict get $fn $a] $s] != [nemat::spice::fn_eval [dict get $fn $b] $s]} { return $a-$b }
            }
        }
    }
    error "$file: function: no exchange of two pins changes it (the function checks need one)"
}

if {[llength $argv] < 2} { puts stderr "usage: tclsh scripts/cells_mk.tcl <out.mk> <cells/x.tcl>..."; exit 2 }
set out [lindex $argv 0]
if {[catch {
    set L [list "# written by scripts/cells_mk.tcl from [join [lrange $argv 1 end] { }]; do not edit"]
    set cells {}
    foreach f [lsort [lrange $argv 1 end]] {
        set d [nemat::template::load_desc $f]
        set c [file rootname [file tail $f]]
        if {[dict get $d cell] ne $c} { error "$f: cell: '[dict get $d cell]', the file is named for $c" }
        if {![file readable [file rootname $f].cdl]} { error "$f: no CDL [file rootname $f].cdl beside it" }
        lappend cells $c
        lappend L "CELL_FUNC_$c := [join [lmap {o e} [dict get $d function] {string cat $o = [string map {{ } {}} $e]}] { }]" \
            "CELL_KIT_$c := [dict get $d kit]" \
            "CELL_REF_$c := [nemat::template::reference_name $d]" \
            "CELL_REFKITS_$c := [expr {[dict exists $d reference] ? [lmap {i s} [dict get $d reference cells] {lindex $s 0}] : [dict get $d kit]}]" \
            "CELL_COMPARE_$c := [join [lmap {i o} [nemat::template::compare_arcs $d] {string cat $i : $o}] { }]"
        set cdl [dict get [nemat::template::read_cdl [file rootname $f].cdl] $c]
        set read [concat {*}[lmap {o e} [dict get $d function] {regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e}]]
        set nodes {}
        foreach dev [dict get $cdl devices] {
            foreach n [lrange $dev 1 4] { if {$n ni [dict get $cdl pins] && $n ni $nodes} { lappend nodes $n } }
        }
        set ins [lmap p [dict get $cdl pins] {expr {$p in $read ? $p : [continue]}}]
        set fn [dict create {*}[concat {*}[lmap {o e} [dict get $d function] {list $o [string map {{ } {}} $e]}]]]
        set cuts [expr {[dict exists $d cuts] ? [dict get $d cuts] : {}}]
        foreach n $cuts { if {$n ni $nodes} { error "$f: cuts: '$n' is no node of [file rootname $f].cdl (its nets that are not pins)" } }
        lappend L "CELL_INPUTS_$c := $ins" "CELL_NODES_$c := [lsort $nodes]" "CELL_SWAP_$c := [swap_pair $fn $ins $f]" \
            "CELL_CUTS_$c := $cuts"
    }
    set L [linsert $L 1 "CELLS := $cells"]
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
    file rename -force $out.tmp $out
} err]} {
    catch {file delete $out.tmp}
    puts stderr "cells_mk: [lindex [split $err \n] 0]"
    exit 1
}

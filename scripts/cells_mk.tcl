# Write the cell list and each cell's facts, read from the descriptions
# (cells/<cell>.tcl), as a Makefile fragment that the Makefile includes:
#   CELLS := <cell> ...                 every description, sorted
#   CELL_FUNC_<cell> := <out>=<expr>    each output's Liberty function
#   CELL_KIT_<cell> := <kit cell>       the nearest sky130_fd_sc_hd cell
#   CELL_COMPARE_<cell> := <in>:<out> ... the arcs its datasheet compares
#                                       (the description's `compare`)
# Adding a cell is adding cells/<cell>.tcl and cells/<cell>.cdl: nothing
# names a cell in the Makefile or mk/. A bad description gives one line
# naming its file and item, and the earlier fragment stays as it was.
# usage: tclsh scripts/cells_mk.tcl <out.mk> <cells/x.tcl>...
package require nemat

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
            "CELL_COMPARE_$c := [join [lmap {i o} [nemat::template::compare_arcs $d] {string cat $i : $o}] { }]"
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

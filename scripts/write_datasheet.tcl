# Write a cell's datasheet page (nemat::datasheet): function, truth table,
# pins, size and the main arc's figures from its Liberty at the datasheet
# corner and its LEF, the comparison section written by report_cell.tcl, and
# the layout picture <cell>.png beside the page (scripts/render_cell.py).
# The arcs shown: <compare>, the description's pairs as CELL_COMPARE_<cell>
# gives them ('A:SUM CIN:COUT'; default the first input to the first output).
# usage: tclsh scripts/write_datasheet.tcl <cell> <template> <corner.lib> <cell.lef> <compare.md> <out.md> ?<compare>?
package require nemat

if {[llength $argv] ni {6 7}} {
    puts stderr "usage: tclsh scripts/write_datasheet.tcl <cell> <template> <corner.lib> <cell.lef> <compare.md> <out.md> ?<compare>?"
    exit 2
}
lassign $argv cell tmpl lib lef cmp out compare
if {[catch {
    set text [nemat::datasheet::page $cell $tmpl $lib $lef $cmp $compare]
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]; puts $fh $text; close $fh
    file rename -force $out.tmp $out
} err]} {
    puts stderr "write_datasheet: [lindex [split $err \n] 0]"
    exit 1
}
puts "write_datasheet: $out"

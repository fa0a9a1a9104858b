# Write a cell's datasheet page (nemat::datasheet): function, truth table,
# pins, size and the main arc's figures from its Liberty at the datasheet
# corner and its LEF, the comparison section written by report_cell.tcl, and
# the layout picture <cell>.png beside the page (scripts/render_cell.py).
# usage: tclsh scripts/write_datasheet.tcl <cell> <template> <corner.lib> <cell.lef> <compare.md> <out.md>
package require nemat

if {[llength $argv] != 6} {
    puts stderr "usage: tclsh scripts/write_datasheet.tcl <cell> <template> <corner.lib> <cell.lef> <compare.md> <out.md>"
    exit 2
}
lassign $argv cell tmpl lib lef cmp out
if {[catch {
    set text [nemat::datasheet::page $cell $tmpl $lib $lef $cmp]
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]; puts $fh $text; close $fh
    file rename -force $out.tmp $out
} err]} {
    puts stderr "write_datasheet: [lindex [split $err \n] 0]"
    exit 1
}
puts "write_datasheet: $out"

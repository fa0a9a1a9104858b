# Write a cell's figures against its reference, the comparison section of its
# datasheet, and the UNMET.md rows of every figure where ours is worse. The
# reference is the nearest kit cell for a row cell (every figure), the row
# version for another template (area and the main arc's delays); both are
# characterised on the same bench (scripts/characterise.tcl) at one corner.
# The compared arcs: <compare>, the description's pairs as CELL_COMPARE_<cell>
# gives them ('A:SUM CIN:COUT'; default the first input to the first output).
# usage: tclsh scripts/report_cell.tcl <cell> <template> <ours.char> <ours.lef> <ref.char> <ref.lef> <out.md> <out.rows> ?<compare>?
package require nemat

if {[llength $argv] ni {8 9}} {
    puts stderr "usage: tclsh scripts/report_cell.tcl <cell> <template> <ours.char> <ours.lef> <ref.char> <ref.lef> <out.md> <out.rows> ?<compare>?"
    exit 2
}
lassign $argv cell tmpl ochar olef rchar rlef outmd outrows compare
if {[catch {
    set ours [nemat::spice::load $ochar]; set ref [nemat::spice::load $rchar]
    set oarea [nemat::lef::area $olef [dict get $ours cell]]
    set rarea [nemat::lef::area $rlef [dict get $ref cell]]
    # a row cell compared with kit cells wired together: say which
    set note {}
    set df [file join [file dirname [info script]] .. cells $cell.tcl]
    if {$tmpl eq "row" && [file readable $df]} {
        set d [nemat::template::load_desc $df]
        if {[dict exists $d reference]} { set note [nemat::datasheet::ref_note [dict get $ref cell] [dict get $d reference]] }
    }
    set c [nemat::datasheet::compare $cell $tmpl $ours $oarea $ref $rarea $compare $note]
    file mkdir [file dirname $outmd] [file dirname $outrows]
    set fh [open $outmd.tmp w]; puts $fh [join [dict get $c lines] \n]; close $fh
    set fh [open $outrows.tmp w]; puts -nonewline $fh [join [lmap r [dict get $c rows] {string cat $r \n}] ""]; close $fh
    file rename -force $outmd.tmp $outmd
    file rename -force $outrows.tmp $outrows
} err]} {
    puts stderr "report_cell: [lindex [split $err \n] 0]"
    exit 1
}
puts "report_cell: $outmd ([llength [dict get $c rows]] figures not met)"

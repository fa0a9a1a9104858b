# Write one Liberty library of a template at one corner from the cells'
# characterisation results (scripts/characterise.tcl) and their LEF areas.
# usage: tclsh scripts/write_liberty.tcl <out.lib> <libname> {<cell.char> <cell.lef>}...
# The cell name is the .char's subckt; its footprint is the name without the
# drive suffix (nemat_row__and2b_1 -> nemat_row__and2b), never the kit's.
package require nemat

if {[llength $argv] < 4 || [llength $argv] % 2} {
    puts stderr "usage: tclsh scripts/write_liberty.tcl <out.lib> <libname> {<cell.char> <cell.lef>}..."
    exit 2
}
set cells {}
if {[catch {
    foreach {char lef} [lrange $argv 2 end] {
        set res [nemat::spice::load $char]
        set cell [dict get $res cell]
        if {![regexp {^(.+)_[0-9]+$} $cell -> footprint]} { error "$char: cell $cell has no drive suffix" }
        lappend cells [list $res [nemat::lef::area $lef $cell] $footprint]
    }
    nemat::liberty::write [lindex $argv 0] [lindex $argv 1] $cells
} err]} {
    puts stderr "write_liberty: [lindex [split $err \n] 0]"
    exit 1
}
puts "write_liberty: [llength $cells] cells -> [lindex $argv 0]"

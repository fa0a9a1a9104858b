# Replace the rows of one source (a datasheet, e.g. datasheets/row/and2b_1.md)
# in UNMET.md's table by the rows of a file; every other line stays as it
# is, so a rerun gives the same file.
# usage: tclsh scripts/update_unmet.tcl <UNMET.md> <source> <rows-file>
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/update_unmet.tcl <UNMET.md> <source> <rows-file>"
    exit 2
}
lassign $argv unmet source rowsfile

# the source column (last cell) of a table row, or "" for any other line
proc source_of {line} {
    if {![regexp {^\|.*\|\s*$} $line]} { return "" }
    return [string trim [lindex [split [string trimright [string trim $line] |] |] end]]
}

if {[catch {
    foreach f [list $unmet $rowsfile] { if {![file readable $f]} { error "$f: not found" } }
    set fh [open $unmet r]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set fh [open $rowsfile r]; set new [split [string trimright [read $fh] \n] \n]; close $fh
    set new [lsearch -all -inline -not -exact $new ""]
    foreach r $new { if {[source_of $r] ne $source} { error "$rowsfile: row not of $source: $r" } }
    set hdr [lsearch -regexp $lines {^\|\s*cell\s*\|}]
    if {$hdr < 0} { error "$unmet: no table with a 'cell' column" }
    set out {}; set last -1
    foreach line $lines {
        if {[source_of $line] eq $source} { continue }
        lappend out $line
        if {[llength $out] > $hdr && [regexp {^\|} $line]} { set last [expr {[llength $out] - 1}] }
    }
    set out [linsert $out [expr {$last + 1}] {*}$new]
    set fh [open $unmet.tmp w]; puts $fh [join $out \n]; close $fh
    file rename -force $unmet.tmp $unmet
} err]} {
    puts stderr "update_unmet: [lindex [split $err \n] 0]"
    exit 1
}
puts "update_unmet: [llength $new] rows of $source in $unmet"

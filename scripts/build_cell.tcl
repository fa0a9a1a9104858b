# Magic batch: build one cell from its Tcl description into its run folder.
# env: NEMAT_ROOT, CELL, TEMPLATE, OUT (run folder, absolute);
#      optional DESC and CDL (default cells/$CELL.tcl and cells/$CELL.cdl),
#      RETARGET_FAULT (a fault the retargeter emits: strap_gap, strap_at),
#      COMPACT_SHORTEN ("from to": the compactor's edge between two nodes one
#      grid step shorter, the length not rounded; for the compactor's checks),
#      COMPACT_TRACKS (the pins' li1 track crossings to use, as the cell's
#      geometry keeps them, instead of searching again).
# Writes OUT/nemat_<template>__<cell>.mag and .gds. Everything is drawn and
# written under a temporary name first and moved into place only at the end,
# so bad input (one-line error naming the file and the item) leaves earlier
# outputs untouched. Exits 2 on any error (Magic itself always exits 0).

# path shown in messages: relative to the repository when inside it
proc shown {root f} {
    set f [file normalize $f]
    if {[string first $root/ $f] == 0} { return [string range $f [string length $root/] end] }
    return $f
}

set rc [catch {
    set root [file normalize $env(NEMAT_ROOT)]
    set cell $env(CELL); set tmpl $env(TEMPLATE)
    set out [file normalize $env(OUT)]
    set desc_file [expr {[info exists env(DESC)] && $env(DESC) ne "" ? $env(DESC) : [file join $root cells $cell.tcl]}]
    set cdl [expr {[info exists env(CDL)] && $env(CDL) ne "" ? $env(CDL) : [file join $root cells $cell.cdl]}]
    set desc_file [file normalize [file join $root $desc_file]]
    set cdl [file normalize [file join $root $cdl]]
    lappend auto_path [file join $env(NEMAT_ROOT) tcl]
    package require nemat
    nemat::rules::load
    set desc [nemat::template::load_desc $desc_file [shown $root $desc_file]]
    set name [nemat::template::cellname $tmpl [dict get $desc cell]]
    file mkdir $out
    set tmp [file join $out .tmp-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    cd $tmp
    if {[file exists $tmp/$name.mag]} { error "$tmp/$name.mag exists" }
    load $name
    set opts {}
    if {[info exists env(RETARGET_FAULT)]} { dict set opts fault $env(RETARGET_FAULT) }
    # a copy for the compactor's checks: one binding edge shortened, the
    # length not rounded to sites
    if {[info exists env(COMPACT_SHORTEN)]} { dict set opts shorten $env(COMPACT_SHORTEN); dict set opts round grid }
    # the pins' li1 track crossings of the cell this is a copy of (its geometry's)
    if {[info exists env(COMPACT_TRACKS)]} { dict set opts tracks $env(COMPACT_TRACKS) }
    set g [nemat::template::draw $tmpl $desc [shown $root $desc_file] $cdl [shown $root $cdl] $opts]
    save $name
    gds write $tmp/$name.gds
    foreach ext {mag gds} {
        if {![file exists $tmp/$name.$ext]} { error "Magic wrote no $name.$ext" }
    }
    # the geometry and anchors (for checks that damage a copy of the cell)
    set fh [open $tmp/$name.geom.tcl w]
    puts $fh [list geometry $g anchors $nemat::template::anchors]
    close $fh
    foreach ext {geom.tcl mag gds} { file rename -force $tmp/$name.$ext $out/$name.$ext }
    cd $out
    file delete -force $tmp
    set size [expr {[dict get $g sites] ? "[dict get $g sites] sites, " : ""}]
    # width x height as placed (a slice cell is turned: P wide, its length high)
    lassign [expr {[llength [dict get $g placement]] ? [list [dict get $g H] [dict get $g W]] : [list [dict get $g W] [dict get $g H]]}] pw ph
    puts "build_cell: $name: ${size}[format %.3f $pw] x [format %.3f $ph] um (compacted [format %.3f [dict get $g len]] um) -> [shown $root $out]"
    puts "build_cell: $name: critical path: [dict get $g critical]"
} err]
if {$rc} {
    if {[info exists tmp]} { catch {cd /; file delete -force $tmp} }
    puts "build_cell: error: $err"
    puts "(trace) $::errorInfo"
    exit 2
}
exit 0

# Magic batch: damage a COPY of a built cell for a fault check.
# env: MAG (the copy's .mag, absolute; it is loaded and saved in place),
#      GEOM (the cell's .geom.tcl from build_cell: anchors in microns),
#      FAULT, one of
#        li3_cut    li1 of the A_N pin pad (over pc1) widened to half of li.3
#                   from the A route rising from n1L on its right
#        li3_under  the same, one grid step under li.3
#        li3_at     the same, exactly li.3 (must stay clean)
#        nocontact  the poly contact of the output inverter's gate removed
#                   (the only contact of that gate node; poly and li1 kept)
# Rule values come from the rule table. Exits 2 on any error.
set rc [catch {
    lappend auto_path [file join $env(NEMAT_ROOT) tcl]
    package require nemat
    set mag [file normalize $env(MAG)]
    if {![file exists $mag]} { error "no layout at $mag" }
    set fh [open $env(GEOM) r]; set geom [read $fh]; close $fh
    set a [dict get $geom anchors]
    set fault $env(FAULT)
    cd [file dirname $mag]
    load $mag
    set name [file rootname [file tail $mag]]
    if {[cellname list self] ne $name} { error "loaded [cellname list self], expected $name" }
    nemat::rules::load
    # anchors are in the description's coordinates: place them as the cell is
    nemat::paint::placement [dict get $geom geometry placement]
    set q [nemat::rules::grid]
    set li3 [nemat::rules::get li.3]
    switch -- $fault {
        li3_cut - li3_under - li3_at {
            switch -- $fault {
                li3_cut { set gap [expr {round($li3 * 0.5 / $q) * $q}] }
                li3_under { set gap [expr {$li3 - $q}] }
                li3_at { set gap $li3 }
            }
            set p1 [dict get $a pc1]; set p2 [dict get $a n1L]
            set x1 [dict get $p1 r]; set x2 [expr {[dict get $p2 l] - $gap}]
            if {$x2 <= $x1} { error "pad and route already closer than $gap um" }
            # raw paint: the widening abuts the pad, so the painter's width check does not apply
            nemat::paint::box $x1 [dict get $p1 b] $x2 [dict get $p1 t]
            paint locali
            puts "damage: $fault: li1 gap A_N pad to the A route now [format %.3f $gap] um (li.3 $li3 um)"
        }
        nocontact {
            set p [dict get $a pc4]
            nemat::paint::box [dict get $p l] [dict get $p b] [dict get $p r] [dict get $p t]
            erase polycont
            paint poly
            paint locali
            puts "damage: nocontact: polycont of column 4 removed"

        }
        default { error "unknown fault '$fault'" }
    }
    save $name
} err]
if {$rc} {
    puts "damage: error: $err"
    exit 2
}
exit 0

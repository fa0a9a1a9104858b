# Magic batch: damage a COPY of a built cell for a fault check.
# env: MAG (the copy's .mag, absolute; it is loaded and saved in place),
#      GEOM (the cell's .geom.tcl from build_cell: anchors in microns),
#      FAULT, one of
#        li3_cut    li1 of the first column's poly contact pad (pc1) widened
#                   to half of li.3 from the nearest li1 of another net on
#                   its right across the pad (and2b_1: the A route rising
#                   from n1L; fa_1: the CIN contact pad of column 2), as
#                   the compactor placed it (geometry li_shapes)
#        li3_under  the same, one grid step under li.3
#        li3_at     the same, exactly li.3 (must stay clean)
#        nocontact  the poly contact of the last column's gate removed (the
#                   output inverter's, its only contact; poly and li1 kept)
#        cut-<node> the node's longest li1 route across the cell cut (li.3
#                   of it erased) midway between the first two li1 shapes of
#                   the node that join it from the left, which splits the
#                   node in two (fa_1's cut-CB: the carry-bar route cut
#                   between the sum stage's CB gate and the carry stage)
# Rule values come from the rule table. Exits 2 on any error.
# the nearest li1 shape of another net right of an anchor's pad, across
# its v range: {net item left-edge}
proc right_of {p shapes} {
    set own ""
    foreach sh $shapes {
        lassign $sh net item v1 v2 l r
        if {[string match "pc of column 1 (*" $item]} { set own $net }
    }
    if {$own eq ""} { error "no li1 of the pad of column 1's poly contact among the compactor's shapes" }
    set best ""
    foreach sh $shapes {
        lassign $sh net item v1 v2 l r
        if {$net eq $own || $v2 <= [dict get $p b] || $v1 >= [dict get $p t] || $l < [dict get $p r] - 1e-9} continue
        if {$best eq "" || $l < [lindex $best 2]} { set best [list $net $item $l] }
    }
    if {$best eq ""} { error "no li1 of another net right of pc1's pad" }
    return $best
}

# where to cut a node: its longest li1 shape across the cell (wider than
# high), midway between the first two li1 shapes of the node that meet it;
# {u v1 v2}
proc cut_at {node shapes} {
    set q [nemat::rules::grid]
    set mine [lmap sh $shapes {expr {[lindex $sh 0] eq $node ? $sh : [continue]}}]
    set long ""
    foreach sh $mine {
        lassign $sh - - v1 v2 l r
        if {$r - $l > $v2 - $v1 + 1e-9 && ($long eq "" || $r - $l > [lindex $long 5] - [lindex $long 4])} { set long $sh }
    }
    if {$long eq ""} { error "node $node has no li1 route across the cell to cut" }
    lassign $long - item v1 v2 l r
    set at {}
    foreach sh $mine {
        if {$sh eq $long} continue
        lassign $sh - - w1 w2 a b
        if {$w2 < $v1 - 1e-9 || $w1 > $v2 + 1e-9 || $b < $l - 1e-9 || $a > $r + 1e-9} continue
        lappend at [expr {($a + $b) / 2.0}]
    }
    set at [lsort -real -unique $at]
    if {[llength $at] < 2} { error "node $node: $item meets fewer than two other shapes; a cut would split nothing" }
    set u [expr {round(([lindex $at 0] + [lindex $at 1]) / 2.0 / $q) * $q}]
    return [list $u $v1 $v2]
}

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
    switch -glob -- $fault {
        li3_cut - li3_under - li3_at {
            switch -- $fault {
                li3_cut { set gap [expr {round($li3 * 0.5 / $q) * $q}] }
                li3_under { set gap [expr {$li3 - $q}] }
                li3_at { set gap $li3 }
            }
            set p1 [dict get $a pc1]
            lassign [right_of $p1 [dict get $geom geometry li_shapes]] net item edge
            set x1 [dict get $p1 r]; set x2 [expr {$edge - $gap}]
            if {$x2 <= $x1} { error "pad and $item already closer than $gap um" }
            # raw paint: the widening abuts the pad, so the painter's width check does not apply
            nemat::paint::box $x1 [dict get $p1 b] $x2 [dict get $p1 t]
            paint locali
            puts "damage: $fault: li1 gap pc1 pad to $item ($net) now [format %.3f $gap] um (li.3 $li3 um)"
        }
        nocontact {
            set n [dict get $geom geometry n]
            set p [dict get $a pc$n]
            nemat::paint::box [dict get $p l] [dict get $p b] [dict get $p r] [dict get $p t]
            erase polycont
            paint poly
            paint locali
            puts "damage: nocontact: polycont of column $n removed"

        }
        cut-* {
            set node [string range $fault 4 end]
            set m [cut_at $node [dict get $geom geometry li_shapes]]
            lassign $m u v1 v2
            set h [expr {$li3 / 2.0}]
            nemat::paint::box [expr {$u - $h}] $v1 [expr {$u + $h}] $v2
            erase locali
            puts "damage: $fault: li1 route of $node cut at u = [format %.3f $u] um"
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

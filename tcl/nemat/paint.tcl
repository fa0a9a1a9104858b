# nemat::paint: the painter. Procs that draw rectangles, wires, contacts,
# labels and ports into Magic's edit cell, in microns, each checked against
# the rule table (nemat::rules) before anything is painted. Bad input (an
# unknown layer, a width under its rule, an off-grid coordinate) raises a
# one-line error naming the description file and the item being drawn.
namespace eval nemat::paint {
    variable src "?"        ;# description file being drawn (for errors)
    # the placement of the logical drawing (u along the columns, v across the
    # cell, as a row cell has them) in the edit cell: {} as it is (row), or
    # {turn P W}: turned into a strip P wide and W long, x = P - v, y = W - u
    # (the row cell reflected about its anti-diagonal: a quarter turn and a
    # flip along the strip, which keeps each pair of shapes on the diagonal
    # it has in the row, so that Magic's cifoutput bridges npc as it does in
    # the row; a plain quarter turn leaves npc.2 gaps that the kit's deck
    # finds). W is known once the cell is compacted ({turn P} until then)
    variable place {}
    # the field's layer names (and Magic aliases) -> Magic type
    variable names {
        ndiff ndiff pdiff pdiff nsubdiff nsubdiff psubdiff psubdiff
        nsd nsubdiff psd psubdiff ntap nsubdiff ptap psubdiff
        scnmos scnmos scpmoshvt scpmoshvt nfet scnmos pfethvt scpmoshvt
        poly poly polycont polycont pc polycont
        ndiffc ndiffc ndc ndiffc pdiffc pdiffc pdc pdiffc
        nsubdiffcont nsubdiffcont nsc nsubdiffcont psubdiffcont psubdiffcont psc psubdiffcont
        locali locali li1 locali li locali viali viali mcon viali
        metal1 metal1 met1 metal1 m1 metal1 nwell nwell pwell pwell
    }
    # Magic type -> rule giving its minimum width (pwell is a Magic-only marker)
    variable widthrule {
        ndiff diff/tap.1 pdiff diff/tap.1 nsubdiff diff/tap.1 psubdiff diff/tap.1
        scnmos poly.1a scpmoshvt poly.1a poly poly.1a
        polycont licon.1 ndiffc licon.1 pdiffc licon.1 nsubdiffcont licon.1 psubdiffcont licon.1
        locali li.1 viali mcon.1 metal1 met1.1 nwell nwell.1 pwell {}
    }
}

# raise the one-line bad-input error: file, item, what
proc nemat::paint::fail {item msg} {
    variable src
    error "$src: $item: $msg"
}

# set the description file named in errors
proc nemat::paint::source_file {f} { variable src; set src $f }

# Magic type of a field layer name, or a bad-input error
proc nemat::paint::type {layer item} {
    variable names
    if {![dict exists $names $layer]} { fail $item "unknown layer '$layer'" }
    return [dict get $names $layer]
}

# a coordinate in microns, checked to lie on the manufacturing grid
proc nemat::paint::ongrid {v item} {
    if {![string is double -strict $v]} { fail $item "coordinate '$v' is not a number" }
    set g [nemat::rules::grid]
    set n [expr {round($v / $g)}]
    if {abs($n * $g - $v) > 1e-6} { fail $item "coordinate $v um is off the [expr {$g}] um grid" }
    return [expr {$n * $g}]
}

# set the placement of the logical drawing: {}, {turn P} or {turn P W}
proc nemat::paint::placement {p} { variable place; set place $p }

# the placement now in force
proc nemat::paint::placement_of {} { variable place; return $place }

# a turned placement learns the cell's length W (once it is compacted)
proc nemat::paint::turn_length {W} {
    variable place
    if {[llength $place]} { set place [list turn [lindex $place 1] $W] }
}

# a logical rectangle {u1 v1 u2 v2} where the placement puts it in the cell
proc nemat::paint::placed {x1 y1 x2 y2} {
    variable place
    if {![llength $place]} { return [list $x1 $y1 $x2 $y2] }
    lassign $place - P W
    if {$W eq ""} { error "placement {$place}: the turned cell's length is not known yet" }
    return [list [expr {$P - max($y1, $y2)}] [expr {$W - max($x1, $x2)}] [expr {$P - min($y1, $y2)}] [expr {$W - min($x1, $x2)}]]
}

# Magic's box in microns, over a logical rectangle where the placement puts it
proc nemat::paint::box {x1 y1 x2 y2} {
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    magic::box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

# check a rectangle (type, grid, width rule) and return it normalised
proc nemat::paint::checked {layer x1 y1 x2 y2 item} {
    variable widthrule
    set t [type $layer $item]
    foreach v {x1 y1 x2 y2} { set $v [ongrid [set $v] $item] }
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    set w [expr {min($x2 - $x1, $y2 - $y1)}]
    set rule [dict get $widthrule $t]
    if {$rule ne ""} {
        set min [nemat::rules::get $rule]
        if {$w < $min - 1e-9} {
            fail $item [format "%s width %.3f um under %s (%.3f um)" $layer $w $rule $min]
        }
    }
    return [list $t $x1 $y1 $x2 $y2]
}

# paint one rectangle of a layer (microns)
proc nemat::paint::rect {layer x1 y1 x2 y2 {item rect}} {
    lassign [checked $layer $x1 $y1 $x2 $y2 $item] t x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    magic::paint $t
    return [list $x1 $y1 $x2 $y2]
}

# the rectangles of a Manhattan wire of width w through points {x y ...}
proc nemat::paint::wire_rects {w pts item} {
    if {[llength $pts] < 2 || [llength $pts] % 2} { fail $item "a wire needs two or more x y points" }
    set h [expr {$w / 2.0}]
    set out {}
    if {[llength $pts] == 2} {
        lassign $pts x y
        return [list [list [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]]]
    }
    foreach {x0 y0} [lrange $pts 0 end-2] {x1 y1} [lrange $pts 2 end] {
        if {$x0 eq ""} break
        if {$x0 != $x1 && $y0 != $y1} { fail $item "wire segment ($x0,$y0)-($x1,$y1) is not Manhattan" }
        lappend out [list [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] \
                         [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]]
    }
    return $out
}

# paint a Manhattan wire of width w (microns) through points {x y x y ...}
proc nemat::paint::wire {layer w pts {item wire}} {
    foreach r [wire_rects $w $pts $item] { rect $layer {*}$r $item }
}

# the rule names that size a contact and its surrounds, by contact type
proc nemat::paint::contact_rules {t} {
    switch -- $t {
        viali { return {size mcon.1 below {} above metal1 all met1.4 dir met1.5} }
        polycont { return {size licon.1 below poly all licon.8 dir licon.8a above locali lidir li.5} }
        default { return {size licon.1 below {} above locali lidir li.5} }
    }
}

# shared contact: a square cut centred at (cx,cy) with its surrounds
# options: -below h|v|none (poly pad of polycont, extra surround direction),
#          -above h|v|none (li pad over licon, met1 pad over mcon)
# returns the cut {x1 y1 x2 y2}
proc nemat::paint::draw_contact {layer cx cy args} {
    set item [expr {[dict exists $args -item] ? [dict get $args -item] : "contact $layer"}]
    set t [type $layer $item]
    set o [dict merge {-below v -above v} $args]
    set r [contact_rules $t]
    set s [nemat::rules::get [dict get $r size]]
    set x1 [ongrid [expr {$cx - $s/2.0}] $item]; set y1 [ongrid [expr {$cy - $s/2.0}] $item]
    set x2 [expr {$x1 + $s}]; set y2 [expr {$y1 + $s}]
    # the layer under the cut (poly for polycont)
    if {[dict get $r below] ne "" && [dict get $o -below] ne "none"} {
        set a [nemat::rules::get [dict get $r all]]
        set d [expr {[nemat::rules::get [dict get $r dir]] - $a}]
        lassign [grow $x1 $y1 $x2 $y2 $a $a] p1 q1 p2 q2
        lassign [extend $p1 $q1 $p2 $q2 [dict get $o -below] $d] p1 q1 p2 q2
        rect [dict get $r below] $p1 $q1 $p2 $q2 $item
    }
    # the layer over the cut (li over licon, met1 over mcon)
    if {[dict get $r above] ne "" && [dict get $o -above] ne "none"} {
        if {[dict exists $r lidir]} {
            set a 0; set d [nemat::rules::get [dict get $r lidir]]
        } else {
            set a [nemat::rules::get [dict get $r all]]
            set d [expr {[nemat::rules::get [dict get $r dir]] - $a}]
        }
        lassign [grow $x1 $y1 $x2 $y2 $a $a] p1 q1 p2 q2
        lassign [extend $p1 $q1 $p2 $q2 [dict get $o -above] $d] p1 q1 p2 q2
        rect [dict get $r above] $p1 $q1 $p2 $q2 $item
    }
    if {$t eq "viali"} { rect locali $x1 $y1 $x2 $y2 $item }
    rect $layer $x1 $y1 $x2 $y2 $item
    return [list $x1 $y1 $x2 $y2]
}

# a column of diffusion contacts (ndiffc/pdiffc) filling y range [ya, yb] with
# its left edge at x: as many cuts as licon.1/licon.2 allow inside licon.5c,
# centred on the grid; returns the cuts (li1 over them is the caller's)
proc nemat::paint::diff_contacts {layer x ya yb {item "diffusion contacts"} {align centre} {most 0}} {
    set c [nemat::rules::get licon.1]
    return [lmap y [contact_rows $ya $yb $align $most] {
        draw_contact $layer [expr {$x + $c/2.0}] [expr {$y + $c/2.0}] -above none -item $item
    }]
}

# the bottom edges of the cuts of a contact column over [ya, yb]: as many as
# licon.1/licon.2 allow inside licon.5c (at most `most`, if not 0), centred
# on the grid, or against the low or high end (licon.5c from it)
proc nemat::paint::contact_rows {ya yb {align centre} {most 0}} {
    set c [nemat::rules::get licon.1]; set s [nemat::rules::get licon.2]
    set e [nemat::rules::get licon.5c]; set q [nemat::rules::grid]
    set h [expr {$yb - $ya}]
    set n [expr {max(1, int(floor(($h - 2*$e + $s) / ($c + $s) + 1e-9)))}]
    if {$most > 0} { set n [expr {min($n, $most)}] }
    set tot [expr {$n * $c + ($n - 1) * $s}]
    switch -- $align {
        low { set y0 [expr {$ya + $e}] }
        high { set y0 [expr {$yb - $e - $tot}] }
        default { set y0 [expr {floor(($ya + ($h - $tot) / 2.0) / $q + 1e-6) * $q}] }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {round(($y0 + $i * ($c + $s)) / $q) * $q}] }
    return $out
}

# a gate column: the poly line from y1 to y2 (poly.8 past its channels, or
# to the jog at `to` on the side away from them), then each channel
# {fet-type ya yb} painted over it
proc nemat::paint::gate {x1 x2 channels {item gate} {to ""}} {
    set p8 [nemat::rules::get poly.8]
    set ys [concat {*}[lmap c $channels {lrange $c 1 2}]]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $p8}]; set y2 [expr {[tcl::mathfunc::max {*}$ys] + $p8}]
    if {$to ne "" && $to < $y1} { set y1 $to }
    if {$to ne "" && $to > $y2} { set y2 $to }
    rect poly $x1 $y1 $x2 $y2 $item
    foreach c $channels {
        lassign $c t ya yb
        rect $t $x1 $ya $x2 $yb $item
    }
}

# a poly contact centred at (x, y) for the gate line [gl, gr]: cut, poly pad
# (licon.8, licon.8a along polydir), li1 pad (li.5 along lidir) and a poly
# stub joining the pad to the gate line; returns the cut
proc nemat::paint::poly_contact {x y gl gr {polydir v} {lidir v} {item "poly contact"}} {
    set cut [draw_contact polycont $x $y -below $polydir -above $lidir -item $item]
    lassign $cut x1 y1 x2 y2
    set a [nemat::rules::get licon.8]
    set d [expr {$polydir eq "v" ? [nemat::rules::get licon.8a] - $a : 0}]
    rect poly [expr {min($gl, $x1 - $a)}] [expr {$y1 - $a - $d}] [expr {max($gr, $x2 + $a)}] [expr {$y2 + $a + $d}] $item
    return $cut
}

# a rectangle grown by dx, dy on each side
proc nemat::paint::grow {x1 y1 x2 y2 dx dy} {
    return [list [expr {$x1-$dx}] [expr {$y1-$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}

# a rectangle extended by d on both ends of direction h (x) or v (y)
proc nemat::paint::extend {x1 y1 x2 y2 dir d} {
    switch -- $dir {
        h { return [grow $x1 $y1 $x2 $y2 $d 0] }
        v { return [grow $x1 $y1 $x2 $y2 0 $d] }
        default { return [list $x1 $y1 $x2 $y2] }
    }
}

# a label (port when -port N is given) on a layer over a rectangle (microns)
# options: -port index, -class input|output|inout|bidirectional, -use signal|power|ground,
#          -shape abutment|ring|feedthrough, -item (name in errors)
proc nemat::paint::label {text layer x1 y1 x2 y2 args} {
    set item [expr {[dict exists $args -item] ? [dict get $args -item] : "label $text"}]
    set t [type $layer $item]
    foreach v {x1 y1 x2 y2} { set $v [ongrid [set $v] $item] }
    box $x1 $y1 $x2 $y2
    magic::label $text c $t
    if {[dict exists $args -port]} {
        # `port make` takes the one label under the box that is not yet a port
        magic::port make [dict get $args -port]
        if {[dict exists $args -class]} { magic::port $text class [dict get $args -class] }
        if {[dict exists $args -use]} { magic::port $text use [dict get $args -use] }
        if {[dict exists $args -shape]} { magic::port $text shape [dict get $args -shape] }
    }
}

# the standard-cell FET types are locked in the tech file; unlock them to paint
proc nemat::paint::unlock {args} {
    foreach t $args { magic::tech unlock $t }
}

# set a cell property (Magic `property`)
proc nemat::paint::property {key value} { magic::property $key $value }

# a rectangle-valued cell property (FIXED_BBOX, MASKHINTS_*) in microns;
# Magic takes plane values as separate words, each with its unit
proc nemat::paint::rectprop {key args} {
    if {[llength $args] % 4} { fail "property $key" "needs x1 y1 x2 y2 per rectangle" }
    foreach v $args { ongrid $v "property $key" }
    set vals {}
    foreach {x1 y1 x2 y2} $args { lappend vals {*}[placed $x1 $y1 $x2 $y2] }
    magic::property $key {*}[lmap v $vals {format %.3fum $v}]
}

# nemat::retarget: draws one cell description (cells/<cell>.tcl, with its
# CDL cells/<cell>.cdl) in a target template. The description holds nothing
# template-specific; the target gives the frame and the placement:
#   row    as drawn: columns along x, rails at the bottom and top, the
#          compacted length rounded up to whole sites, pins over li1 tracks
#   slice  turned into a strip P wide (reflected about the row cell's
#          anti-diagonal, see nemat::paint): the columns follow one
#          another along the strip (y), re-pitched by the compactor with no
#          site grid; the rails become vertical met1 straps centred on the
#          strip's long edges, the rail nets' contacts reaching them; the
#          nwell lies against the VPWR strap and reaches past it, so a
#          neighbouring bit mirrored about that edge meets nwell with nwell
#          (the well flip for abutment), and pwell against the VGND strap
# Both compact with nemat::compact over the rule table (the template core).
namespace eval nemat::retarget {}

# the placement of the logical drawing in a template's cell (nemat::paint)
proc nemat::retarget::placement {template frame} {
    return [expr {$template eq "slice" ? [list turn [dict get $frame height]] : {}}]
}

# draw a description (pins in the CDL's order) in a target template into
# the edit cell; options: fault strap_gap (the straps one grid step under
# met1.2 apart where cells stack) or strap_at (exactly met1.2 apart), which
# only a template with straps takes. Returns the geometry.
proc nemat::retarget::draw {template desc order {opts {}}} {
    set frame [nemat::template::frame_of $template]
    if {[dict exists $opts fault] && [dict get $opts fault] ni {"" strap_gap strap_at}} {
        nemat::paint::fail retarget "unknown fault '[dict get $opts fault]' (strap_gap, strap_at)"
    }
    if {[dict exists $opts fault] && [dict get $opts fault] ne "" && $template ne "slice"} {
        nemat::paint::fail retarget "fault [dict get $opts fault]: the $template template has no straps"
    }
    nemat::paint::placement [placement $template $frame]
    set round [expr {[dict get $frame site] eq "" ? "grid" : "sites"}]
    set g [nemat::template::core::draw $frame $desc $order [dict merge [dict create round $round] $opts]]
    dict set g template $template
    dict set g placement [nemat::paint::placement_of]
    return $g
}

# draw a template's tap cell (the slice's well ties; a row uses the kit's)
# into the edit cell. Returns the geometry.
proc nemat::retarget::tap {template} {
    set frame [nemat::template::frame_of $template]
    nemat::paint::placement [placement $template $frame]
    set g [nemat::template::core::tap $frame]
    dict set g template $template
    dict set g placement [nemat::paint::placement_of]
    return $g
}

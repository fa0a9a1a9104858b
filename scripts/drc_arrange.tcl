# Magic batch: place a cell beside tap cells for DRC, in two arrangements.
# Row (cells side by side, between the kit's tap cells):
#   <name>_taps:  sky130_fd_sc_hd__tapvpwrvgnd_1 | cell | tap
#   <name>_array: tap | kit | cell | cell mirrored (sideways) | cell |
#                 kit mirrored | tap, kit the cell's kit cell (KIT) when given,
#                 with a tap cell between two of them where the run between
#                 taps would pass twice the latch-up distance (less a tap)
# Slice (cells stacked along the strip, between the slice's own tap cells):
#   <name>_taps:  tap / cell / tap
#   <name>_array: two bits side by side, the second mirrored about their
#                 shared VPWR strap, each tap / cell / cell (upside down) /
#                 cell / tap: three cells stacked in each, ties included,
#                 with a tap cell between two of them where the run between
#                 taps would pass twice the latch-up distance (less a tap),
#                 as in the row (cmpr42_1: a tap after each cell)
# env: MAG (the cell's .mag, absolute), OUT (folder for the arrangements),
#      optional TEMPLATE (row, the default, or slice), TAP (the tap cell's
#      .mag; row: the kit's), KIT (a kit cell to abut in the row array),
#      ONLY=taps|array to write one of them, or
#      ONLY=bare for the slice's three stacked cells without tap cells.
# Writes OUT/<name>_taps.{mag,gds} and OUT/<name>_array.{mag,gds}. The kit
# taps' GDS comes from the kit (their .mag carry GDS_FILE); ours is written
# from our .mag. Exits 2 on any error.

# width and height in microns of a loaded cell from its FIXED_BBOX
proc bbox_size {cell} {
    load $cell
    set fb [property FIXED_BBOX]
    if {[llength $fb] != 4} { error "$cell has no FIXED_BBOX" }
    set s [cif scale out]
    return [list [expr {([lindex $fb 2] - [lindex $fb 0]) * $s}] [expr {([lindex $fb 3] - [lindex $fb 1]) * $s}]]
}

# place a cell with its abutment box's lower left at (x, y) um, as drawn or
# flipped: h (sideways), v (upside down), 180 (both)
proc place {cell x y size flip} {
    lassign $size w h
    set px [expr {$flip in {h 180} ? $x + $w : $x}]; set py [expr {$flip in {v 180} ? $y + $h : $y}]
    box values [format %.3fum $px] [format %.3fum $py] [format %.3fum $px] [format %.3fum $py]
    if {$flip eq ""} { getcell $cell child 0 0 } else { getcell $cell $flip child 0 0 }
}

# build one arrangement from a list of {cell x y flip}
proc arrange {top cells out sizes} {
    foreach f [list $out/$top.mag $out/$top.gds] { file delete -force $f }
    load $top
    box values 0 0 0 0
    foreach {cell x y flip} $cells { place $cell $x $y [dict get $sizes $cell] $flip }
    select top cell
    save $top
    gds write $out/$top.gds
    foreach f [list $out/$top.mag $out/$top.gds] {
        if {![file exists $f]} { error "Magic wrote no $f" }
    }
    puts "arrange: wrote $top"
}

# a row of cells {cell flip} left to right from x = 0
proc row {cells sizes} {
    set out {}; set x 0.0
    foreach {cell flip} $cells { lappend out $cell $x 0 $flip; set x [expr {$x + [lindex [dict get $sizes $cell] 0]}] }
    return $out
}

# a tap cell inserted into a list of cells {cell flip} (tap cells at both
# ends) wherever the run of cells between two tap cells would pass `limit`
# microns, so no diffusion lies farther than the latch-up distance from a tap
proc tapped {cells sizes tap limit} {
    set out {}; set run 0.0
    foreach {cell flip} $cells {
        if {$cell eq $tap} { set run 0.0; lappend out $cell $flip; continue }
        set w [lindex [dict get $sizes $cell] 0]
        if {$run > 0 && $run + $w > $limit} { lappend out $tap ""; set run 0.0 }
        lappend out $cell $flip
        set run [expr {$run + $w}]
    }
    return $out
}

# a stack of cells {cell flip} upwards from y = 0 at x; a mirrored stack
# turns each flip into its sideways mirror
proc stack {cells sizes x mirror} {
    set out {}; set y 0.0
    foreach {cell flip} $cells {
        if {$mirror} { set flip [dict get {"" h v 180} $flip] }
        lappend out $cell $x $y $flip
        set y [expr {$y + [lindex [dict get $sizes $cell] 1]}]
    }
    return $out
}

set rc [catch {
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
    package require nemat
    nemat::rules::load
    set mag [file normalize $env(MAG)]
    set out [file normalize $env(OUT)]
    if {![file exists $mag]} { error "no layout at $mag" }
    set name [file rootname [file tail $mag]]
    set tmpl [expr {[info exists env(TEMPLATE)] && $env(TEMPLATE) ne "" ? $env(TEMPLATE) : "row"}]
    set tapmag [expr {[info exists env(TAP)] && $env(TAP) ne "" ? [file normalize $env(TAP)] : ""}]
    file mkdir $out
    cd $out
    addpath [file dirname $mag]
    if {$tapmag ne ""} {
        if {![file exists $tapmag]} { error "no tap cell at $tapmag" }
        addpath [file dirname $tapmag]
        set tap [file rootname [file tail $tapmag]]
    } elseif {$tmpl eq "row"} {
        set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    } else { error "template $tmpl needs its tap cell (TAP)" }
    set sizes [dict create $tap [bbox_size $tap] $name [bbox_size $mag]]
    set kit [expr {[info exists env(KIT)] && $tmpl eq "row" ? $env(KIT) : ""}]
    if {$kit ne ""} { dict set sizes $kit [bbox_size $kit] }
    set only [expr {[info exists env(ONLY)] ? $env(ONLY) : ""}]
    # a run between taps at most twice the latch-up distance (LU.2, LU.3)
    # less a tap cell (its length along the run): every diffusion within it of a tap
    set lu [expr {min([nemat::rules::stated LU.2], [nemat::rules::stated LU.3])}]
    set along [expr {$tmpl eq "slice" ? 1 : 0}]
    set limit [expr {2 * $lu - [lindex [dict get $sizes $tap] $along]}]
    switch -- $tmpl {
        row {
            set taps [row [list $tap "" $name "" $tap ""] $sizes]
            set k1 [expr {$kit eq "" ? {} : [list $kit ""]}]; set k2 [expr {$kit eq "" ? {} : [list $kit h]}]
            set array [row [tapped [concat [list $tap ""] $k1 [list $name "" $name h $name ""] $k2 [list $tap ""]] $sizes $tap $limit] $sizes]
        }
        slice {
            set P [lindex [dict get $sizes $name] 0]
            set taps [stack [list $tap "" $name "" $tap ""] $sizes 0 0]
            set bit [tapped [list $tap "" $name "" $name v $name "" $tap ""] [dict map {c wh} $sizes {lreverse $wh}] $tap $limit]
            set array [concat [stack $bit $sizes 0 0] [stack $bit $sizes -$P 1]]
        }
        default { error "unknown template $tmpl" }
    }
    if {$only in {"" taps}} { arrange ${name}_taps $taps $out $sizes }
    if {$only in {"" array}} { arrange ${name}_array $array $out $sizes }
    # on request only: the slice's bit without its tap cells (its wells untied)
    if {$only eq "bare" && $tmpl eq "slice"} { arrange ${name}_bare [stack [list $name "" $name v $name ""] $sizes 0 0] $out $sizes }
} err]
if {$rc} {
    puts "arrange: error: $err"
    exit 2
}
exit 0

# 52: every signal pin of every row cell, as the router reads it (the
# committed and the regenerated library LEF), covers at least one crossing
# of the platform's li1 tracks (make_tracks.tcl of $FLOW_HOME's sky130hd)
# with room for a whole mcon (mcon.1 square, from the rule table) centred on
# it, so the router's access point lies on its tracks; and the row
# template's frame names those same tracks. A damaged copy of the LEF with
# one pin's rectangles moved half a track pitch off (no crossing covered)
# must fail, naming the pin.
source [file join [file dirname [info script]] .. lib testlib.tcl]
lappend auto_path [file join $::root tcl]
package require nemat
nemat::rules::load
set m [nemat::rules::get mcon.1]
set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set mt [file join $flow platforms sky130hd make_tracks.tcl]
set run [file join $::root build tests 1-central 52_pin_tracks]
file mkdir $run

set fh [open $mt]; set t [read $fh]; close $fh
if {![regexp -line {^make_tracks li1 -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)} $t -> xo xp yo yp]} {
    fail "li1 tracks" "no make_tracks li1 line" $mt; done
}
set frame [dict get $nemat::template::row tracks]
check "row frame tracks = the platform's li1 tracks ($xo + $xp k, $yo + $yp k)" \
    [expr {[llength $frame] == 4 && [lindex $frame 0] == $xo && [lindex $frame 1] == $xp && [lindex $frame 2] == $yo && [lindex $frame 3] == $yp}] \
    "frame {$frame}" tcl/nemat/template.tcl

# the signal pins' li1 rectangles of each macro of a LEF: dict macro -> pin -> rects
proc lef_pins {lef} {
    set fh [open $lef]; set text [read $fh]; close $fh
    set out [dict create]; set mac ""; set pin ""; set use ""; set layer ""
    foreach l [split $text \n] {
        set w [regexp -all -inline {[^\s;]+} $l]
        switch -- [lindex $w 0] {
            MACRO { set mac [lindex $w 1] }
            PIN { set pin [lindex $w 1]; set use "" }
            USE { set use [lindex $w 1] }
            LAYER { set layer [lindex $w 1] }
            RECT {
                if {$pin eq "" || $use ne "SIGNAL" || $layer ne "li1"} continue
                set rs [expr {[dict exists $out $mac $pin] ? [dict get $out $mac $pin] : {}}]
                dict set out $mac $pin [lappend rs [lrange $w 1 4]]
            }
            END { if {[lindex $w 1] eq $pin} { set pin "" } }
        }
    }
    return $out
}

# does a rectangle hold an m x m square centred on a track crossing?
proc covers {r} {
    global xo xp yo yp m
    lassign $r x1 y1 x2 y2
    set h [expr {$m / 2.0}]
    for {set i [expr {int(ceil(($x1 + $h - $xo) / $xp - 1e-9))}]} {$xo + $i * $xp + $h <= $x2 + 1e-9} {incr i} {
        for {set j [expr {int(ceil(($y1 + $h - $yo) / $yp - 1e-9))}]} {$yo + $j * $yp + $h <= $y2 + 1e-9} {incr j} { return 1 }
    }
    return 0
}

# the pins of a LEF's macros that cover no crossing
proc uncovered {lef} {
    set out {}
    dict for {mac pins} [lef_pins $lef] {
        dict for {pin rects} $pins {
            set n 0
            foreach r $rects { incr n [covers $r] }
            if {!$n} { lappend out "$mac $pin" }
        }
    }
    return $out
}

foreach lef [list lib/row/nemat_row.lef [string range [need build/row/lib/nemat_row.lef] [string length $::root/] end]] {
    set path [file join $::root $lef]
    set pins [lef_pins $path]
    set n [tcl::mathop::+ 0 {*}[lmap {mac ps} $pins {dict size $ps}]]
    set bad [uncovered $path]
    check "$lef: every signal pin ($n) covers an li1 track crossing with room for an mcon" [expr {$n > 0 && ![llength $bad]}] \
        "no crossing under [join $bad {, }]" $lef
}

# a copy with one pin's rectangles half a pitch off both ways
set fh [open [file join $::root build row lib nemat_row.lef]]; set text [read $fh]; close $fh
set pins [lef_pins [file join $::root build row lib nemat_row.lef]]
set mac [lindex [dict keys $pins] 0]; set pin [lindex [dict keys [dict get $pins $mac]] 0]
set a [string first "PIN $pin\n" $text]; set b [string first "END $pin\n" $text $a]
set blk [string range $text $a $b]
set moved [regsub -all {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $blk {RECT @\1@\2@\3@\4@} blk2]
set blk2 [regsub -all {@([-0-9.]+)@([-0-9.]+)@([-0-9.]+)@([-0-9.]+)@} $blk2 {[format "%.3f %.3f %.3f %.3f" [expr {\1 + $xp/2}] [expr {\2 + $yp/2}] [expr {\3 + $xp/2}] [expr {\4 + $yp/2}]]}]
set copy [file join $run off_track.lef]
set fh [open $copy w]; puts -nonewline $fh [string replace $text $a $b [subst -nobackslashes -novariables $blk2]]; close $fh
set bad [uncovered $copy]
check "fault: $mac $pin half a track pitch off covers no crossing" [expr {$moved > 0 && "$mac $pin" in $bad}] "uncovered: {$bad}" $copy
done

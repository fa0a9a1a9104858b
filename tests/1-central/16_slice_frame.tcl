# 16: the slice template's frame, read from each slice cell's .mag and from
# the slice tap cell's: the bit pitch P (FIXED_BBOX width) a whole multiple
# of the met1 pitch (the kit's tech LEF), the same for every slice cell and
# the tap cell; CLASS BLOCK, no site, symmetry X Y; vertical met1 straps
# `rail` wide centred on the strip's two long edges over the whole length,
# VPWR at x = 0 and VGND at x = P as ports on them; nwell over the VPWR side
# reaching `ext` past the x = 0 edge and along both ends (a bit mirrored about
# that edge meets nwell with nwell); ports in the CDL's order. The tap cell
# ties both wells (an n-tap in the nwell, a p-tap outside it, each with a
# contact). The README states the tap interval as the tech file's latch-up
# distance (LU.2, LU.3); three stacked cells without tap cells fail Magic's
# full DRC on the latch-up rules, which the tap cells' arrangements (20, 21)
# pass.
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join [file dirname [info script]] .. lib drc.tcl]
source [file join $::root tcl nemat template.tcl]
set frame $nemat::template::slice
set run [file join $::root build tests 1-central 16_slice_frame]
file delete -force $run; file mkdir $run

# a .mag's rects per layer (um), string properties and ports {index text layer}
proc read_mag {mag} {
    set fh [open $mag]; set text [read $fh]; close $fh
    set n 1; set d 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> n d
    set u [expr {0.01 * $n / $d}]
    set rects [dict create]; set props [dict create]; set ports {}; set layer ""
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^<< (\S+) >>$} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c e]} { dict lappend rects $layer [lmap v [list $a $b $c $e] {expr {$v * $u}}] }
        if {[regexp {^string (\S+) ?(.*)$} $l -> k v]} { dict set props $k $v }
        if {[regexp {^[rf]label (\S+) .* (\S+)$} $l -> lay txt] && [regexp {^port (\d+)} [lindex $lines $i+1] -> idx]} { lappend ports [list $idx $txt $lay] }
    }
    return [list $rects $props $ports $u]
}

# is (x, y) on one of the rects?
proc on {rects x y} {
    foreach r $rects { lassign $r a b c e; if {$x >= $a - 1e-9 && $x <= $c + 1e-9 && $y >= $b - 1e-9 && $y <= $e + 1e-9} { return 1 } }
    return 0
}

# the met1 pitch from the kit's tech LEF
set tlef [file join $::pdk sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set fh [open $tlef]; set t [read $fh]; close $fh
set pitch 0
regexp -start [string first "LAYER met1\n" $t] {PITCH\s+([0-9.]+)} $t -> pitch
if {$pitch <= 0} { fail "met1 pitch" "no PITCH after LAYER met1" $tlef; done }
set P [dict get $frame height]; set rail [dict get $frame rail]; set ext [dict get $frame ext]
set k [expr {$P / $pitch}]
check "P = [format %.2f $P] um = [format %.0f $k] met1 pitches of $pitch um" [expr {abs($k - round($k)) < 1e-6}] "not a whole multiple" $tlef

set mags [lmap c [make_var CELLS_slice] {need build/slice/$c/nemat_slice__$c.mag}]
set tapmag [need build/slice/tap/nemat_slice__tap.mag]
foreach mag [concat $mags [list $tapmag]] {
    set name [file rootname [file tail $mag]]
    lassign [read_mag $mag] rects props ports u
    lassign [lmap v [dict get $props FIXED_BBOX] {expr {$v * $u}}] x1 y1 x2 y2
    set L [expr {$y2 - $y1}]
    check "$name pitch" [expr {$x1 == 0 && $y1 == 0 && abs($x2 - $P) < 1e-6}] "FIXED_BBOX $x1 $y1 $x2 $y2, pitch $P" $mag
    check "$name LEF form" [expr {[dict get $props LEFclass] eq "BLOCK" && ![dict exists $props LEFsite] && [dict get $props LEFsymmetry] eq "X Y"}] \
        "class [dict get $props LEFclass], site [expr {[dict exists $props LEFsite] ? [dict get $props LEFsite] : "none"}], symmetry [dict get $props LEFsymmetry]" $mag
    set m1 [concat [dict get $rects metal1] [expr {[dict exists $rects viali] ? [dict get $rects viali] : {}}]]
    foreach {x net} [list 0 VPWR $P VGND] {
        set bad {}
        for {set i 0} {$i <= round($L / 0.02)} {incr i} {
            set y [expr {min($i * 0.02, $L)}]
            foreach dx [list [expr {-$rail / 2 + 0.001}] 0 [expr {$rail / 2 - 0.001}]] { if {![on $m1 [expr {$x + $dx}] $y]} { lappend bad [format "(%.3f,%.2f)" [expr {$x + $dx}] $y] } }
        }
        set port [lsearch -inline -index 1 $ports $net]
        check "$name $net strap at x = [format %.2f $x]" [expr {![llength $bad] && [lindex $port 2] eq "metal1"}] \
            "met1 missing at [lrange $bad 0 2], port on [lindex $port 2]" $mag
    }
    set nw [dict get $rects nwell]
    check "$name nwell past the VPWR edge by $ext um" [expr {[on $nw [expr {-$ext + 0.001}] [expr {$L / 2}]] && ![on $nw [expr {-$ext - 0.001}] [expr {$L / 2}]]
        && [on $nw 0.1 [expr {-$ext + 0.001}]] && [on $nw 0.1 [expr {$L + $ext - 0.001}]] && ![on $nw [expr {$P - 0.1}] [expr {$L / 2}]]}] \
        "nwell rects [lrange $nw 0 3]" $mag
    if {$mag eq $tapmag} {
        set ok [expr {[dict exists $rects nsubdiffcont] && [dict exists $rects psubdiffcont]}]
        set nt [lindex [dict get $rects nsubdiff] 0]; set pt [lindex [dict get $rects psubdiff] 0]
        check "$name ties both wells" [expr {$ok && [on $nw [expr {([lindex $nt 0] + [lindex $nt 2]) / 2}] [expr {([lindex $nt 1] + [lindex $nt 3]) / 2}]]
            && ![on $nw [expr {([lindex $pt 0] + [lindex $pt 2]) / 2}] [expr {([lindex $pt 1] + [lindex $pt 3]) / 2}]]}] "taps or their contacts missing, or on the wrong well" $mag
        continue
    }
    set c [regsub {^nemat_slice__} $name ""]
    set fh [open [file join $::root cells $c.cdl]]; set cdl [read $fh]; close $fh
    regexp -nocase -line "^\\.subckt $c (.*)\$" $cdl -> order
    # one name per port index (a port may have labels on two layers, as
    # fa_1's inputs on li1 and met1): ports in index order
    set byidx [dict create]; set clash {}
    foreach p $ports {
        lassign $p i n
        if {[dict exists $byidx $i] && [dict get $byidx $i] ne $n} { lappend clash "$i: [dict get $byidx $i] and $n" }
        dict set byidx $i $n
    }
    set got [lmap i [lsort -integer [dict keys $byidx]] {dict get $byidx $i}]
    check "$name port order" [expr {$got eq $order && ![llength $clash]}] "ports {$got}, CDL {$order}[expr {[llength $clash] ? ", one port with two names: [join $clash {; }]" : ""}]" $mag
}

# the tap interval the README states is the tech file's latch-up distance
lappend auto_path [file join $::root tcl]
package require nemat
set lu [expr {min([nemat::rules::stated LU.2], [nemat::rules::stated LU.3])}]
set fh [open [file join $::root README.md]]; set readme [read $fh]; close $fh
set said [regexp -inline {tap cell at least every ([0-9.]+) um} $readme]
check "README: a slice tap cell at least every $lu um (LU.2, LU.3)" [expr {[llength $said] && [lindex $said 1] == $lu}] \
    "README says '[lindex $said 0]'" README.md

# a bit without its tap cells fails the latch-up rules in Magic
foreach mag $mags {
    set name [file rootname [file tail $mag]]
    catch {exec env MAG=$mag OUT=$run TEMPLATE=slice TAP=$tapmag ONLY=bare {*}$::magic [file join $::root scripts drc_arrange.tcl] </dev/null 2>@1} log
    set bare [file join $run ${name}_bare.mag]
    if {![file exists $bare]} { fail "$name untied stack" "no arrangement: [lindex [split $log \n] end]" $run; continue }
    if {[catch {drc $bare} r]} { fail "$name untied stack" $r $bare; continue }
    lassign $r n why
    check "$name three stacked cells without tap cells fail the latch-up rules (Magic)" [expr {[string match "*(LU.*" [join $why]]}] \
        "count $n: [join [lrange $why 0 2] {; }]" $bare
}
done

# 15: the compactor (nemat::compact) on every {template cell} pair, from the
# constraint graph and positions the build keeps (geometry in
# build/<T>/<cell>/nemat_<T>__<cell>.geom.tcl):
# - every constraint holds in the output: each edge's distance, for an edge
#   named by rules of the rule table (a sum of names, "x/2" for half) at
#   least that sum as the table gives it (read here, not from the edge), or
#   where the shapes stand apart across the axis by dv the distance that
#   keeps their corners the rule apart, sqrt(s^2 - dv^2) (never less than
#   the edge's own); edges of the description (ties, hints, tracks) at their
#   own distance;
# - the compacted length equals the longest path: this test's own
#   Bellman-Ford over the edges gives the cell end's position, and so does
#   the sum of the critical path's distances;
# - each binding edge of the critical path one grid step shorter (a copy
#   drawn by scripts/build_cell.tcl with COMPACT_SHORTEN, and the pins'
#   track crossings of the cell, COMPACT_TRACKS: the edge's far end
#   and all held to it move one grid step, the length not rounded; in the
#   abutment arrangement) fails Magic's full DRC on the edge's rule (the last
#   of a sum: what the copy shrinks), and the kit's KLayout deck where the
#   deck has that rule (it names diff/tap.3 difftap.3; licon.5a and licon.11
#   only Magic's deck has, and the case's name says so); the copies are
#   built and Magic-checked in parallel, and go through the KLayout deck in
#   one run side by side (tests/lib/kdrc_batch.py gives each item back to
#   the copy it lies in), with each cell's own clean array beside them as a
#   control that must get no item;
# - an infeasible set of constraints (tests/cases/compact_infeasible.tcl)
#   stops the build with one line naming the file and the cycle's items.
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join [file dirname [info script]] .. lib drc.tcl]
lappend auto_path [file join $::root tcl]
package require nemat
nemat::rules::load
set q [nemat::rules::grid]
set run [file join $::root build tests 1-central 15_compactor]
file delete -force $run; file mkdir $run

# the value of an edge's rule name from the rule table: a sum of names,
# each maybe halved ("diff/tap.3/2"); "" if it names no rule
proc rule_value {name} {
    set sum 0.0
    foreach term [split $name +] {
        set term [string trim $term]; set f 1.0
        if {[regexp {^(.*)/2$} $term -> base] && ![catch {nemat::rules::get $base}]} { set term $base; set f 0.5 }
        if {[catch {nemat::rules::get $term} v]} { return "" }
        set sum [expr {$sum + $f * $v}]
    }
    return $sum
}

# longest paths from start over {from to steps ...} edges, Bellman-Ford
# written here: dict node -> steps, or "" on a positive cycle
proc longest {edges} {
    set pos [dict create start 0]
    set nodes [lsort -unique [concat {*}[lmap e $edges {lrange $e 0 1}]]]
    for {set i 0} {$i <= [llength $nodes]} {incr i} {
        set changed 0
        foreach e $edges {
            lassign $e a b w
            if {![dict exists $pos $a]} continue
            set v [expr {[dict get $pos $a] + $w}]
            if {![dict exists $pos $b] || $v > [dict get $pos $b]} { dict set pos $b $v; set changed 1 }
        }
        if {!$changed} { return $pos }
    }
    return ""
}

set ::deck [file join $::pdk sky130A libs.tech klayout drc sky130A_mr.drc]
set fh [open $::deck]; set ::decktext [read $fh]; close $fh

# the tech file's name of what an edge's rule shrinks: the last term of a
# sum, not halved
proc magic_rule {rule} {
    set term [string trim [lindex [split $rule +] end]]
    regsub {/2$} $term "" term
    return $term
}

# the deck's name of it, without the tech file's "/" (diff/tap.3 -> difftap.3)
proc deck_rule {rule} { return [string map {/ ""} [magic_rule $rule]] }

# does the kit's KLayout deck output a rule of that name?
proc deck_has {name} { return [expr {[string first "output(\"$name\"" $::decktext] >= 0}] }

set copies {}
foreach p [pairs] {
    lassign $p t c
    set name nemat_${t}__$c
    set gf [need build/$t/$c/$name.geom.tcl]
    set fh [open $gf]; set geom [read $fh]; close $fh
    set g [dict get $geom geometry]
    set pos [dict get $g pos]; set edges [dict get $g edges]
    # every constraint holds, at least as far as the rule table asks
    set bad {}; set nrule 0
    foreach e $edges {
        lassign $e a b w rule item
        set have [expr {round(([dict get $pos $b] - [dict get $pos $a]) / $q)}]
        set need $w
        set v [rule_value $rule]
        if {$v ne ""} {
            incr nrule
            set full [expr {int(ceil($v / $q - 1e-6))}]
            # a spacing across a gap in v may be shorter, never the sum of names
            if {$w < $full && [string first + $rule] >= 0} { lappend bad "$item: $rule needs [format %.3f $v] um, the edge asks [format %.3f [expr {$w * $q}]]" }
        }
        if {$have < $need} { lappend bad "$item: $rule wants [format %.3f [expr {$need * $q}]] um, has [format %.3f [expr {$have * $q}]]" }
    }
    check "$t/$c every constraint holds ([llength $edges] edges, $nrule from the rule table)" [expr {![llength $bad] && $nrule > 0}] \
        "[llength $bad] broken, first: [lindex $bad 0]" $gf
    # the compacted length is the longest path
    set mine [longest $edges]
    set crit [dict get $g critical_edges]
    set csum [expr {[tcl::mathop::+ 0 {*}[lmap e $crit {lindex $e 2}]]}]
    set len [dict get $g len]
    check "$t/$c compacted length [format %.3f $len] um = longest path = critical path sum" \
        [expr {$mine ne "" && abs([dict get $mine end] * $q - $len) < 1e-6 && abs($csum - $len) < 1e-6}] \
        "longest path [expr {$mine eq "" ? "none" : [dict get $mine end] * $q}], critical path sum $csum, length $len" $gf
    set k 0
    foreach e $crit {
        lassign $e a b w rule item
        lappend copies [list $t $c [incr k] $a $b $rule $item [dict get $g tracks]]
    }
}

# the shortened copies, built and checked in parallel by a generated makefile
set mk [file join $run copies.mk]
set fh [open $mk w]
puts $fh "# generated by tests/1-central/15_compactor.tcl"
set magicrc [file join $::pdk sky130A libs.tech magic sky130A.magicrc]
set all {}
foreach cp $copies {
    lassign $cp t c k a b - - tracks
    set d [file join $run $t $c $k]
    set mag [file join $d nemat_${t}__$c.mag]
    lappend all $d/done
    puts $fh "$d/done:"
    puts $fh "\t@rm -rf $d && mkdir -p $d && cd $d && CELL=$c TEMPLATE=$t OUT=$d NEMAT_ROOT=$::root COMPACT_SHORTEN='$a $b' COMPACT_TRACKS='$tracks' magic -dnull -noconsole -rcfile $magicrc $::root/scripts/build_cell.tcl </dev/null >build.out 2>&1; true"
    set tap [expr {$t eq "row" ? "" : [file join $::root build $t tap nemat_${t}__tap.mag]}]
    puts $fh "\t@cd $d && MAG=$mag OUT=$d TEMPLATE=$t TAP=$tap ONLY=array magic -dnull -noconsole -rcfile $magicrc $::root/scripts/drc_arrange.tcl </dev/null >arrange.out 2>&1; true"
    puts $fh "\t@cd $d && MAG=$d/nemat_${t}__${c}_array.mag magic -dnull -noconsole -rcfile $magicrc $::root/scripts/drc_magic.tcl </dev/null >drc_magic.out 2>&1; true"
    puts $fh "\t@touch \$@"
}
puts $fh "all: [join $all { }]"
close $fh
need build/slice/tap/nemat_slice__tap.mag
exec make -f $mk -j[exec nproc] -s all 2>@1

# Magic's count of a copy (drc_magic.out, written in the makefile above):
# {count whylines}, or an error
proc magic_result {d} {
    set log [expr {[file exists $d/drc_magic.out] ? [slurp $d/drc_magic.out] : ""}]
    if {![regexp -line {^drc_magic: \S+ count (\d+)$} $log -> n]} {
        error "no count from Magic: [lindex [split [string trim $log] \n] end]"
    }
    return [list $n [regexp -all -inline -line {^drc_magic: why .*$} $log]]
}

# the copies whose rule the KLayout deck has, through the deck in one run
# (kdrc_many: one GDS of them all side by side, each item given back to the
# copy it lies in): dict copy dir -> items
set batch [file join $run klayout]
set lst {}
foreach cp $copies {
    lassign $cp t c k a b rule
    set d [file join $run $t $c $k]
    set top nemat_${t}__${c}_array
    if {[deck_has [deck_rule $rule]] && [file exists $d/$top.gds]} { lappend lst [list $d $d/$top.gds $top] }
}
# and beside them, as controls, each cell's own abutment array (clean: no
# item of the run may be given to it)
set controls {}
foreach p [pairs] {
    lassign $p t c
    set g [need build/$t/$c/drc/nemat_${t}__${c}_array.gds]
    lappend lst [list control:$t/$c $g nemat_${t}__${c}_array]; lappend controls control:$t/$c
}
set kres [dict create]; set kerr ""
if {[catch {kdrc_many $lst $batch} res]} {
    set kerr $res
} else {
    dict for {id r} $res { if {$id ne ""} { dict set kres $id [lindex $r 0] } }
    check "KLayout items all given to their copies ([llength $lst] layouts in one run)" [expr {[dict get $res ""] == 0}] "[dict get $res ""] items in no copy" $batch/all.lyrdb
    foreach ctl $controls {
        check "KLayout batch: $ctl's own array, beside the copies, gets no item" [expr {[dict get $kres $ctl] == 0}] \
            "[dict get $kres $ctl] items" $batch/all.lyrdb
    }
}

foreach cp $copies {
    lassign $cp t c k a b rule item
    set d [file join $run $t $c $k]
    set case "$t/$c edge $k ($rule, $item) one grid step shorter"
    set fh [open $d/build.out]; set log [read $fh]; close $fh
    if {![regexp -line {^build_cell: nemat_} $log]} { fail $case "no copy: [regexp -inline -line {^build_cell: error.*$} $log]" $d/build.out; continue }
    set top nemat_${t}__${c}_array
    if {![file exists $d/$top.mag]} { fail $case "no arrangement" $d/arrange.out; continue }
    set mr [magic_rule $rule]; set dr [deck_rule $rule]
    set alone [expr {[deck_has $dr] ? "" : ", which the KLayout deck lacks"}]
    if {[catch {magic_result $d} r]} { fail "$case: Magic" $r $d; continue }
    lassign $r n why
    check "$case fails Magic DRC on $mr$alone" [expr {$n > 0 && [string first "($mr" [join $why]] >= 0}] "count $n: [join [lrange $why 0 2] {; }]" $d/$top.mag
    if {$alone ne ""} continue
    if {$kerr ne ""} { fail "$case: KLayout" $kerr $batch; continue }
    check "$case fails KLayout DRC ($dr)" [expr {[dict get $kres $d] > 0}] "0 items" $batch/all.lyrdb
}

# an infeasible set: one line naming the file and the cycle
set file tests/cases/compact_infeasible.tcl
set rc [catch {exec env CELL=and2b_1 TEMPLATE=row OUT=$run/infeasible DESC=$file NEMAT_ROOT=$::root \
    {*}$::magic [file join $::root scripts build_cell.tcl] </dev/null 2>@1} log]
set errs [regexp -all -inline -line {^build_cell: error:.*$} $log]
set line [lindex $errs 0]
check "infeasible constraints: one line naming the file and the cycle's items" [expr {$rc && [llength $errs] == 1
    && [string match "*$file: compaction: compact: infeasible constraints: * -> *" $line] && [string match "*li1 route A*" $line]}] \
    "got [llength $errs] lines: $line" $file
done

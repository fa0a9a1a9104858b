# Block mult8 DRC: the merged GDS (pins copied to drawing) gets 0 items in the
# kit's KLayout deck with FEOL, BEOL and off-grid on, and 0 in Magic's full DRC.
# Gate cases on damaged copies: a met1 pair 0.005 um under met1.2 (0.135 um)
# left of the die must fail both, and at 0.140 um must pass both; the pair at
# 0.135 um inside each of our cells (so in every instance of it) must fail both.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]
set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# the text of a file, or "" if there is none
proc slurp {file} {
    if {![file exists $file]} { return "" }
    set fh [open $file r]; set t [read $fh]; close $fh
    return $t
}

# KLayout verdict: {count problems}; problems if a section did not run or the
# report is missing or names another top cell
proc klayout_verdict {lyrdb log top} {
    set problems {}
    set db [slurp $lyrdb]
    if {$db eq ""} { return [list -1 [list "no report $lyrdb"]] }
    foreach section {{FEOL section} {BEOL section} {OFFGRID-ANGLES section}} {
        if {[string first $section [slurp $log]] < 0} { lappend problems "'$section' did not run" }
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $db -> cell] || $cell ne $top} {
        lappend problems "report is not of cell $top"
    }
    set count [regexp -all {<item>} $db]
    return [list $count $problems]
}

# Magic verdict: the count on the first line "<top> <count>", or -1
proc magic_verdict {report top} {
    set first [lindex [split [slurp $report] \n] 0]
    if {[llength $first] == 2 && [lindex $first 0] eq $top && [string is integer -strict [lindex $first 1]]} {
        return [lindex $first 1]
    }
    return -1
}

# run the KLayout deck on a GDS as mk/block.mk does; returns {count problems}
proc run_klayout {gds dir top} {
    set lyrdb [file join $dir klayout.lyrdb]
    set log [file join $dir klayout.log]
    file delete -force $lyrdb
    catch {exec klayout -b -r $::deck -rd input=$gds -rd top_cell=$top -rd report=$lyrdb \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >& $log}
    return [klayout_verdict $lyrdb $log $top]
}

# run Magic's full DRC on a GDS as mk/block.mk does; returns the count
proc run_magic {gds dir top} {
    set report [file join $dir magic.txt]
    set ::env(BLOCK_GDS) $gds
    set ::env(BLOCK_TOP) $top
    set ::env(BLOCK_DRC_OUT) $report
    catch {exec magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root scripts block_drc_magic.tcl] </dev/null >& [file join $dir magic.log]}
    return [magic_verdict $report $top]
}

need $run/drc/klayout.lyrdb
need $run/drc/magic.txt

lassign [klayout_verdict $::root/$run/drc/klayout.lyrdb $::root/$run/drc/klayout.log $top] count problems
check "drc: KLayout sky130A_mr.drc (feol beol offgrid) on $top: $count items" \
    [expr {$count == 0 && ![llength $problems]}] "$count items [join $problems {; }]" $run/drc/klayout.lyrdb
set mcount [magic_verdict $::root/$run/drc/magic.txt $top]
check "drc: Magic drc(full) on $top: $mcount errors" [expr {$mcount == 0}] \
    "Magic counts $mcount errors" $run/drc/magic.txt

# gate cases: a met1 pair one grid step under met1.2, and at the rule, left of
# the die; and under the rule inside our cell
set gates [list 0.135 $top fail 0.140 $top pass]
foreach cell [dict keys [block_our_cells]] { lappend gates 0.135 $cell fail }
foreach {space in expect} $gates {
    set name drc_met1_${space}_$in
    set what "met1 pair at $space um in $in"
    set dir [file join $::root $run faults $name]
    file delete -force $dir
    file mkdir $dir
    set gds [file join $dir $top.gds]
    if {[catch {exec klayout -b -r [file join $::root tests cases block_drc_fault.py] \
            -rd input=$::root/$run/$top.gds -rd output=$gds -rd top=$top -rd space=$space -rd cell=$in} err]} {
        fail "drc gate: $what" "could not damage a copy: $err" $dir
        continue
    }
    lassign [run_klayout $gds $dir $top] count problems
    set mcount [run_magic $gds $dir $top]
    set where [file join $run faults $name]
    if {[llength $problems] || $mcount < 0} {
        fail "drc gate: $what" "a DRC did not run: [join $problems {; }] magic $mcount" $where
    } elseif {$expect eq "fail"} {
        check "drc gate: $what fails KLayout ($count items)" [expr {$count > 0}] \
            "KLayout passed a met1 spacing of $space um" $where
        check "drc gate: $what fails Magic ($mcount errors)" [expr {$mcount > 0}] \
            "Magic passed a met1 spacing of $space um" $where
    } else {
        check "drc gate: $what passes KLayout" [expr {$count == 0}] \
            "KLayout flags $count items at the rule's own spacing" $where
        check "drc gate: $what passes Magic" [expr {$mcount == 0}] \
            "Magic flags $mcount errors at the rule's own spacing" $where
    }
}
done

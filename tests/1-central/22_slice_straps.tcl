# 22: the slice's straps, from the retargeter itself. Each slice cell drawn
# by the retargeter with its straps stopping short of the cell's far end
# (scripts/build_cell.tcl RETARGET_FAULT), so that the straps of two stacked
# cells stand apart along the strip, placed between the slice's tap cells
# (tap / cell / tap): one grid step under met1.2 (strap_gap) both Magic's
# full DRC and the kit's KLayout deck must flag met1.2 (m1.2 in the deck);
# at exactly met1.2 (strap_at) both must report 0. And the retargeter refuses
# these faults in the row template (no straps), one line naming the fault.
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join [file dirname [info script]] .. lib drc.tcl]
set out [file join $::root build tests 1-central 22_slice_straps]
file mkdir $out

foreach c [make_var CELLS_slice] {
    set top nemat_slice__${c}_taps
    foreach {fault expect} {strap_gap fail strap_at pass} {
        set case "slice/$c $fault [expr {$expect eq "fail" ? "caught" : "clean"}]"
        set mag [need build/slice/$c/faults/$fault/$top.mag $case]
        set gds [need build/slice/$c/faults/$fault/$top.gds $case]
        if {[catch {drc $mag} r]} { fail "$case (Magic)" $r $mag } else {
            lassign $r n why
            if {$expect eq "fail"} {
                check "$case by Magic (met1.2)" [expr {$n > 0 && [string match "*(met1.2)*" [join $why]]}] "count $n: [join $why {; }]" $mag
            } else {
                check "$case in Magic" [expr {$n == 0}] "count $n: [join $why {; }]" $mag
            }
        }
        if {[catch {kdrc $gds $top $out/$c.$fault.lyrdb} r]} { fail "$case (KLayout)" $r $gds } else {
            lassign $r n rules
            if {$expect eq "fail"} {
                check "$case by KLayout (m1.2)" [expr {$n > 0 && [string match "* m1.2 *" " [join $rules] "]}] "$n items: [join $rules {; }]" $out/$c.$fault.lyrdb
            } else {
                check "$case in KLayout" [expr {$n == 0}] "$n items: [join $rules {; }]" $out/$c.$fault.lyrdb
            }
        }
    }
}

# the row template has no straps: the fault is refused, one line
set c [lindex [make_var CELLS_row] 0]
set rc [catch {exec env CELL=$c TEMPLATE=row OUT=$out/row RETARGET_FAULT=strap_gap NEMAT_ROOT=$::root \
    {*}$::magic [file join $::root scripts build_cell.tcl] </dev/null 2>@1} log]
set errs [regexp -all -inline -line {^build_cell: error:.*$} $log]
check "row/$c strap_gap refused" [expr {$rc && [llength $errs] == 1 && [string match "*strap_gap*no straps*" [lindex $errs 0]]}] \
    "expected one error line about the row's straps, got: [lindex $errs 0]" scripts/build_cell.tcl
done

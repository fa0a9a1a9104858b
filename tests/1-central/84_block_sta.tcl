# Block mult8 sign-off STA: OpenRCX parasitics per corner, our Liberty and the
# kit's, the spec's derates, propagated clocks. Setup and hold are met at both
# corners (slack read from report_checks), and no pin breaks the max
# transition, fanout or capacitance limits. The gate cases just past these
# limits are in 85_block_sta_gates.tcl.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib blocksta.tcl]

source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]
set spec [source [file join $::root block $top spec.tcl]]

# violator lines of a report_check_types report
proc violators {report} {
    if {![file exists $report]} { return {missing} }
    set fh [open $report r]; set t [read $fh]; close $fh
    return [lmap l [split $t \n] {expr {[string match *VIOLATED* $l] ? [string trim $l] : [continue]}}]
}

need $run/sta/signoff/inuse.txt
set out $run/sta/signoff
foreach corner [dict keys [dict get $spec corners]] {
    foreach {kind rpt} {setup setup hold hold} {
        set s [slacks $::root/$out/$rpt.$corner.rpt]
        if {![llength $s]} {
            fail "sta $corner $kind" "no timed path in report_checks" $out/$rpt.$corner.rpt
            continue
        }
        set worst [tcl::mathfunc::min {*}$s]
        check "sta $corner $kind met: worst slack $worst ns" [expr {$worst >= 0}] \
            "worst $kind slack $worst ns" $out/$rpt.$corner.rpt
    }
    set v [violators $::root/$out/limits.$corner.rpt]
    check "sta $corner: max transition, fanout and capacitance met" [expr {![llength $v]}] \
        "[llength $v] violations: [lindex $v 0]" $out/limits.$corner.rpt
}
done

# Block mult8 sign-off STA, gate cases just past each limit, from the sign-off
# run's own slacks (report_checks) at the worst corner:
#   setup: a copy of the SDC whose clock is the period - (worst setup slack) - 0.01 ns
#          must violate setup; without the -0.01 it must not
#   hold:  a hold uncertainty of (worst hold slack) + 0.01 ns must violate
#          hold; without the +0.01 it must not
#   limits: max transition 0.01 ns under the worst slew and max fanout one
#          under the largest fanout must be reported; at them, not
# Slacks are cut to whole ps toward the passing side first, so the case at
# the limit is met by less than 1 ps and the case past it misses by 9-10 ps.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib blocksta.tcl]

source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]
set spec [source [file join $::root block $top spec.tcl]]
set corners [dict keys [dict get $spec corners]]
set out $run/sta/signoff

# worst slack of a kind over the corners: {value corner}, or {} if none timed
proc worst {dir kind} {
    set best {}
    foreach corner $::corners {
        set s [slacks $dir/$kind.$corner.rpt]
        if {![llength $s]} { return {} }
        set w [tcl::mathfunc::min {*}$s]
        if {$best eq "" || $w < [lindex $best 0]} { set best [list $w $corner] }
    }
    return $best
}

# violator rows {check pin limit value} of a report_check_types report
proc limit_rows {report} {
    if {![file exists $report]} { return {} }
    set fh [open $report r]; set t [read $fh]; close $fh
    set rows {}
    set check ""
    foreach l [split $t \n] {
        if {[regexp {^max (slew|fanout|capacitance)} $l -> c]} { set check $c }
        if {[regexp {^(\S+)\s+([-0-9.]+)\s+([-0-9.]+)\s+[-0-9.]*\s*\(VIOLATED\)} $l -> pin lim val]} {
            lappend rows [list $check $pin $lim $val]
        }
    }
    return $rows
}

# run block_sta.tcl on an SDC with extra Tcl into faults/sta_<name>; returns its folder
proc run_sta {name sdc extra} {
    set dir $::root/$::run/faults/sta_$name
    if {![block_sta $dir $sdc $extra $::root/$::run/spef]} {
        fail "sta gate $name" "sta run failed" $::run/faults/sta_$name/sta.log
        done
    }
    return $dir
}

# a copy of the block's SDC with the clock period replaced
proc sdc_with_period {name period} {
    set fh [open $::root/block/$::top/constraint.sdc r]; set t [read $fh]; close $fh
    set n [regsub {(create_clock\s.*-period\s+)[0-9.]+} $t "\\1[format %.3f $period]" t]
    if {$n != 1} { fail "sta gate $name" "no create_clock -period in the SDC" block/$::top/constraint.sdc; done }
    set f $::root/$::run/faults/$name.sdc
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}

need $run/sta/signoff/inuse.txt
set period [dict get $spec clock period_ns]
set ws [worst $::root/$out setup]
set wh [worst $::root/$out hold]
if {$ws eq "" || $wh eq ""} { fail "sta gates" "no timed path in the sign-off reports" $out; done }
lassign $ws sslack scorner
lassign $wh hslack hcorner
set sfloor [expr {floor($sslack * 1000.0) / 1000.0}]
set hfloor [expr {floor($hslack * 1000.0) / 1000.0}]
set clk [dict get $spec clock name]

# every slew and fanout, from a run with limits no pin meets
set dir [run_sta enumerate $::root/block/$top/constraint.sdc \
    "set_max_transition 0.000001 \[current_design\]; set_max_fanout 0.5 \[current_design\]"]
set wslew 0; set wfan 0
foreach corner $corners {
    foreach r [limit_rows $dir/limits.$corner.rpt] {
        lassign $r check pin lim val
        if {$check eq "slew" && $val > $wslew} { set wslew $val }
        if {$check eq "fanout" && $val > $wfan} { set wfan $val }
    }
}
if {$wslew <= 0 || $wfan < 1} { fail "sta gates: limits" "no slew or fanout reported under a zero limit" $run/faults/sta_enumerate; done }
set slewceil [expr {ceil($wslew * 1000.0) / 1000.0}]
set wfan [expr {int($wfan)}]

# at every limit: all met
set dir [run_sta at_limits [sdc_with_period at_limits [expr {$period - $sfloor}]] \
    "set_clock_uncertainty -hold $hfloor \[get_clocks $clk\]; set_max_transition $slewceil \[current_design\]; set_max_fanout $wfan \[current_design\]"]
set s [worst $dir setup]
check "sta gate: clock [format %.3f [expr {$period - $sfloor}]] ns ($period - worst setup slack $sslack at $scorner) meets setup" \
    [expr {[llength $s] && [lindex $s 0] >= 0}] "worst setup slack [lindex $s 0] at [lindex $s 1]" $run/faults/sta_at_limits
set h [worst $dir hold]
check "sta gate: hold uncertainty $hfloor ns (worst hold slack $hslack at $hcorner) meets hold" \
    [expr {[llength $h] && [lindex $h 0] >= 0}] "worst hold slack [lindex $h 0] at [lindex $h 1]" $run/faults/sta_at_limits
set rows {}
foreach corner $corners { lappend rows {*}[limit_rows $dir/limits.$corner.rpt] }
check "sta gate: max transition $slewceil ns (worst slew $wslew) and max fanout $wfan met" \
    [expr {![llength $rows]}] "[llength $rows] limit violations: [lindex $rows 0]" $run/faults/sta_at_limits

# a clock 0.01 ns shorter than that
set p [expr {$period - $sfloor - 0.01}]
set dir [run_sta setup_past [sdc_with_period setup_past $p] ""]
set s [slacks $dir/setup.$scorner.rpt]
check "sta gate: clock [format %.3f $p] ns (0.01 ns shorter) violates setup at $scorner" \
    [expr {[llength $s] && [tcl::mathfunc::min {*}$s] < 0}] "setup still met: slacks $s" $run/faults/sta_setup_past

# a hold uncertainty 0.01 ns past the worst hold slack
set u [expr {$hfloor + 0.01}]
set dir [run_sta hold_past $::root/block/$top/constraint.sdc "set_clock_uncertainty -hold $u \[get_clocks $clk\]"]
set h [slacks $dir/hold.$hcorner.rpt]
check "sta gate: hold uncertainty [format %.3f $u] ns (0.01 ns past) violates hold at $hcorner" \
    [expr {[llength $h] && [tcl::mathfunc::min {*}$h] < 0}] "hold still met: slacks $h" $run/faults/sta_hold_past

# limits just past: 0.01 ns under the worst slew, one under the largest fanout
set dir [run_sta limits_past $::root/block/$top/constraint.sdc \
    "set_max_transition [expr {$slewceil - 0.01}] \[current_design\]; set_max_fanout [expr {$wfan - 1}] \[current_design\]"]
set rows {}
foreach corner $corners { lappend rows {*}[limit_rows $dir/limits.$corner.rpt] }
set kinds [lsort -unique [lmap r $rows {lindex $r 0}]]
check "sta gate: max transition [expr {$slewceil - 0.01}] ns and max fanout [expr {$wfan - 1}] are both reported" \
    [expr {"slew" in $kinds && "fanout" in $kinds}] "violations reported only for: $kinds" $run/faults/sta_limits_past
done

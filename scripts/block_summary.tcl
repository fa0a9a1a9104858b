# The closing lines of a block's sign-off: its cells (ours against the kit's,
# by type; tap and fill cells apart), the utilisation the flow reported last,
# and the worst setup and hold slack of the sign-off STA at each corner of
# its spec. Writes them to OUT and prints them.
# usage: tclsh scripts/block_summary.tcl <block.insts> <6_report.log> <spec.tcl> <sta dir> <OUT>

# LEF classes of cells with no logic
set physical {CORE_SPACER CORE_WELLTAP CORE_ENDCAP ENDCAP_PRE ENDCAP_POST}

# a file's text, or a one-line error naming it
proc slurp {path} {
    if {![file exists $path]} { error "no file $path" }
    set fh [open $path r]; set t [read $fh]; close $fh
    return $t
}

# worst slack of a report_checks report, or an error if none
proc worst_slack {report} {
    set s [lmap {- v} [regexp -all -inline {(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} [slurp $report]] {set v}]
    if {![llength $s]} { error "no slack in $report" }
    return [tcl::mathfunc::min {*}$s]
}

# "n master, n master" of a dict master -> count, largest first
proc by_type {counts} {
    join [lmap {m n} [lsort -stride 2 -index 1 -integer -decreasing $counts] {string cat $n " " $m}] ", "
}

if {[llength $argv] != 5} { puts stderr "usage: block_summary.tcl <insts> <6_report.log> <spec.tcl> <sta dir> <out>"; exit 2 }
lassign $argv insts report specfile sta out
if {[catch {
    set ours {}; set kit {}; set phys {}
    foreach line [split [string trim [slurp $insts]] \n] {
        lassign $line name master orient class
        if {$class in $physical || [regexp {__(fill|decap|tapvpwrvgnd)_} $master]} {
            dict incr phys $master
        } elseif {[string match nemat_* $master]} {
            dict incr ours $master
        } else {
            dict incr kit $master
        }
    }
    set sum {{d} {tcl::mathop::+ 0 {*}[dict values $d]}}
    set util ""
    foreach {- area pct} [regexp -all -inline {Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization} [slurp $report]] {
        set util "$pct% ($area um^2 of cells)"
    }
    if {$util eq ""} { error "no utilisation in $report" }
    set spec [source $specfile]
    set L [list "[dict get $spec design]: sign-off summary" \
        "cells: [apply $sum $ours] ours, [apply $sum $kit] kit with logic, [apply $sum $phys] kit tap/fill/decap" \
        "  ours: [by_type $ours]" \
        "  kit:  [by_type $kit]" \
        "utilisation: $util" \
        "clock: [dict get $spec clock period_ns] ns"]
    foreach corner [dict keys [dict get $spec corners]] {
        lappend L [format "%s: setup slack %.3f ns, hold slack %.3f ns" $corner \
            [worst_slack $sta/setup.$corner.rpt] [worst_slack $sta/hold.$corner.rpt]]
    }
    set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
    file rename -force $out.tmp $out
    puts [join $L \n]
} err]} {
    puts stderr "block_summary: $err"
    exit 1
}

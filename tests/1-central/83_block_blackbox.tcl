# Block mult8 in OpenSTA with our Liberty, one corner at a time: no black box
# (every instance has a Liberty cell, every placed instance with logic is in
# the netlist sta times), no used cell defined twice, and our cells timed from
# our Liberty of that corner. Fault cases: our Liberty left out (black boxes),
# our Liberty read twice (cells defined twice), one of our cells dropped from
# the netlist: each must fail.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]

# our cells and their counts in the block's Verilog
set want [block_our_cells]
set cell [lindex [dict keys $want] 0]
set corners {tt_025C_1v80 ss_100C_1v60}
set our_lib build/row/lib/nemat_row__@CORNER@.lib

# the lines of a report as Tcl lists
proc read_lines {file} {
    if {![file exists $file]} { return {} }
    set fh [open $file r]
    set rows [lmap l [split [string trim [read $fh]] \n] {expr {[llength $l] ? $l : [continue]}}]
    close $fh
    return $rows
}

# problems in a black-box report of one corner; ours: our Liberty file, or "";
# cells: dict of our cells -> the count each must have timed from ours
proc bb_problems {report corner cells ours} {
    set rows [read_lines $report]
    if {![llength $rows]} { return [list "no report $report"] }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    set p {}
    set libs [lmap r $rows {expr {[lindex $r 0] eq "lib" ? [lindex $r 1] : [continue]}}]
    set want [concat [list $kit] [expr {$ours eq "" ? {} : [list $ours]}]]
    if {$libs ne $want} { lappend p "Liberty read: $libs, not $want" }
    set nours {}
    foreach r $rows {
        switch -- [lindex $r 0] {
            inst {
                lassign $r - name master file
                if {$file eq "NONE"} { lappend p "black box $name ($master)" }
                if {[dict exists $cells $master]} {
                    dict incr nours $master
                    if {$file ne $ours} { lappend p "$name timed from $file, not $ours" }
                }
            }
            cell {
                lassign $r - master n files
                if {$n != 1} { lappend p "$master defined $n times ($files)" }
            }
            odb {
                lassign $r - name master class in
                if {!$in} { lappend p "$name ($master) placed but missing from the timed netlist" }
            }
        }
    }
    dict for {cell n} $cells {
        set got [expr {[dict exists $nours $cell] ? [dict get $nours $cell] : 0}]
        if {$got != $n} { lappend p "$got instances of $cell timed, the Verilog has $n" }
    }
    return $p
}

# run the black-box script into dir with env settings; returns the report path
proc run_bb {dir corner v libs {extra ""}} {
    file delete -force $dir
    file mkdir $dir
    array set ::env [list BLOCK_V $v BLOCK_TOP $::top BLOCK_CORNER $corner BLOCK_OUR_LIB $libs \
        BLOCK_INSTS $::root/$::run/$::top.insts BLOCK_BB_OUT $dir/blackbox.txt BLOCK_EXTRA_LIBS $extra]
    catch {exec sta -no_init -no_splash -exit [file join $::root scripts block_blackbox.tcl] >& $dir/sta.log}
    unset ::env(BLOCK_EXTRA_LIBS)
    return $dir/blackbox.txt
}

foreach corner $corners {
    need $run/sta/blackbox.$corner.txt
}
need $run/$top.insts
set v $::root/$run/flow/results/sky130hd/$top/base/6_final.v
set ourpat $::root/$our_lib

foreach corner $corners {
    set ours [string map [list @CORNER@ $corner] $ourpat]
    set p [bb_problems $::root/$run/sta/blackbox.$corner.txt $corner $want $ours]
    check "blackbox $corner: every instance has one Liberty cell, [join [dict keys $want] {, }] from ours" \
        [expr {![llength $p]}] [join [lrange $p 0 4] "; "] $run/sta/blackbox.$corner.txt
}

# faults, at the first corner
set corner [lindex $corners 0]
set ours [string map [list @CORNER@ $corner] $ourpat]
set fdir $::root/$run/faults

set r [run_bb $fdir/bb_no_ours $corner $v ""]
set p [bb_problems $r $corner $want $ours]
check "blackbox fault: without our Liberty, black boxes are caught" \
    [expr {[lsearch -glob $p "black box*"] >= 0}] "no black box reported ([join $p {; }])" $run/faults/bb_no_ours

file mkdir $fdir/bb_twice
set copy $fdir/bb_twice_copy.lib
file copy -force $ours $copy
set r [run_bb $fdir/bb_twice $corner $v $ourpat $copy]
set p [bb_problems $r $corner $want $ours]
check "blackbox fault: our Liberty read twice, cells defined twice are caught" \
    [expr {[lsearch -glob $p "*defined 2 times*"] >= 0}] "no double definition reported ([join $p {; }])" $run/faults/bb_twice

file mkdir $fdir/bb_dropped
set fh [open $v r]; set text [read $fh]; close $fh
set dropped [regsub "\n\\s*$cell\\s+\[^\\s(\]+\\s*\\(\[^;\]*\\);" $text "" text]
set fh [open $fdir/bb_dropped.v w]; puts -nonewline $fh $text; close $fh
set r [run_bb $fdir/bb_dropped $corner $fdir/bb_dropped.v $ourpat]
set p [bb_problems $r $corner $want $ours]
check "blackbox fault: one $cell dropped from the timed netlist is caught" \
    [expr {$dropped == 1 && [lsearch -glob $p "*missing from the timed netlist"] >= 0}] \
    "dropped $dropped instances; reported: [join $p {; }]" $run/faults/bb_dropped
done

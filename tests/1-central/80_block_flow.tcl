# Block mult8 through the OpenROAD flow: its Verilog (written by
# scripts/gen_mult8.tcl) uses every row cell of the library, it routes with
# no router violation, every instance of each of our cells is still there
# (neither swapped nor removed by the resizer) and some are mirrored by the
# placer, and the kit flops are there.
# Fault cases: damaged copies of the instance table (every cell unmirrored,
# one of ours swapped for a kit cell, a flop missing), of the route log (3
# violations last), and the Verilog generated from a cell list without one
# of our cells must fail the same checks.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]

set flops {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxbp_1}

# the instance table as a list of {name master orient class}
proc read_insts {file} {
    set rows [lmap l [split [string trim [slurp $file]] \n] {expr {[llength $l] == 4 ? $l : [continue]}}]
    return $rows
}

# problems with our cells in an instance table against the Verilog's counts
# (dict master -> count): fewer or more placed than written, or none of a
# cell mirrored (MX, MY or R180); returns {problems orientation-counts}
proc cell_problems {rows want} {
    set orients {}
    foreach r $rows {
        lassign $r name master orient
        if {![dict exists $want $master]} continue
        set n [expr {[dict exists $orients $master $orient] ? [dict get $orients $master $orient] : 0}]
        dict set orients $master $orient [incr n]
    }
    set problems {}
    dict for {cell n} $want {
        set got [expr {[dict exists $orients $cell] ? [dict get $orients $cell] : {}}]
        set placed [tcl::mathop::+ 0 {*}[dict values $got]]
        if {$placed != $n} { lappend problems "$placed instances of $cell placed, the Verilog has $n" }
        set mirrored 0
        foreach o {MX MY R180} { if {[dict exists $got $o]} { incr mirrored [dict get $got $o] } }
        if {$placed && !$mirrored} { lappend problems "no instance of $cell mirrored (orientations: $got)" }
    }
    return [list $problems $orients]
}

# row cells of the library that a Verilog file does not instantiate as ours
proc unused_cells {vfile cells} {
    set masters [verilog_masters $vfile]
    return [lmap c $cells {expr {[dict exists $masters nemat_row__$c] ? [continue] : $c}}]
}

# every row cell of the library is in the block, as ours
set cells [make_var CELLS_row]
set vfile [file join $::root [block_verilog]]
set unused [unused_cells $vfile $cells]
check "flow: the generated Verilog uses every row cell of the library ($cells)" [expr {![llength $unused]}] \
    "not instantiated as ours: $unused" [block_verilog]

# fault: the Verilog generated from a cell list without the last cell
set fdir [file join $::root $run faults]
file mkdir $fdir
set short [lrange $cells 0 end-1]
set fv $fdir/gen_short.v
if {[catch {exec tclsh [file join $::root scripts gen_$top.tcl] $fv {*}$short 2>@1} err]} {
    fail "flow fault: Verilog without [lindex $cells end]" "the generator failed: $err" scripts/gen_$top.tcl
} else {
    set u [unused_cells $fv $cells]
    check "flow fault: the Verilog generated without [lindex $cells end] is caught" \
        [expr {$u eq [list [lindex $cells end]]}] "unused cells reported: '$u'" $run/faults/gen_short.v
}

need $run/flow.ok "flow: $top through ORFS"
need $run/$top.insts

# the router's last violation count in a log text, or ""
proc router_violations {text} {
    set viol ""
    foreach line [split $text \n] {
        regexp {Number of violations = (\d+)} $line -> viol
    }
    return $viol
}

set log $run/flow/logs/sky130hd/$top/base/5_2_route.log
set text [expr {[file exists $::root/$log] ? [slurp $::root/$log] : ""}]
set viol [router_violations $text]
check "flow: routed with 0 router violations" [expr {$viol eq "0"}] \
    "router's last violation count is '$viol'" $log
# fault: a copy of the log whose last count is 3
set viol [router_violations "$text\n\[INFO DRT-0199\]   Number of violations = 3.\n"]
check "flow fault: a route log ending with 3 violations is caught" [expr {$viol ne "0"}] \
    "the violation check read '$viol'" $log

set all [verilog_masters $vfile]
set want [block_our_cells]
set rows [read_insts [file join $::root $run $top.insts]]
lassign [cell_problems $rows $want] problems orients
check "flow: our cells placed as written, each mirrored by the placer ($orients)" [expr {![llength $problems]}] \
    [join $problems "; "] $run/$top.insts

# problems with the kit flops in an instance table against the Verilog's counts
proc flop_problems {rows all} {
    set p {}
    foreach flop $::flops {
        set n [llength [lmap r $rows {expr {[lindex $r 1] eq $flop ? 1 : [continue]}}]]
        set w [expr {[dict exists $all $flop] ? [dict get $all $flop] : 0}]
        if {$w == 0 || $n != $w} { lappend p "$n $flop placed, the Verilog has $w" }
    }
    return $p
}
set p [flop_problems $rows $all]
check "flow: kit flops [join $flops {, }] placed as written" [expr {![llength $p]}] [join $p "; "] $run/$top.insts
# fault: one flop left out of a copy of the table
set first [lsearch -index 1 $rows [lindex $flops 0]]
set p [flop_problems [lreplace $rows $first $first] $all]
check "flow fault: a copy with one [lindex $flops 0] missing is caught" [expr {[llength $p] > 0}] \
    "the flop check passed a table with one flop missing" $run/$top.insts

# fault: every instance unmirrored must fail the mirroring check
set flat [lmap r $rows {lreplace $r 2 2 R0}]
lassign [cell_problems $flat $want] problems
check "flow fault: a copy with no cell mirrored is caught" [expr {[string match "*mirrored*" $problems]}] \
    "the mirroring check passed a table with every cell R0" $run/$top.insts

# fault: one of each of ours swapped for its kit cell must fail the count check
foreach cell [dict keys $want] {
    set first [lsearch -index 1 $rows $cell]
    set kc [string map {nemat_row__ sky130_fd_sc_hd__} $cell]
    set swapped [lreplace $rows $first $first [lreplace [lindex $rows $first] 1 1 $kc]]
    lassign [cell_problems $swapped $want] problems
    check "flow fault: a copy with one $cell swapped for $kc is caught" [expr {[string match "*instances of $cell*" $problems]}] \
        "the count check passed a table with one $cell swapped" $run/$top.insts
}
done

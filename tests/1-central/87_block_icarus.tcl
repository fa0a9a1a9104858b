# Block mult8 in Icarus: the flow's final netlist (6_final.v) with our Verilog
# models (build/row/lib/nemat_row.v) and the kit's (with its primitives) runs
# all 65,536 operand pairs, one a clock cycle, and p must equal a*b two rising
# edges later (the input and output registers) for every pair; mismatches are
# counted, and any fails. The generator's netlist (before the flow) runs the
# same bench, so a wrong product is placed before or after the flow.
# Fault cases, each a copy of 6_final.v that must give mismatches:
#  - nets of two inputs exchanged. A full adder is symmetric in A, B and CIN
#    and a 4:2 compressor's outputs add all five inputs, so exchanging two
#    inputs of one counter cannot change the product: such a fault could
#    never fail. Instead the net on X1 of cmp_1_4_1 (the partial product
#    a[2]&b[2], weight 2^4) and the net on X1 of cmp_1_11_1 (a[6]&b[5],
#    weight 2^11) are exchanged: two nets of different weights, independent
#    functions of the operands, so for every pair where they differ the
#    product is off by 2^11 - 2^4 either way.
#  - COUT and SUM of fa_m_11 (the final ripple's column 11) exchanged:
#    weights 2^12 and 2^11 trade places wherever the two differ.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib mult8sim.tcl]

set ours build/row/lib/nemat_row.v
set final $run/flow/results/sky130hd/$top/base/6_final.v
set fdir [file join $::root $run faults]

# run the bench on a netlist into dir and report the case: want "pass" (every
# pair checked, no mismatch) or "fail" (some mismatch)
proc bench_case {case dir netlist want} {
    set where [string range $dir [string length $::root/] end]
    if {[catch {mult8sim::run $dir $netlist $::root/$::ours} r]} {
        fail $case $r $where
        return
    }
    set checked [dict get $r checked]; set bad [dict get $r mismatches]
    if {$want eq "pass"} {
        check "$case: $checked pairs, $bad mismatches" [expr {$checked == 65536 && $bad == 0}] \
            "$bad of $checked pairs wrong; first: [dict get $r first]" $where/vvp.log
    } else {
        check "$case: caught, $bad of $checked pairs wrong" [expr {$checked == 65536 && $bad > 0}] \
            "$bad of $checked pairs wrong: the bench did not see the fault" $where/vvp.log
    }
}

# a copy of the final netlist with pin nets exchanged, bench run on it
proc fault_case {name what i1 p1 i2 p2} {
    set case "icarus fault: $what"
    if {[catch {mult8sim::exchange [slurp $::root/$::final] $i1 $p1 $i2 $p2} text]} {
        fail $case "could not damage a copy: $text" $::final
        return
    }
    file mkdir $::fdir/icarus_$name
    set f $::fdir/icarus_$name/6_final.v
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    bench_case $case $::fdir/icarus_$name $f fail
}

need $ours
bench_case "icarus: generated netlist [block_verilog]" $::root/$run/icarus/generated $::root/[block_verilog] pass
need $run/flow.ok "flow: $top through ORFS"
bench_case "icarus: final netlist 6_final.v" $::root/$run/icarus/final $::root/$final pass
fault_case inputs "X1 of cmp_1_4_1 and X1 of cmp_1_11_1 exchanged" cmp_1_4_1 X1 cmp_1_11_1 X1
fault_case outputs "COUT and SUM of fa_m_11 exchanged" fa_m_11 COUT fa_m_11 SUM
done

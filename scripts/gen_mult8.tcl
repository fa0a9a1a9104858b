# Write the mult8 block's structural Verilog: an 8x8 unsigned multiplier
# p = a * b, registered in and out (latency 2 clock cycles), flat, one
# explicit instance a line (no generate, no escaped names, no `bit`).
#   ra_<j>   a[j] into sky130_fd_sc_hd__dfxbp_1; its Q_N is !a[j]
#   rb_<i>   b[i] into sky130_fd_sc_hd__dfxtp_1
#   and_<i>_<j>  partial product pp_<i>_<j> = a[j] & b[i] (weight i+j) by
#            and2b_1 (X = !A_N & B) from !a[j] and b[i]
#   ha_1_<j>, fa_<i>_<j>  the carry-save rows: row 1 adds row 0 and row 1 of
#            the partial products in half adders, rows 2..7 add the row
#            above's sums (shifted one column) and carries and pp row i in
#            full adders; s_<i>_<j>, c_<i>_<j> weigh i+j and i+j+1
#   ha_m_0, fa_m_<k>  the final ripple over the last row's sums and carries
#   rp_<k>   p[k] out of sky130_fd_sc_hd__dfxtp_1
# Each logic cell is ours (nemat_row__<name>) when the row library has it,
# else the kit's cell of that name (sky130_fd_sc_hd__<name>, same pins).
# usage: tclsh scripts/gen_mult8.tcl <out.v> <row cell>...
#   (the row cells: the library's cell list, e.g. "and2b_1 fa_1")

set N 8
set KIT sky130_fd_sc_hd__

# the master for a logic cell: ours if the row library has it, else the kit's
proc master {name} {
    if {$name in $::row_cells} { return nemat_row__$name }
    return $::KIT$name
}

# one instance line: master, name, and a dict pin -> net (empty net: open)
proc inst {master name pins} {
    set conns [lmap {p n} $pins {string cat . $p ( $n )}]
    lappend ::body "  $master $name ([join $conns {, }]);"
    dict incr ::count $master
}

# declare a wire once
proc wire {net} {
    if {![dict exists $::wires $net]} { dict set ::wires $net 1 }
    return $net
}

# a full adder (or a half adder when cin is empty) adding x, y, cin into the
# nets sum and cout
proc adder {name x y cin sum cout} {
    if {$cin eq ""} {
        inst [master ha_1] $name [list A $x B $y COUT [wire $cout] SUM [wire $sum]]
    } else {
        inst [master fa_1] $name [list A $x B $y CIN $cin COUT [wire $cout] SUM [wire $sum]]
    }
}

# the whole netlist text
proc netlist {} {
    set n $::N
    set ::body {}; set ::wires {}; set ::count {}
    # input registers: !a[j] from Q_N for and2b_1's inverted input, b[i] from Q
    for {set j 0} {$j < $n} {incr j} {
        inst ${::KIT}dfxbp_1 ra_$j [list CLK clk D a\[$j\] Q "" Q_N [wire a_qn_$j]]
    }
    for {set i 0} {$i < $n} {incr i} {
        inst ${::KIT}dfxtp_1 rb_$i [list CLK clk D b\[$i\] Q [wire b_q_$i]]
    }
    # partial products
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            inst [master and2b_1] and_${i}_$j [list A_N a_qn_$j B b_q_$i X [wire pp_${i}_$j]]
        }
    }
    # carry-save rows; sum(i, j) of row i weighs i+j; the leftmost column of
    # a row is its partial product alone
    set p(0) pp_0_0
    for {set j 0} {$j < $n - 1} {incr j} {
        adder ha_1_$j pp_0_[expr {$j + 1}] pp_1_$j "" s_1_$j c_1_$j
    }
    set p(1) s_1_0
    for {set i 2} {$i < $n} {incr i} {
        for {set j 0} {$j < $n - 1} {incr j} {
            set above [expr {$j == $n - 2 ? "pp_[expr {$i - 1}]_[expr {$n - 1}]" : "s_[expr {$i - 1}]_[expr {$j + 1}]"}]
            adder fa_${i}_$j $above pp_${i}_$j c_[expr {$i - 1}]_$j s_${i}_$j c_${i}_$j
        }
        set p($i) s_${i}_0
    }
    # final ripple: column n-1+k adds the last row's sum one column left and
    # its carry; p[n+k] is the sum, the last carry p[2n-1]
    set last [expr {$n - 1}]
    set carry ""
    for {set k 0} {$k < $n - 1} {incr k} {
        set above [expr {$k == $n - 2 ? "pp_${last}_$last" : "s_${last}_[expr {$k + 1}]"}]
        set name [expr {$carry eq "" ? "ha_m_$k" : "fa_m_$k"}]
        adder $name $above c_${last}_$k $carry r_s_$k r_c_$k
        set p([expr {$n + $k}]) r_s_$k
        set carry r_c_$k
    }
    set p([expr {2 * $n - 1}]) $carry
    # output registers
    for {set k 0} {$k < 2 * $n} {incr k} {
        inst ${::KIT}dfxtp_1 rp_$k [list CLK clk D $p($k) Q p\[$k\]]
    }

    set ours [lsort [lmap m [dict keys $::count] {expr {[string match nemat_row__* $m] ? $m : [continue]}}]]
    set kit [lsort [lmap m [dict keys $::count] {expr {[string match $::KIT* $m] ? $m : [continue]}}]]
    set L [list \
        "// mult8: 8x8 unsigned multiplier p = a * b, registered in and out (p is" \
        "// a*b two rising clk edges after a and b are sampled). Written by" \
        "// scripts/gen_mult8.tcl from the row cell list {$::row_cells}; do not edit." \
        "// ours: [join [lmap m $ours {string cat $m " x" [dict get $::count $m]}] {, }]" \
        "// kit:  [join [lmap m $kit {string cat $m " x" [dict get $::count $m]}] {, }]" \
        "module mult8 (clk, a, b, p);" \
        "  input clk;" \
        "  input \[[expr {$n - 1}]:0\] a;" \
        "  input \[[expr {$n - 1}]:0\] b;" \
        "  output \[[expr {2 * $n - 1}]:0\] p;"]
    foreach w [dict keys $::wires] { lappend L "  wire $w;" }
    return [join [concat $L $::body [list endmodule]] \n]\n
}

if {[llength $argv] < 1} { puts stderr "usage: tclsh scripts/gen_mult8.tcl <out.v> <row cell>..."; exit 2 }
set out [lindex $argv 0]
set row_cells [lrange $argv 1 end]
if {[catch {
    set text [netlist]
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $out.tmp $out
    puts "gen_mult8: $out: [join [lmap {m c} $::count {string cat $c " " $m}] {, }]"
} err]} {
    catch {file delete $out.tmp}
    puts stderr "gen_mult8: $err"
    exit 1
}

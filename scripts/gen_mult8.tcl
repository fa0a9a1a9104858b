# Write the mult8 block's structural Verilog: an 8x8 unsigned multiplier
# p = a * b, registered in and out (latency 2 clock cycles), flat, one
# explicit instance a line (no generate, no escaped names, no `bit`).
#   ra_<j>   a[j] into sky130_fd_sc_hd__dfxbp_1; its Q_N is !a[j]
#   rb_<i>   b[i] into sky130_fd_sc_hd__dfxtp_1
#   and_<i>_<j>  partial product pp_<i>_<j> = a[j] & b[i] (weight i+j) by
#            and2b_1 (X = !A_N & B) from !a[j] and b[i]
#   the reduction: a column-wise (Dadda) tree over the partial products'
#            columns (heights 1, 2, ... 8, ... 2, 1), stage by stage, each
#            stage bringing every column, lowest first, to the stage's target
#            height with the fewest counters (Dadda's sequence for the
#            largest counter: with cmpr42_1 4 then 2, without it full adders
#            alone, 6, 4, 3, 2; a stage at 2 that cannot reach it is
#            followed by another):
#     cmp_<s>_<w>_<k>  a 4:2 compressor (cmpr42_1): SUM stays in column w,
#            CARRY goes to column w+1 of the next stage, COUT arrives at
#            column w+1 of this stage, where a compressor takes it on CIN or
#            X4 (which COUT does not read: no carry ripples through the
#            compressors of a stage)
#     fa_<s>_<w>_<k>, ha_<s>_<w>_<k>  full and half adders (fa_1, ha_1) where
#            a column needs them: their carries arrive at column w+1 like a
#            COUT; in a stage at 2 rows any counter may take what arrived
#   fa_m_<w>, ha_m_<w>  the final ripple over the two rows left: column w
#            and the carry from w-1, two bits in a half adder, three in a
#            full adder
#   rp_<k>   p[k] out of sky130_fd_sc_hd__dfxtp_1
# Each logic cell is ours (nemat_row__<name>) when the row library has it,
# else the kit's cell of that name (sky130_fd_sc_hd__<name>, same pins); the
# kit has no 4:2 compressor, so without cmpr42_1 the tree is of full adders.
# usage: tclsh scripts/gen_mult8.tcl <out.v> <row cell>...
#   (the row cells: the library's cell list, e.g. "and2b_1 cmpr42_1 fa_1 ha_1")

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

# the stage targets of the tree for columns up to `h` high: Dadda's
# sequence (2, then each the last times the counter's reduction, 4:2 twice,
# 3:2 one and a half, rounded down) below h, largest first
proc targets {h ratio} {
    set d {2}
    while {1} {
        set next [expr {int(floor([lindex $d end] * $ratio))}]
        if {$next >= $h} break
        lappend d $next
    }
    return [lreverse $d]
}

# the counters for one column of a stage: b of the column's own bits, l
# bits that arrived from column w-1 in this stage (COUTs and carries), `in`
# bits already in the next stage's column (the CARRYs and unused arrivals
# from column w-1). A compressor takes up to two arrivals (on CIN and X4,
# which its COUT does not read) and the rest from the column's own bits; a
# full or half adder takes own bits only; arrivals left over go on to the
# next stage; in the last stage (`last`, two rows) any counter takes
# arrivals as own bits. Returns the fewest counters {c f h} (4:2
# compressors, full and half adders) that leave the next stage's column at
# most `target` high, more compressors first, then more full adders, at
# equal count; where none does, the lowest next column
proc counters {b l in target last} {
    set best ""; set bkey ""; set low ""; set lkey ""
    if {$last} { set b [expr {$b + $l}]; set l 0 }
    for {set c 0} {$c == 0 || ($::cmp && 5 * $c <= $b + min($l, 2 * $c))} {incr c} {
        set arr [expr {min($l, 2 * $c)}]
        set own [expr {5 * $c - $arr}]
        for {set f 0} {$own + 3 * $f <= $b} {incr f} {
            for {set h 0} {$own + 3 * $f + 2 * $h <= $b} {incr h} {
                set height [expr {$in + $c + $f + $h + ($b - $own - 3 * $f - 2 * $h) + ($l - $arr)}]
                set key [list [expr {$c + $f + $h}] [expr {-$c}] [expr {-$f}]]
                if {$height <= $target && ($best eq "" || [keycmp $key $bkey] < 0)} {
                    set best [list $c $f $h]; set bkey $key
                }
                set hk [list $height {*}$key]
                if {$low eq "" || [keycmp $hk $lkey] < 0} { set low [list $c $f $h]; set lkey $hk }
            }
        }
    }
    return [expr {$best ne "" ? $best : $low}]
}

# order of two keys, lists of numbers compared in turn
proc keycmp {a b} {
    foreach x $a y $b { if {$x != $y} { return [expr {$x < $y ? -1 : 1}] } }
    return 0
}

# take k nets from the list named by listVar
proc take {k listVar} {
    upvar $listVar l
    set out [lrange $l 0 [expr {$k - 1}]]
    set l [lrange $l $k end]
    return $out
}

# one stage of the tree: every column brought to `target` bits where it can
# be (counters); cols is a dict weight -> nets (a list, oldest first);
# returns the next stage's cols. Every counter's sum stays in its column for
# the next stage; a compressor's CARRY goes to the next stage's column w+1,
# its COUT, and a full or half adder's carry, arrive at column w+1 of this
# stage, where a compressor may take them on CIN and X4: no carry ripples
# through a stage above two rows (a COUT never reaches another COUT, a full
# adder never takes an arrival); in a stage at two rows, where Dadda's 4:2
# targets leave columns a compressor cannot end, any counter takes them
# (a short ripple, as the final adder's)
proc stage {s cols target} {
    set next [dict create]; set arrived [dict create]
    set top [tcl::mathfunc::max {*}[dict keys $cols]]
    for {set w 0} {$w <= $top + 1} {incr w} {
        set bits [expr {[dict exists $cols $w] ? [dict get $cols $w] : {}}]
        set arr [expr {[dict exists $arrived $w] ? [dict get $arrived $w] : {}}]
        set out [expr {[dict exists $next $w] ? [dict get $next $w] : {}}]
        # the last stage (two rows) lets any counter take what arrived
        set last [expr {$target == 2}]
        if {$last} { set bits [concat $arr $bits]; set arr {} }
        lassign [counters [llength $bits] [llength $arr] [llength $out] $target $last] nc nf nh
        set k 0
        for {set i 0} {$i < $nc} {incr i} {
            set tag ${s}_${w}_[incr k]
            set late [take 2 arr]
            set ins [concat $late [take [expr {5 - [llength $late]}] bits]]
            lassign $ins cin x4 x1 x2 x3
            inst [master cmpr42_1] cmp_$tag [list X1 $x1 X2 $x2 X3 $x3 X4 $x4 CIN $cin \
                CARRY [wire cc_$tag] COUT [wire co_$tag] SUM [wire cs_$tag]]
            lappend out cs_$tag
            dict lappend next [expr {$w + 1}] cc_$tag
            dict lappend arrived [expr {$w + 1}] co_$tag
        }
        foreach {kind m n} [list fa $nf 3 ha $nh 2] {
            for {set i 0} {$i < $m} {incr i} {
                set tag ${s}_${w}_[incr k]
                set ins [take $n bits]
                adder ${kind}_$tag {*}[lrange $ins 0 1] [lindex $ins 2] ${kind}s_$tag ${kind}c_$tag
                lappend out ${kind}s_$tag
                dict lappend arrived [expr {$w + 1}] ${kind}c_$tag
            }
        }
        set out [concat $out $bits $arr]
        if {[llength $out]} { dict set next $w $out }
    }
    return $next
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
    # the reduction tree over the columns of partial products
    set ::cmp [expr {"cmpr42_1" in $::row_cells}]
    set cols [dict create]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { dict lappend cols [expr {$i + $j}] pp_${i}_$j }
    }
    set h [tcl::mathfunc::max {*}[lmap {w b} $cols {llength $b}]]
    set s 0
    set ts [targets $h [expr {$::cmp ? 2.0 : 1.5}]]
    foreach target $ts {
        set cols [stage [incr s] $cols $target]
    }
    # a stage that could not reach its target leaves more for one at 2 bits
    # (at most 4 more: a limit by count)
    while {[tcl::mathfunc::max {*}[lmap {w b} $cols {llength $b}]] > 2} {
        if {$s >= [llength [targets $h 1.5]] + 4} { error "the tree does not reach two rows in $s stages" }
        set cols [stage [incr s] $cols 2]
    }
    set ::stages $s; set ::targets [concat $ts [lrepeat [expr {$s - [llength $ts]}] 2]]
    # the final ripple over the two rows left: p[w] is column w's sum
    set carry ""
    for {set w 0} {$w < 2 * $n} {incr w} {
        set bits [concat [expr {[dict exists $cols $w] ? [dict get $cols $w] : {}}] $carry]
        switch -- [llength $bits] {
            0 { error "final ripple: column $w is empty" }
            1 { set p($w) [lindex $bits 0]; set carry "" }
            2 { adder ha_m_$w {*}$bits "" r_s_$w r_c_$w; set p($w) r_s_$w; set carry r_c_$w }
            3 { adder fa_m_$w {*}$bits r_s_$w r_c_$w; set p($w) r_s_$w; set carry r_c_$w }
            default { error "final ripple: column $w has [llength $bits] bits" }
        }
    }
    if {$carry ne ""} { error "final ripple: a carry out of column [expr {2 * $n - 1}]" }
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
        "// reduction: $::stages stages of the tree (targets [join $::targets {, }]), then the final ripple" \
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

# libcheck: compares a Liberty cell with the independent bench's figures, and
# writes the damaged Liberty copies that the comparison must catch.
#
# Tolerances (bench value b, Liberty value l, both in SI):
#   delay, transition   |l-b| <= max(5% of b, 2 ps)            (issue 2, item 8)
#   internal energy     |l-b| <= max(5% of |b|, 0.2 fJ)
#   input capacitance   |l-b| <= 3% of b, and l >= 0.5 fF
#   leakage per state   |l-b| <= 5% of b
#   timing sense, function, when: equal
# Why they catch the faults: halving or doubling moves a value by 50% or 100%
# of itself, far outside 3-5% (and the floors, 2 ps and 0.2 fJ, lie below half
# of the values the copies halve); a rise/fall swap moves each value by the
# rise-fall difference: delays differ by 10-130% at the checked points; input
# capacitances by 4-7% at tt (hence 3%, not 5%), but by only 0.2-1% at ss,
# where a swap changes nothing beyond the method's noise and is not a fault
# (test 70 says so, and demands the catch wherever rise and fall differ by
# more than twice the tolerance); a flipped sense differs as text; the
# leakiest state given the least leaky's value is off by (max-min)/max, 15-65%;
# the two groups of a non-unate pair exchanged (a sum's positive and negative
# arcs) put each group's delays in the other's state, where a full adder's
# differ by 20-150%; an edge that moves two outputs (a full adder's COUT and
# SUM) with each arc given the whole edge's energy counts the other arc's
# share twice, off by that share (a third to a half of the value).
# A copy counts as caught only if it fails on an entry type it damaged where
# the undamaged Liberty passes. What the tolerances allow: with the kit's
# ngspice settings on both sides, the characteriser's Liberty and this bench
# agree within 0.3% on delays, 0.1% on output-arc energies and leakage, 0.5%
# on capacitances, and 1.3% (0.3 ps, 0.02 fJ) on the fastest transitions and
# input-pin energies: wide margins against method noise, narrow against faults.
#
# Energy: each internal_power group is checked against the bench's share of
# its edge (bench.tcl: the split the Liberty header states), and each edge
# that moves several outputs as a whole (entry energy_sum): the groups of the
# outputs it moves, at their loads, plus the input pin's power, against the
# edge's internal energy with every moving output at one load, which the
# bench measures in its own run. An input pin has internal power exactly
# when a state of the other inputs holds every output (none for a full
# adder's inputs: their edges' energy is all in the output groups).
source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval libcheck {
    variable tol_delay_rel 0.05
    variable tol_delay_abs 2e-12
    variable tol_energy_rel 0.05
    variable tol_energy_abs 0.2e-15
    variable tol_cap_rel 0.03
    variable cap_min 0.5e-15
    variable tol_leak_rel 0.05
}

# tolerance of an entry type at bench value b
proc libcheck::tol {entry b} {
    variable tol_delay_rel; variable tol_delay_abs; variable tol_energy_rel
    variable tol_energy_abs; variable tol_cap_rel; variable tol_leak_rel
    switch -glob -- $entry {
        leakage_power - cell_leakage_power { return [expr {$tol_leak_rel * abs($b)}] }
        cell_rise - cell_fall - *_transition { return [expr {max($tol_delay_rel * abs($b), $tol_delay_abs)}] }
        rise_power - fall_power - energy_sum { return [expr {max($tol_energy_rel * abs($b), $tol_energy_abs)}] }
        *_capacitance { return [expr {$tol_cap_rel * abs($b)}] }
    }
    error "libcheck: no tolerance for $entry"
}

# one compared item: dict entry where lib bench tol pass
proc libcheck::item {entry where l b} {
    set t [tol $entry $b]
    set pass [expr {abs($l - $b) <= $t}]
    if {$entry in {rise_capacitance fall_capacitance} && $l < $libcheck::cap_min} { set pass 0 }
    dict create entry $entry where $where lib $l bench $b tol $t pass $pass
}

# a failed item that compares no number (missing entry, wrong text)
proc libcheck::bad {entry where what} {
    dict create entry $entry where $where lib $what bench "" tol "" pass 0
}

# a compared text item
proc libcheck::same {entry where l b} {
    dict create entry $entry where $where lib $l bench $b tol "" pass [expr {$l eq $b}]
}

# the index (0-based) of value x in a Liberty index list (scaled to SI), or -1
proc libcheck::find_index {list scale x} {
    set i 0
    foreach v $list {
        if {abs($v * $scale - $x) <= 1e-3 * abs($x)} { return $i }
        incr i
    }
    return -1
}

# the template of a table: which index is the input slew, which the load
proc libcheck::axes {lib tbl} {
    set tname [lindex [dict get $tbl args] 0]
    foreach g {lu_table_template power_lut_template} {
        set ts [libread::children $lib $g $tname]
        if {[llength $ts]} {
            set t [lindex $ts 0]
            set v1 [libread::attr $t variable_1]; set v2 [libread::attr $t variable_2]
            if {[string match *transition* $v1] && [string match *capacitance* $v2]} { return {slew load} }
            if {[string match *capacitance* $v1] && [string match *transition* $v2]} { return {load slew} }
            error "libcheck: template $tname has variables '$v1' '$v2'"
        }
    }
    error "libcheck: no template $tname"
}

# value of table group tbl at (slew, load), and its {row col}; error if off grid
proc libcheck::at {lib u tbl slew load} {
    set t [libread::table $tbl]
    set ax [axes $lib $tbl]
    set su [dict get $u time]; set cu [dict get $u cap]
    if {$ax eq {slew load}} {
        set i [find_index [dict get $t index_1] $su $slew]; set j [find_index [dict get $t index_2] $cu $load]
    } else {
        set i [find_index [dict get $t index_1] $cu $load]; set j [find_index [dict get $t index_2] $su $slew]
    }
    if {$i < 0 || $j < 0} { error "grid point [bench::num $slew] s / [bench::num $load] F not in the table" }
    return [list [lindex [dict get $t values] $i $j] $i $j]
}

# value of a 1-D (input pin power) table group at a slew
proc libcheck::at1 {u tbl slew} {
    set t [libread::table $tbl]
    if {[llength [dict get $t index_2]] || [llength [dict get $t values]] != 1} { error "not a 1-D table" }
    set i [find_index [dict get $t index_1] [dict get $u time] $slew]
    if {$i < 0} { error "slew [bench::num $slew] s not in the table" }
    return [lindex [dict get $t values] 0 $i]
}

# truth of a Liberty boolean function for pin values (dict pin -> 0/1)
proc libcheck::truth {fn vals} { bench::truth $fn $vals }

# text naming an arc at a grid point: A->SUM (!B&CIN) 100ps/10fF
proc libcheck::where {p o when slew load} {
    set w [expr {$when eq "" ? "" : " ($when)"}]
    return "$p->$o$w [bench::num [expr {$slew * 1e12}]]ps/[bench::num [expr {$load * 1e15}]]fF"
}

# the side state (dict) of related pin p that a group's `when` selects, or
# without `when` the first state in which p moves output o; error if the
# when selects other than one state
proc libcheck::group_state {p o when} {
    if {$when eq ""} {
        foreach s [bench::sides $p] { if {$o in [bench::moves $p $s]} { return $s } }
        error "$p moves $o in no state"
    }
    set hits {}
    foreach s [bench::sides $p] { if {![catch {truth $when $s} t] && $t} { lappend hits $s } }
    if {[llength $hits] != 1} { error "when '$when' selects [llength $hits] states of the inputs other than $p" }
    return [lindex $hits 0]
}

# the groups (timing or internal_power) of output pin node xpin: list of
# {related_pin when node}
proc libcheck::groups {xpin kind} {
    lmap g [libread::children $xpin $kind] {list [libread::attr $g related_pin] [libread::attr $g when] $g}
}

# the group of output o that applies to an edge of p in side state s: the
# one whose when selects s, else the one of (o, p) without when
proc libcheck::group_for {gs p o s} {
    set mine [lmap g $gs {expr {[lindex $g 0] eq $p ? $g : [continue]}}]
    foreach g $mine {
        if {[lindex $g 1] ne "" && ![catch {truth [lindex $g 1] $s} t] && $t} { return [lindex $g 2] }
    }
    set un [lmap g $mine {expr {[lindex $g 1] eq "" ? $g : [continue]}}]
    if {[llength $un] == 1} { return [lindex $un 0 2] }
    error "[llength $mine] groups of $o related to $p, none for [bench::bits $s]"
}

# the checked points {slew load} of the bench figures (bench::load took them)
proc libcheck::points {fig} { return $bench::points }

# a bench arc figure at a point, matched by number
proc libcheck::fig_at {fig p o sb slew load what} {
    foreach k [dict keys $fig [list arc $p $o $sb * * $what]] {
        if {abs([lindex $k 4] - $slew) <= 1e-3 * $slew && abs([lindex $k 5] - $load) <= 1e-3 * $load} { return [dict get $fig $k] }
    }
    return ""
}

# items of the output functions against the bench's function and leakage probes
proc libcheck::function_items {cell cellname fig} {
    set items {}
    set vecs {}
    catch { set vecs [bench::vectors [bench::vectors_file [bench::desc_of $cellname]]] }
    set outs [dict keys $bench::outputs]
    set n 0
    foreach o $outs {
        set xs [libread::children $cell pin $o]
        if {[llength $xs] != 1} { lappend items [bad function $o "no pin $o"]; incr n; continue }
        set fn [libread::attr [lindex $xs 0] function]
        set fbad {}
        # the function probe: every vector
        foreach k [dict keys $fig [list func $cellname *]] {
            set v [lindex $vecs [lindex $k 2]]
            set s [dict create {*}[concat {*}[lmap p $bench::inputs b $v {list $p $b}]]]
            set want [string index [dict get $fig $k] $n]
            if {[catch {truth $fn $s} got] || $got ne $want} { lappend fbad "[bench::bits $s]: '$fn' gives $got, bench $want" }
        }
        # the leakage probes: every state
        foreach k [dict keys $fig {leakout *}] {
            set s [dict create {*}[concat {*}[lmap p $bench::inputs b [lrange $k 1 end] {list $p $b}]]]
            set want [string index [dict get $fig $k] $n]
            if {[catch {truth $fn $s} got] || $got ne $want} { lappend fbad "[bench::bits $s] (static): '$fn' gives $got, bench $want" }
        }
        lappend items [expr {$fbad eq "" ? [dict create entry function where $o lib $fn bench ok tol "" pass 1] : [bad function $o [join [lsort -unique $fbad] "; "]]}]
        incr n
    }
    return $items
}

# items of every timing group of every output at every checked point
proc libcheck::timing_items {lib u cell fig} {
    set items {}
    foreach o [dict keys $bench::outputs] {
        set xs [libread::children $cell pin $o]
        if {[llength $xs] != 1} continue
        foreach g [groups [lindex $xs 0] timing] {
            lassign $g p when tg
            if {[catch {group_state $p $o $when} s]} { lappend items [bad timing_sense "$p->$o" $s]; continue }
            set sb [bench::bits $s]
            set sense [libread::attr $tg timing_sense]
            foreach pt [points $fig] {
                lassign $pt slew load
                set where [where $p $o $when $slew $load]
                set bs [fig_at $fig $p $o $sb $slew $load sense]
                if {$bs eq ""} { lappend items [bad timing_sense $where "the bench ran no arc $p->$o in state $sb"]; continue }
                lappend items [same timing_sense $where $sense $bs]
                foreach e {cell_rise cell_fall rise_transition fall_transition} {
                    set b [fig_at $fig $p $o $sb $slew $load $e]
                    if {$b eq ""} { lappend items [bad $e $where "the bench has no $e"]; continue }
                    set gs [libread::children $tg $e]
                    if {[llength $gs] != 1} { lappend items [bad $e $where "[llength $gs] $e tables"]; continue }
                    if {[catch {at $lib $u [lindex $gs 0] $slew $load} r]} { lappend items [bad $e $where $r]; continue }
                    lappend items [item $e $where [expr {[lindex $r 0] * [dict get $u time]}] $b]
                }
            }
        }
    }
    return $items
}

# items of every output internal_power group at every checked point
proc libcheck::power_items {lib u cell fig} {
    set items {}
    foreach o [dict keys $bench::outputs] {
        set xs [libread::children $cell pin $o]
        if {[llength $xs] != 1} continue
        foreach g [groups [lindex $xs 0] internal_power] {
            lassign $g p when pg
            if {[catch {group_state $p $o $when} s]} { lappend items [bad rise_power "$p->$o" $s]; continue }
            set sb [bench::bits $s]
            foreach pt [points $fig] {
                lassign $pt slew load
                set where [where $p $o $when $slew $load]
                foreach e {rise_power fall_power} be {rise_energy fall_energy} {
                    set b [fig_at $fig $p $o $sb $slew $load $be]
                    if {$b eq ""} { lappend items [bad $e $where "the bench has no $be in state $sb"]; continue }
                    set gs [libread::children $pg $e]
                    if {[llength $gs] != 1} { lappend items [bad $e $where "[llength $gs] $e tables"]; continue }
                    if {[catch {at $lib $u [lindex $gs 0] $slew $load} r]} { lappend items [bad $e $where $r]; continue }
                    lappend items [item $e $where [expr {[lindex $r 0] * [dict get $u energy]}] $b]
                }
            }
        }
    }
    return $items
}

# an input pin's internal power (J) for an edge at a slew, 0 without any
proc libcheck::pin_power {u cell p dir slew} {
    set pin [libread::child $cell pin $p]
    set sum 0.0
    foreach ip [libread::children $pin internal_power] {
        foreach g [libread::children $ip ${dir}_power] { set sum [expr {$sum + [at1 $u $g $slew] * [dict get $u energy]}] }
    }
    return $sum
}

# items of each edge that moves several outputs: the groups of the outputs
# it moves (the probe's output at its load, the others at the reference
# load) plus the input pin's power, against the bench's internal energy of
# the edge: nothing dropped, nothing counted twice
proc libcheck::sum_items {lib u cell fig} {
    set items {}
    foreach k [dict keys $fig {sum *}] {
        lassign $k - p sb slew o0 load dir
        set s [dict create {*}[concat {*}[lmap q [lsearch -all -inline -not -exact $bench::inputs $p] b [split $sb ""] {list $q $b}]]]
        set where "$p [expr {$dir eq "rise" ? "rising" : "falling"}] at [bench::bits $s] [bench::num [expr {$slew * 1e12}]]ps, $o0 [bench::num [expr {$load * 1e15}]]fF"
        if {[catch {
            set total [pin_power $u $cell $p $dir $slew]
            foreach o [bench::moves $p $s] {
                set pos [expr {[truth [dict get $bench::outputs $o] [dict replace $s $p 1]] == 1}]
                set odir [expr {($dir eq "rise") == $pos ? "rise" : "fall"}]
                set g [group_for [groups [libread::child $cell pin $o] internal_power] $p $o $s]
                set c [expr {$o eq $o0 ? $load : $bench::ref_load}]
                set total [expr {$total + [lindex [at $lib $u [libread::child $g ${odir}_power] $slew $c] 0] * [dict get $u energy]}]
            }
            set total
        } l]} { lappend items [bad energy_sum $where $l]; continue }
        lappend items [item energy_sum $where $l [dict get $fig $k]]
    }
    return $items
}

# items of the input pins: capacitances (bench: the other inputs in the
# pin's first moving state) and internal power (bench: hidden probes; a pin
# has it exactly when a state holds every output)
proc libcheck::pin_items {u cell fig} {
    set items {}
    foreach p $bench::inputs {
        set ps [libread::children $cell pin $p]
        if {[llength $ps] != 1} { lappend items [bad rise_capacitance $p "no pin $p"]; continue }
        set pin [lindex $ps 0]
        set sb [bench::bits [bench::move_state $p]]
        foreach e {rise_capacitance fall_capacitance} d {rise fall} {
            set l [libread::attr $pin $e]
            if {$l eq ""} { lappend items [bad $e $p "no $e"]; continue }
            lappend items [item $e $p [expr {$l * [dict get $u cap]}] [dict get $fig [list cap $p $sb $d]]]
        }
        set ips [libread::children $pin internal_power]
        set hold [bench::hold_state $p]
        if {$hold eq "" && [llength $ips]} {
            lappend items [bad rise_power "$p (input)" "internal_power on an input every edge of which moves an output (its energy is in the output groups: counted twice)"]
        }
        if {$hold ne "" && ![llength $ips]} {
            lappend items [bad rise_power "$p (input)" "no internal_power, though [bench::bits $hold] holds every output (its edges' energy dropped)"]
        }
        foreach ip $ips {
            foreach e {rise_power fall_power} be {rise_energy fall_energy} {
                foreach g [libread::children $ip $e] {
                    foreach k [dict keys $fig [list hidden $p * $be]] {
                        set slew [lindex $k 2]
                        set w "$p (input) [bench::num [expr {$slew * 1e12}]]ps"
                        if {[catch {at1 $u $g $slew} v]} { lappend items [bad $e $w $v]; continue }
                        lappend items [item $e $w [expr {$v * [dict get $u energy]}] [dict get $fig $k]]
                    }
                }
            }
        }
    }
    return $items
}

# items of the leakage per state and their mean
proc libcheck::leak_items {u cell fig} {
    set items {}
    set seen {}
    set all [lmap s [bench::states $bench::inputs] {bench::bits $s}]
    foreach g [libread::children $cell leakage_power] {
        set w [libread::attr $g when]
        set states {}
        foreach s [bench::states $bench::inputs] {
            if {![catch {truth $w $s} t] && $t} { lappend states $s }
        }
        if {[llength $states] != 1} { lappend items [bad leakage_power "when '$w'" "selects [llength $states] input states"]; continue }
        set s [lindex $states 0]
        lappend seen [bench::bits $s]
        lappend items [item leakage_power [join [lmap {q v} $s {string cat $q = $v}] " "] \
            [expr {[libread::attr $g value] * [dict get $u leak]}] [dict get $fig [list leak {*}[dict values $s]]]]
    }
    if {[lsort $seen] ne [lsort $all]} { lappend items [bad leakage_power states "states with leakage: [lsort $seen], want $all"] }
    set cl [libread::attr $cell cell_leakage_power]
    set ls [lmap s [bench::states $bench::inputs] {dict get $fig [list leak {*}[dict values $s]]}]
    if {$cl eq ""} { lappend items [bad cell_leakage_power cell "none"] } else {
        lappend items [item cell_leakage_power "mean of states" [expr {$cl * [dict get $u leak]}] [expr {[tcl::mathop::+ {*}$ls] / [llength $ls]}]]
    }
    return $items
}

# compare cell `cellname` of Liberty `path` with bench figures: list of items
proc libcheck::compare {path cellname fig corner} {
    set lib [libread::read $path]
    set u [libread::units $lib]
    set c [bench::corner $corner]
    set items {}
    # operating point of the library
    set v [libread::attr $lib nom_voltage]; set tp [libread::attr $lib nom_temperature]
    if {$v eq "" || abs($v - [dict get $c vdd]) > 1e-6 || $tp eq "" || abs($tp - [dict get $c temp]) > 1e-6} {
        lappend items [bad nom_voltage library "nom_voltage '$v' nom_temperature '$tp', corner $corner wants [dict get $c vdd] V [dict get $c temp] C"]
    }
    set cells [libread::children $lib cell $cellname]
    if {[llength $cells] != 1} { return [list {*}$items [bad cell $cellname "[llength $cells] cells named $cellname"]] }
    set cell [lindex $cells 0]
    lappend items {*}[function_items $cell $cellname $fig] {*}[timing_items $lib $u $cell $fig] \
        {*}[power_items $lib $u $cell $fig] {*}[sum_items $lib $u $cell $fig] \
        {*}[pin_items $u $cell $fig] {*}[leak_items $u $cell $fig]
    return $items
}

# the failures of a damaged copy that are new: of the damaged entry types,
# at an (entry, where) that passes in the undamaged comparison `orig`
proc libcheck::new_failures {orig items entries} {
    set old {}
    foreach i [failures $orig] { lappend old [list [dict get $i entry] [dict get $i where]] }
    lmap i [failures $items] {
        expr {[dict get $i entry] in $entries && [list [dict get $i entry] [dict get $i where]] ni $old ? $i : [continue]}
    }
}

# the failed items of a list
proc libcheck::failures {items} {
    lmap i $items {expr {[dict get $i pass] ? [continue] : $i}}
}

# one line for an item
proc libcheck::describe {i} {
    set l [dict get $i lib]; set b [dict get $i bench]
    if {[string is double -strict $b] && [string is double -strict $l]} {
        return [format "%s %s: Liberty %.4g, bench %.4g (tolerance %.3g)" [dict get $i entry] [dict get $i where] $l $b [dict get $i tol]]
    }
    return "[dict get $i entry] [dict get $i where]: Liberty '$l', bench '$b'"
}

# edit replacing value (row i, col j) of table group g by f times itself
proc libcheck::scale_cell {g i j f} {
    lassign [libread::value_span $g $i $j] s e
    set v [string range [libread::text] $s $e]
    list $s $e [format %.8g [expr {$v * $f}]]
}

# edit replacing value (row i, col j) of table group g by a number (in the file's units)
proc libcheck::set_cell {g i j v} {
    lassign [libread::value_span $g $i $j] s e
    list $s $e [format %.8g $v]
}

# edit replacing a simple attribute's value by f times itself (or by text)
proc libcheck::scale_attr {node name f {text ""}} {
    foreach c [dict get $node body] {
        if {[dict get $c kind] eq "simple" && [dict get $c name] eq $name} {
            lassign [dict get $c vspan] s e
            if {$text ne ""} { return [list $s $e $text] }
            return [list $s $e [format %.8g [expr {[dict get $c value] * $f}]]]
        }
    }
    error "libcheck: no attribute $name"
}

# edit renaming a group (its name token) to new
proc libcheck::rename {g new} {
    set s [dict get $g at]
    list $s [expr {$s + [string length [dict get $g name]] - 1}] $new
}

# the text of a node (its span in the file last read)
proc libcheck::node_text {n} { string range [libread::text] [dict get $n at] [dict get $n end] }

# edits exchanging the named child groups (tables) of two groups
proc libcheck::exchange {g1 g2 names} {
    set ed {}
    foreach e $names {
        set a [libread::child $g1 $e]; set b [libread::child $g2 $e]
        lappend ed [list [dict get $a at] [dict get $a end] [node_text $b]] [list [dict get $b at] [dict get $b end] [node_text $a]]
    }
    return $ed
}

# edits exchanging the values of a simple attribute of two groups
proc libcheck::exchange_attr {g1 g2 name} {
    list [scale_attr $g1 $name 1 "\"[libread::attr $g2 $name]\""] [scale_attr $g2 $name 1 "\"[libread::attr $g1 $name]\""]
}

# damaged copies of Liberty `path` in dir: list of {name file entries}, the
# entry types each damages. Points and arcs come from the bench figures.
proc libcheck::faults {path cellname fig dir} {
    file mkdir $dir
    set lib [libread::read $path]
    set u [libread::units $lib]
    set cell [libread::child $lib cell $cellname]
    set outs [dict keys $bench::outputs]
    set x [libread::child $cell pin [lindex $outs 0]]
    set copies {}
    # the first checked point, on the first output's first groups
    lassign [lindex [points $fig] 0] s0 l0
    lassign [lindex [groups $x timing] 0] p0 w0 tg
    lassign [lindex [groups $x internal_power] 0] - - pg
    set tag "$p0->[lindex $outs 0] [bench::num [expr {$s0 * 1e12}]]ps/[bench::num [expr {$l0 * 1e15}]]fF"
    # one value halved / doubled, for each table entry type
    foreach e {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set g [libread::child [expr {[string match *_power $e] ? $pg : $tg}] $e]
        lassign [at $lib $u $g $s0 $l0] v i j
        foreach f {0.5 2} name {halved doubled} {
            dict set copies "$e $tag $name" [list $e [list [scale_cell $g $i $j $f]]]
        }
    }
    # ... and for the input capacitances and the leakiest state's leakage
    set in0 [lindex $bench::inputs 0]
    set an [libread::child $cell pin $in0]
    foreach e {rise_capacitance fall_capacitance} {
        foreach f {0.5 2} name {halved doubled} { dict set copies "$e $in0 $name" [list $e [list [scale_attr $an $e $f]]] }
    }
    set lg [libread::children $cell leakage_power]
    set vals [lmap g $lg {libread::attr $g value}]
    set imax 0; set imin 0
    for {set i 0} {$i < [llength $vals]} {incr i} {
        if {[lindex $vals $i] > [lindex $vals $imax]} { set imax $i }
        if {[lindex $vals $i] < [lindex $vals $imin]} { set imin $i }
    }
    set gmax [lindex $lg $imax]; set wmax [libread::attr $gmax when]
    foreach f {0.5 2} name {halved doubled} { dict set copies "leakage_power '$wmax' $name" [list {leakage_power cell_leakage_power} [list [scale_attr $gmax value $f]]] }
    # rise and fall swapped: delays (every arc), transitions, capacitances (every input)
    foreach {a b} {cell_rise cell_fall rise_transition fall_transition} {
        set ed {}
        foreach o $outs {
            foreach t [libread::children [libread::child $cell pin $o] timing] {
                foreach g [libread::children $t $a] { lappend ed [rename $g $b] }
                foreach g [libread::children $t $b] { lappend ed [rename $g $a] }
            }
        }
        dict set copies "$a and $b swapped" [list [list $a $b] $ed]
    }
    set ed {}
    foreach p $bench::inputs {
        set pin [libread::child $cell pin $p]
        set r [libread::attr $pin rise_capacitance]; set f [libread::attr $pin fall_capacitance]
        lappend ed [scale_attr $pin rise_capacitance 1 $f] [scale_attr $pin fall_capacitance 1 $r]
    }
    dict set copies "rise_capacitance and fall_capacitance swapped" [list {rise_capacitance fall_capacitance} $ed]
    # timing sense flipped
    set ts [libread::attr $tg timing_sense]
    set flip [string map {negative positive positive negative} $ts]
    dict set copies "timing_sense of $p0->[lindex $outs 0] flipped to $flip" [list timing_sense [list [scale_attr $tg timing_sense 1 "\"$flip\""]]]
    # a min given for a max: the leakiest state gets the least leaky's value
    dict set copies "leakage of '$wmax' (leakiest) given the least leaky's" \
        [list {leakage_power cell_leakage_power} [list [scale_attr $gmax value 1 [lindex $vals $imin]]]]
    # an input capacitance of 0.49 fF
    dict set copies "rise_capacitance $in0 0.49 fF" [list rise_capacitance [list [scale_attr $an rise_capacitance 1 [format %.8g [expr {0.49e-15 / [dict get $u cap]}]]]]]
    # a non-unate pair's two groups exchanged: their tables (each group's
    # delays and energies put in the other's state), and their when
    foreach o $outs {
        set xo [libread::child $cell pin $o]
        foreach p $bench::inputs {
            set ts [lmap g [groups $xo timing] {expr {[lindex $g 0] eq $p && [lindex $g 1] ne "" ? [lindex $g 2] : [continue]}}]
            set ps [lmap g [groups $xo internal_power] {expr {[lindex $g 0] eq $p && [lindex $g 1] ne "" ? [lindex $g 2] : [continue]}}]
            if {[llength $ts] != 2} continue
            lassign $ts g1 g2
            dict set copies "the two $p->$o timing groups' tables exchanged" \
                [list {cell_rise cell_fall rise_transition fall_transition} [exchange $g1 $g2 {cell_rise cell_fall rise_transition fall_transition}]]
            dict set copies "the two $p->$o timing groups' when and sdf_cond exchanged" \
                [list {timing_sense cell_rise cell_fall rise_transition fall_transition} \
                    [concat [exchange_attr $g1 $g2 when] [exchange_attr $g1 $g2 sdf_cond]]]
            if {[llength $ps] == 2} {
                dict set copies "the two $p->$o internal_power groups' tables exchanged" \
                    [list {rise_power fall_power energy_sum} [exchange {*}$ps {rise_power fall_power}]]
            }
            break
        }
    }
    # an edge that moves several outputs, each arc given the whole edge's
    # energy (every output of the edge's group at the point: its own value
    # plus the other outputs' shares)
    foreach k [dict keys $fig {sum *}] {
        lassign $k - p sb slew o0 load edir
        if {abs($slew - $s0) > 1e-3 * $s0 || abs($load - $l0) > 1e-3 * $l0} continue
        set s [dict create {*}[concat {*}[lmap q [lsearch -all -inline -not -exact $bench::inputs $p] b [split $sb ""] {list $q $b}]]]
        set gs {}
        foreach o [bench::moves $p $s] {
            set pos [expr {[truth [dict get $bench::outputs $o] [dict replace $s $p 1]] == 1}]
            set odir [expr {($edir eq "rise") == $pos ? "rise" : "fall"}]
            set g [libread::child [group_for [groups [libread::child $cell pin $o] internal_power] $p $o $s] ${odir}_power]
            lappend gs [list $g {*}[at $lib $u $g $slew $load]]
        }
        set total [tcl::mathop::+ {*}[lmap g $gs {lindex $g 1}]]
        dict set copies "each arc of $p [expr {$edir eq "rise" ? "rising" : "falling"}] at $sb given the whole edge's energy (counted [llength $gs] times)" \
            [list {rise_power fall_power energy_sum} [lmap g $gs {set_cell [lindex $g 0] [lindex $g 2] [lindex $g 3] $total}]]
        break
    }
    # input internal power where none belongs (or none where it belongs)
    foreach p $bench::inputs {
        set pin [libread::child $cell pin $p]
        set ips [libread::children $pin internal_power]
        if {[bench::hold_state $p] eq "" && ![llength $ips]} {
            set mt [lindex [lmap c [dict get $pin body] {expr {[dict get $c name] eq "max_transition" ? $c : [continue]}}] 0]
            set n [llength [lindex [points $fig] 0]]
            set tbl "internal_power () \{ fall_power (\"power_inputs_1\") \{ index_1(\"0.01, 0.1, 1.0\"); values(\"0.001, 0.001, 0.001\"); \} rise_power (\"power_inputs_1\") \{ index_1(\"0.01, 0.1, 1.0\"); values(\"0.001, 0.001, 0.001\"); \} \}\n            "
            dict set copies "internal_power added on input $p (every edge of which moves an output)" [list rise_power [list [list [dict get $mt at] [expr {[dict get $mt at] - 1}] $tbl]]]
            break
        }
        if {[bench::hold_state $p] ne "" && [llength $ips]} {
            set ip [lindex $ips 0]
            dict set copies "internal_power of input $p dropped" [list {rise_power fall_power energy_sum} [list [list [dict get $ip at] [dict get $ip end] ""]]]
            break
        }
    }
    set out {}; set n 0
    dict for {name c} $copies {
        lassign $c entries ed
        set f [file join $dir fault[incr n].lib]
        libread::edit $path $f $ed
        lappend out [list $name $f $entries]
    }
    return $out
}

# gate copies: each checked delay 6% over and 6% under, all of one side in
# one copy: list of {name file key}
proc libcheck::gate_copies {path cellname fig dir {pct 6}} {
    file mkdir $dir
    set lib [libread::read $path]
    set u [libread::units $lib]
    set cell [libread::child $lib cell $cellname]
    set out {}; set edits [dict create over {} under {}]
    foreach o [dict keys $bench::outputs] {
        foreach g [groups [libread::child $cell pin $o] timing] {
            lassign $g p when tg
            foreach pt [points $fig] {
                lassign $pt slew load
                foreach e {cell_rise cell_fall} {
                    set t [libread::child $tg $e]
                    lassign [at $lib $u $t $slew $load] v i j
                    foreach sign {+1 -1} word {over under} {
                        dict lappend edits $word [scale_cell $t $i $j [expr {1 + $sign * $pct / 100.0}]]
                        lappend out [list "$e [where $p $o $when $slew $load] $pct% $word" [file join $dir gate_$word.lib] [list $e [where $p $o $when $slew $load]]]
                    }
                }
            }
        }
    }
    # every delay of one side moved in one copy: each delay item compares
    # one table value with one bench value, so each moved value is caught
    # (or not) as it would be alone
    dict for {word ed} $edits { libread::edit $path [file join $dir gate_$word.lib] $ed }
    return $out
}

# gate copies of every other numeric entry type: one value each, just past
# its gate on each side of the bench's value (delays and transitions 6% for
# 5%, energies 6% for 5%, capacitances 4% for 3%, leakage 6% for 5%, an
# edge's energy sum 6% for 5%): the Liberty value set to the bench value
# times 1 +- pct (not the Liberty's own value scaled, which lands short of
# the gate on the side where the two already differ), at an item whose
# bench value puts the relative gate above the absolute floor; list of
# {name file {entry where}}
proc libcheck::gate_more {path cellname fig items dir} {
    file mkdir $dir
    set lib [libread::read $path]
    set u [libread::units $lib]
    set cell [libread::child $lib cell $cellname]
    set out {}; set n 0
    set pcts {rise_transition 6 fall_transition 6 rise_power 6 fall_power 6 rise_capacitance 4 fall_capacitance 4 leakage_power 6 energy_sum 6}
    dict for {e pct} $pcts {
        # passing items where the relative gate binds (pct-1 points of the
        # bench value reach the tolerance, the absolute floor lies below it)
        set cands [lmap i $items {expr {[dict get $i entry] eq $e && [dict get $i pass] && [string is double -strict [dict get $i bench]]
            && ($pct - 1) / 100.0 * abs([dict get $i bench]) >= [tol $e [dict get $i bench]] ? $i : [continue]}}]
        if {![llength $cands]} { lappend out [list "$e: no item whose gate is relative" "" [list $e ""]]; continue }
        set i [lindex $cands 0]
        set where [dict get $i where]
        foreach sign {+1 -1} word {over under} {
            set f [file join $dir more[incr n].lib]
            # the Liberty's value times this lands pct off the bench's
            set factor [expr {(1 + $sign * $pct / 100.0) * [dict get $i bench] / [dict get $i lib]}]
            if {[catch {gate_edit $lib $u $cell $e $where $factor $fig [dict get $i lib]} ed]} { lappend out [list "$e $where: $ed" "" [list $e $where]]; continue }
            libread::edit $path $f $ed
            lappend out [list "$e $where $pct% $word" $f [list $e $where]]
        }
    }
    return $out
}

# the edit scaling the Liberty value behind item (entry, where) by factor
# (an edge's energy sum, lsum in the Liberty: one of its groups moved by
# (factor - 1) lsum)
proc libcheck::gate_edit {lib u cell e where factor fig {lsum 0}} {
    switch -glob -- $e {
        *_transition - rise_power - fall_power {
            foreach o [dict keys $bench::outputs] {
                foreach kind {timing internal_power} {
                    foreach g [groups [libread::child $cell pin $o] $kind] {
                        lassign $g p when node
                        foreach pt [points $fig] {
                            lassign $pt slew load
                            if {[where $p $o $when $slew $load] ne $where} continue
                            set ts [libread::children $node $e]
                            if {[llength $ts] != 1} continue
                            lassign [at $lib $u [lindex $ts 0] $slew $load] v i j
                            return [list [scale_cell [lindex $ts 0] $i $j $factor]]
                        }
                    }
                }
            }
            # an input pin's (1-D) power: "<pin> (input) <slew>ps"
            if {[regexp {^(\S+) \(input\) ([0-9.eE+-]+)ps$} $where -> p s]} {
                set ip [lindex [libread::children [libread::child $cell pin $p] internal_power] 0]
                set t [libread::child $ip $e]
                set tb [libread::table $t]
                set k [find_index [dict get $tb index_1] [dict get $u time] [expr {$s * 1e-12}]]
                return [list [scale_cell $t 0 $k $factor]]
            }
        }
        *_capacitance { return [list [scale_attr [libread::child $cell pin $where] $e $factor]] }
        leakage_power {
            foreach g [libread::children $cell leakage_power] {
                set s [group_state_all [libread::attr $g when]]
                if {[join [lmap {q v} $s {string cat $q = $v}] " "] eq $where} { return [list [scale_attr $g value $factor]] }
            }
        }
        energy_sum {
            # one group of the edge moved by (factor-1) of the edge's whole energy
            foreach k [dict keys $fig {sum *}] {
                lassign $k - p sb slew o0 load dir
                set s [dict create {*}[concat {*}[lmap q [lsearch -all -inline -not -exact $bench::inputs $p] b [split $sb ""] {list $q $b}]]]
                set w "$p [expr {$dir eq "rise" ? "rising" : "falling"}] at [bench::bits $s] [bench::num [expr {$slew * 1e12}]]ps, $o0 [bench::num [expr {$load * 1e15}]]fF"
                if {$w ne $where} continue
                set pos [expr {[truth [dict get $bench::outputs $o0] [dict replace $s $p 1]] == 1}]
                set odir [expr {($dir eq "rise") == $pos ? "rise" : "fall"}]
                set t [libread::child [group_for [groups [libread::child $cell pin $o0] internal_power] $p $o0 $s] ${odir}_power]
                lassign [at $lib $u $t $slew $load] v i j
                # the Liberty's sum times factor: this group moved by the difference
                set delta [expr {($factor - 1) * $lsum / [dict get $u energy]}]
                return [list [set_cell $t $i $j [expr {$v + $delta}]]]
            }
        }
    }
    error "no Liberty value behind $e $where"
}

# the input state (dict over every input) a leakage `when` selects
proc libcheck::group_state_all {when} {
    foreach s [bench::states $bench::inputs] { if {![catch {truth $when $s} t] && $t} { return $s } }
    return ""
}

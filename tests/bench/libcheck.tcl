# libcheck: compares a Liberty cell with the independent bench's figures, and
# writes the damaged Liberty copies that the comparison must catch.
#
# Tolerances (bench value b, Liberty value l, both in SI):
#   delay, transition   |l-b| <= max(5% of b, 2 ps)            (issue 2, item 8)
#   internal energy     |l-b| <= max(5% of |b|, 0.2 fJ)
#   input capacitance   |l-b| <= 3% of b, and l >= 0.5 fF
#   leakage per state   |l-b| <= 5% of b
#   timing sense, function: equal
# Why they catch the faults: halving or doubling moves a value by 50% or 100%
# of itself, far outside 3-5% (and the floors, 2 ps and 0.2 fJ, lie below half
# of the values the copies halve); a rise/fall swap moves each value by the
# rise-fall difference: delays differ by 10-130% at the checked points; input
# capacitances by 4-7% at tt (hence 3%, not 5%), but by only 0.2-1% at ss,
# where a swap changes nothing beyond the method's noise and is not a fault
# (test 70 says so, and demands the catch wherever rise and fall differ by
# more than twice the tolerance); a flipped sense differs as text; the
# leakiest state given the least leaky's value is off by (max-min)/max, 15-65%.
# A copy counts as caught only if it fails on an entry type it damaged where
# the undamaged Liberty passes. What the tolerances allow: with the kit's
# ngspice settings on both sides, the characteriser's Liberty and this bench
# agree within 0.3% on delays, 0.1% on output-arc energies and leakage, 0.5%
# on capacitances, and 1.3% (0.3 ps, 0.02 fJ) on the fastest transitions and
# input-pin energies: wide margins against method noise, narrow against faults.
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
        rise_power - fall_power { return [expr {max($tol_energy_rel * abs($b), $tol_energy_abs)}] }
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

# truth of a Liberty boolean function for pin values (dict pin -> 0/1)
proc libcheck::truth {fn vals} {
    set e $fn
    if {[string first ' $e] >= 0 || [string first ^ $e] >= 0} { error "libcheck: cannot read function '$fn'" }
    set e [string map {& " && " * " && " | " || " + " || " ! " ! "} $e]
    set out {}
    foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]+} $e] {
        if {[regexp {^[A-Za-z_]} $w]} {
            if {![dict exists $vals $w]} { error "libcheck: function '$fn' names unknown pin $w" }
            append out [dict get $vals $w]
        } else { append out $w }
    }
    expr "($out) ? 1 : 0"
}

# text naming an arc at a grid point: A_N->X 100ps/10fF
proc libcheck::where {p slew load} {
    return "$p->X [bench::num [expr {$slew * 1e12}]]ps/[bench::num [expr {$load * 1e15}]]fF"
}

# the timing and internal_power groups of pin X related to pin p
proc libcheck::arc_groups {xpin p} {
    set tg [lmap g [libread::children $xpin timing] {expr {[libread::attr $g related_pin] eq $p ? $g : [continue]}}]
    set pg [lmap g [libread::children $xpin internal_power] {expr {[libread::attr $g related_pin] eq $p ? $g : [continue]}}]
    list $tg $pg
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
    set xs [libread::children $cell pin X]
    if {[llength $xs] != 1} { return [list {*}$items [bad pin X "no pin X"]] }
    set x [lindex $xs 0]
    # function of X against the bench's function probe
    set fn [libread::attr $x function]
    set vs [lsort -integer -unique [lmap k [dict keys $fig] {expr {[lindex $k 0] eq "func" && [lindex $k 1] eq $cellname ? [lindex $k 2] : [continue]}}]]
    set fbad {}
    if {[llength $vs]} {
        set vecs [bench::vectors [bench::vectors_file $cellname]]
        foreach i $vs {
            lassign [lindex $vecs $i] a b
            set want [dict get $fig [list func $cellname $i]]
            if {[catch {truth $fn [dict create A_N $a B $b]} got] || $got ne $want} { lappend fbad "A_N=$a B=$b: '$fn' gives $got, bench $want" }
        }
        lappend items [expr {$fbad eq "" ? [dict create entry function where X lib $fn bench ok tol "" pass 1] : [bad function X [join $fbad "; "]]}]
    }
    # arcs: sense, delays, transitions, internal energies at every bench point
    foreach k [dict keys $fig] {
        if {[lindex $k 0] ne "arc" || [lindex $k 4] ne "sense"} continue
        lassign $k - p slew load
        set where [where $p $slew $load]
        lassign [arc_groups $x $p] tg pg
        if {[llength $tg] != 1} { lappend items [bad timing $where "[llength $tg] timing groups related to $p"]; continue }
        set tg [lindex $tg 0]
        set sense [libread::attr $tg timing_sense]
        set bs [dict get $fig $k]
        lappend items [dict create entry timing_sense where "$p->X" lib $sense bench $bs tol "" pass [expr {$sense eq $bs}]]
        foreach e {cell_rise cell_fall rise_transition fall_transition} {
            set bk [list arc $p $slew $load $e]
            if {![dict exists $fig $bk]} { lappend items [bad $e $where "the bench has no $e"]; continue }
            set gs [libread::children $tg $e]
            if {[llength $gs] != 1} { lappend items [bad $e $where "[llength $gs] $e tables"]; continue }
            if {[catch {at $lib $u [lindex $gs 0] $slew $load} r]} { lappend items [bad $e $where $r]; continue }
            lappend items [item $e $where [expr {[lindex $r 0] * [dict get $u time]}] [dict get $fig $bk]]
        }
        foreach e {rise_power fall_power} be {rise_energy fall_energy} {
            set bk [list arc $p $slew $load $be]
            if {![dict exists $fig $bk]} { lappend items [bad $e $where "the bench has no $be"]; continue }
            set gs [concat {*}[lmap g $pg {libread::children $g $e}]]
            if {[llength $gs] != 1} { lappend items [bad $e $where "[llength $gs] $e tables"]; continue }
            if {[catch {at $lib $u [lindex $gs 0] $slew $load} r]} { lappend items [bad $e $where $r]; continue }
            lappend items [item $e $where [expr {[lindex $r 0] * [dict get $u energy]}] [dict get $fig $bk]]
        }
    }
    # input pins: capacitances (bench: other pin at its sensitising level), and
    # input internal power where the Liberty gives it (bench: hidden probes)
    foreach {p olev} {A_N 1 B 0} {
        set ps [libread::children $cell pin $p]
        if {[llength $ps] != 1} { lappend items [bad pin $p "no pin $p"]; continue }
        set pin [lindex $ps 0]
        foreach e {rise_capacitance fall_capacitance} d {rise fall} {
            set l [libread::attr $pin $e]
            if {$l eq ""} { lappend items [bad $e $p "no $e"]; continue }
            lappend items [item $e $p [expr {$l * [dict get $u cap]}] [dict get $fig [list cap $p $olev $d]]]
        }
        foreach ip [libread::children $pin internal_power] {
            foreach e {rise_power fall_power} be {rise_energy fall_energy} {
                foreach g [libread::children $ip $e] {
                    if {[catch {libread::table $g} t]} { lappend items [bad $e "$p (input)" $t]; continue }
                    if {[llength [dict get $t index_2]] || [llength [dict get $t values]] != 1} { lappend items [bad $e "$p (input)" "not a 1-D table"]; continue }
                    foreach k [dict keys $fig [list hidden $p * $be]] {
                        set slew [lindex $k 2]
                        set i [find_index [dict get $t index_1] [dict get $u time] $slew]
                        set w "$p (input) [bench::num [expr {$slew * 1e12}]]ps"
                        if {$i < 0} { lappend items [bad $e $w "slew not in the table"]; continue }
                        lappend items [item $e $w [expr {[lindex [dict get $t values] 0 $i] * [dict get $u energy]}] [dict get $fig $k]]
                    }
                }
            }
        }
    }
    # leakage per state, and the mean
    set lg [libread::children $cell leakage_power]
    set seen {}
    foreach g $lg {
        set w [libread::attr $g when]
        set states {}
        foreach {a b} {0 0 0 1 1 0 1 1} {
            if {![catch {truth $w [dict create A_N $a B $b]} t] && $t} { lappend states [list $a $b] }
        }
        if {[llength $states] != 1} { lappend items [bad leakage_power "when '$w'" "selects [llength $states] input states"]; continue }
        lassign [lindex $states 0] a b
        lappend seen "$a$b"
        lappend items [item leakage_power "A_N=$a B=$b" [expr {[libread::attr $g value] * [dict get $u leak]}] [dict get $fig [list leak $a $b]]]
    }
    if {[lsort $seen] ne {00 01 10 11}} { lappend items [bad leakage_power states "states with leakage: [lsort $seen], want 00 01 10 11"] }
    set cl [libread::attr $cell cell_leakage_power]
    set mean [expr {([dict get $fig {leak 0 0}] + [dict get $fig {leak 0 1}] + [dict get $fig {leak 1 0}] + [dict get $fig {leak 1 1}]) / 4.0}]
    if {$cl eq ""} { lappend items [bad cell_leakage_power cell "none"] } else {
        lappend items [item cell_leakage_power "mean of states" [expr {$cl * [dict get $u leak]}] $mean]
    }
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

# damaged copies of Liberty `path` in dir: list of {name file entries}, the
# entry types each damages. Points and arcs come from the bench figures.
proc libcheck::faults {path cellname fig dir} {
    file mkdir $dir
    set lib [libread::read $path]
    set u [libread::units $lib]
    set cell [libread::child $lib cell $cellname]
    set x [libread::child $cell pin X]
    set out {}
    set copies {}
    # the checked points, report point first
    set pts {}
    foreach k [dict keys $fig] {
        if {[lindex $k 0] eq "arc" && [lindex $k 4] eq "sense"} { lappend pts [lrange $k 1 3] }
    }
    lassign [lindex $pts 0] p0 s0 l0
    lassign [arc_groups $x $p0] tg pg
    set tg [lindex $tg 0]
    set tag "$p0 [bench::num [expr {$s0 * 1e12}]]ps/[bench::num [expr {$l0 * 1e15}]]fF"
    # one value halved / doubled, for each table entry type
    foreach e {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set g [expr {[string match *_power $e] ? [lindex [concat {*}[lmap q $pg {libread::children $q $e}]] 0] : [libread::child $tg $e]}]
        lassign [at $lib $u $g $s0 $l0] v i j
        foreach f {0.5 2} name {halved doubled} {
            dict set copies "$e $tag $name" [list $e [list [scale_cell $g $i $j $f]]]
        }
    }
    # ... and for the input capacitances and the leakiest state's leakage
    set an [libread::child $cell pin A_N]
    foreach e {rise_capacitance fall_capacitance} {
        foreach f {0.5 2} name {halved doubled} { dict set copies "$e A_N $name" [list $e [list [scale_attr $an $e $f]]] }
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
        foreach t [libread::children $x timing] {
            foreach g [libread::children $t $a] { lappend ed [rename $g $b] }
            foreach g [libread::children $t $b] { lappend ed [rename $g $a] }
        }
        dict set copies "$a and $b swapped" [list [list $a $b] $ed]
    }
    set ed {}
    foreach p {A_N B} {
        set pin [libread::child $cell pin $p]
        set r [libread::attr $pin rise_capacitance]; set f [libread::attr $pin fall_capacitance]
        lappend ed [scale_attr $pin rise_capacitance 1 $f] [scale_attr $pin fall_capacitance 1 $r]
    }
    dict set copies "rise_capacitance and fall_capacitance swapped" [list {rise_capacitance fall_capacitance} $ed]
    # timing sense flipped
    set ts [libread::attr $tg timing_sense]
    set flip [string map {negative positive positive negative} $ts]
    dict set copies "timing_sense of $p0 flipped to $flip" [list timing_sense [list [scale_attr $tg timing_sense 1 "\"$flip\""]]]
    # a min given for a max: the leakiest state gets the least leaky's value
    dict set copies "leakage of '$wmax' (leakiest) given the least leaky's" \
        [list {leakage_power cell_leakage_power} [list [scale_attr $gmax value 1 [lindex $vals $imin]]]]
    # an input capacitance of 0.49 fF
    dict set copies "rise_capacitance A_N 0.49 fF" [list rise_capacitance [list [scale_attr $an rise_capacitance 1 [format %.8g [expr {0.49e-15 / [dict get $u cap]}]]]]]
    set n 0
    dict for {name c} $copies {
        lassign $c entries ed
        set f [file join $dir fault[incr n].lib]
        libread::edit $path $f $ed
        lappend out [list $name $f $entries]
    }
    return $out
}

# gate copies: each checked delay 6% over and 6% under: list of {name file}
proc libcheck::gate_copies {path cellname fig dir {pct 6}} {
    file mkdir $dir
    set lib [libread::read $path]
    set u [libread::units $lib]
    set x [libread::child [libread::child $lib cell $cellname] pin X]
    set out {}; set n 0
    foreach k [dict keys $fig] {
        if {[lindex $k 0] ne "arc" || [lindex $k 4] ni {cell_rise cell_fall}} continue
        lassign $k - p slew load e
        set tg [lindex [arc_groups $x $p] 0 0]
        set g [libread::child $tg $e]
        lassign [at $lib $u $g $slew $load] v i j
        foreach sign {+1 -1} word {over under} {
            set f [file join $dir gate[incr n].lib]
            libread::edit $path $f [list [scale_cell $g $i $j [expr {1 + $sign * $pct / 100.0}]]]
            lappend out [list "$e [where $p $slew $load] $pct% $word" $f $k]
        }
    }
    return $out
}

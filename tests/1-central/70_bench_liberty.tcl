# Issue 2, item 8, and issue 6: for every cell of every template of the
# Makefile's TEMPLATES (nemat_<T>__<cell>), the independent bench
# (tests/bench/, its own decks, .meas lines and Liberty reader) re-simulates
# the Magic extraction with parasitics at every corner of CORNERS
# (build/<T>/<cell>/bench/<corner>/figures.txt) and checks every Liberty
# entry type of the cell in build/<T>/lib/ at three grid points
# (100 ps/10 fF, 10 ps/100 fF, 1000 ps/0.5 fF; every arc): cell_rise,
# cell_fall, rise_transition, fall_transition, rise_power, fall_power,
# rise_capacitance, fall_capacitance, leakage_power per state, timing_sense
# (and function, cell_leakage_power); and for a cell whose input edges move
# several outputs (fa_1: SUM and COUT), energy_sum: the output groups of
# each such edge plus the input's power add up to the edge's energy, nothing
# dropped and nothing counted twice. The bench reads the cell's inputs and
# functions from its description and CDL and finds each arc itself (a
# non-unate output's groups checked in the state their `when` names).
# Tolerances and why they catch each fault: tests/bench/libcheck.tcl.
# The committed lib/<T>/ Liberty passes the same comparison.
# Damaged copies that must fail (build/<T>/<cell>/bench/faults/<corner>/):
# one value halved and one doubled (each entry type), rise and fall swapped
# (delays, transitions, capacitances), timing sense flipped, the leakiest
# state given the least leaky's leakage, an input capacitance of 0.49 fF, an
# input's internal power dropped (and2b_1) or added where every edge moves an
# output (fa_1); for a non-unate pair its two groups' tables exchanged, their
# when exchanged, their internal power exchanged; an edge's arcs each given
# the whole edge's energy; and the gate cases: every checked delay 6% over
# and 6% under (all of one side in one copy: each delay item compares one
# value, so each is caught as it would be alone), and one value of every other numeric entry type just past
# its gate on each side (transitions, energies, energy sums 6% for 5%;
# capacitances 4% for 3%; leakage 6% for 5%).
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join $::root tests bench libcheck.tcl]

set corners [make_var CORNERS]
set all_entries {cell_rise cell_fall rise_transition fall_transition rise_power fall_power
    rise_capacitance fall_capacitance leakage_power timing_sense function cell_leakage_power energy_sum}

# report the items of one Liberty file, one case per entry type; return the failures
proc report_items {tag items where} {
    set nfail 0
    foreach e $::entries {
        set its [lmap i $items {expr {[dict get $i entry] eq $e ? $i : [continue]}}]
        set bad [libcheck::failures $its]
        if {![llength $its]} {
            fail "$tag $e" "no $e compared" $where
        } elseif {[llength $bad]} {
            fail "$tag $e" "[llength $bad] of [llength $its] off: [join [lmap i [lrange $bad 0 2] {libcheck::describe $i}] {; }]" $where
        } else {
            ok "$tag $e ([llength $its] compared)"
        }
        incr nfail [llength $bad]
    }
    # items of no listed entry type (library operating point, missing pins)
    foreach i $items {
        if {[dict get $i entry] ni $::entries && ![dict get $i pass]} {
            fail "$tag [dict get $i entry]" [libcheck::describe $i] $where; incr nfail
        }
    }
    return $nfail
}

# every check of one cell of a template at one corner against its bench figures
proc bench_checks {t c corner} {
    set cell nemat_${t}__$c
    set tag "$t $c $corner"
    set figs build/$t/$c/bench/$corner/figures.txt
    set fig [bench::load [need $figs]]
    set where build/$t/lib/nemat_${t}__$corner.lib
    set lib [need $where]
    if {[catch {libcheck::compare $lib $cell $fig $corner} items]} {
        fail "$tag Liberty read" $items $where
        return
    }
    # energy_sum wherever an input edge moves several outputs (the bench has sums)
    set ::entries [lmap e $::all_entries {expr {$e ne "energy_sum" || [llength [dict keys $fig {sum *}]] ? $e : [continue]}}]
    report_items $tag $items $where

    # the gate points: 5% of every checked delay exceeds 2 ps, so the 6% copies test the 5% gate
    set small {}
    dict for {k v} $fig {
        if {[lindex $k 0] eq "arc" && [lindex $k 6] in {cell_rise cell_fall} && 0.05 * $v <= 2e-12} {
            lappend small "[lrange $k 1 6]=[bench::num [expr {$v * 1e12}]]ps"
        }
    }
    check "$tag gate points: every checked delay over 40 ps" [expr {$small eq ""}] "5% is under 2 ps at $small" $figs

    # the bench's own calibration: a known capacitor is recovered within 0.5%
    set cal {}
    dict for {k v} $fig {
        if {[lindex $k 0] eq "capref" && abs($v - [lindex $k 1]) > 0.005 * [lindex $k 1]} { lappend cal "[lindex $k 1] F -> $v F" }
    }
    check "$tag bench calibration: known capacitors recovered within 0.5%" [expr {$cal eq ""}] [join $cal "; "] build/$t/$c/bench/$corner/bench.log

    # damaged copies: each must fail the same comparison; made from (and
    # compared with) the library cut to this one cell, which the reader
    # parses in a fraction of the time of the whole library
    set fdir [file join $::root build $t $c bench faults $corner]
    file delete -force $fdir; file mkdir $fdir
    set whole $lib
    if {[catch {libread::one_cell $whole $cell [file join $fdir $cell.lib]} lib] ||
        [catch {libcheck::compare $lib $cell $fig $corner} items1]} {
        fail "$tag Liberty cut to $cell" $lib $where
        return
    }
    check "$tag Liberty cut to $cell compares as the library does" [expr {$items1 eq $items}] \
        "the cut gives other items than the whole library" $lib
    if {[catch {libcheck::faults $lib $cell $fig $fdir} copies]} {
        fail "$tag fault copies" "could not damage a copy: $copies" $where
        set copies {}
    }
    # a copy is caught when it fails, on an entry type it damaged, where the
    # undamaged Liberty passes; a rise/fall capacitance swap is a fault only
    # where the bench's rise and fall differ by more than twice the tolerance
    set capdiff {}
    foreach k [dict keys $fig {cap * * rise}] {
        lassign $k - p sb
        set r [dict get $fig $k]; set f [dict get $fig [list cap $p $sb fall]]
        lappend capdiff $p [expr {abs($r - $f) / $f}]
    }
    set capswap [expr {[tcl::mathfunc::max {*}[dict values $capdiff]] > 2 * $libcheck::tol_cap_rel}]
    foreach cp $copies {
        lassign $cp name f ents
        set new [libcheck::new_failures $items [libcheck::compare $f $cell $fig $corner] $ents]
        if {[string match "rise_capacitance and fall_capacitance swapped" $name] && !$capswap && ![llength $new]} {
            ok [format "%s no fault to catch: %s (bench rise and fall differ by %s, within twice the %g%% tolerance)" \
                $tag $name [join [lmap {p d} $capdiff {format "%.2f%% on %s" [expr {100 * $d}] $p}] ", "] [expr {100 * $libcheck::tol_cap_rel}]]
            continue
        }
        check "$tag fault caught: $name" [expr {[llength $new] > 0}] \
            "no new failure of [join $ents {, }] (the undamaged Liberty passes there?)" $f
    }
    if {[catch {libcheck::gate_copies $lib $cell $fig [file join $fdir gate]} gates]} {
        fail "$tag gate copies" "could not damage a copy: $gates" $where
        set gates {}
    }
    set compared [dict create]
    foreach word {over under} {
        set missed {}; set n 0
        foreach g $gates {
            lassign $g name f k
            if {![string match "* $word" $name]} continue
            incr n
            # the copy must fail on the very delay that was moved, which
            # passes undamaged (every delay of a side is moved in one copy)
            if {![dict exists $compared $f]} { dict set compared $f [libcheck::compare $f $cell $fig $corner] }
            set hit 0
            foreach i [libcheck::new_failures $items [dict get $compared $f] [lindex $k 0]] {
                if {[dict get $i where] eq [lindex $k 1]} { set hit 1 }
            }
            if {!$hit} { lappend missed "$name ($f)" }
        }
        check "$tag gate: each of $n checked delays 6% $word fails the 5% gate" [expr {$n > 0 && $missed eq ""}] \
            "not caught: [join $missed {; }]" $fdir/gate
    }

    # every other gate, one value just past it on each side (tolerances in
    # libcheck.tcl): transitions and energies 6% for 5%, capacitances 4% for
    # 3%, leakage 6% for 5%, an edge's energy sum 6% for 5%
    if {[catch {libcheck::gate_more $lib $cell $fig $items [file join $fdir gate_more]} more]} {
        fail "$tag gate copies (other entries)" "could not damage a copy: $more" $where
        set more {}
    }
    foreach g $more {
        lassign $g name f key
        lassign $key e w
        if {$e ni $::entries} continue
        if {$f eq ""} { fail "$tag gate $e" $name $where; continue }
        set hit 0
        foreach i [libcheck::new_failures $items [libcheck::compare $f $cell $fig $corner] $e] {
            if {[dict get $i where] eq $w} { set hit 1 }
        }
        check "$tag gate: $name fails" $hit "the copy passed the gate" $f
    }

    # the committed copy passes the same comparison
    set crel lib/$t/nemat_${t}__$corner.lib
    set committed [file join $::root $crel]
    if {![file exists $committed]} {
        fail "$tag committed Liberty" "missing" $crel
    } elseif {[catch {libcheck::failures [libcheck::compare $committed $cell $fig $corner]} bad]} {
        fail "$tag committed Liberty" $bad $crel
    } else {
        check "$tag committed Liberty passes the bench" [expr {![llength $bad]}] \
            "[llength $bad] off: [join [lmap i [lrange $bad 0 2] {libcheck::describe $i}] {; }]" $crel
    }
}

foreach t [make_var TEMPLATES] {
    foreach c [make_var CELLS_$t] {
        foreach corner $corners { bench_checks $t $c $corner }
    }
}
done

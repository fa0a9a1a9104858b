# Issue 2, item 5d, for every {template cell} pair the library builds (testlib
# `pairs`): the Magic extraction with parasitics (C and R) of nemat_<T>__<cell>
# in ngspice (the independent bench, build/<T>/<cell>/bench/<corner>/) at
# tt_025C_1v80 and ss_100C_1v60 gives, after every input state and every
# single-input transition, on every output, the values that the Verilog
# model (build/<T>/lib/nemat_<T>.v) gives in Icarus for the same vectors
# (tests/cases/<cell>_vectors.txt, written by tests/bench/gen_vectors.tcl from
# the cell's description; the committed file must be what it writes now).
# The cell's signal inputs are the CDL's pins its functions read, in CDL
# order; its outputs, its description's (fa_1: COUT and SUM, 8 states and 24
# transitions). Fault copies that must be caught, per pair: the bench's copy
# of the extraction with the two pins swapped whose exchange changes the
# function (CELL_SWAP_<cell>: A_N and B of and2b_1; fa_1's inputs are
# symmetric, so its COUT and SUM), simulated in the same ngspice session; the
# extraction (C and R) of the layout with those two labels exchanged (the
# swap-<p1>-<p2> copy, in that session too); the extraction of the layout
# with each node of the description's `cuts` cut in two (fa_1: CB, the inner
# carry-bar node; the cut-<node> copy, in that session too); and the Verilog
# model with its outputs inverted.
# Cases are named "<template>/<cell> <what>".
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join $::root tests bench bench.tcl]
source [file join $::root tests bench vsim.tcl]

set corners {tt_025C_1v80 ss_100C_1v60}

# a vectors file: {inputs its header names, vectors (lists of bits)}; raise if malformed
proc read_vectors {path} {
    set names {}; set vs {}; set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^#\s*\S+ vectors: ([^,]*),} $line -> h]} { set names $h; continue }
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^[01](\s+[01])*$} $line]} { error "$path:$n: bad vector '$line'" }
        lappend vs [regexp -all -inline {\S+} $line]
    }
    return [list $names $vs]
}

# what the vectors miss: states, single-input transitions, steps changing more than one input
proc coverage {n vectors} {
    set states {}; set steps {}; set multi 0
    foreach v $vectors { dict set states $v 1 }
    for {set i 1} {$i < [llength $vectors]} {incr i} {
        set a [lindex $vectors [expr {$i - 1}]]; set b [lindex $vectors $i]
        set diff 0
        foreach x $a y $b { incr diff [expr {$x ne $y}] }
        if {$diff != 1} { incr multi } else { dict set steps "[join $a {}]>[join $b {}]" 1 }
    }
    set ns [expr {1 << $n}]; set nt [expr {$n * (1 << $n)}]
    if {[dict size $states] == $ns && [dict size $steps] == $nt && $multi == 0} { return "" }
    return "[dict size $states]/$ns states, [dict size $steps]/$nt transitions, $multi steps changing other than one input"
}

# the mismatches of ngspice values against Icarus values, as text ("" if none)
proc mismatches {inputs vectors spice icarus} {
    set bad {}
    foreach v $vectors s $spice i $icarus n [lsearch -all $vectors *] {
        if {$s ne $i || ![regexp {^[01]+$} $s]} { lappend bad "vector $n ([join $inputs { }] = $v): ngspice $s, Icarus $i" }
    }
    return [join $bad "; "]
}

# ngspice values of one function probe from a figures dict
proc spice_values {fig cellname n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set k [list func $cellname $i]
        # (not through expr, which would read a word such as 01 as a number)
        if {[dict exists $fig $k]} { lappend out [dict get $fig $k] } else { lappend out missing }
    }
    return $out
}

# the committed vectors file against gen_vectors' output now, and its coverage;
# returns the vectors, or "" if they cannot be used
proc check_vectors {t c inputs} {
    set rel tests/cases/${c}_vectors.txt
    set vecfile [file join $::root $rel]
    set fresh [file join $::root build tests 1-central vectors ${c}_vectors.txt]
    file mkdir [file dirname $fresh]
    if {[catch {exec tclsh [file join $::root tests bench gen_vectors.tcl] $c $fresh 2>@1} err]} {
        fail "$t/$c vectors are gen_vectors' output" "gen_vectors.tcl failed: $err" tests/bench/gen_vectors.tcl
    } elseif {![file exists $vecfile]} {
        fail "$t/$c vectors are gen_vectors' output" "no committed vectors file (tclsh tests/bench/gen_vectors.tcl $c writes it)" $rel
    } else {
        check "$t/$c vectors are gen_vectors' output" [expr {[slurp $fresh] eq [slurp $vecfile]}] \
            "the committed file differs from what gen_vectors.tcl writes now ([file tail $fresh])" $rel
    }
    if {![file exists $vecfile] || [catch {read_vectors $vecfile} r]} {
        fail "$t/$c vectors cover every state and single-input transition" \
            [expr {[file exists $vecfile] ? $r : "no file"}] $rel
        return ""
    }
    lassign $r names vectors
    set miss [coverage [llength $inputs] $vectors]
    if {$names ne $inputs} { set miss "the file's columns {$names} are not the cell's inputs {$inputs}" }
    check "$t/$c vectors cover every state and single-input transition" [expr {$miss eq ""}] $miss $rel
    return [expr {$miss eq "" ? $vectors : ""}]
}

# ngspice at each corner (the cell and the bench's swapped copy in one
# session) against Icarus; returns the tt values
proc check_corners {t c name inputs vectors icarus swap cuts} {
    set tt {}
    foreach corner $::corners {
        set ff [need build/$t/$c/bench/$corner/figures.txt "$t/$c extraction matches Icarus at $corner"]
        set fig [bench::load $ff]
        set sv [spice_values $fig $name [llength $vectors]]
        if {$corner eq [lindex $::corners 0]} { set tt $sv }
        set bad [mismatches $inputs $vectors $sv $icarus]
        check "$t/$c extraction matches Icarus at $corner, every output ([join $sv { }])" [expr {$bad eq ""}] $bad \
            build/$t/$c/bench/$corner/bench.log
        lassign $swap a b
        set fv [spice_values $fig ${name}__swap [llength $vectors]]
        set fbad [mismatches $inputs $vectors $fv $icarus]
        check "$t/$c fault caught: extraction with $a and $b swapped mismatches Icarus at $corner" [expr {$fbad ne "" && "missing" ni $fv}] \
            "the swapped copy matched Icarus on every vector ([join $fv { }])" build/$t/$c/bench/$corner/${name}__swap.spice
        set lv [spice_values $fig ${name}__labels [llength $vectors]]
        set lbad [mismatches $inputs $vectors $lv $icarus]
        check "$t/$c fault caught: the layout with the $a and $b labels exchanged, extracted, mismatches Icarus at $corner" \
            [expr {$lbad ne "" && "missing" ni $lv}] "it matched Icarus on every vector ([join $lv { }])" \
            build/$t/$c/faults/swap-$a-$b/ext/$name.pex.spice
        foreach n $cuts {
            set cv [spice_values $fig ${name}__cut_$n [llength $vectors]]
            set cbad [mismatches $inputs $vectors $cv $icarus]
            check "$t/$c fault caught: the layout with node $n cut, extracted, mismatches Icarus at $corner" \
                [expr {$cbad ne "" && "missing" ni $cv}] "it matched Icarus on every vector ([join $cv { }])" \
                build/$t/$c/faults/cut-$n/ext/$name.pex.spice
        }
    }
    return $tt
}

# the Verilog model with its outputs inverted must mismatch the tt extraction
proc check_inverted {t c name inputs outputs vectors vmodel spice_tt} {
    set case "$t/$c fault caught: Verilog with [join $outputs {, }] inverted mismatches the extraction"
    set benchdir [file join $::root build $t $c bench]
    set inv [file join $benchdir fault nemat_${t}_outputs_inverted.v]
    file mkdir [file dirname $inv]
    if {[catch {
        vsim::invert_copy $vmodel $inv $name $outputs
        vsim::run [file join $benchdir fault icarus] $inv $name $inputs $outputs $vectors tests/cases/${c}_vectors.txt
    } ficarus]} {
        fail $case "the fault copy did not run: $ficarus" $inv
    } else {
        check $case [expr {[mismatches $inputs $vectors $spice_tt $ficarus] ne ""}] \
            "the inverted model matched the extraction on every vector" $inv
    }
}

# every check of one pair
proc check_pair {t c fn swap cuts} {
    set name nemat_${t}__$c
    set inputs [signal_inputs $c $fn]
    set outputs [dict keys $fn]
    set vectors [check_vectors $t $c $inputs]
    if {$vectors eq ""} return
    set vmodel [need build/$t/lib/nemat_$t.v "$t/$c Icarus runs the Verilog model"]
    set dir [file join $::root build $t $c bench icarus]
    if {[catch {vsim::run $dir $vmodel $name $inputs $outputs $vectors tests/cases/${c}_vectors.txt} icarus]} {
        fail "$t/$c Icarus runs the Verilog model" $icarus build/$t/lib/nemat_$t.v
        return
    }
    ok "$t/$c Icarus runs the Verilog model ([join $outputs {, }]: [join $icarus { }])"
    set tt [check_corners $t $c $name $inputs $vectors $icarus $swap $cuts]
    check_inverted $t $c $name $inputs $outputs $vectors $vmodel $tt
}

set facts [cells]
foreach p [pairs] {
    lassign $p t c
    check_pair $t $c [dict get $facts $c function] [dict get $facts $c swap] [dict get $facts $c cuts]
}
done

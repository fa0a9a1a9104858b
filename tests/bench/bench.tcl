# bench: the independent bench's own ngspice driver (shares no code with
# tcl/nemat/spice.tcl). It writes, per netlist and corner, a measurement deck
# from the fragments in tests/bench/deck/: one copy of the cell with a
# parameterised source on every input and a load on every output, whose
# .control block runs each probe in turn (alterparam, reset, tran or op,
# meas) in one ngspice session; and for our cells a function deck (the cell
# and its damaged copies stepping through the vectors, one transient). It
# turns the meas results into figures in SI units: delays, transitions,
# internal energies, input capacitances, leakage, timing sense and the logic
# values after each functional vector.
#
# The cell's signal inputs (its CDL's pins that a function reads, CDL order)
# and outputs with their functions (the description's `function`) come from
# cells/<cell>.tcl and .cdl; the bench finds its arcs itself: per output and
# input, for each sense the input can give the output, one state of the
# other inputs (arc_sides: the rule the Liberty header states).
namespace eval bench {
    variable dir [file normalize [file dirname [info script]]]
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # the checked Liberty grid points {slew load}: 20-80% slew in s, load in F
    variable points {{100e-12 10e-15} {10e-12 100e-15} {1000e-12 0.5e-15}}
    # the load (F) of every output an arc probe does not measure: the
    # reference load the Liberty header states
    variable ref_load 0.5e-15
    # input-pin (hidden) power probes: the pin toggles in the first state in
    # which no output moves, every output loaded with hidden_load
    variable hidden_load 0.5e-15
    # capacitance probes: the pin driven through a resistor from a ramp, the
    # other inputs in the first state in which the pin moves an output,
    # every output loaded; rise (fall) capacitance is the linear C whose 50%
    # lag through the same resistor is the same. R, slew and load are the
    # definition the Liberty header states (10 kohm, 100 ps, 10 fF): the
    # value depends on them by up to 20%, so they are held equal.
    variable cap_r 10e3
    variable cap_slew 100e-12
    variable cap_load 10e-15
    variable cap_refs {1e-15 2e-15 4e-15 8e-15}
    # functional probe: 20-80% edge, load; each vector is held as long as
    # an event probe holds its edge at that load (bench::hold: cmpr42_1's
    # SUM, through both of its stages, had not settled 1.5 ns after an
    # edge at ss_100C_1v60)
    variable func_slew 100e-12
    variable func_load 10e-15
    # its step limit: the probe reads settled levels only (fa_1's agree
    # within 3.2 mV with a 5 ps limit, in a third of the time)
    variable func_tmax 50e-12
    # transient: every probe starts at t1; a 5 ps step limit gave delays and
    # energies within 0.1% (transitions under 20 ps within 0.4 ps) of a 1 ps
    # run; an event probe's limit grows with its largest load (tmax_per_f
    # a farad), as its output's transition does
    variable t1 0.1e-9
    variable tmax 5e-12
    variable tmax_per_f 0.2e3
    # the supply pins every cell has
    variable supplies {VGND VNB VPB VPWR}
    # the cell benched (bench::use): its signal inputs and {output function ...}
    variable inputs {}
    variable outputs {}
    # the (input output) pairs whose arcs the arc probes run; "" for all
    variable only ""
}

# ---- the cell ---------------------------------------------------------------

# read a whole file
proc bench::slurp {path} {
    set fh [open $path r]; set t [read $fh]; close $fh
    return $t
}

# the function of a description, {out expr ...} (the description is sourced in
# a child interpreter: a Tcl script returning a dict)
proc bench::desc_function {path} {
    set i [interp create]
    set rc [catch {$i eval [list source $path]} d]
    interp delete $i
    if {$rc || [catch {dict get $d function} fn]} { error "bench: $path: no function in the description" }
    return $fn
}

# the pins of the .SUBCKT line of a CDL (continuations joined)
proc bench::cdl_pins {path cell} {
    set text [regsub -all {\n\+} [slurp $path] " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> pins]} { error "bench: $path: no .SUBCKT $cell" }
    return [lmap p [regexp -all -inline {\S+} $pins] {expr {[string match *=* $p] ? [continue] : $p}}]
}

# take cell `desc`'s inputs and outputs from cells/<desc>.tcl and .cdl
proc bench::use {desc} {
    variable root
    set fn [desc_function [file join $root cells $desc.tcl]]
    set names {}
    foreach {o e} $fn { lappend names {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] }
    set bench::inputs [lmap p [cdl_pins [file join $root cells $desc.cdl] $desc] {expr {$p in $names ? $p : [continue]}}]
    set bench::outputs [dict create {*}[concat {*}[lmap {o e} $fn {list $o [string map {{ } {}} $e]}]]]
    if {![llength $bench::inputs]} { error "bench: cells/$desc.cdl: no pin that a function of cells/$desc.tcl reads" }
}

# the description a cell name stands for: nemat_<T>__<cell> -> <cell>
proc bench::desc_of {cell} {
    if {![regexp {^nemat_[a-z0-9]+__(.+)$} $cell -> base]} { error "bench: $cell is not one of our cells (nemat_<template>__<cell>): give -desc" }
    return $base
}

# value (0/1) of a Liberty boolean function (! ' & * | + ^ and parentheses)
# for pin values (dict pin -> 0/1)
proc bench::truth {fn vals} {
    set out {}
    foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $fn] {
        if {[regexp {^[A-Za-z_]} $w]} {
            if {![dict exists $vals $w]} { error "bench: function '$fn' names unknown pin $w" }
            append out [dict get $vals $w]
        } else {
            switch -- $w {
                & - * { append out " && " }
                | - + { append out " || " }
                ^ { append out " ^ " }
                ! { append out " !" }
                ( - ) { append out $w }
                default { error "bench: function '$fn': cannot read '$w'" }
            }
        }
    }
    expr "($out) ? 1 : 0"
}

# every assignment of a list of pins, as a list of dicts (first pin slowest, 0 first)
proc bench::states {pins} {
    set out [list [dict create]]
    foreach p $pins {
        set next {}
        foreach s $out { lappend next [dict replace $s $p 0] [dict replace $s $p 1] }
        set out $next
    }
    return $out
}

# the other inputs' states of pin p, in the fixed order
proc bench::sides {p} { states [lsearch -all -inline -not -exact $bench::inputs $p] }

# a state's bits as a word ("" for no pins): {B 0 CIN 1} -> 01
proc bench::bits {s} { join [dict values $s] "" }

# every output's value in a state
proc bench::values {s} { lmap {o fn} $bench::outputs {truth $fn $s} }

# the outputs an edge of p moves in side state s
proc bench::moves {p s} {
    lmap {o fn} $bench::outputs {expr {[truth $fn [dict replace $s $p 0]] != [truth $fn [dict replace $s $p 1]] ? $o : [continue]}}
}

# the (output sense) words an edge of p gives in side state s
proc bench::gives {p s} {
    set out {}
    dict for {o fn} $bench::outputs {
        set lo [truth $fn [dict replace $s $p 0]]; set hi [truth $fn [dict replace $s $p 1]]
        if {$lo != $hi} { lappend out "$o [expr {$hi ? "positive_unate" : "negative_unate"}]" }
    }
    return $out
}

# the side states of p's arcs, as the Liberty header states them: each
# (output, sense) p can give in exactly one chosen state, every output an
# edge moves in a chosen state given there, the fewest states, the first
# such set in the sides' order (sets of k states by their indices, lowest
# first, for k = 1, 2, ...). Returns dict "<out> <sense>" -> state
proc bench::arc_sides {p} {
    set ss [lmap s [sides $p] {expr {[llength [gives $p $s]] ? $s : [continue]}}]
    set gs [lmap s $ss {gives $p $s}]
    set want [lsort -unique [concat {*}$gs]]
    set n [llength $ss]
    for {set k 1} {$k <= min($n, [llength $want])} {incr k} {
        # the first combination of k indices, then each next in order
        set idx {}
        for {set i 0} {$i < $k} {incr i} { lappend idx $i }
        while 1 {
            set got [concat {*}[lmap i $idx {lindex $gs $i}]]
            if {[llength $got] == [llength $want] && [lsort -unique $got] eq $want} {
                set out [dict create]
                foreach i $idx { foreach g [lindex $gs $i] { dict set out $g [lindex $ss $i] } }
                return $out
            }
            # the next combination: the last index that can still move, moved,
            # those after it following it
            set j [expr {$k - 1}]
            while {$j >= 0 && [lindex $idx $j] == $n - $k + $j} { incr j -1 }
            if {$j < 0} break
            lset idx $j [expr {[lindex $idx $j] + 1}]
            for {set i [expr {$j + 1}]} {$i < $k} {incr i} { lset idx $i [expr {[lindex $idx [expr {$i - 1}]] + 1}] }
        }
    }
    error "bench: no side states of $p give each of its arcs once with every output they move"
}

# the bench's arcs: list of {pin out sense side}, per output and input each
# sense the input gives the output, in its side state (arc_sides); kept per
# cell (arcs_of), as the checks ask for them many times
proc bench::arcs {} {
    variable arcs_of
    set key [list $bench::inputs $bench::outputs]
    if {[info exists arcs_of] && [dict exists $arcs_of $key]} { return [dict get $arcs_of $key] }
    set out {}
    set at [dict create]
    foreach p $bench::inputs { dict set at $p [arc_sides $p] }
    dict for {o fn} $bench::outputs {
        foreach p $bench::inputs {
            foreach sn {positive_unate negative_unate} {
                if {[dict exists $at $p "$o $sn"]} { lappend out [list $p $o $sn [dict get $at $p "$o $sn"]] }
            }
        }
    }
    dict set arcs_of $key $out
    return $out
}

# the first side state of p in which no output moves ("" if none)
proc bench::hold_state {p} {
    foreach s [sides $p] { if {![llength [moves $p $s]]} { return $s } }
    return ""
}

# the first side state of p in which an output moves
proc bench::move_state {p} {
    foreach s [sides $p] { if {[llength [moves $p $s]]} { return $s } }
    error "bench: no output depends on $p"
}

# the first pair of signal pins (inputs, then outputs, CDL order) whose
# exchange changes the function: the fault the function probes must catch
proc bench::swap_pair {} {
    set ins $bench::inputs
    for {set i 0} {$i < [llength $ins]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ins]} {incr j} {
            set a [lindex $ins $i]; set b [lindex $ins $j]
            foreach s [states $ins] {
                set t [dict replace $s $a [dict get $s $b] $b [dict get $s $a]]
                if {[values $s] ne [values $t]} { return [list $a $b] }
            }
        }
    }
    set os [dict keys $bench::outputs]
    for {set i 0} {$i < [llength $os]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $os]} {incr j} {
            set a [lindex $os $i]; set b [lindex $os $j]
            foreach s [states $ins] { if {[truth [dict get $bench::outputs $a] $s] != [truth [dict get $bench::outputs $b] $s]} { return [list $a $b] } }
        }
    }
    error "bench: no exchange of two pins changes the function"
}

# ---- netlists ---------------------------------------------------------------

# corner name -> dict process temp vdd (tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60)
proc bench::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> p neg t vi vf]} {
        error "bench: corner '$name' is not of the form tt_025C_1v80"
    }
    set temp [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}]
    return [dict create process $p temp $temp vdd [expr "$vi.$vf"]]
}

# the port names of subckt `cell` in a SPICE file, in .subckt order
proc bench::subckt_ports {netlist cell} {
    if {![file readable $netlist]} { error "bench: no netlist $netlist" }
    set txt [slurp $netlist]
    # join continuation lines first
    regsub -all {\n\+} $txt " " txt
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && [string equal -nocase $name $cell]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            return $ports
        }
    }
    error "bench: $netlist: no .subckt $cell"
}

# the number of transistors (X or M cards of a *fet* model) in subckt `cell`,
# counting those of the subckts of the same file it instantiates (a
# reference of kit cells wired together)
proc bench::transistors {netlist cell} {
    set txt [slurp $netlist]
    regsub -all {\n\+} $txt " " txt
    set body [dict create]; set in ""
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set in [string tolower $name]; dict set body $in {}; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in ""; continue }
        if {$in ne ""} { dict lappend body $in $line }
    }
    return [count_fets $body [string tolower $cell] {}]
}

# the transistors of subckt `c` in bodies (subckt -> lines), through its
# instances of subckts of the file (not through those on the path `seen`)
proc bench::count_fets {body c seen} {
    if {![dict exists $body $c] || $c in $seen} { return 0 }
    set n 0
    foreach line [dict get $body $c] {
        if {[regexp -nocase {^\s*[xm]\S*\s.*\s\S*fet\S*(\s|$)} $line]} { incr n; continue }
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            set sub [string tolower [lindex [lmap w $words {expr {[string match *=* $w] ? [continue] : $w}}] end]]
            incr n [count_fets $body $sub [list {*}$seen $c]]
        }
    }
    return $n
}

# the probe node of a cell pin (of function probe k; "" for the one probe
# cell of the measurement deck): supplies pwr/pb/gn/nb (gnd is ngspice's ground), inputs i_<pin>,
# outputs o_<pin>
proc bench::node {pin {k ""}} {
    set P [string toupper $pin]
    switch -- $P { VPWR { return pwr$k } VPB { return pb$k } VGND { return gn$k } VNB { return nb$k } }
    if {$P in [lmap p $bench::inputs {string toupper $p}]} { return i_[string tolower $pin]$k }
    if {$P in [lmap p [dict keys $bench::outputs] {string toupper $p}]} { return o_[string tolower $pin]$k }
    error "bench: port '$pin' of the cell is neither a supply ($bench::supplies), an input ($bench::inputs) nor an output ([dict keys $bench::outputs])"
}

# port list of a probe instance: each cell pin mapped to its probe node
proc bench::ports {ports {k ""}} {
    set up [lmap p $ports {string toupper $p}]
    foreach need [concat $bench::supplies $bench::inputs [dict keys $bench::outputs]] {
        if {[string toupper $need] ni $up} { error "bench: the cell has no pin $need (ports: $ports)" }
    }
    join [lmap p $ports {node $p $k}] " "
}

# ---- the decks ----------------------------------------------------------------
# The measurement deck holds one copy of the cell with a parameterised
# source and resistor on every input and a load on every output; its
# .control block runs every probe in turn in one ngspice session (alterparam,
# reset, tran or op, meas): arc (event) and hidden-power probes, capacitance
# probes with the known capacitors, leakage per state. Each transient is as
# long as its own probe. The function probes (the cell and its damaged
# copies stepping through the vectors) are a second deck, one transient.

# a deck fragment with its @KEYS@ filled
proc bench::fill {frag map} {
    set t [slurp [file join $bench::dir deck $frag.sp]]
    set m {}
    dict for {k v} $map { lappend m @$k@ $v }
    set t [string trimright [string map $m $t] \n]
    if {[regexp {@[A-Z0-9_]+@} $t miss]} { error "bench: deck/$frag.sp: $miss not filled" }
    return $t
}

# engineering format for deck numbers
proc bench::num {x} { format %.6g $x }

# hold time of an edge: ramp plus settling for its load (2 ns + 80 ps/fF:
# fa_1's SUM, three stages from an input, takes more than 1 ns to settle at
# ss_100C_1v60, and an edge's unsettled tail would count in the next edge's
# energy)
proc bench::hold {ramp load} {
    expr {$ramp + 2e-9 + 80e-12 * ($load / 1e-15)}
}

# the vectors file of one of our cells: tests/cases/<desc>_vectors.txt
proc bench::vectors_file {desc} {
    return [file normalize [file join $bench::dir .. cases ${desc}_vectors.txt]]
}

# the vectors of a vectors file: list of bit lists, one bit per input
proc bench::vectors {path} {
    set n [llength $bench::inputs]
    set fh [open $path r]; set vs {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != $n || ![regexp {^[01 ]+$} $line]} { close $fh; error "bench: $path: bad vector '$line' (one bit for each of $bench::inputs)" }
        lappend vs $v
    }
    close $fh
    return $vs
}

# PWL text for one input stepping through levels, one per hold
proc bench::pwl {levels vdd hold ramp} {
    set t 0; set prev [lindex $levels 0]
    set pts [list 0 [num [expr {$prev * $vdd}]]]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set l [lindex $levels $i]
        set te [expr {$i * $hold}]
        lappend pts [num $te] [num [expr {$prev * $vdd}]] [num [expr {$te + $ramp}]] [num [expr {$l * $vdd}]]
        set prev $l
    }
    return [join $pts " "]
}

# a new probe name in deck state d
proc bench::next {dname} {
    upvar 1 $dname d
    dict incr d n
    return p[dict get $d n]
}

# add a probe's control lines and plan entry to deck state d
proc bench::run {dname text entry} {
    upvar 1 $dname d
    dict append d runs \n $text
    dict set d plan probes [list {*}[dict get $d plan probes] $entry]
}

# alterparam lines: the inputs' levels (pin p toggling 0-1-0, or none), the
# series resistor of p (rp, others a short), the outputs' loads (dict out ->
# F), and the edge times {t1 t1e t2 t2e}
proc bench::alter {state p rp loads times vdd} {
    set L {}
    foreach q $bench::inputs {
        set n [string tolower $q]
        if {$q eq $p} { set v0 0; set v1 $vdd } else { set v0 [expr {[dict get $state $q] * $vdd}]; set v1 $v0 }
        lappend L "alterparam v0_$n = [num $v0]" "alterparam v1_$n = [num $v1]" "alterparam r_$n = [num [expr {$q eq $p ? $rp : 1e-3}]]"
    }
    dict for {o c} $loads { lappend L "alterparam cl_[string tolower $o] = [num $c]" }
    foreach n {t1 t1e t2 t2e} t $times { lappend L "alterparam $n = [num $t]" }
    join $L \n
}

# a state as text: "B=0 CIN=1" ("-" for none)
proc bench::state_text {s} { expr {[dict size $s] ? [join [lmap {q v} $s {string cat $q = $v}] " "] : "-"} }

# an event probe: pin p rises then falls in side state s at slew, the
# outputs loaded as `loads` (dict out -> F); crossings of the outputs that
# move; kind ev (an arc) or hidden (input power, nothing moves)
proc bench::event {dname kind p s slew loads} {
    upvar 1 $dname d
    set vdd [dict get $d vdd]
    set k [next d]
    set ramp [expr {$slew / 0.6}]
    set h [hold $ramp [tcl::mathfunc::max {*}[dict values $loads]]]
    set t1 $bench::t1; set t2 [expr {$t1 + $h}]; set tend [expr {$t2 + $h}]
    set times [list $t1 [expr {$t1 + $ramp}] $t2 [expr {$t2 + $ramp}]]
    set m [dict merge [dict get $d base] [dict create K $k IN [node $p] T1 [num $t1] T2 [num $t2] TEND [num $tend]]]
    set what "$kind: $p rises at [num $t1] s and falls at [num $t2] s (20-80% slew [num $slew] s), [state_text $s], loads [join [lmap {o c} $loads {string cat $o " " [num $c] " F"}] {, }]"
    set tm [expr {$bench::tmax + $bench::tmax_per_f * [tcl::mathfunc::max {*}[dict values $loads]]}]
    set L [list [fill run [dict merge $m [dict create WHAT $what ALTER [alter $s $p 1e-3 $loads $times $vdd] \
        TSTEP [num $tm] TSTOP [num [expr {$tend + 0.1e-9}]] TMAX [num $tm]]]] [fill event $m]]
    set mv [moves $p $s]; set n 0
    foreach o [dict keys $bench::outputs] {
        set om [dict merge $m [dict create N [incr n] OUT $o NODE [node $o]]]
        lappend L [fill level $om]
        if {$o in $mv && $kind eq "ev"} { lappend L [fill cross $om] }
    }
    lappend L "destroy all"
    run d [join $L \n] [dict create k $k kind $kind pin $p side $s slew $slew loads $loads moves $mv]
    return $k
}

# the event probes: every arc at every checked point (its output at the
# point's load, the others at ref_load); each event that moves several
# outputs also with all at ref_load (the energy split's reference); hidden
# probes
proc bench::deck_events {dname} {
    upvar 1 $dname d
    variable points; variable ref_load; variable hidden_load
    set done {}
    # one probe per distinct {pin side slew loads}
    set want {}
    foreach a [arcs] {
        lassign $a p o sn s
        if {$bench::only ne "" && "$p $o" ni $bench::only} continue
        foreach pt $points {
            lassign $pt slew load
            set loads [dict map {q fn} $bench::outputs {expr {double($q eq $o ? $load : $ref_load)}}]
            lappend want [list $p $s $slew $loads]
            if {[llength [moves $p $s]] > 1} {
                lappend want [list $p $s $slew [dict map {q fn} $bench::outputs {expr {double($ref_load)}}]]
            }
        }
    }
    foreach w $want {
        if {$w in $done} continue
        lappend done $w
        event d ev {*}$w
    }
    foreach slew [lsort -real -unique [lmap pt $points {lindex $pt 0}]] {
        foreach p $bench::inputs {
            set s [hold_state $p]
            if {$s eq ""} continue
            if {$bench::only ne "" && $p ni [lmap x $bench::only {lindex $x 0}]} continue
            event d hidden $p $s $slew [dict map {q fn} $bench::outputs {set hidden_load}]
        }
    }
}

# capacitance probes (each input through cap_r, the others in its first
# moving state, every output at cap_load), the known capacitors measured in
# the first
proc bench::deck_caps {dname} {
    upvar 1 $dname d
    set vdd [dict get $d vdd]
    set ramp [expr {$bench::cap_slew / 0.6}]
    set t1 $bench::t1; set t2 [expr {$t1 + $ramp + 1.5e-9}]; set tend [expr {$t2 + $ramp + 1.5e-9}]
    set times [list $t1 [expr {$t1 + $ramp}] $t2 [expr {$t2 + $ramp}]]
    set loads [dict map {q fn} $bench::outputs {set bench::cap_load}]
    set first 1
    foreach p $bench::inputs {
        set k [next d]
        set s [move_state $p]
        set m [dict merge [dict get $d base] [dict create K $k]]
        set L [list [fill run [dict merge $m [dict create WHAT "capacitance: $p through [num $bench::cap_r] ohm, [state_text $s], every output [num $bench::cap_load] F" \
            ALTER [alter $s $p $bench::cap_r $loads $times $vdd] TSTEP [num $bench::tmax] TSTOP [num [expr {$tend + 0.1e-9}]] TMAX [num $bench::tmax]]]] \
            [fill lag [dict merge $m [dict create SRC s_[string tolower $p] IN [node $p]]]]]
        set entries [list [dict create k $k kind cap pin $p side $s r $bench::cap_r ramp $ramp]]
        if {$first} {
            foreach kr [dict get $d refs] cref $bench::cap_refs {
                lappend L [fill lag [dict merge $m [dict create K $kr SRC src$kr IN in$kr]]]
                lappend entries [dict create k $kr kind capref cref $cref r $bench::cap_r ramp $ramp]
            }
            set first 0
        }
        lappend L "destroy all"
        dict append d runs \n [join $L \n]
        dict set d plan probes [list {*}[dict get $d plan probes] {*}$entries]
    }
}

# leakage probes: every input state, read at the operating point (supply
# currents and output levels)
proc bench::deck_leaks {dname} {
    upvar 1 $dname d
    set vdd [dict get $d vdd]
    set loads [dict map {q fn} $bench::outputs {set bench::hidden_load}]
    foreach s [states $bench::inputs] {
        set k [next d]
        set n 0; set lets {}; set names {}
        foreach o [dict keys $bench::outputs] {
            incr n
            lappend lets "let ${k}_v$n = v([node $o])"; lappend names ${k}_v$n
        }
        run d [fill leak [dict create K $k STATE [state_text $s] ALTER [alter $s "" 1e-3 $loads [list 1e-10 2e-10 3e-10 4e-10] $vdd] \
            OUTLETS [join $lets \n] OUTNAMES [join $names " "]]] [dict create k $k kind leak state $s]
    }
}

# the measurement deck: head, the probe cell, the known capacitors, the runs
proc bench::deck {path netlist cell corner} {
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set d [dict create vdd $vdd n 0 runs "" refs {} \
        base [dict create VDD $vdd V20 [num [expr {0.2 * $vdd}]] V50 [num [expr {0.5 * $vdd}]] V80 [num [expr {0.8 * $vdd}]]] \
        plan [dict create corner $corner vdd $vdd cell $cell netlist $netlist inputs $bench::inputs outputs $bench::outputs probes {}]]
    # the probe cell
    set params {}; set src {}; set ld {}
    foreach q $bench::inputs {
        set n [string tolower $q]
        lappend params v0_$n=0 v1_$n=0 r_$n=1e-3
        lappend src [fill source [dict create N $n]]
    }
    foreach o [dict keys $bench::outputs] {
        set n [string tolower $o]
        lappend params cl_$n=1e-15
        lappend ld [fill load [dict create N $n NODE [node $o] PARAM cl_$n]]
    }
    set text [list [fill head [dict create CELL $cell NETLIST $netlist CORNER $corner MODELS $models \
            PROCESS [dict get $c process] TEMP [dict get $c temp] MORE_INCLUDES ""]] \
        [fill cell [dict create T1 [num $bench::t1] PARAMS [join $params " "] VDD $vdd SOURCES [join $src \n] \
            PORTS [ports [subckt_ports $netlist $cell]] SUBCKT $cell LOADS [join $ld \n]]]]
    foreach cref $bench::cap_refs {
        set kr [next d]
        dict lappend d refs $kr
        lappend text [fill capref [dict create K $kr CREF [num $cref] R [num $bench::cap_r] VDD $vdd]]
    }
    deck_events d
    deck_caps d
    deck_leaks d
    lappend text [fill control [dict create RUNS [string trimleft [dict get $d runs] \n]]]
    set fh [open $path w]; puts $fh [join $text \n]; close $fh
    return [dict get $d plan]
}

# the function deck: each {netlist cell} stepping through the vectors file in
# one transient; returns the plan's probes
proc bench::func_deck {path netlist cell corner funcs vecfile} {
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set vs [vectors $vecfile]
    set ramp [expr {$bench::func_slew / 0.6}]
    set hold [hold $ramp $bench::func_load]
    set more [lmap f $funcs {expr {[lindex $f 0] eq $netlist ? [continue] : ".include \"[lindex $f 0]\""}}]
    set text [list [fill head [dict create CELL $cell NETLIST $netlist CORNER $corner MODELS $models \
        PROCESS [dict get $c process] TEMP [dict get $c temp] MORE_INCLUDES [join $more \n]]]]
    set probes {}; set n 0
    foreach f $funcs {
        lassign $f fnet fcell
        set k f[incr n]
        set i 0; set sides {}
        foreach p $bench::inputs {
            lappend sides [fill funcside [dict create K $k N [incr i] NODE [node $p $k] LEVEL "PWL([pwl [lmap v $vs {lindex $v [expr {$i - 1}]}] $vdd $hold $ramp])"]]
        }
        set loads [join [lmap o [dict keys $bench::outputs] {fill load [dict create N $k[string tolower $o] NODE [node $o $k] PARAM [num $bench::func_load]]}] \n]
        lappend text [fill func [dict create K $k SUBCKT $fcell VECTORS $vecfile HOLD [num $hold] RAMP [num $ramp] \
            LOAD [num $bench::func_load] VDD $vdd PORTS [ports [subckt_ports $fnet $fcell] $k] SIDES [join $sides \n] LOADS $loads]]
        # sample every output at the end of each vector's hold, before the next edge
        for {set j 0} {$j < [llength $vs]} {incr j} {
            set m 0
            foreach o [dict keys $bench::outputs] {
                lappend text [fill funcmeas [dict create K $k N [incr m] NODE [node $o $k] I $j AT [num [expr {($j + 1) * $hold - 0.05e-9}]]]]
            }
        }
        lappend probes [dict create k $k kind func netlist $fnet cell $fcell vectors $vs]
    }
    set tstop [expr {[llength $vs] * $hold + 0.1e-9}]
    lappend text [fill control [dict create RUNS "tran [num $bench::func_tmax] [num $tstop] 0 [num $bench::func_tmax]"]]
    set fh [open $path w]; puts $fh [join $text \n]; close $fh
    return $probes
}

# ---- running and reading ------------------------------------------------------

# the kit's ngspice settings: the `set` lines of libs.tech/combined/spinit,
# which the kit asks to be used as .spiceinit (ngbehavior=hsa: BSIM nf/W
# compatibility; it moves leakage at ss_100C_1v60 by up to 19%)
proc bench::kit_spinit {} {
    set f [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file readable $f]} { error "bench: nokit: no $f" }
    set out {}
    foreach line [split [slurp $f] \n] { if {[regexp {^\s*set\s} $line]} { lappend out [string trim $line] } }
    return $out
}

# run ngspice on a deck in its folder (one thread, the kit's settings); return the log text
proc bench::ngspice {deck} {
    set d [file dirname $deck]
    set fh [open [file join $d .spiceinit] w]
    puts $fh [join [list "set num_threads=1" {*}[kit_spinit]] \n]
    close $fh
    set log [file rootname $deck].log
    set here [pwd]; cd $d
    set rc [catch {exec ngspice [file tail $deck] < /dev/null >& $log} err]
    cd $here
    return [slurp $log]
}

# name = value lines of an ngspice log, as a dict (names lower case)
proc bench::parse_log {txt} {
    set d [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^\s*([a-z0-9_().]+)\s*=\s*([-+0-9.eE]+)(\s|$)} [string tolower $line] -> k v]} {
            if {[string is double -strict $v]} { dict set d $k $v }
        }
    }
    return $d
}

# the value of a measurement, or an error naming it
proc bench::m {meas name log} {
    set name [string tolower $name]
    if {![dict exists $meas $name]} { error "bench: ngspice gave no '$name' ($log)" }
    return [dict get $meas $name]
}

# 50% lag of a linear RC (time constant tau) behind a 0-100% ramp of length T
proc bench::rc_lag {tau T} {
    set vT [expr {$T / $tau > 700 ? 1.0 - $tau / $T : 1.0 - ($tau / $T) * (1.0 - exp(-$T / $tau))}]
    if {$vT >= 0.5} {
        # crosses during the ramp: solve (t - tau(1-exp(-t/tau)))/T = 0.5
        set lo 0.0; set hi $T
        for {set i 0} {$i < 100} {incr i} {
            set t [expr {0.5 * ($lo + $hi)}]
            if {($t - $tau * (1.0 - exp(-$t / $tau))) / $T < 0.5} { set lo $t } else { set hi $t }
        }
        set t50 [expr {0.5 * ($lo + $hi)}]
    } else {
        set t50 [expr {$tau * log(2.0 * ($tau / $T) * (exp($T / $tau) - 1.0))}]
    }
    return [expr {$t50 - $T / 2.0}]
}

# capacitance whose RC lag through r behind a ramp T equals the measured lag
proc bench::lag_to_cap {lag r T} {
    if {$lag <= 0} { error "bench: non-positive lag $lag" }
    set lo 1e-18; set hi 1e-9
    for {set i 0} {$i < 200} {incr i} {
        set tau [expr {sqrt($lo * $hi)}]
        if {[rc_lag $tau $T] < $lag} { set lo $tau } else { set hi $tau }
    }
    return [expr {sqrt($lo * $hi) / $r}]
}

# logic level of a voltage (1, 0, or x between 20% and 80%)
proc bench::level {v vdd} {
    if {$v >= 0.8 * $vdd} { return 1 }
    if {$v <= 0.2 * $vdd} { return 0 }
    return x
}

# the supply energies (J) of an event probe's two edges (input rising, falling)
proc bench::supply {meas k log vdd} {
    list [expr {-$vdd * ([m $meas ${k}_qpwra $log] + [m $meas ${k}_qpba $log])}] \
        [expr {-$vdd * ([m $meas ${k}_qpwrb $log] + [m $meas ${k}_qpbb $log])}]
}

# the level words (x0 x1 x2) of every output of an event probe: dict out ->
# word; each level settled within 0.2% of vdd of its rail (else the energy
# of an edge would spill into the next window)
proc bench::levels {meas k log vdd} {
    set out [dict create]; set n 0
    foreach o [dict keys $bench::outputs] {
        incr n
        foreach e {x0 x1 x2} {
            set v [m $meas ${k}_${n}$e $log]
            if {min(abs($v), abs($v - $vdd)) > 0.002 * $vdd} { error "bench: $k: $o at [format %.4f $v] V at the end of a window, not settled ($log)" }
        }
        dict set out $o [join [lmap e {x0 x1 x2} {level [m $meas ${k}_${n}$e $log] $vdd}] ""]
    }
    return $out
}

# figures of one simulation: dict of key -> value (SI units), keys as lists
#   {arc PIN OUT SIDE SLEW LOAD cell_rise|cell_fall|rise_transition|fall_transition|rise_energy|fall_energy|rise_supply|fall_supply|sense}
#   {sum PIN SIDE SLEW OUT LOAD rise|fall}  {hidden PIN SLEW rise_energy|fall_energy}
#   {cap PIN SIDE rise|fall}  {capref CREF rise|fall}  {leak BIT...}  {leakout BIT...}
#   {func CELL I}  {vdd}
# SIDE: the other inputs' bits in input order (B=1 -> 1). An input edge's
# own energy (hidden: every output held) is the input pin's internal power;
# an output edge's internal energy is the supply energy over the edge, less
# half C V^2 of its load, less the related pin's own energy for the same
# input edge and slew (the kit's split: STA adds both, so neither holds the
# other; the kit's and2b_1 Liberty agrees with this split, not without the
# last term, at 0.12 ns / 9.2 fF). An edge that moves k outputs: as the
# Liberty header states, each arc takes its own load's part and 1/k of the
# edge's internal energy with every output at ref_load; `sum` is the
# internal energy of such an edge with OUT at LOAD and the other outputs at
# ref_load (its supply energy less the pin's own energy and half C V^2 of
# each moving load), which the arcs of the outputs it moves and the pin's
# power must add up to: nothing dropped, nothing counted twice.
proc bench::figures {plan meas log} {
    set vdd [dict get $plan vdd]
    set bench::inputs [dict get $plan inputs]; set bench::outputs [dict get $plan outputs]
    set f [dict create vdd $vdd]
    set h [expr {0.5 * $vdd * $vdd}]
    # the hidden (input-pin) energies first: the arcs subtract them
    foreach p [dict get $plan probes] {
        if {[dict get $p kind] ne "hidden"} continue
        set k [dict get $p k]; set pin [dict get $p pin]
        dict for {o w} [levels $meas $k $log $vdd] {
            if {[llength [lsort -unique [split $w ""]]] != 1 || [string match *x* $w]} {
                error "bench: $k: $o moved ($w) with $pin toggling, the others at [dict get $p side] ($log)"
            }
        }
        lassign [supply $meas $k $log $vdd] ea eb
        dict set f [list hidden $pin [dict get $p slew] rise_energy] $ea
        dict set f [list hidden $pin [dict get $p slew] fall_energy] $eb
    }
    # the event probes: raw figures by {pin side slew loads}
    set ev [dict create]
    foreach p [dict get $plan probes] {
        if {[dict get $p kind] ne "ev"} continue
        set k [dict get $p k]
        dict set ev [list [dict get $p pin] [bits [dict get $p side]] [dict get $p slew] [dict get $p loads]] \
            [dict create k $k levels [levels $meas $k $log $vdd] supply [supply $meas $k $log $vdd] moves [dict get $p moves]]
    }
    dict for {key e} $ev {
        lassign $key pin sb slew loads
        set k [dict get $e k]
        set mv [dict get $e moves]; set nk [llength $mv]
        lassign [dict get $e supply] sa sbb
        set own [list [own $f $pin $slew rise_energy] [own $f $pin $slew fall_energy]]
        # the reference event (every output at ref_load)
        set rkey [list $pin $sb $slew [dict map {q fn} $bench::outputs {expr {double($bench::ref_load)}}]]
        set n 0
        foreach o [dict keys $bench::outputs] {
            incr n
            set w [dict get $e levels $o]
            if {$o ni $mv} {
                if {[llength [lsort -unique [split $w ""]]] != 1} { error "bench: $k: $o moved ($w), its function holds it ($log)" }
                continue
            }
            set c [dict get $loads $o]
            # an arc probe: this output at c, every other at ref_load
            set others [dict remove $loads $o]
            if {[llength [lsort -unique [concat [expr {double($bench::ref_load)}] [dict values $others]]]] != 1} continue
            set akey [list arc $pin $o $sb $slew $c]
            if {$w eq "010"} { set sense positive_unate } elseif {$w eq "101"} { set sense negative_unate } else {
                dict set f [list {*}$akey sense] "none ($w)"; continue
            }
            dict set f [list {*}$akey sense] $sense
            if {$nk > 1 && ![dict exists $ev $rkey]} { error "bench: no reference event for $pin at $sb, slew $slew ($log)" }
            foreach edge {a b} din {i50a i50b} i {0 1} {
                set rising [expr {($edge eq "a") == ($sense eq "positive_unate")}]
                set dir [expr {$rising ? "rise" : "fall"}]
                set d [expr {[m $meas ${k}_${n}o50$edge $log] - [m $meas ${k}_$din $log]}]
                set tr [expr {abs([m $meas ${k}_${n}o80$edge $log] - [m $meas ${k}_${n}o20$edge $log])}]
                set sup [lindex [dict get $e supply] $i]
                set pin_e [lindex $own $i]
                set energy [expr {$sup - $pin_e - $h * $c - ($nk - 1) * $h * $bench::ref_load}]
                if {$nk > 1} {
                    set er [lindex [dict get $ev $rkey supply] $i]
                    set energy [expr {$energy - ($nk - 1.0) / $nk * ($er - $pin_e - $nk * $h * $bench::ref_load)}]
                }
                dict set f [list {*}$akey cell_$dir] $d
                dict set f [list {*}$akey ${dir}_transition] $tr
                dict set f [list {*}$akey ${dir}_energy] $energy
                dict set f [list {*}$akey ${dir}_supply] $sup
            }
            # an edge moving several outputs: its whole internal energy, which
            # the arcs of the outputs it moves (this one at c, the others at
            # ref_load) and the pin's power must add up to
            if {$nk > 1} {
                foreach i {0 1} idir {rise fall} {
                    dict set f [list sum $pin $sb $slew $o $c $idir] \
                        [expr {[lindex [dict get $e supply] $i] - [lindex $own $i] - $h * $c - ($nk - 1) * $h * $bench::ref_load}]
                }
            }
        }
    }
    foreach p [dict get $plan probes] {
        set k [dict get $p k]
        switch [dict get $p kind] {
            cap {
                foreach e {r f} dir {rise fall} {
                    dict set f [list cap [dict get $p pin] [bits [dict get $p side]] $dir] \
                        [lag_to_cap [m $meas ${k}_lag$e $log] [dict get $p r] [dict get $p ramp]]
                }
            }
            capref {
                foreach e {r f} dir {rise fall} {
                    dict set f [list capref [dict get $p cref] $dir] \
                        [lag_to_cap [m $meas ${k}_lag$e $log] [dict get $p r] [dict get $p ramp]]
                }
            }
            leak {
                set ip [m $meas ${k}_ipwr $log]; set ib [m $meas ${k}_ipb $log]
                set st [dict values [dict get $p state]]
                dict set f [list leak {*}$st] [expr {-$vdd * ($ip + $ib)}]
                set n 0
                dict set f [list leakout {*}$st] [join [lmap o [dict keys $bench::outputs] {level [m $meas ${k}_v[incr n] $log] $vdd}] ""]
            }
            func {
                set i 0
                foreach v [dict get $p vectors] {
                    set n 0
                    dict set f [list func [dict get $p cell] $i] [join [lmap o [dict keys $bench::outputs] {level [m $meas ${k}_[incr n]s$i $log] $vdd}] ""]
                    incr i
                }
            }
        }
    }
    return $f
}

# an input pin's own (hidden) energy of an edge at a slew, 0 where no state
# holds every output (the pin has no internal power)
proc bench::own {f pin slew which} {
    set key [list hidden $pin $slew $which]
    if {[dict exists $f $key]} { return [dict get $f $key] }
    if {[hold_state $pin] ne ""} { error "bench: no hidden probe of $pin at slew $slew" }
    return 0.0
}

# simulate: write the measurement deck (and the function deck, given
# funcs {{netlist cell} ...} and vectors FILE) in dir, run ngspice on each
# once, write and return the figures
proc bench::simulate {dir netlist cell corner args} {
    set opts [dict merge [dict create funcs {} vectors ""] $args]
    file mkdir $dir
    set deck [file join $dir bench.sp]
    set plan [deck $deck $netlist $cell $corner]
    set meas [parse_log [ngspice $deck]]
    set log [file join $dir bench.log]
    if {[llength [dict get $opts funcs]]} {
        set fdeck [file join $dir func.sp]
        dict lappend plan probes {*}[func_deck $fdeck $netlist $cell $corner [dict get $opts funcs] [dict get $opts vectors]]
        set meas [dict merge $meas [parse_log [ngspice $fdeck]]]
        append log " and [file join $dir func.log]"
    }
    set f [figures $plan $meas $log]
    set fh [open [file join $dir figures.txt] w]
    puts $fh "# bench figures (SI units): $cell from $netlist at $corner"
    puts $fh [list cell [list inputs $bench::inputs outputs $bench::outputs points $bench::points]]
    dict for {k v} $f { puts $fh [list $k $v] }
    close $fh
    return $f
}

# copy a netlist with two nodes swapped everywhere (names and their
# extraction suffixes, e.g. A_N.n1), the subckt renamed: a damaged copy.
# The first word of a line (a card's own name: Magic names its devices X0,
# X1, ..., which cmpr42_1's pins X1..X4 share) is no node and stays
proc bench::swap_nodes {src dst cell newcell a b} {
    set txt [slurp $src]
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^\s*\*} $line]} { lappend out $line; continue }
        set ws {}
        foreach w [regexp -all -inline {\S+} $line] {
            if {![llength $ws]} {
                lappend ws $w; continue
            } elseif {[regexp -nocase "^($a)(\[.:\]\\S*)?\$" $w -> x rest]} {
                set w $b$rest
            } elseif {[regexp -nocase "^($b)(\[.:\]\\S*)?\$" $w -> x rest]} {
                set w $a$rest
            }
            lappend ws $w
        }
        set line [join $ws " "]
        regsub -nocase "^(\\s*\\.subckt\\s+)${cell}(\\s)" $line "\\1${newcell}\\2" line
        regsub -nocase "^(\\s*\\.ends\\s+)${cell}\$" $line "\\1${newcell}" line
        lappend out $line
    }
    set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
}

# read a figures file back (and take its cell's inputs, outputs and points)
proc bench::load {path} {
    if {![file readable $path]} { error "bench: no figures file $path" }
    set fh [open $path r]; set f [dict create]
    while {[gets $fh line] >= 0} {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[lindex $line 0] eq "cell"} {
            set bench::inputs [dict get [lindex $line 1] inputs]; set bench::outputs [dict get [lindex $line 1] outputs]
            set bench::points [dict get [lindex $line 1] points]
            continue
        }
        dict set f [lindex $line 0] [lindex $line 1]
    }
    close $fh
    return $f
}

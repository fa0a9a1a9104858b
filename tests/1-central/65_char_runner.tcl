# 65: the ngspice runner's contract and its bad-input errors.
# Runner: the run of every cell of every template of the Makefile's
# TEMPLATES, at every corner of its CORNERS, is one ngspice session on one
# deck, with one thread (.spiceinit), gmin 1e-15, and the models loaded once
# from a pruned file built in build/ from the kit's combined library, holding
# only the device subcircuits the netlist uses; the deck alters parameters in
# a .control loop; every figure record is there: per arc a 3x3 grid (per
# output and input, one arc for each sense the input can give the output:
# two for a non-unate pair such as fa_1's A->SUM), per input one
# capacitance and, where a state of the other inputs holds every output, 3
# input-pin energies (none for fa_1's inputs), and one leakage per input
# state.
# Bad input (on the first row cell's extraction, with its description's
# functions: the runner itself) gets one line naming the file and the item,
# exit status 1, and leaves an earlier output untouched: a netlist without
# its last input pin, a function naming a pin the netlist lacks, a missing
# netlist, and no kit (nokit).
source [file join [file dirname [info script]] .. lib testlib.tcl]

set corners [make_var CORNERS]
set cells [cells]
set faults [file join $::root build tests 1-central 65_char_runner]
file mkdir $faults

# the inputs of a cell's function (its description's), sorted
proc fn_inputs {fn} {
    set ins {}
    foreach {out expr} $fn { lappend ins {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expr] }
    return [lsort -unique $ins]
}

# value of a function's output expression e in state s (dict pin -> 0/1)
proc value {e s} {
    dict for {p v} $s { regsub -all "\\m$p\\M" $e $v e }
    expr [string map {! " !" & " & " | " | " ^ " ^ "} $e] ? 1 : 0
}

# every state of a list of pins (dicts)
proc all_states {pins} {
    set out [list {}]
    foreach p $pins { set out [concat {*}[lmap s $out {list [dict replace $s $p 0] [dict replace $s $p 1]}]] }
    return $out
}

# the figure records a run of a function {out expr ...} must give: per arc
# (output, input, sense) a 3x3 grid; per input a capacitance and, where a
# state holds every output, 3 input-pin energies; a leakage per state
proc want_records {fn} {
    set ins [fn_inputs $fn]
    set n 0
    foreach p $ins {
        set others [lsearch -all -inline -not -exact $ins $p]
        set hold 0
        foreach s [all_states $others] {
            set moved 0
            foreach {o e} $fn { if {[value $e [dict replace $s $p 0]] != [value $e [dict replace $s $p 1]]} { set moved 1 } }
            if {!$moved} { set hold 1 }
        }
        incr n [expr {1 + ($hold ? 3 : 0)}]
        foreach {o e} $fn {
            set senses {}
            foreach s [all_states $others] {
                set lo [value $e [dict replace $s $p 0]]; set hi [value $e [dict replace $s $p 1]]
                if {$lo != $hi} { lappend senses $hi }
            }
            incr n [expr {9 * [llength [lsort -unique $senses]]}]
        }
    }
    return [expr {$n + (1 << [llength $ins])}]
}

# what breaks the runner's contract in one run of cell c of template t at corner k
proc runner_problems {t c k} {
    set run [file join $::root build $t $c char $k run]
    set decks [glob -nocomplain -directory $run *.spice]
    set models [lsearch -all -inline -glob $decks */models_*.spice]
    set decks [lsearch -all -inline -not -glob $decks */models_*.spice]
    set p {}
    if {[llength $decks] != 1} { return [list "[llength $decks] decks"] }
    set deck [lindex $decks 0]; set text [slurp $deck]
    set log [slurp [file rootname $deck].log]
    if {[llength [regexp -all -inline -line {^\.include .*models_\w+\.spice$} $text]] != 1} { lappend p "models not included exactly once" }
    if {[regexp -nocase -line {^\.lib\s} $text]} { lappend p "the deck loads a .lib section" }
    if {![regexp -line {^\.option gmin=1e-15$} $text]} { lappend p "no gmin 1e-15" }
    if {![regexp {\nforeach s } $text] || ![regexp {\nalterparam } $text]} { lappend p "no alterparam loop in .control" }
    if {![regexp -line {^set num_threads=1$} [slurp [file join $run .spiceinit]]]} { lappend p ".spiceinit does not set one thread" }
    if {[llength [glob -nocomplain -directory $run *.log]] != 1} { lappend p "not one session log" }
    if {[llength $models] != 1} {
        lappend p "[llength $models] model files"
    } else {
        set m [slurp [lindex $models 0]]
        set subs [lsort [regexp -all -inline -line -nocase {^\.subckt\s+\S+} $m]]
        set used [lsort -unique [regexp -all -inline {sky130_fd_pr__\w+} [slurp [file join $::root build $t $c ext nemat_${t}__$c.pex.spice]]]]
        set subs [lmap s $subs {lindex $s 1}]
        if {$subs ne $used} { lappend p "model subcircuits {$subs}, netlist uses {$used}" }
    }
    set fn [dict get $::cells $c function]
    set nrec [llength [regexp -all -inline -line {^@R } $log]]
    if {$nrec != [want_records $fn]} { lappend p "$nrec figure records, [want_records $fn] expected" }
    return $p
}

foreach t [make_var TEMPLATES] {
    foreach c [make_var CELLS_$t] {
        foreach k $corners {
            need build/$t/$c/char/$k/nemat_${t}__$c.char
            set p [runner_problems $t $c $k]
            check "runner $t $c $k: one session, one thread, pruned models, loop" [expr {![llength $p]}] [lindex $p 0] \
                build/$t/$c/char/$k/run
        }
    }
}

# run the characteriser; return {status first-line-of-stderr}
proc characterise {netlist subckt spec out {env {}}} {
    set cmd [list env {*}$env tclsh [file join $::root scripts characterise.tcl] $netlist $subckt $spec tt_025C_1v80 $out]
    set st [catch {exec {*}$cmd 2>@1} msg opts]
    set code [expr {$st ? [lindex [dict get $opts -errorcode] 2] : 0}]
    return [list $code [lindex [split [string trim $msg] \n] 0]]
}

# one bad-input case: exit 1, one line naming the file and item, earlier output kept
proc bad_input {name netlist subckt spec want {env {}}} {
    set out [file join $::faults $name.char]
    set fh [open $out w]; puts -nonewline $fh "earlier output"; close $fh
    lassign [characterise $netlist $subckt $spec $out $env] code line
    set kept [expr {[slurp $out] eq "earlier output"}]
    set named [expr {[string match *$want* $line]}]
    check "bad input row $name: one-line error, earlier output kept" [expr {$code == 1 && $named && $kept}] \
        "status $code, kept $kept, message '$line' (wanted '$want')" $out
}

set cell [lindex [make_var CELLS_row] 0]
set fn [dict get $cells $cell function]
set spec [join [lmap {o e} $fn {string cat $o = $e}] " "]
set last [lindex [signal_inputs $cell $fn] end]
set pex [need build/row/$cell/ext/nemat_row__$cell.pex.spice]
set text [slurp $pex]
set nob [file join $faults no_pin_$last.spice]
set fh [open $nob w]
puts -nonewline $fh [regsub -line "^(\\.subckt nemat_row__$cell .*) $last (.*)\$" $text {\1 \2}]
close $fh
bad_input no_pin_$last $nob nemat_row__$cell $spec "$nob: subckt nemat_row__$cell has no pin $last"
bad_input unknown_pin $pex nemat_row__$cell [regsub "\\m$last\\M" $spec Q9] "$pex: subckt nemat_row__$cell has no pin Q9"
bad_input no_netlist [file join $faults none.spice] nemat_row__$cell $spec "none.spice: no such netlist"
bad_input nokit $pex nemat_row__$cell $spec "nokit: no sky130A combined model library at /nonexistent/nokit/" {PDK_ROOT=/nonexistent/nokit}
done

# Writes a cell's function vectors to tests/cases/<cell>_vectors.txt (or OUT):
# a walk over its signal inputs (the pins of cells/<cell>.cdl, in the CDL's
# order, that the function of cells/<cell>.tcl reads) that visits every input
# state and makes every single-input transition (each input rising and
# falling from each state: n*2^n directed steps for n inputs), each step
# changing one input only. The walk is an Euler circuit of the directed
# n-cube from all zeros: greedy tours, each step flipping the next input
# after the one flipped last, spliced where an unused step is left
# (Hierholzer). For two inputs it is the Gray walk forwards then backwards.
# usage: tclsh tests/bench/gen_vectors.tcl ?CELL ?OUT??   (no CELL: every cells/*.tcl)
set root [file normalize [file join [file dirname [info script]] .. ..]]

# read a whole file
proc slurp {path} {
    set fh [open $path r]; set t [read $fh]; close $fh
    return $t
}

# the function of a description, {out expr ...} (the description is sourced in
# a child interpreter: a Tcl script returning a dict)
proc desc_function {path} {
    set i [interp create]
    set rc [catch {$i eval [list source $path]} d]
    interp delete $i
    if {$rc || [catch {dict get $d function} fn]} { error "$path: no function in the description" }
    return $fn
}

# the pins of the .SUBCKT line of a CDL (continuations joined)
proc cdl_pins {path cell} {
    set text [regsub -all {\n\+} [slurp $path] " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> pins]} { error "$path: no .SUBCKT $cell" }
    return [lmap p [regexp -all -inline {\S+} $pins] {expr {[string match *=* $p] ? [continue] : $p}}]
}

# the signal inputs: the CDL pins the function reads, in CDL order
proc signal_inputs {root cell} {
    set names {}
    foreach {out e} [desc_function [file join $root cells $cell.tcl]] {
        lappend names {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e]
    }
    set ins [lmap p [cdl_pins [file join $root cells $cell.cdl] $cell] {expr {$p in $names ? $p : [continue]}}]
    if {![llength $ins]} { error "cells/$cell.cdl: no pin that the function of cells/$cell.tcl reads" }
    return $ins
}

# a greedy closed walk from state s over unused steps (used: array of "state,input");
# each step flips the first unused input after the one flipped last; returns {state input} pairs
proc tour {n s last usedvar} {
    upvar 1 $usedvar used
    set out [list [list $s $last]]
    while 1 {
        set next ""
        for {set k 1} {$k <= $n} {incr k} {
            set j [expr {($last + $k) % $n}]
            if {![info exists used($s,$j)]} { set next $j; break }
        }
        if {$next eq ""} { return $out }
        set used($s,$next) 1
        set s [expr {$s ^ (1 << ($n - 1 - $next))}]
        set last $next
        lappend out [list $s $last]
    }
}

# an Euler circuit of the directed n-cube from state 0: list of states
proc walk {n} {
    array set used {}
    set c [tour $n 0 0 used]
    for {set i 0} {$i < [llength $c]} {incr i} {
        lassign [lindex $c $i] s last
        set sub [tour $n $s $last used]
        if {[llength $sub] > 1} { set c [lreplace $c $i $i {*}$sub] }
    }
    return [lmap p $c {lindex $p 0}]
}

# one state as the input columns (first input the leftmost)
proc bits {n s} {
    set out {}
    for {set j 0} {$j < $n} {incr j} { lappend out [expr {($s >> ($n - 1 - $j)) & 1}] }
    return [join $out " "]
}

# write the vectors file of one cell
proc write_vectors {root cell out} {
    set ins [signal_inputs $root $cell]
    set n [llength $ins]
    set fh [open $out.tmp w]
    puts $fh "# $cell vectors: [join $ins { }], one per line (written by tests/bench/gen_vectors.tcl)"
    foreach s [walk $n] { puts $fh [bits $n $s] }
    close $fh
    file rename -force $out.tmp $out
}

if {[catch {
    if {$argc} {
        set cell [lindex $argv 0]
        set out [expr {$argc > 1 ? [lindex $argv 1] : [file join $root tests cases ${cell}_vectors.txt]}]
        write_vectors $root $cell $out
    } else {
        foreach f [lsort [glob -directory [file join $root cells] *.tcl]] {
            set cell [file rootname [file tail $f]]
            write_vectors $root $cell [file join $root tests cases ${cell}_vectors.txt]
        }
    }
} err]} {
    puts stderr "gen_vectors: $err"
    exit 2
}

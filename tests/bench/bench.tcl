# bench: the independent bench's own ngspice driver (shares no code with
# tcl/nemat/spice.tcl). It writes one deck per netlist and corner from the
# fragments in tests/bench/deck/, with every probe a separate copy of the cell
# (own supplies, own sources) so that one `op` and one `tran` in one ngspice
# session measure them all, and turns the .meas results into figures in SI
# units: delays, transitions, internal energies, input capacitances, leakage,
# timing sense and the logic value after each functional vector.
namespace eval bench {
    variable dir [file normalize [file dirname [info script]]]
    # the checked Liberty grid points {slew load}: 20-80% slew in s, load in F
    variable points {{100e-12 10e-15} {10e-12 100e-15} {1000e-12 0.5e-15}}
    # arcs: toggled pin, the other pin and its sensitising (non-controlling) level
    variable arcs {A_N {B 1} B {A_N 0}}
    # input-pin (hidden) power probes: the other pin at its controlling level
    # (X holds), at every checked slew, X loaded with hidden_load
    variable hidden {A_N {B 0} B {A_N 1}}
    variable hidden_load 0.5e-15
    # capacitance probes: the pin driven through a resistor from a ramp, the
    # other pin non-controlling, X loaded; rise (fall) capacitance is the
    # linear C whose 50% lag through the same resistor is the same. R, slew
    # and load are the definition the Liberty header states (10 kohm, 100 ps,
    # 10 fF): the value depends on them by up to 20%, so they are held equal.
    variable cap_r 10e3
    variable cap_slew 100e-12
    variable cap_load 10e-15
    variable cap_refs {1e-15 2e-15 4e-15}
    # functional probe: time per vector, 20-80% edge, load
    variable func_hold 1.5e-9
    variable func_slew 100e-12
    variable func_load 10e-15
    # transient: every probe starts at t1; a 5 ps step limit gave delays and
    # energies within 0.1% (transitions under 20 ps within 0.4 ps) of a 1 ps run
    variable t1 0.1e-9
    variable tmax 5e-12
    # the cell's ports, by name
    variable pins {A_N B VGND VNB VPB VPWR X}
}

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
    set fh [open $netlist r]; set txt [read $fh]; close $fh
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

# the number of transistors (X or M cards of a *fet* model) in subckt `cell`
proc bench::transistors {netlist cell} {
    set fh [open $netlist r]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt " " txt
    set in 0; set n 0
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set in [string equal -nocase $name $cell]; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {$in && [regexp -nocase {^\s*[xm]\S*\s.*\s\S*fet\S*(\s|$)} $line]} { incr n }
    }
    return $n
}

# port list of a probe instance: each cell pin mapped to a probe node
proc bench::ports {ports map k} {
    set out {}
    foreach p $ports {
        set key [string toupper $p]
        if {![dict exists $map $key]} { error "bench: port '$p' of the cell is not one of $bench::pins" }
        lappend out [dict get $map $key]$k
    }
    foreach need $bench::pins {
        if {[lsearch -exact [lmap p $ports {string toupper $p}] $need] < 0} {
            error "bench: the cell has no pin $need (ports: $ports)"
        }
    }
    return [join $out " "]
}

# node map of a probe: toggled pin -> in, other pin -> oth
proc bench::nodemap {pin other} {
    dict create $pin in $other oth VPWR pwr VPB pb VGND gnd VNB nb X x
}

# a deck fragment with its @KEYS@ filled
proc bench::fill {frag map} {
    set fh [open [file join $bench::dir deck $frag.sp] r]; set t [read $fh]; close $fh
    set m {}
    dict for {k v} $map { lappend m @$k@ $v }
    set t [string map $m $t]
    if {[regexp {@[A-Z0-9_]+@} $t miss]} { error "bench: deck/$frag.sp: $miss not filled" }
    return $t
}

# engineering format for deck numbers
proc bench::num {x} { format %.6g $x }

# hold time of an arc probe: ramp plus settling for its load
proc bench::hold {ramp load} {
    expr {$ramp + 1e-9 + 80e-12 * ($load / 1e-15)}
}

# the vectors file of one of our cells, nemat_<T>__<cell> of any template:
# tests/cases/<cell>_vectors.txt
proc bench::vectors_file {cell} {
    if {![regexp {^nemat_[a-z0-9]+__(.+)$} $cell -> base]} { error "bench: $cell is not one of our cells (nemat_<template>__<cell>)" }
    return [file normalize [file join $bench::dir .. cases ${base}_vectors.txt]]
}

# the vectors of a vectors file: list of {A_N B}
proc bench::vectors {path} {
    set fh [open $path r]; set vs {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([01])\s+([01])$} $line -> a b]} { close $fh; error "bench: $path: bad vector '$line'" }
        lappend vs [list $a $b]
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

# add one probe to deck state d: its text, its plan entry, its end time
proc bench::probe {dname frag map entry tend} {
    upvar 1 $dname d
    dict append d text \n [fill $frag $map]
    dict set d plan probes [list {*}[dict get $d plan probes] $entry]
    dict set d tstop [expr {max([dict get $d tstop], $tend)}]
}

# a new probe name in deck state d
proc bench::next {dname} {
    upvar 1 $dname d
    dict incr d n
    return p[dict get $d n]
}

# arc probes at every checked point, and hidden-power probes (X held)
proc bench::deck_arcs {dname} {
    upvar 1 $dname d
    variable points; variable arcs; variable hidden; variable hidden_load
    set list {}
    foreach pt $points { foreach {pin o} $arcs { lappend list [list arc $pin {*}$o {*}$pt] } }
    foreach slew [lsort -real -unique [lmap pt $points {lindex $pt 0}]] {
        foreach {pin o} $hidden { lappend list [list hidden $pin {*}$o $slew $hidden_load] }
    }
    set vdd [dict get $d vdd]
    foreach a $list {
        lassign $a kind pin other olev slew load
        set k [next d]
        set ramp [expr {$slew / 0.6}]
        set h [hold $ramp $load]
        set t1 $bench::t1; set t2 [expr {$t1 + $h}]; set tend [expr {$t2 + $h}]
        probe d arc [dict merge [dict get $d base] [dict create K $k PIN $pin OTHER $other \
            OVAL [num [expr {$olev * $vdd}]] SLEW [num $slew] RAMP [num $ramp] LOAD [num $load] \
            T1 [num $t1] T1E [num [expr {$t1 + $ramp}]] T2 [num $t2] T2E [num [expr {$t2 + $ramp}]] \
            TEND [num $tend] PORTS [ports [dict get $d ports] [nodemap $pin $other] $k]]] \
            [dict create k $k kind $kind pin $pin other $other olev $olev slew $slew load $load] $tend
    }
}

# capacitance probes (each pin, the other non-controlling) and references
proc bench::deck_caps {dname} {
    upvar 1 $dname d
    set vdd [dict get $d vdd]
    set ramp [expr {$bench::cap_slew / 0.6}]
    set t1 $bench::t1; set t2 [expr {$t1 + $ramp + 1.5e-9}]; set tend [expr {$t2 + $ramp + 1.5e-9}]
    set m [dict merge [dict get $d base] [dict create R [num $bench::cap_r] RAMP [num $ramp] T1 [num $t1] \
        T1E [num [expr {$t1 + $ramp}]] T2 [num $t2] T2E [num [expr {$t2 + $ramp}]] LOAD [num $bench::cap_load]]]
    foreach {pin other olev} {A_N B 1 B A_N 0} {
        set k [next d]
        probe d cap [dict merge $m [dict create K $k PIN $pin OTHER $other OVAL [num [expr {$olev * $vdd}]] \
            PORTS [ports [dict get $d ports] [nodemap $pin $other] $k]]] \
            [dict create k $k kind cap pin $pin other $other olev $olev r $bench::cap_r ramp $ramp] $tend
    }
    foreach cref $bench::cap_refs {
        set k [next d]
        probe d capref [dict merge $m [dict create K $k CREF [num $cref]]] \
            [dict create k $k kind capref cref $cref r $bench::cap_r ramp $ramp] $tend
    }
}

# leakage probes: the four input states, read at the operating point
proc bench::deck_leaks {dname} {
    upvar 1 $dname d
    set vdd [dict get $d vdd]
    foreach {a b} {0 0 0 1 1 0 1 1} {
        set k [next d]
        probe d leak [dict create VDD $vdd K $k VA [num [expr {$a * $vdd}]] VB [num [expr {$b * $vdd}]] \
            SUBCKT [dict get $d cell] PORTS [ports [dict get $d ports] [nodemap A_N B] $k]] \
            [dict create k $k kind leak state [list $a $b]] 0
        dict lappend d leakvec i(v${k}pwr) i(v${k}pb)
    }
}

# function probes: each {netlist cell} stepping through the vectors file
proc bench::deck_funcs {dname funcs vecfile} {
    upvar 1 $dname d
    set vdd [dict get $d vdd]
    set vs [vectors $vecfile]
    set hold $bench::func_hold
    set ramp [expr {$bench::func_slew / 0.6}]
    set pa [pwl [lmap v $vs {lindex $v 0}] $vdd $hold $ramp]
    set pb [pwl [lmap v $vs {lindex $v 1}] $vdd $hold $ramp]
    foreach f $funcs {
        lassign $f fnet fcell
        set k [next d]
        probe d func [dict create K $k SUBCKT $fcell VECTORS $vecfile HOLD [num $hold] RAMP [num $ramp] \
            LOAD [num $bench::func_load] PWL_A $pa PWL_B $pb VDD $vdd \
            PORTS [ports [subckt_ports $fnet $fcell] [nodemap A_N B] $k]] \
            [dict create k $k kind func netlist $fnet cell $fcell vectors $vs] [expr {[llength $vs] * $hold}]
        # sample X at the end of each vector's hold, before the next edge
        for {set i 0} {$i < [llength $vs]} {incr i} {
            dict append d text [fill funcmeas [dict create K $k I $i AT [num [expr {($i + 1) * $hold - 0.05e-9}]]]]
        }
    }
}

# write the deck for one netlist and corner; return the plan (what it holds)
#   args: funcs {{netlist cell} ...} for function probes, vectors FILE
proc bench::deck {path netlist cell corner args} {
    set opts [dict merge [dict create funcs {} vectors ""] $args]
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set more [lmap f [dict get $opts funcs] {expr {[lindex $f 0] eq $netlist ? [continue] : ".include \"[lindex $f 0]\""}}]
    set d [dict create vdd $vdd cell $cell ports [subckt_ports $netlist $cell] n 0 tstop 0 leakvec {} \
        base [dict create VDD $vdd SUBCKT $cell V20 [num [expr {0.2 * $vdd}]] V50 [num [expr {0.5 * $vdd}]] V80 [num [expr {0.8 * $vdd}]]] \
        plan [dict create corner $corner vdd $vdd cell $cell netlist $netlist probes {}] \
        text [fill head [dict create CELL $cell NETLIST $netlist CORNER $corner MODELS $models \
            PROCESS [dict get $c process] TEMP [dict get $c temp] MORE_INCLUDES [join $more \n]]]]
    deck_arcs d
    deck_caps d
    deck_leaks d
    if {[llength [dict get $opts funcs]]} { deck_funcs d [dict get $opts funcs] [dict get $opts vectors] }
    # a margin past the last measurement time
    set tstop [expr {[dict get $d tstop] + 0.1e-9}]
    dict append d text \n [fill control [dict create LEAK_VECTORS [join [dict get $d leakvec] " "] \
        TSTEP [num $bench::tmax] TSTOP [num $tstop] TMAX [num $bench::tmax]]]
    set fh [open $path w]; puts -nonewline $fh [dict get $d text]; close $fh
    return [dict get $d plan]
}

# the kit's ngspice settings: the `set` lines of libs.tech/combined/spinit,
# which the kit asks to be used as .spiceinit (ngbehavior=hsa: BSIM nf/W
# compatibility; it moves leakage at ss_100C_1v60 by up to 19%)
proc bench::kit_spinit {} {
    set f [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file readable $f]} { error "bench: nokit: no $f" }
    set fh [open $f r]; set out {}
    foreach line [split [read $fh] \n] { if {[regexp {^\s*set\s} $line]} { lappend out [string trim $line] } }
    close $fh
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
    set fh [open $log r]; set txt [read $fh]; close $fh
    return $txt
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

# figures of one simulation: dict of key -> value (SI units), keys as lists
#   {arc PIN SLEW LOAD cell_rise|cell_fall|rise_transition|fall_transition|rise_energy|fall_energy|sense}
#   {hidden PIN SLEW rise_energy|fall_energy}  {cap PIN OTHERLEVEL rise|fall}  {capref CREF rise|fall}
#   {leak A B}  {leakpwr A B}  {func CELL I}  {vdd}
# An input edge's own energy (hidden: X held) is the input pin's internal
# power; an output edge's internal energy is the supply energy over the edge,
# less half C V^2 of the load, less the related pin's own energy for the same
# input edge and slew (the kit's split: STA adds both, so neither holds the
# other; the kit's and2b_1 Liberty agrees with this split, not without the
# last term, at 0.12 ns / 9.2 fF).
proc bench::figures {plan meas log} {
    set vdd [dict get $plan vdd]
    set f [dict create vdd $vdd]
    # the hidden (input-pin) energies first: the arcs subtract them
    foreach p [dict get $plan probes] {
        if {[dict get $p kind] ne "hidden"} continue
        set k [dict get $p k]; set pin [dict get $p pin]
        set xs [lmap e {x0 x1 x2} {level [m $meas ${k}_$e $log] $vdd}]
        if {[llength [lsort -unique $xs]] != 1 || "x" in $xs} {
            error "bench: $k: X moved ([join $xs]) with $pin toggling and [dict get $p other] at [dict get $p olev] ($log)"
        }
        dict set f [list hidden $pin [dict get $p slew] rise_energy] [expr {-$vdd * ([m $meas ${k}_qpwra $log] + [m $meas ${k}_qpba $log])}]
        dict set f [list hidden $pin [dict get $p slew] fall_energy] [expr {-$vdd * ([m $meas ${k}_qpwrb $log] + [m $meas ${k}_qpbb $log])}]
    }
    foreach p [dict get $plan probes] {
        set k [dict get $p k]
        switch [dict get $p kind] {
            arc {
                set pin [dict get $p pin]; set load [dict get $p load]; set slew [dict get $p slew]
                set x0 [level [m $meas ${k}_x0 $log] $vdd]
                set x1 [level [m $meas ${k}_x1 $log] $vdd]
                set x2 [level [m $meas ${k}_x2 $log] $vdd]
                set key [list arc $pin $slew $load]
                if {"$x0$x1$x2" eq "101"} {
                    dict set f [list {*}$key sense] negative_unate
                } elseif {"$x0$x1$x2" eq "010"} {
                    dict set f [list {*}$key sense] positive_unate
                } else {
                    dict set f [list {*}$key sense] "none ($x0$x1$x2)"
                    continue
                }
                set half [expr {0.5 * $load * $vdd * $vdd}]
                # edge a: the pin rises; edge b: it falls
                foreach e {a b} din {i50a i50b} idir {rise fall} {
                    set rising [expr {($e eq "a") == ([dict get $f [list {*}$key sense]] eq "positive_unate")}]
                    set d [expr {[m $meas ${k}_o50$e $log] - [m $meas ${k}_$din $log]}]
                    set tr [expr {abs([m $meas ${k}_o80$e $log] - [m $meas ${k}_o20$e $log])}]
                    set sup [expr {-$vdd * ([m $meas ${k}_qpwr$e $log] + [m $meas ${k}_qpb$e $log])}]
                    set own [dict get $f [list hidden $pin $slew ${idir}_energy]]
                    set dir [expr {$rising ? "rise" : "fall"}]
                    dict set f [list {*}$key cell_$dir] $d
                    dict set f [list {*}$key ${dir}_transition] $tr
                    dict set f [list {*}$key ${dir}_energy] [expr {$sup - $half - $own}]
                    dict set f [list {*}$key ${dir}_supply] $sup
                }
            }
            cap {
                foreach e {r f} dir {rise fall} {
                    dict set f [list cap [dict get $p pin] [dict get $p olev] $dir] \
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
                set ip [m $meas i(v${k}pwr) $log]; set ib [m $meas i(v${k}pb) $log]
                dict set f [list leak {*}[dict get $p state]] [expr {-$vdd * ($ip + $ib)}]
                dict set f [list leakpwr {*}[dict get $p state]] [expr {-$vdd * $ip}]
            }
            func {
                set i 0
                foreach v [dict get $p vectors] {
                    dict set f [list func [dict get $p cell] $i] [level [m $meas ${k}_s$i $log] $vdd]
                    incr i
                }
            }
        }
    }
    return $f
}

# simulate: write deck in dir, run ngspice once, write and return the figures
proc bench::simulate {dir netlist cell corner args} {
    file mkdir $dir
    set deck [file join $dir bench.sp]
    set plan [deck $deck $netlist $cell $corner {*}$args]
    set txt [ngspice $deck]
    set log [file join $dir bench.log]
    set f [figures $plan [parse_log $txt] $log]
    set fh [open [file join $dir figures.txt] w]
    puts $fh "# bench figures (SI units): $cell from $netlist at $corner"
    dict for {k v} $f { puts $fh [list $k $v] }
    close $fh
    return $f
}

# copy a netlist with two nodes swapped everywhere (names and their
# extraction suffixes, e.g. A_N.n1), the subckt renamed: a damaged copy
proc bench::swap_nodes {src dst cell newcell a b} {
    set fh [open $src r]; set txt [read $fh]; close $fh
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^\s*\*} $line]} { lappend out $line; continue }
        set ws {}
        foreach w [regexp -all -inline {\S+} $line] {
            if {[regexp -nocase "^($a)(\[.:\]\\S*)?\$" $w -> x rest]} {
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

# read a figures file back
proc bench::load {path} {
    if {![file readable $path]} { error "bench: no figures file $path" }
    set fh [open $path r]; set f [dict create]
    while {[gets $fh line] >= 0} {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        dict set f [lindex $line 0] [lindex $line 1]
    }
    close $fh
    return $f
}

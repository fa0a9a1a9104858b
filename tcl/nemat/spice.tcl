# nemat::spice: the ngspice runner. One batch session per cell and corner:
# a pruned model file (built at run time into build/ from the kit's combined
# library) is loaded once, then a .control block alters parameters and runs
# every transient and operating point of the characterisation grid. Results
# come back as "@R <key> <value>" lines in the session log.
namespace eval nemat::spice {
    # the characterisation grid: input slew (ns, 20-80%) and load (pF)
    variable slews {0.01 0.1 1.0}
    variable loads {0.0005 0.01 0.1}
    # slew (ns) and load (pF) at which input capacitance is measured
    variable cap_slew 0.1
    variable cap_load 0.01
    # series resistor (ohm) and known capacitors (pF) of the capacitance bench
    variable cap_r 10000
    variable cap_refs {0.0005 0.001 0.002 0.004 0.008 0.016}
    # reference load (pF) of the outputs an arc does not measure: the
    # smallest grid load (an arc's energy split takes it as a grid point)
    variable ref_load 0.0005
    # start of the first input edge (ns)
    variable t0 0.1
}

# the kit's combined model library; a one-line `nokit` error if it is missing
proc nemat::spice::combined_lib {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set f [file join $root sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $f]} { error "nokit: no sky130A combined model library at $f" }
    return $f
}

# corner name (tt_025C_1v80, ss_n40C_1v60 ...) -> dict process temp vdd
proc nemat::spice::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> p neg t vi vf]} {
        error "corner $name: not of the form <tt|ss|ff|sf|fs>_<temp>C_<v>v<vv>"
    }
    set temp [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}]
    return [dict create process $p temp $temp vdd [expr {double("$vi.$vf")}]]
}

# read a whole file
proc nemat::spice::slurp {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    return $text
}

# lines of the `.lib <section>` ... `.endl` block of a library text
proc nemat::spice::lib_section {text section} {
    set out {}; set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.lib\\s+$section\\s*$" $line]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.endl} $line]} { return $out }
        if {$in} { lappend out $line }
    }
    error "no .lib $section section"
}

# the text of one .subckt ... .ends block of a model file
proc nemat::spice::subckt_text {text name} {
    set re "(?wi)^\\.subckt\\s+$name\\s.*?^\\.ends\\s+$name\\s*$"
    if {![regexp $re $text block]} { error "model $name not found" }
    return $block
}

# sky130_fd_pr__ device models used on the X cards of some netlists
proc nemat::spice::devices {netlists} {
    set devs {}
    foreach f $netlists {
        foreach m [regexp -all -inline {sky130_fd_pr__[a-z0-9_]+} [slurp $f]] {
            if {$m ni $devs} { lappend devs $m }
        }
    }
    return [lsort $devs]
}

# write the pruned model file for a process and device list into dir;
# the corner's .param lines, its parameter files, models_global and only
# the device subcircuits used; return its path
proc nemat::spice::prune_models {process devices dir} {
    set lib [combined_lib]
    set base [file dirname $lib]
    set out [list "* pruned from $lib, section $process, devices: $devices"]
    foreach line [lib_section [slurp $lib] $process] {
        if {[regexp -nocase {^\.param\s} $line]} { lappend out $line; continue }
        if {![regexp -nocase {^\.include\s+"?([^" ]+)"?} $line -> inc]} { continue }
        set tail [file tail $inc]
        if {[string match parameters_* $tail] || $tail eq "models_global.spice"} {
            lappend out "* $inc" [slurp [file join $base $inc]]
        } elseif {$tail eq "models_fet.spice"} {
            set fet [slurp [file join $base $inc]]
            foreach d $devices { lappend out "* $inc: $d" [subckt_text $fet $d] }
        }
    }
    file mkdir $dir
    set path [file join $dir models_${process}.spice]
    set fh [open $path w]; puts $fh [join $out \n]; close $fh
    return $path
}

# ports of subckt `cell` in order, from its .subckt line and + continuations
proc nemat::spice::ports {netlist cell} {
    set lines [split [string map {\r ""} [slurp $netlist]] \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {![string equal -nocase [lindex $words 0] .subckt] ||
            [lindex $words 1] ne $cell} { continue }
        set ports [lrange $words 2 end]
        while {[regexp {^\+(.*)$} [lindex $lines [incr i]] -> more]} {
            lappend ports {*}[regexp -all -inline {\S+} $more]
        }
        return [lsearch -all -inline -not -regexp $ports {=}]
    }
    error "$netlist: no .subckt $cell"
}

# value (0/1) of a Liberty function (! & | ^ and parentheses) for pin values
proc nemat::spice::fn_eval {function values} {
    set e $function
    dict for {pin v} $values { regsub -all "\\m$pin\\M" $e $v e }
    if {[regexp {[A-Za-z_]} $e]} { error "function $function: unknown pin in $e" }
    return [expr [string map {& " & " | " | " ^ " ^ "} $e] ? 1 : 0]
}

# every assignment of a list of pins, as a list of dicts (first pin slowest)
proc nemat::spice::states {pins} {
    set out [list [dict create]]
    foreach p $pins {
        set next {}
        foreach s $out { lappend next [dict replace $s $p 0] [dict replace $s $p 1] }
        set out $next
    }
    return $out
}
# the outputs an edge of pin p switches in side state s (the other inputs'
# values), in the order of the outputs dict {out function ...}
proc nemat::spice::switching {outputs p s} {
    set out {}
    dict for {o fn} $outputs {
        if {[fn_eval $fn [dict replace $s $p 0]] != [fn_eval $fn [dict replace $s $p 1]]} { lappend out $o }
    }
    return $out
}

# the input side of each pin, over the side states in a fixed order (the
# other inputs, first pin slowest, 0 before 1): dict pin -> {side hold},
# side the first state in which an edge of the pin switches an output (its
# capacitance is measured there), hold the first in which it switches none
# ("" if every edge of the pin switches an output: no input internal power)
proc nemat::spice::pin_sides {outputs inputs} {
    set out [dict create]
    foreach p $inputs {
        set side ""; set hold ""; set any 0
        foreach s [states [lsearch -all -inline -not -exact $inputs $p]] {
            set sw [switching $outputs $p $s]
            if {[llength $sw] && !$any} { set side $s; set any 1 }
            if {![llength $sw] && $hold eq ""} { set hold $s }
        }
        if {!$any} { error "outputs {[dict keys $outputs]}: no output depends on pin $p" }
        dict set out $p [dict create side $side hold $hold]
    }
    return $out
}

# the (output, sense) pairs an edge of pin p gives in side state s: a list
# of "<out> <sense>", in the order of the outputs
proc nemat::spice::gives {outputs p s} {
    set out {}
    dict for {o fn} $outputs {
        set lo [fn_eval $fn [dict replace $s $p 0]]; set hi [fn_eval $fn [dict replace $s $p 1]]
        if {$lo != $hi} { lappend out "$o [expr {$hi > $lo ? "positive_unate" : "negative_unate"}]" }
    }
    return $out
}

# the side states of pin p's arcs: dict "<out> <sense>" -> state. Every
# (output, sense) pair the pin can give is measured in one state, and every
# state chosen gives only pairs measured in it: then the groups of each
# measured edge are all in its state and share its energy (an edge that
# moves k outputs, each output's group in that state). The fewest states
# that do it, the first such set in the side states' order (the other
# inputs, first pin slowest, 0 before 1); for a full adder these are the
# first states that give each pair
proc nemat::spice::arc_states {outputs inputs p} {
    set sides [lmap s [states [lsearch -all -inline -not -exact $inputs $p]] {
        expr {[llength [gives $outputs $p $s]] ? $s : [continue]}
    }]
    set all [lsort -unique [concat {*}[lmap s $sides {gives $outputs $p $s}]]]
    for {set k 1} {$k <= [llength $all]} {incr k} {
        set pick [partition $outputs $p $sides $all $k 0 {}]
        if {$pick ne ""} {
            set out [dict create]
            foreach s $pick { foreach g [gives $outputs $p $s] { dict set out $g $s } }
            return $out
        }
    }
    error "outputs {[dict keys $outputs]}: no side states of pin $p measure each of its arcs once with every output its edges move"
}

# the first k states of sides, from index i on, after those in `chosen`,
# whose pairs are disjoint and together the pairs `all`; "" if none
proc nemat::spice::partition {outputs p sides all k i chosen} {
    if {[llength $chosen] == $k} {
        set got [concat {*}[lmap s $chosen {gives $outputs $p $s}]]
        return [expr {[llength $got] == [llength $all] && [lsort -unique $got] eq $all ? $chosen : ""}]
    }
    set have [concat {*}[lmap s $chosen {gives $outputs $p $s}]]
    for {set j $i} {$j < [llength $sides]} {incr j} {
        set s [lindex $sides $j]
        set g [gives $outputs $p $s]
        if {[llength [lmap x $g {expr {$x in $have ? $x : [continue]}}]]} continue
        set r [partition $outputs $p $sides $all $k [expr {$j + 1}] [concat $chosen [list $s]]]
        if {$r ne ""} { return $r }
    }
    return ""
}

# the timing arcs of a function {out function ...} over its inputs, as an
# ordered dict "<pin> <out> <sense>" -> {pin output sense side conditional
# switching}: per output and input (in their orders) one arc per sense the
# pin gives the output (one for a unate pin; a non-unate one, as a sum's,
# one positive_unate and one negative_unate), each in its side state
# (arc_states); conditional on that state (its Liberty `when`) where the
# output is non-unate in the pin or the state is not the first that lets
# the pin switch the output. switching: the outputs the arc's input edge
# switches (the output first)
proc nemat::spice::arcs {outputs inputs} {
    set arcs [dict create]
    set at [dict create]
    foreach p $inputs { dict set at $p [arc_states $outputs $inputs $p] }
    dict for {o fn} $outputs {
        foreach p $inputs {
            set senses [lmap sn {positive_unate negative_unate} {expr {[dict exists $at $p "$o $sn"] ? $sn : [continue]}}]
            set first ""
            foreach s [states [lsearch -all -inline -not -exact $inputs $p]] {
                if {[llength [gives [dict create $o $fn] $p $s]]} { set first $s; break }
            }
            foreach sn $senses {
                set s [dict get $at $p "$o $sn"]
                set cond [expr {[llength $senses] > 1 || $s ne $first}]
                set sw [concat [list $o] [lsearch -all -inline -not -exact [switching $outputs $p $s] $o]]
                dict set arcs "$p $o $sn" [dict create pin $p output $o sense $sn side $s conditional $cond switching $sw]
            }
        }
    }
    foreach p $inputs {
        if {![llength [dict filter $arcs script {k a} {expr {[dict get $a pin] eq $p}}]]} {
            error "outputs {[dict keys $outputs]}: no output depends on pin $p"
        }
    }
    return $arcs
}

# ngspice node name of a pin
proc nemat::spice::node {pin} { return [string tolower $pin] }

# number formatting for decks
proc nemat::spice::num {x} { return [format %.6g $x] }

# supply level of a power or ground pin (kit names), or "" for a signal pin
proc nemat::spice::supply {pin vdd} {
    switch -- $pin { VPWR - VPB { return $vdd } VGND - VNB { return 0 } }
    return ""
}

# check the netlist's ports against the function's pins; return the ports
proc nemat::spice::check_ports {netlist subckt inputs outputs} {
    set ports [ports $netlist $subckt]
    set known [concat $inputs $outputs VPWR VGND VPB VNB]
    foreach p $known {
        if {$p ni $ports} { error "$netlist: subckt $subckt has no pin $p" }
    }
    foreach p $ports {
        if {$p ni $known} { error "$netlist: pin $p of $subckt is neither an input, an output nor a supply" }
    }
    return $ports
}

# deck head: models, netlist, parameters, supplies, input sources with their
# series resistor and known-capacitor branches, the cell and a load on each
# output (parameter cl_<output>)
proc nemat::spice::deck_head {models netlist subckt ports inputs outputs cn} {
    variable cap_r; variable cap_refs; variable t0
    set vdd [dict get $cn vdd]
    set L [list "* nemat characterisation: $subckt at [dict get $cn name]" \
        ".include $models" ".include $netlist" \
        ".param vdd=$vdd tr=1e-10 ta=[num [expr {$t0 * 1e-9}]] tb=2e-9 [join [lmap o $outputs {string cat cl_[node $o]=1e-14}]]" \
        ".temp [dict get $cn temp]" ".option gmin=1e-15"]
    foreach p $ports {
        set lvl [supply $p $vdd]
        if {$lvl ne ""} { lappend L "V_$p [node $p] 0 $lvl" }
    }
    foreach p $inputs {
        set n [node $p]
        lappend L ".param v0_$n=0 v1_$n=0 rs_$n=1e-3" \
            "V_$p s_$n 0 PWL(0 {v0_$n} {ta} {v0_$n} {ta+tr} {v1_$n} {tb} {v1_$n} {tb+tr} {v0_$n})" \
            "R_$p s_$n $n {rs_$n}"
        set k 0
        foreach c $cap_refs {
            incr k
            lappend L "R_${p}_$k s_$n r_${n}_$k $cap_r" "C_${p}_$k r_${n}_$k 0 [num [expr {$c * 1e-12}]]"
        }
    }
    lappend L "X1 [lmap p $ports {node $p}] $subckt"
    foreach o $outputs { lappend L "C_load_$o [node $o] 0 {cl_[node $o]}" }
    return $L
}

# control lines: set every input's levels (pin toggles 0-1-0 if given) and
# its series resistor
proc nemat::spice::ctl_levels {inputs state vdd {pin ""} {rs 1e-3}} {
    set L {}
    foreach q $inputs {
        set n [node $q]
        if {$q eq $pin} { set v0 0; set v1 $vdd } else { set v0 [expr {[dict get $state $q] * $vdd}]; set v1 $v0 }
        lappend L "alterparam v0_$n = $v0" "alterparam v1_$n = $v1" \
            "alterparam rs_$n = [expr {$q eq $pin ? $rs : 1e-3}]"
    }
    return $L
}

# control lines: windows for input slew s (ns) and load c (pF) on output
# `out` (every other output carries `other` pF), numbers or control
# variables: the ramp is slew/0.6 (0-100%), each edge gets the ramp plus
# 2 ns + 80 ps/fF to settle (an output the arc does not measure may take
# three stages to settle: fa_1's SUM at ss_100C_1v60 more than 1 ns), step
# limit (20 ps + 10 ps/fF + 5% of the slew)/20, a twentieth of the output's
# transition at least, which grows with the load and the input's slew, and
# never under 2.5 ps (the slew's term and the floor took fa_1 from 69 s to
# 40 s a corner; every figure moved under 0.4%, delays under 0.04%); then
# reset and tran
proc nemat::spice::ctl_tran {s c outputs out other} {
    variable t0
    set L [list "let ta = [num [expr {$t0 * 1e-9}]]" "let tr = $s * 1e-9 / 0.6" \
        "let st = 2e-9 + 80e-12 * $c * 1000" "let tb = ta + tr + st" "let te = tb + tr + st" \
        "let tmx = max(2.5e-12, (20e-12 + 10e-12 * $c * 1000 + 0.05 * $s * 1e-9) / 20)" "let tend = te + 2 * tmx" "let cf = $c * 1e-12" \
        "alterparam tr = \$&tr" "alterparam tb = \$&tb"]
    foreach o $outputs {
        lappend L [expr {$o eq $out ? "alterparam cl_[node $o] = \$&cf" : "alterparam cl_[node $o] = [num [expr {$other * 1e-12}]]"}]
    }
    lappend L "reset" "tran \$&tmx \$&tend 0 \$&tmx"
    return $L
}

# the ngspice expression of the power drawn from the power supplies
# (VPWR, VPB) of the ports at vdd
proc nemat::spice::supply_power {ports vdd} {
    set terms [lmap p $ports {expr {[supply $p 1] eq "1" ? "i(v_$p)" : [continue]}}]
    return "-([join $terms +]) * $vdd"
}

# control lines: supply energy (J) into VPWR and VPB over each edge's window,
# and every output's voltage at the end of each window (x1_<o>, x2_<o>);
# returns {lines echo-text}
proc nemat::spice::ctl_energy {ports outputs vdd} {
    set L [list "let ip = [supply_power $ports $vdd]" \
        "meas tran e1 INTEG ip FROM=\$&ta TO=\$&tb" "meas tran e2 INTEG ip FROM=\$&tb TO=\$&te"]
    set echo "\$&e1 \$&e2"
    foreach o $outputs {
        set n [node $o]
        lappend L "meas tran x1_$n FIND v($n) AT=\$&tb" "meas tran x2_$n FIND v($n) AT=\$&te"
        append echo " \$&x1_$n \$&x2_$n"
    }
    return [list $L $echo]
}

# meas lines: delay and 20-80% transition of the output edge that follows
# the input edge `dir` (rise|fall) of pin, output going `odir`; edge 2
# measures start at tb
proc nemat::spice::ctl_edge {k pin dir output odir vdd} {
    set mid [expr {$vdd / 2.0}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set td [expr {$k == 2 ? " TD=\$&tb" : ""}]
    set d [string toupper $dir]; set od [string toupper $odir]
    lassign [expr {$odir eq "rise" ? [list $lo $hi] : [list $hi $lo]}] from to
    set out [node $output]
    return [list "meas tran d$k TRIG v([node $pin]) VAL=$mid $d=1$td TARG v($out) VAL=$mid $od=1$td" \
        "meas tran s$k TRIG v($out) VAL=$from $od=1$td TARG v($out) VAL=$to $od=1$td"]
}

# control block of arc number k: the pin rises then falls with the side
# inputs in the arc's state, over the slew x load grid of its output (the
# other outputs at the reference load)
proc nemat::spice::ctl_arc {k arc inputs outputs ports vdd} {
    variable slews; variable loads; variable ref_load
    set pin [dict get $arc pin]; set output [dict get $arc output]
    set neg [expr {[dict get $arc sense] eq "negative_unate"}]
    lassign [ctl_energy $ports $outputs $vdd] en echo
    set L [list "* arc $k: $pin -> $output [dict get $arc sense], side [dict get $arc side]"]
    lappend L {*}[ctl_levels $inputs [dict get $arc side] $vdd $pin]
    lappend L "foreach s $slews" "foreach c $loads" {*}[ctl_tran {$s} {$c} $outputs $output $ref_load] \
        {*}[ctl_edge 1 $pin rise $output [expr {$neg ? "fall" : "rise"}] $vdd] \
        {*}[ctl_edge 2 $pin fall $output [expr {$neg ? "rise" : "fall"}] $vdd] \
        {*}$en "echo \"@R arc $k \$s \$c \$&d1 \$&s1 \$&d2 \$&s2 $echo\"" \
        "destroy all" "end" "end"
    return $L
}

# control block of a pin's capacitance: the pin, driven through cap_r, and
# the known capacitors through the same resistor; 50% lag of each behind
# the source, rising and falling, with the side inputs in the pin's first
# switching state and every output at cap_load
proc nemat::spice::ctl_cap {pin side inputs outputs vdd} {
    variable cap_slew; variable cap_load; variable cap_refs; variable cap_r
    set n [node $pin]; set mid [expr {$vdd / 2.0}]
    set L [list "* capacitance of $pin"]
    lappend L {*}[ctl_levels $inputs $side $vdd $pin $cap_r] {*}[ctl_tran $cap_slew $cap_load $outputs "" $cap_load]
    set echo "@R cap $pin"
    set nodes [list $n]
    for {set k 1} {$k <= [llength $cap_refs]} {incr k} { lappend nodes r_${n}_$k }
    foreach nd $nodes {
        lappend L "meas tran lr_$nd TRIG v(s_$n) VAL=$mid RISE=1 TARG v($nd) VAL=$mid RISE=1" \
            "meas tran lf_$nd TRIG v(s_$n) VAL=$mid FALL=1 TARG v($nd) VAL=$mid FALL=1"
        append echo " \$&lr_$nd \$&lf_$nd"
    }
    lappend L "echo \"$echo\"" "destroy all"
    return $L
}

# control block of a pin's internal energy with every output held (side
# inputs in the pin's hold state, outputs at cap_load), over the slews
proc nemat::spice::ctl_pin {pin hold inputs outputs ports vdd} {
    variable slews; variable cap_load
    lassign [ctl_energy $ports $outputs $vdd] en echo
    set L [list "* input energy of $pin, side $hold"]
    lappend L {*}[ctl_levels $inputs $hold $vdd $pin] \
        "foreach s $slews" {*}[ctl_tran {$s} $cap_load $outputs "" $cap_load] {*}$en \
        "echo \"@R pin $pin \$s $echo\"" "destroy all" "end"
    return $L
}

# control block of the leakage of every input state (operating point)
proc nemat::spice::ctl_leak {inputs outputs ports vdd} {
    set L [list "* leakage per input state"]
    foreach s [states $inputs] {
        lappend L {*}[ctl_levels $inputs $s $vdd] "reset" "op" "let pl = [supply_power $ports $vdd]"
        foreach o $outputs { lappend L "let vo_[node $o] = v([node $o])" }
        lappend L "echo \"@R leak [join [dict values $s] ""] \$&pl [join [lmap o $outputs {string cat {$&vo_} [node $o]}]]\"" "destroy all"
    }
    return $L
}

# the whole deck of one cell at one corner; outputs {out function ...}
proc nemat::spice::deck {models netlist subckt outputs inputs cn} {
    set outs [dict keys $outputs]
    set ports [check_ports $netlist $subckt $inputs $outs]
    set vdd [dict get $cn vdd]
    set L [deck_head $models $netlist $subckt $ports $inputs $outs $cn]
    lappend L ".control"
    set k 0
    dict for {id arc} [arcs $outputs $inputs] { lappend L {*}[ctl_arc [incr k] $arc $inputs $outs $ports $vdd] }
    dict for {pin ps} [pin_sides $outputs $inputs] { lappend L {*}[ctl_cap $pin [dict get $ps side] $inputs $outs $vdd] }
    dict for {pin ps} [pin_sides $outputs $inputs] {
        if {[dict get $ps hold] ne ""} { lappend L {*}[ctl_pin $pin [dict get $ps hold] $inputs $outs $ports $vdd] }
    }
    lappend L {*}[ctl_leak $inputs $outs $ports $vdd] ".endc" ".end"
    return [join $L \n]
}

# .spiceinit of a run: the kit's ngspice settings for its combined library
# (its spinit, e.g. ngbehavior=hsa) and one thread
proc nemat::spice::spiceinit {dir} {
    set kit [file join [file dirname [combined_lib]] spinit]
    set lines [lsearch -all -inline -regexp [split [slurp $kit] \n] {^\s*set\s}]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh [join [concat $lines [list "set num_threads=1"]] \n]
    close $fh
}

# run ngspice in batch on a deck in its own folder, one thread; return the log
proc nemat::spice::run {deckfile} {
    set dir [file dirname [file normalize $deckfile]]
    spiceinit $dir
    set log [file rootname $deckfile].log
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b [file tail $deckfile] >& [file tail $log]} err]
    cd $here
    set text [slurp $log]
    if {$rc && ![regexp {@R} $text]} { error "ngspice failed on $deckfile: $err (see $log)" }
    return $text
}

# "@R kind key ..." records of a log, checked to be numbers and complete
# for a cell of nout outputs: list of {kind key values}
proc nemat::spice::records {log file nout} {
    set recs {}
    set want [dict create arc [expr {8 + 2 * $nout}] cap {} pin [expr {3 + 2 * $nout}] leak [expr {1 + $nout}]]
    foreach line [split $log \n] {
        if {[regexp {^Error|^ERROR} $line]} { error "$file: ngspice: $line" }
        if {![regexp {^@R (\S+) (\S+) ?(.*)$} $line -> kind key rest]} { continue }
        set vals [regexp -all -inline {\S+} $rest]
        foreach v $vals {
            if {![string is double -strict $v]} { error "$file: bad value '$v' in: $line" }
        }
        set n [dict get $want $kind]
        if {$n ne "" && [llength $vals] != $n} { error "$file: incomplete record (a measure failed): $line" }
        lappend recs [list $kind $key $vals]
    }
    return $recs
}

# capacitance (pF) whose lag through the resistor equals `lag`, linear
# between the two known capacitors that bracket it
proc nemat::spice::cap_of_lag {lag reflags what} {
    variable cap_refs
    for {set k 0} {$k < [llength $cap_refs] - 1} {incr k} {
        lassign [lrange $reflags $k $k+1] l0 l1
        lassign [lrange $cap_refs $k $k+1] c0 c1
        if {$lag >= $l0 && $lag <= $l1} { return [expr {$c0 + ($c1 - $c0) * ($lag - $l0) / ($l1 - $l0)}] }
    }
    error "$what: lag [format %.3g $lag] s outside the known capacitors' [lindex $reflags 0]..[lindex $reflags end]"
}

# an output level (V) must be within 0.2% of vdd of rail r (0|1), so that
# an edge's energy misses at most 0.2% of C V^2
proc nemat::spice::settled {v r vdd what} {
    if {abs($v - $r * $vdd) > 0.002 * $vdd} {
        error "$what: output at [format %.3f $v] V, not settled to [expr {$r * $vdd}] V (window too short)"
    }
}

# every output's level at the end of both edges' windows against the
# function: xs the x1 x2 pairs per output, the state before edge 1 is
# `side` with `pin` 0, after it pin 1, after edge 2 pin 0 again
proc nemat::spice::settled_all {xs outputs side pin vdd what} {
    foreach {o fn} $outputs {x1 x2} $xs {
        settled $x1 [fn_eval $fn [dict replace $side $pin 1]] $vdd "$what, $o after edge 1"
        settled $x2 [fn_eval $fn [dict replace $side $pin 0]] $vdd "$what, $o after edge 2"
    }
}

# rows over the slews of a table held as dict slew -> load -> value
proc nemat::spice::grid {t what} {
    variable slews; variable loads
    return [lmap s $slews {
        lmap c $loads {
            if {![dict exists $t $s $c]} { error "$what: nothing at slew $s load $c" }
            dict get $t $s $c
        }
    }]
}

# Internal power of an output arc (pJ), the convention the Liberty header
# states: an input edge's supply energy E (VPWR and VPB over its window) is
# carried once, by the input pin's internal power Pin (0 where every edge of
# the pin switches an output: no input internal power) and by the arcs of
# the k outputs the edge switches, each with half C V^2 of its load taken
# out. An arc is measured with its output at load c and the k-1 others at
# the reference load r; it takes its output's load-dependent part of E and
# 1/k of the edge's internal energy with every output at r:
#   P(c) = E(c) - Pin - C(c)/2 V^2 - (k-1) r/2 V^2 - (k-1)/k (E(r) - Pin - k r/2 V^2)
# so the arcs of one edge, plus Pin and half C V^2 of each load, sum to its
# energy (exactly at r, and wherever the outputs' loads act independently).
# For k = 1 (and2b_1): P(c) = E(c) - Pin - C(c)/2 V^2, the kit's convention.
proc nemat::spice::arc_energy {e er pin c k vdd} {
    variable ref_load
    set h [expr {0.5 * $vdd * $vdd}]
    set own [expr {$e - $pin - $h * $c - ($k - 1) * $h * $ref_load}]
    set common [expr {$er - $pin - $k * $h * $ref_load}]
    return [expr {$own - ($k - 1.0) / $k * $common}]
}

# grid tables of arc number n from its records (pJ pF ns units); pinfig
# the related pin's figures (rise_power / fall_power per slew, or none)
proc nemat::spice::arc_tables {recs n arc outputs vdd pinfig} {
    variable slews; variable ref_load
    set pin [dict get $arc pin]
    set neg [expr {[dict get $arc sense] eq "negative_unate"}]
    set k [llength [dict get $arc switching]]
    set t [dict create]; set e [dict create]
    foreach r $recs {
        lassign $r kind key vals
        if {$kind ne "arc" || $key ne $n} { continue }
        lassign $vals s c d1 s1 d2 s2 e1 e2
        settled_all [lrange $vals 8 end] $outputs [dict get $arc side] $pin $vdd "arc $pin->[dict get $arc output] slew $s load $c"
        dict set e $s $c [list [expr {$e1 * 1e12}] [expr {$e2 * 1e12}]]
        lassign [expr {$neg ? [list $d2 $s2 $d1 $s1] : [list $d1 $s1 $d2 $s2]}] dr sr df sf
        foreach {name v} [list cell_rise $dr rise_transition $sr cell_fall $df fall_transition $sf] {
            dict set t $name $s $c [expr {$v * 1e9}]
        }
    }
    set what "arc $pin->[dict get $arc output] [dict get $arc sense]"
    foreach s $slews {
        set i [lsearch -exact $slews $s]
        lassign [expr {[dict exists $pinfig rise_power] ? [list [lindex [dict get $pinfig rise_power] $i] [lindex [dict get $pinfig fall_power] $i]] : {0 0}}] pr pf
        if {![dict exists $e $s $ref_load]} { error "$what: nothing at slew $s load $ref_load" }
        lassign [dict get $e $s $ref_load] er1 er2
        dict for {c ee} [expr {[dict exists $e $s] ? [dict get $e $s] : {}}] {
            lassign $ee e1 e2
            set p1 [arc_energy $e1 $er1 $pr $c $k $vdd]; set p2 [arc_energy $e2 $er2 $pf $c $k $vdd]
            dict set t [expr {$neg ? "fall_power" : "rise_power"}] $s $c $p1
            dict set t [expr {$neg ? "rise_power" : "fall_power"}] $s $c $p2
        }
    }
    set out [dict remove $arc switching]
    dict set out switching [dict get $arc switching]
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set out $name [grid [expr {[dict exists $t $name] ? [dict get $t $name] : {}}] "$what $name"]
    }
    return $out
}

# rise and fall capacitance (pF) of a pin from its capacitance record
proc nemat::spice::pin_caps {vals pin} {
    set refs [lrange $vals 2 end]
    set out {}
    foreach {dir i} {rise 0 fall 1} {
        lappend out ${dir}_capacitance [cap_of_lag [lindex $vals $i] \
            [lmap {r f} $refs {expr {$i ? $f : $r}}] "$pin $dir capacitance"]
    }
    return $out
}

# figures of an input pin: rise and fall capacitance (pF), its side states,
# and (where a state holds every output) its held-output energy (pJ, per slew)
proc nemat::spice::pin_figures {recs pin ps outputs vdd} {
    variable slews
    set out [dict create side [dict get $ps side] hold [dict get $ps hold]]
    set e [dict create]
    foreach r $recs {
        lassign $r kind key vals
        if {$key ne $pin} { continue }
        if {$kind eq "cap"} { set out [dict merge $out [pin_caps $vals $pin]] }
        if {$kind eq "pin"} {
            lassign $vals s e1 e2
            settled_all [lrange $vals 3 end] $outputs [dict get $ps hold] $pin $vdd "pin $pin slew $s"
            dict set e $s [list [expr {$e1 * 1e12}] [expr {$e2 * 1e12}]]
        }
    }
    foreach k {rise_capacitance fall_capacitance} {
        if {![dict exists $out $k]} { error "pin $pin: no $k measured" }
    }
    if {[dict get $ps hold] eq ""} { return $out }
    foreach s $slews {
        if {![dict exists $e $s]} { error "pin $pin: no input energy at slew $s" }
        dict lappend out rise_power [lindex [dict get $e $s] 0]
        dict lappend out fall_power [lindex [dict get $e $s] 1]
    }
    return $out
}

# leakage (nW) per input state, every output checked against its function
proc nemat::spice::leakage {recs inputs outputs vdd} {
    set out {}
    foreach s [states $inputs] {
        set bits [join [dict values $s] ""]
        set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 $recs leak] $bits]
        if {$r eq ""} { error "no leakage measured for state $s" }
        set vals [lindex $r 2]
        foreach {o fn} $outputs v [lrange $vals 1 end] { settled $v [fn_eval $fn $s] $vdd "state $s: $o level" }
        lappend out $s [expr {[lindex $vals 0] * 1e9}]
    }
    return $out
}

# characterise one cell at one corner in dir: prune the models, write and
# run the deck, return the figures as a dict; outputs {out function ...}
proc nemat::spice::characterise {netlist subckt outputs inputs corner dir} {
    variable slews; variable loads; variable cap_slew; variable cap_load; variable cap_r; variable ref_load
    set cn [dict replace [corner $corner] name $corner]
    set vdd [dict get $cn vdd]
    file mkdir $dir
    set models [prune_models [dict get $cn process] [devices [list $netlist]] $dir]
    set deckfile [file join $dir $subckt.spice]
    set text [deck $models [file normalize $netlist] $subckt $outputs $inputs $cn]
    set fh [open $deckfile w]; puts $fh $text; close $fh
    set recs [records [run $deckfile] [file rootname $deckfile].log [dict size $outputs]]
    set res [dict create cell $subckt corner $corner {*}$cn outputs $outputs \
        inputs $inputs slews $slews loads $loads \
        cap_slew $cap_slew cap_load $cap_load cap_r $cap_r ref_load $ref_load]
    dict for {pin ps} [pin_sides $outputs $inputs] {
        dict set res pins $pin [pin_figures $recs $pin $ps $outputs $vdd]
    }
    set n 0
    dict for {id arc} [arcs $outputs $inputs] {
        dict set res arcs $id [arc_tables $recs [incr n] $arc $outputs $vdd [dict get $res pins [dict get $arc pin]]]
    }
    dict set res leakage [leakage $recs $inputs $outputs $vdd]
    return $res
}

# the arcs of a result from `pin` to `out`: list of {id arc}, positive first
proc nemat::spice::arcs_of {res pin out} {
    set l {}
    dict for {id a} [dict get $res arcs] {
        if {[dict get $a pin] eq $pin && [dict get $a output] eq $out} { lappend l $id $a }
    }
    return $l
}

# write a characterisation result (dict) to a file, completely or not at all
proc nemat::spice::save {res path} {
    set fh [open $path.tmp w]; puts $fh $res; close $fh
    file rename -force $path.tmp $path
}

# read a characterisation result written by save
proc nemat::spice::load {path} {
    if {![file readable $path]} { error "$path: no characterisation result" }
    set res [slurp $path]
    if {[catch {dict size $res}] || ![dict exists $res cell] || ![dict exists $res arcs]
        || ![dict exists $res pins] || ![dict exists $res leakage] || ![dict exists $res outputs]} {
        error "$path: not a characterisation result"
    }
    return $res
}

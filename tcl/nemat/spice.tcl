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
    variable cap_refs {0.0005 0.001 0.002 0.004 0.008}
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

# the arcs of a single-output function: per input pin its timing sense, a
# side-input state that lets the pin switch the output (non-controlling) and
# one that holds the output (controlling, for input pin power)
proc nemat::spice::arcs {function inputs} {
    set arcs {}
    foreach p $inputs {
        set others [lsearch -all -inline -not -exact $inputs $p]
        set sense ""; set side ""; set hold ""
        foreach s [states $others] {
            set lo [fn_eval $function [dict replace $s $p 0]]
            set hi [fn_eval $function [dict replace $s $p 1]]
            if {$lo == $hi} { if {$hold eq ""} { set hold $s }; continue }
            set sn [expr {$hi > $lo ? "positive_unate" : "negative_unate"}]
            if {$sense ne "" && $sense ne $sn} { error "pin $p: non-unate arcs are not characterised yet" }
            if {$sense eq ""} { set sense $sn; set side $s }
        }
        if {$sense eq ""} { error "function $function: output does not depend on pin $p" }
        lappend arcs $p [dict create sense $sense side $side hold $hold]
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
proc nemat::spice::check_ports {netlist subckt inputs output} {
    set ports [ports $netlist $subckt]
    foreach p [concat $inputs $output VPWR VGND VPB VNB] {
        if {$p ni $ports} { error "$netlist: subckt $subckt has no pin $p" }
    }
    foreach p $ports {
        if {$p ni [concat $inputs $output VPWR VGND VPB VNB]} {
            error "$netlist: pin $p of $subckt is neither an input, the output nor a supply"
        }
    }
    return $ports
}

# deck head: models, netlist, parameters, supplies, input sources with their
# series resistor and known-capacitor branches, the cell and its load
proc nemat::spice::deck_head {models netlist subckt ports inputs output cn} {
    variable cap_r; variable cap_refs; variable t0
    set vdd [dict get $cn vdd]
    set L [list "* nemat characterisation: $subckt at [dict get $cn name]" \
        ".include $models" ".include $netlist" \
        ".param vdd=$vdd tr=1e-10 ta=[num [expr {$t0 * 1e-9}]] tb=2e-9 cl=1e-14" \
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
    lappend L "X1 [lmap p $ports {node $p}] $subckt" "C_load [node $output] 0 {cl}"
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

# control lines: windows for input slew s (ns) and load c (pF), numbers or
# control variables: the ramp is slew/0.6 (0-100%), each edge gets the ramp
# plus 1 ns + 80 ps/fF to settle, step limit (20 ps + 10 ps/fF)/20; then
# reset and tran
proc nemat::spice::ctl_tran {s c} {
    variable t0
    return [list "let ta = [num [expr {$t0 * 1e-9}]]" "let tr = $s * 1e-9 / 0.6" \
        "let st = 1e-9 + 80e-12 * $c * 1000" "let tb = ta + tr + st" "let te = tb + tr + st" \
        "let tmx = (20e-12 + 10e-12 * $c * 1000) / 20" "let tend = te + 2 * tmx" "let cf = $c * 1e-12" \
        "alterparam tr = \$&tr" "alterparam tb = \$&tb" "alterparam cl = \$&cf" \
        "reset" "tran \$&tmx \$&tend 0 \$&tmx"]
}

# the ngspice expression of the power drawn from the power supplies
# (VPWR, VPB) of the ports at vdd
proc nemat::spice::supply_power {ports vdd} {
    set terms [lmap p $ports {expr {[supply $p 1] eq "1" ? "i(v_$p)" : [continue]}}]
    return "-([join $terms +]) * $vdd"
}

# control lines: supply energy (J) into VPWR and VPB over each edge's window,
# and the output voltage at the end of each window
proc nemat::spice::ctl_energy {ports output vdd} {
    return [list "let ip = [supply_power $ports $vdd]" \
        "meas tran e1 INTEG ip FROM=\$&ta TO=\$&tb" "meas tran e2 INTEG ip FROM=\$&tb TO=\$&te" \
        "meas tran x1 FIND v([node $output]) AT=\$&tb" "meas tran x2 FIND v([node $output]) AT=\$&te"]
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

# control block of one arc: the pin rises then falls with the side inputs at
# their non-controlling values, over the slew x load grid
proc nemat::spice::ctl_arc {pin arc inputs output ports vdd} {
    variable slews; variable loads
    set neg [expr {[dict get $arc sense] eq "negative_unate"}]
    set L [list "* arc $pin -> $output [dict get $arc sense], side [dict get $arc side]"]
    lappend L {*}[ctl_levels $inputs [dict get $arc side] $vdd $pin]
    lappend L "foreach s $slews" "foreach c $loads" {*}[ctl_tran {$s} {$c}] \
        {*}[ctl_edge 1 $pin rise $output [expr {$neg ? "fall" : "rise"}] $vdd] \
        {*}[ctl_edge 2 $pin fall $output [expr {$neg ? "rise" : "fall"}] $vdd] \
        {*}[ctl_energy $ports $output $vdd] \
        "echo \"@R arc $pin \$s \$c \$&d1 \$&s1 \$&d2 \$&s2 \$&e1 \$&e2 \$&x1 \$&x2\"" \
        "destroy all" "end" "end"
    return $L
}

# control block of a pin's capacitance: the pin, driven through cap_r, and
# the known capacitors through the same resistor; 50% lag of each behind
# the source, rising and falling, with the side inputs non-controlling
proc nemat::spice::ctl_cap {pin arc inputs output vdd} {
    variable cap_slew; variable cap_load; variable cap_refs; variable cap_r
    set n [node $pin]; set mid [expr {$vdd / 2.0}]
    set L [list "* capacitance of $pin"]
    lappend L {*}[ctl_levels $inputs [dict get $arc side] $vdd $pin $cap_r] {*}[ctl_tran $cap_slew $cap_load]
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

# control block of a pin's internal energy with the output held (side
# inputs controlling), over the slews
proc nemat::spice::ctl_pin {pin arc inputs output ports vdd} {
    variable slews; variable cap_load
    set L [list "* input energy of $pin, side [dict get $arc hold]"]
    lappend L {*}[ctl_levels $inputs [dict get $arc hold] $vdd $pin] \
        "foreach s $slews" {*}[ctl_tran {$s} $cap_load] {*}[ctl_energy $ports $output $vdd] \
        "echo \"@R pin $pin \$s \$&e1 \$&e2 \$&x1 \$&x2\"" "destroy all" "end"
    return $L
}

# control block of the leakage of every input state (operating point)
proc nemat::spice::ctl_leak {inputs output ports vdd} {
    set L [list "* leakage per input state"]
    foreach s [states $inputs] {
        lappend L {*}[ctl_levels $inputs $s $vdd] "reset" "op" \
            "let pl = [supply_power $ports $vdd]" "let vo = v([node $output])" \
            "echo \"@R leak [join [dict values $s] ""] \$&pl \$&vo\"" "destroy all"
    }
    return $L
}

# the whole deck of one cell at one corner
proc nemat::spice::deck {models netlist subckt function inputs output cn} {
    set ports [check_ports $netlist $subckt $inputs $output]
    set vdd [dict get $cn vdd]
    set arcs [arcs $function $inputs]
    set L [deck_head $models $netlist $subckt $ports $inputs $output $cn]
    lappend L ".control"
    dict for {pin arc} $arcs { lappend L {*}[ctl_arc $pin $arc $inputs $output $ports $vdd] }
    dict for {pin arc} $arcs { lappend L {*}[ctl_cap $pin $arc $inputs $output $vdd] }
    dict for {pin arc} $arcs { lappend L {*}[ctl_pin $pin $arc $inputs $output $ports $vdd] }
    lappend L {*}[ctl_leak $inputs $output $ports $vdd] ".endc" ".end"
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

# "@R kind key ..." records of a log, checked to be numbers and complete:
# list of {kind key values}
proc nemat::spice::records {log file} {
    set recs {}
    foreach line [split $log \n] {
        if {[regexp {^Error|^ERROR} $line]} { error "$file: ngspice: $line" }
        if {![regexp {^@R (\S+) (\S+) ?(.*)$} $line -> kind key rest]} { continue }
        set vals [regexp -all -inline {\S+} $rest]
        foreach v $vals {
            if {![string is double -strict $v]} { error "$file: bad value '$v' in: $line" }
        }
        set want [dict get {arc 10 cap {} pin 5 leak 2} $kind]
        if {$want ne "" && [llength $vals] != $want} { error "$file: incomplete record (a measure failed): $line" }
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

# figures of one arc record (slew s, load c), in Liberty units and the
# kit's power convention: the supply energy of an output edge less the
# related pin's own energy for the same input edge (its input pin
# internal_power, which STA adds on every toggle of the pin) and less half
# C V^2 of the load; list of name value
proc nemat::spice::arc_point {vals pin neg vdd pinfig} {
    variable slews
    lassign $vals s c d1 s1 d2 s2 e1 e2 x1 x2
    set what "arc $pin slew $s load $c"
    settled $x1 [expr {!$neg}] $vdd "$what, edge 1"; settled $x2 $neg $vdd "$what, edge 2"
    set half [expr {0.5 * $c * 1e-12 * $vdd * $vdd * 1e12}]
    set k [lsearch -exact $slews $s]
    set e1 [expr {$e1 * 1e12 - [lindex [dict get $pinfig rise_power] $k] - $half}]
    set e2 [expr {$e2 * 1e12 - [lindex [dict get $pinfig fall_power] $k] - $half}]
    lassign [expr {$neg ? [list $d2 $s2 $e2 $d1 $s1 $e1] : [list $d1 $s1 $e1 $d2 $s2 $e2]}] dr sr er df sf ef
    return [list cell_rise [expr {$dr * 1e9}] rise_transition [expr {$sr * 1e9}] rise_power $er \
        cell_fall [expr {$df * 1e9}] fall_transition [expr {$sf * 1e9}] fall_power $ef]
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

# grid tables of one arc from its records
proc nemat::spice::arc_tables {recs pin arc vdd pinfig} {
    set neg [expr {[dict get $arc sense] eq "negative_unate"}]
    set t [dict create]
    foreach r $recs {
        lassign $r kind key vals
        if {$kind ne "arc" || $key ne $pin} { continue }
        foreach {name v} [arc_point $vals $pin $neg $vdd $pinfig] { dict set t $name [lindex $vals 0] [lindex $vals 1] $v }
    }
    set out [dict create sense [dict get $arc sense] side [dict get $arc side]]
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set out $name [grid [expr {[dict exists $t $name] ? [dict get $t $name] : {}}] "arc $pin $name"]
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

# rise and fall capacitance (pF) and held-output energy (pJ, per slew) of
# an input pin
proc nemat::spice::pin_figures {recs pin arc function vdd} {
    variable slews
    set out [dict create]; set e [dict create]
    set held [fn_eval $function [dict replace [dict get $arc hold] $pin 0]]
    foreach r $recs {
        lassign $r kind key vals
        if {$key ne $pin} { continue }
        if {$kind eq "cap"} { set out [dict merge $out [pin_caps $vals $pin]] }
        if {$kind eq "pin"} {
            lassign $vals s e1 e2 x1 x2
            settled $x1 $held $vdd "pin $pin slew $s, edge 1"; settled $x2 $held $vdd "pin $pin slew $s, edge 2"
            dict set e $s [list [expr {$e1 * 1e12}] [expr {$e2 * 1e12}]]
        }
    }
    foreach k {rise_capacitance fall_capacitance} {
        if {![dict exists $out $k]} { error "pin $pin: no $k measured" }
    }
    foreach s $slews {
        if {![dict exists $e $s]} { error "pin $pin: no input energy at slew $s" }
        dict lappend out rise_power [lindex [dict get $e $s] 0]
        dict lappend out fall_power [lindex [dict get $e $s] 1]
    }
    return $out
}

# leakage (nW) per input state, the output checked against the function
proc nemat::spice::leakage {recs inputs function vdd} {
    set out {}
    foreach s [states $inputs] {
        set bits [join [dict values $s] ""]
        set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 $recs leak] $bits]
        if {$r eq ""} { error "no leakage measured for state $s" }
        lassign [lindex $r 2] p vo
        settled $vo [fn_eval $function $s] $vdd "state $s: output level"
        lappend out $s [expr {$p * 1e9}]
    }
    return $out
}

# characterise one cell at one corner in dir: prune the models, write and
# run the deck, return the figures as a dict
proc nemat::spice::characterise {netlist subckt function inputs output corner dir} {
    variable slews; variable loads; variable cap_slew; variable cap_load; variable cap_r
    set cn [dict replace [corner $corner] name $corner]
    set vdd [dict get $cn vdd]
    file mkdir $dir
    set models [prune_models [dict get $cn process] [devices [list $netlist]] $dir]
    set deckfile [file join $dir $subckt.spice]
    set text [deck $models [file normalize $netlist] $subckt $function $inputs $output $cn]
    set fh [open $deckfile w]; puts $fh $text; close $fh
    set recs [records [run $deckfile] [file rootname $deckfile].log]
    set arcs [arcs $function $inputs]
    set res [dict create cell $subckt corner $corner {*}$cn function $function \
        inputs $inputs output $output slews $slews loads $loads \
        cap_slew $cap_slew cap_load $cap_load cap_r $cap_r]
    dict for {pin arc} $arcs {
        dict set res pins $pin [pin_figures $recs $pin $arc $function $vdd]
        dict set res arcs $pin [arc_tables $recs $pin $arc $vdd [dict get $res pins $pin]]
    }
    dict set res leakage [leakage $recs $inputs $function $vdd]
    return $res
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
        || ![dict exists $res pins] || ![dict exists $res leakage]} {
        error "$path: not a characterisation result"
    }
    return $res
}

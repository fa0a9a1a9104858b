# The Magic extraction for simulation (C and R), for every {template cell}
# pair the library builds (testlib `pairs`): ours, nemat_<T>__<cell>, and its
# kit cell's (the description's `kit`), or each kit cell of its reference
# (the description's `reference`, kit cells wired together; the reference,
# nemat_ref__<cell>, is what simulates beside ours). Each netlist: the subckt is the cell,
# its ports in the CDL's order, the CDL's devices (model, w, l), nonzero
# parasitic caps on every port, extresist resistors; and it simulates in
# ngspice (combined sky130 library, tt) with each output as the cell's
# function gives it (Liberty operators ! & | ^, C precedence) in every input
# state, instanced by position in CDL order. The cell's signal inputs are the
# CDL's pins its function reads; VPWR, VPB are tied high, VGND, VNB low.
# Fault cases per pair damage copies in build/<T>/<cell>/ext/faults/ and must
# be caught by the same checks: the first two ports swapped, no caps, no
# resistors, the first device dropped, the first device twice as wide; in
# ngspice, ours with the two pins swapped on the subckt line whose exchange
# changes the function (CELL_SWAP_<cell>: and2b_1's A_N and B; fa_1's
# inputs are symmetric, so its COUT and SUM).
# Cases are named "<template>/<cell> <what>".
source [file join [file dirname [info script]] .. lib testlib.tcl]

set pdk $::env(PDK_ROOT)
set kit_cdl $pdk/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
set vdd 1.8

# read a SPICE/CDL file as logical lines (continuations joined, comments dropped)
proc spice_lines {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    set lines {}
    foreach l [split [string map {"\r" ""} $text] \n] {
        if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {![regexp {^\s*(\*|$)} $l]} {
            lappend lines [string trim $l]
        }
    }
    return $lines
}

# the lines of one subckt: {ports cards}; error if it is missing
proc subckt {path name} {
    set in 0; set ports {}; set cards {}
    foreach l [spice_lines $path] {
        set w [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt" && [lindex $w 1] eq $name} {
            set in 1; set ports [lrange $w 2 end]; continue
        }
        if {$in && $kw eq ".ends"} { return [list $ports $cards] }
        if {$in} { lappend cards $w }
    }
    error "no subckt $name in $path"
}

# a card's parameter (w=, l=), as a number; "" if absent
proc param {card key} {
    foreach t $card {
        if {[regexp -nocase "^${key}=(\\S+)\$" $t -> v]} { return $v }
    }
    return ""
}

# a SPICE number with a unit suffix (f, p, n, u, m, k) as a double
proc num {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $s -> m u]} { return "" }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 "" 1]
    set u [string tolower [string index $u 0]]
    if {![dict exists $scale $u]} { return "" }
    return [expr {$m * [dict get $scale $u]}]
}

# sorted device list {model w l} of the CDL's M cards (short names get sky130_fd_pr__)
proc cdl_devices {cards} {
    set devs {}
    foreach c $cards {
        if {![string match -nocase m* [lindex $c 0]]} continue
        set model [lindex $c 5]
        if {![string match sky130_fd_pr__* $model]} { set model sky130_fd_pr__$model }
        lappend devs [format "%s w=%.3f l=%.3f" $model [param $c w] [param $c l]]
    }
    return [lsort $devs]
}

# sorted device list {model w l} of the extraction's X cards (sizes in um)
proc pex_devices {cards} {
    set devs {}
    foreach c $cards {
        if {![string match -nocase x* [lindex $c 0]]} continue
        set model [lindex [lsearch -inline -all -glob $c sky130_fd_pr__*] 0]
        lappend devs [format "%s w=%.3f l=%.3f" $model [param $c w] [param $c l]]
    }
    return [lsort $devs]
}

# the net a parasitic node belongs to (extresist names nodes NET.tN / NET.nN)
proc base_net {node} { regsub {\.[tn][0-9]+$} $node "" }

# check one netlist against the CDL: returns a list of "what failed" strings
proc check_pex {path cell cdl cdl_cell} {
    set errs {}
    if {[catch {lassign [subckt $path $cell] ports cards} e]} { return [list $e] }
    lassign [subckt $cdl $cdl_cell] cdl_ports cdl_cards
    if {$ports ne $cdl_ports} {
        lappend errs "ports {$ports} differ from the CDL's {$cdl_ports}"
    }
    set want [cdl_devices $cdl_cards]
    set got [pex_devices $cards]
    if {[llength $got] != [llength $want]} {
        lappend errs "[llength $got] devices, the CDL has [llength $want]"
    } elseif {$got ne $want} {
        lappend errs "devices {[join $got ,]} differ from the CDL's {[join $want ,]}"
    }
    set ncap 0; set nres 0; set capped {}
    foreach c $cards {
        set kind [string toupper [string index [lindex $c 0] 0]]
        if {$kind eq "C" && [num [lindex $c 3]] ne "" && [num [lindex $c 3]] > 0} {
            incr ncap
            lappend capped [base_net [lindex $c 1]] [base_net [lindex $c 2]]
        }
        if {$kind eq "R" && [num [lindex $c 3]] ne "" && [num [lindex $c 3]] > 0} { incr nres }
    }
    if {$ncap == 0} { lappend errs "no parasitic capacitance" }
    foreach p $cdl_ports {
        if {$ncap && $p ni $capped} { lappend errs "no parasitic capacitance on port $p" }
    }
    if {$nres == 0} { lappend errs "no extracted resistance (extresist)" }
    return $errs
}

# write a damaged copy of a netlist: the text through a string map, a line
# filter, or a line rewrite {regexp replacement}
proc damage {src dst {map {}} {drop ""} {rewrite {}}} {
    set fh [open $src r]; set text [read $fh]; close $fh
    set out {}
    foreach l [split [string map $map $text] \n] {
        if {$drop ne "" && [regexp $drop $l]} continue
        if {[llength $rewrite]} { set l [regsub [lindex $rewrite 0] $l [lindex $rewrite 1]] }
        lappend out $l
    }
    set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
    return $dst
}

# the value (0/1) of a Liberty function expression for input values (dict pin -> 0/1)
proc eval_function {e values} {
    set t [string map {* & + |} $e]
    set out ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $t] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            if {![dict exists $values $tok]} { error "function '$e': unknown input $tok" }
            append out [dict get $values $tok]
        } elseif {$tok in {! & | ^ ( )}} {
            append out $tok
        } else {
            error "function '$e': operator '$tok' not read"
        }
    }
    # $out holds only 0, 1, operators and parentheses: evaluated as an expression
    return [expr "!!($out)"]
}

# the input values of state s (first input the most significant bit): dict pin -> 0/1
proc state_values {inputs s} {
    set n [llength $inputs]; set d [dict create]
    foreach p $inputs j [lsearch -all $inputs *] { dict set d $p [expr {($s >> ($n - 1 - $j)) & 1}] }
    return $d
}

# PWL text for one input through the states: 2 ns a state, 100 ps edges
proc state_pwl {inputs j vdd} {
    set n [llength $inputs]; set prev 0; set pts {0 0}
    for {set s 1} {$s < (1 << $n)} {incr s} {
        set v [dict get [state_values $inputs $s] [lindex $inputs $j]]
        if {$v != $prev} { lappend pts [expr {2 * $s - 0.1}]n [expr {$prev * $vdd}] [expr {2 * $s}]n [expr {$v * $vdd}] }
        set prev $v
    }
    return $pts
}

# one ngspice run: each {inst cell netlist} instanced in the CDL's port order,
# driven through every input state; returns dict inst -> {{outputs} per state}
proc simulate {dir insts ports inputs outputs} {
    global pdk vdd
    set nstates [expr {1 << [llength $inputs]}]
    set deck [file join $dir pex_sim.spice]
    set fh [open $deck w]
    puts $fh "* pex netlists in ngspice, every input state of [join $inputs { }]"
    puts $fh ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    foreach i $insts { puts $fh ".include [lindex $i 2]" }
    puts $fh ".option gmin=1e-15\n.temp 25"
    puts $fh "Vpwr vpwr 0 $vdd\nVgnd vgnd 0 0"
    set nets [dict create VGND vgnd VNB vgnd VPB vpwr VPWR vpwr]
    foreach p $inputs j [lsearch -all $inputs *] {
        puts $fh "Vin$j in$j 0 pwl([join [state_pwl $inputs $j $vdd]])"
        dict set nets $p in$j
    }
    set ctl {}
    foreach i $insts {
        lassign $i inst cell
        set conns {}
        foreach p $ports {
            if {$p in $outputs} {
                lappend conns x_${inst}_[string tolower $p]
            } elseif {[dict exists $nets $p]} {
                lappend conns [dict get $nets $p]
            } else {
                error "port $p is no signal input, output or supply"
            }
        }
        puts $fh "X$inst [join $conns] $cell"
        foreach o $outputs {
            set node x_${inst}_[string tolower $o]
            puts $fh "C${inst}_[string tolower $o] $node 0 5f"
            for {set s 0} {$s < $nstates} {incr s} {
                lappend ctl "meas tran ${inst}_[string tolower $o]_s$s find v($node) at=[expr {$s * 2 + 1.8}]n"
            }
        }
    }
    # levels read 1.8 ns into each 2 ns state: a 20 ps step limit is plenty
    puts $fh ".control\ntran 20p [expr {2 * $nstates}]n\n[join $ctl \n]\n.endc\n.end"
    close $fh
    # the kit's combined-library settings, and one thread (read before the deck)
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
    set log [file join $dir pex_sim.log]
    set here [pwd]; cd $dir
    catch {exec ngspice -b $deck >$log 2>@1}
    cd $here
    set fh [open $log r]; set out [read $fh]; close $fh
    # Magic writes sizes in um: the library's `.option scale=1.0u` must apply
    set res [dict create scale [regexp {Scale is set to 1e-06} $out]]
    foreach i $insts {
        set inst [lindex $i 0]
        set vals {}
        for {set s 0} {$s < $nstates} {incr s} {
            set vs {}
            foreach o $outputs {
                set m ${inst}_[string tolower $o]_s$s
                lappend vs [expr {[regexp "(?n)^$m\\s*=\\s*(\\S+)" $out -> v] ? $v : ""}]
            }
            lappend vals $vs
        }
        dict set res $inst $vals
    }
    return $res
}

# the states whose outputs miss the function (a state: "A_N=0 B=1 X=got")
proc wrong_states {vals inputs fn} {
    global vdd
    set bad {}
    foreach vs $vals s [lsearch -all $vals *] {
        set in [state_values $inputs $s]
        set miss 0; set got {}
        foreach {o e} $fn v $vs {
            if {[catch {eval_function $e $in} want]} { return [list "function of $o: $want"] }
            if {$v eq "" || ($want && $v < 0.9 * $vdd) || (!$want && $v > 0.1 * $vdd)} { set miss 1 }
            lappend got "$o=[expr {$v eq {} ? {none} : $v}]"
        }
        if {$miss} { lappend bad "[join [lmap {p b} $in {string cat $p = $b}] { }] [join $got { }]" }
    }
    return $bad
}

# a copy of a netlist with the w= of its first device (X card) doubled
proc wider_first {src dst} {
    set fh [open $src r]; set text [read $fh]; close $fh
    set out {}; set done 0
    foreach l [split $text \n] {
        if {!$done && [regexp {^(X\S* .* w=)([0-9.]+)( .*)$} $l -> a w b]} {
            set l "$a[expr {2 * $w}]$b"; set done 1
        }
        lappend out $l
    }
    set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
    return $dst
}

# the netlists as extracted, ours and its kit cells' (those of its
# reference), against their CDLs
proc check_netlists {t c name ours kits} {
    global kit_cdl
    set cdl [file join $::root cells $c.cdl]
    set cases [list pex_ours $ours $name $cdl $c]
    foreach {kit_cell kit} $kits { lappend cases [expr {[llength $kits] > 2 ? "pex_kit $kit_cell" : "pex_kit"}] $kit $kit_cell $kit_cdl $kit_cell }
    foreach {case path cell ref refcell} $cases {
        set errs [check_pex $path $cell $ref $refcell]
        check "$t/$c $case" [expr {![llength $errs]}] [join $errs "; "] [file tail $path]
    }
}

# fault copies: each must fail check_pex with the named kind of miss
proc check_faults {t c name ours dir} {
    set cdl [file join $::root cells $c.cdl]
    lassign [cdl_pins $c] p1 p2
    set faults [list \
        fault_ports_swapped [damage $ours $dir/ports.spice [list "$name $p1 $p2 " "$name $p2 $p1 "]] ports \
        fault_no_caps [damage $ours $dir/nocap.spice {} {^C[0-9]+ }] capacitance \
        fault_no_res [damage $ours $dir/nores.spice {} {^R[0-9]+ }] resistance \
        fault_device_missing [damage $ours $dir/nodev.spice {} {^X0 }] devices \
        fault_width_changed [wider_first $ours $dir/width.spice] devices]
    foreach {case path kind} $faults {
        set errs [check_pex $path $name $cdl $c]
        check "$t/$c $case" [string match "*$kind*" [join $errs]] \
            "the damaged copy passed the $kind check" [file tail $path]
    }
}

# ngspice: ours, the kit's, and ours with the pins of `swap` (a pair whose
# exchange changes the function) swapped on the subckt line
proc check_sim {t c name ours kit_cell kit dir fn swap} {
    set inputs [signal_inputs $c $fn]
    set where build/$t/$c/ext/faults/pex_sim.log
    if {[llength $swap] != 2} { fail "$t/$c fault_sim_ports_swapped" "no pair of pins whose exchange changes the function ({$swap})" build/cells.mk; return }
    lassign $swap i1 i2
    set sw [lmap q [cdl_pins $c] {expr {$q eq $i1 ? $i2 : $q eq $i2 ? $i1 : $q}}]
    set swapped [damage $ours $dir/sim_swapped.spice {} {} \
        [list "^\\.subckt $name .*\$" ".subckt ${name}_swapped [join $sw]"]]
    if {[catch {simulate $dir [list \
            [list ours $name $ours] \
            [list kit $kit_cell $kit] \
            [list swapped ${name}_swapped $swapped]] [cdl_pins $c] $inputs [dict keys $fn]} res]} {
        fail "$t/$c sim_ours" $res $where; return
    }
    foreach {case inst path} [list sim_ours ours $ours sim_kit kit $kit] {
        set bad [wrong_states [dict get $res $inst] $inputs $fn]
        check "$t/$c $case" [expr {![llength $bad]}] "outputs wrong in ngspice at [join $bad {, }]" \
            "[file tail $path], $where"
    }
    check "$t/$c sim_scale_um" [dict get $res scale] "ngspice did not set scale 1e-06 for the um sizes Magic writes" $where
    check "$t/$c fault_sim_ports_swapped" [llength [wrong_states [dict get $res swapped] $inputs $fn]] \
        "ngspice gave [join $fn { = }] with $i1 and $i2 swapped" [file tail $swapped]
}

set facts [cells]
foreach p [pairs] {
    lassign $p t c
    set name nemat_${t}__$c
    set kit_cell [dict get $facts $c ref]
    set fn [dict get $facts $c function]
    set ours [need build/$t/$c/ext/$name.pex.spice "$t/$c pex_ours"]
    set kit [need build/kit/$kit_cell/ext/$kit_cell.pex.spice "$t/$c pex_kit"]
    set kits [concat {*}[lmap k [lsort -unique [dict get $facts $c refkits]] {list $k [need build/kit/$k/ext/$k.pex.spice "$t/$c pex_kit $k"]}]]
    set dir [file join $::root build $t $c ext faults]
    file delete -force $dir; file mkdir $dir
    check_netlists $t $c $name $ours $kits
    check_faults $t $c $name $ours $dir
    check_sim $t $c $name $ours $kit_cell $kit $dir $fn [dict get $facts $c swap]
}
done

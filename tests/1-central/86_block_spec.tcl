# Block mult8: what the sign-off STA applied, read back from the run (write_sdc
# of the session, and the Liberty PVT, SPEF and wire capacitance per corner it
# used), equals block/mult8/spec.tcl: clock, I/O delays, output loads, derates,
# max transition and fanout, and each corner with its RC rules. Fault cases,
# each on a copy: the SDC with another load, the SDC with another input delay,
# a late cell derate of 1.04, and the two corners' SPEF swapped: each must fail.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib blocksta.tcl]

source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]
set cells [dict keys [block_our_cells]]
set spec [source [file join $::root block $top spec.tcl]]

# the text of a file, or ""
proc slurp {file} {
    if {![file exists $file]} { return "" }
    set fh [open $file r]; set t [read $fh]; close $fh
    return $t
}

# the words of an SDC line (its brackets and braces make it no Tcl list)
proc words {line} { regexp -all -inline {\S+} $line }

# a == b within a small tolerance (values are printed with 6 decimals)
proc near {a b {rel 1e-4}} { expr {abs($a - $b) <= 2e-6 + $rel * abs($b)} }

# factor from a spec unit (ns, fF) to a session unit suffix like 1ns or 1pF
proc unit_factor {from suffix} {
    set scale {1s 1 1ms 1e-3 1us 1e-6 1ns 1e-9 1ps 1e-12 1F 1 1mF 1e-3 1uF 1e-6 1nF 1e-9 1pF 1e-12 1fF 1e-15}
    set base {ns 1e-9 fF 1e-15}
    if {![dict exists $scale $suffix]} { return "" }
    return [expr {[dict get $base $from] / [dict get $scale $suffix]}]
}

# T (C) and V (V) that a corner name such as ss_100C_1v60 stands for
proc corner_pvt {corner} {
    if {![regexp {^[a-z]+_(n?)(\d+)C_(\d+)v(\d+)$} $corner -> neg t vi vf]} { return {} }
    return [list [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}] "$vi.$vf"]
}

# net -> total capacitance in fF of a SPEF file, and its "// nemat rules:" line
proc read_spef {file} {
    set names {}; set caps {}; set rules ""; set cunit 1e-12
    if {![file exists $file]} { return [list {} ""] }
    set fh [open $file r]
    while {[gets $fh line] >= 0} {
        regexp {^// nemat rules: (\S+)} $line -> rules
        if {[regexp {^\*C_UNIT (\S+) (PF|FF)} $line -> n u]} { set cunit [expr {$n * ($u eq "PF" ? 1e-12 : 1e-15)}] }
        if {[regexp {^\*(\d+) (\S+)$} $line -> idx name]} { dict set names *$idx [string map {\\ ""} $name] }
        if {[regexp {^\*D_NET (\S+) (\S+)} $line -> ref cap]} {
            dict set caps [expr {[dict exists $names $ref] ? [dict get $names $ref] : $ref}] [expr {$cap * $cunit / 1e-15}]
        }
    }
    close $fh
    return [list $caps $rules]
}

# derates in a write_sdc text: {cell_delay|net_delay|cell_check early|late} -> value
proc sdc_derates {lines} {
    set d {}
    foreach l $lines {
        if {![regexp {^set_timing_derate\s+(.*)$} $l -> rest]} continue
        set kinds {}; set el {}; set value ""; set other {}
        foreach w [words $rest] {
            switch -- $w {
                -cell_delay - -net_delay - -cell_check { lappend kinds [string range $w 1 end] }
                -early - -late { set el [string range $w 1 end] }
                default { if {[string is double -strict $w]} { set value $w } else { lappend other $w } }
            }
        }
        if {![llength $kinds]} { set kinds {cell_delay net_delay} }
        foreach k $kinds { dict set d "$k $el[join $other {}]" $value }
    }
    return $d
}

# every way the constraints and corners in use differ from the spec
proc spec_problems {spec dir} {
    set p {}
    set inuse [lmap l [split [slurp $dir/inuse.txt] \n] {expr {[llength $l] ? $l : [continue]}}]
    set sdc [lmap l [split [slurp $dir/applied.sdc] \n] {
        set l [string trim $l]; expr {$l eq "" || [string index $l 0] eq "#" ? [continue] : $l}
    }]
    if {![llength $inuse] || ![llength $sdc]} { return [list "no readback in $dir"] }
    set units {}; set ports {}
    foreach r $inuse {
        if {[lindex $r 0] eq "unit"} { dict set units [lindex $r 1] [lindex $r 2] }
        if {[lindex $r 0] eq "port"} { dict set ports [lindex $r 1] [lindex $r 2] }
    }
    set tf [unit_factor ns [dict get $units time]]
    set cf [unit_factor fF [dict get $units capacitance]]
    if {$tf eq "" || $cf eq ""} { return [list "unknown session units $units"] }

    # clock
    set clk [dict get $spec clock]
    set period [expr {[dict get $clk period_ns] * $tf}]
    set clocks [lmap l $sdc {expr {[string match create_clock* $l] ? $l : [continue]}}]
    if {[llength $clocks] != 1
        || ![regexp {create_clock -name (\S+) -period ([0-9.]+) \[get_ports \{([^\}]+)\}\]$} [lindex $clocks 0] -> name per port]
        || $name ne [dict get $clk name] || $port ne [dict get $clk port] || ![near $per $period]} {
        lappend p "clock in use '$clocks', spec: [dict get $clk name] on [dict get $clk port] at $period"
    }
    if {[lsearch -glob $sdc "set_propagated_clock*[dict get $clk name]*"] < 0} { lappend p "clock not propagated" }

    # I/O delays and loads, port by port
    set io [expr {[dict get $spec io_delay_fraction] * $period}]
    set load [expr {[dict get $spec output_load_ff] * $cf}]
    foreach {cmd dir want} [list set_input_delay input $io set_output_delay output $io set_load output $load] {
        set got {}
        foreach l $sdc {
            if {[lindex [words $l] 0] ne $cmd} continue
            if {![regexp {\[get_ports \{([^\}]+)\}\]$} $l -> port]} { lappend p "$cmd not on a port: $l"; continue }
            dict lappend got $port $l
        }
        dict for {port d} $ports {
            set expect [expr {$d eq $dir && !($cmd ne "set_load" && $port eq [dict get $clk port])}]
            set lines [expr {[dict exists $got $port] ? [dict get $got $port] : {}}]
            if {!$expect} {
                if {[llength $lines]} { lappend p "$cmd on $port, not in the spec" }
                continue
            }
            if {[llength $lines] != 1} { lappend p "$cmd on $port: [llength $lines] settings"; continue }
            set l [lindex $lines 0]
            set value [lindex [lmap w [lrange [words $l] 1 end] {expr {[string is double -strict $w] ? $w : [continue]}}] 0]
            set flags [lmap w [words $l] {expr {$w in {-min -max -rise -fall} ? $w : [continue]}}]
            if {$value eq "" || ![near $value $want] || [llength $flags]} {
                lappend p "$cmd on $port is '$l', spec $want"
            }
        }
    }

    # derates
    set want {}
    set der [dict get $spec derate]
    foreach k [dict get $der on] {
        dict set want "$k early" [dict get $der early]
        dict set want "$k late" [dict get $der late]
    }
    set got [sdc_derates $sdc]
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
        lappend p "derates in use on {[dict keys $got]}, spec on {[dict keys $want]}"
    } else {
        dict for {k v} $want {
            if {![near [dict get $got $k] $v]} { lappend p "derate $k [dict get $got $k], spec $v" }
        }
    }

    # limits on the design
    foreach {cmd want} [list set_max_transition [expr {[dict get $spec max_transition_ns] * $tf}] \
                              set_max_fanout [dict get $spec max_fanout]] {
        set lines [lmap l $sdc {expr {[lindex [words $l] 0] eq $cmd ? $l : [continue]}}]
        if {[llength $lines] != 1 || ![regexp {^\S+ ([0-9.]+) \[current_design\]$} [lindex $lines 0] -> v]
            || ![near $v $want]} {
            lappend p "$cmd in use '$lines', spec $want on the design"
        }
    }

    # nothing else constrains the design
    set known {current_design create_clock set_propagated_clock set_input_delay set_output_delay
               set_load set_timing_derate set_max_transition set_max_fanout}
    foreach l $sdc {
        if {[lindex [words $l] 0] ni $known} { lappend p "constraint not in the spec: $l" }
    }

    # corners: Liberty PVT, SPEF and its RC rules, the wire capacitance per net
    set corners [lmap r $inuse {expr {[lindex $r 0] eq "corner" ? [lindex $r 1] : [continue]}}]
    if {$corners ne [dict keys [dict get $spec corners]]} {
        lappend p "corners in use {$corners}, spec {[dict keys [dict get $spec corners]]}"
        return $p
    }
    set total {}; set spefcaps {}; set pvtseen {}; set seen {}
    foreach r $inuse {
        switch -- [lindex $r 0] {
            corner {
                set c [lindex $r 1]
                set spef [dict get [lrange $r 2 end] spef]
                lassign [read_spef $spef] caps rules
                dict set spefcaps $c $caps
                if {$rules ne [dict get $spec corners $c]} {
                    lappend p "$c used a SPEF extracted with '$rules', spec [dict get $spec corners $c]"
                }
                set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$c.lib]
                if {[lindex [dict get [lrange $r 2 end] liberty] 0] ne $kit} { lappend p "$c did not read $kit first" }
            }
            pvt {
                lassign $r - c master inst pp v t
                lassign [corner_pvt $c] tc vc
                dict set pvtseen $c $master 1
                if {$tc eq "" || ![near $t $tc] || ![near $v $vc]} {
                    lappend p "$master at $c is timed at ${v} V ${t} C, the corner is ${vc} V ${tc} C"
                }
            }
            wirecap {
                lassign $r - c net cmin cmax
                dict set seen $c $net $cmax
                if {![dict exists $total $c]} { dict set total $c 0.0 }
                dict set total $c [expr {[dict get $total $c] + $cmax}]
            }
        }
    }
    foreach c $corners {
        foreach cell $::cells {
            if {![dict exists $pvtseen $c $cell]} { lappend p "$cell not timed at $c" }
        }
        set caps [dict get $spefcaps $c]
        set bad 0
        dict for {net cap} $caps {
            if {![dict exists $seen $c $net] || ![near [dict get $seen $c $net] [expr {$cap * $cf}] 2e-3]} {
                incr bad
            }
        }
        if {![dict size $caps] || $bad} {
            lappend p "$c: $bad of [dict size $caps] nets' wire capacitance differ from its SPEF"
        }
    }
    # a corner with rules giving more capacitance must see more wire capacitance
    set rank {min 0 nom 1 max 2}
    foreach a $corners {
        foreach b $corners {
            regexp {\.(min|nom|max)\.} [dict get $spec corners $a] -> ra
            regexp {\.(min|nom|max)\.} [dict get $spec corners $b] -> rb
            if {[dict get $rank $ra] > [dict get $rank $rb] && [dict get $total $a] <= [dict get $total $b]} {
                lappend p "$a ($ra rules) sees [dict get $total $a] of wire capacitance, not more than $b ($rb) [dict get $total $b]"
            }
        }
    }
    return $p
}

# run block_sta.tcl into faults/spec_<name>; returns its folder (a failed
# run is judged by the case, from what the folder lacks)
proc run_sta {name sdc extra spefdir} {
    set dir $::root/$::run/faults/spec_$name
    block_sta $dir $sdc $extra $spefdir
    return $dir
}

# a copy of the block's SDC with one regsub applied (exactly once)
proc sdc_copy {name pattern replacement} {
    set t [slurp $::root/block/$::top/constraint.sdc]
    if {[regsub $pattern $t $replacement t] != 1} { return "" }
    set f $::root/$::run/faults/spec_$name.sdc
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}

need $run/sta/signoff/inuse.txt
set p [spec_problems $spec $::root/$run/sta/signoff]
check "spec: the SDC, derates, limits and corner-RC pairs in use equal block/$top/spec.tcl" \
    [expr {![llength $p]}] [join [lrange $p 0 3] "; "] $run/sta/signoff

# faults: each copy must be caught, by the item it changes
file mkdir $::root/$run/faults
set sdc $::root/block/$top/constraint.sdc
set spefdir $::root/$run/spef
set swapdir $::root/$run/faults/spec_swapped_spef
file delete -force $swapdir; file mkdir $swapdir
lassign [dict keys [dict get $spec corners]] c1 c2
file copy $spefdir/$top.$c1.spef $swapdir/$top.$c2.spef
file copy $spefdir/$top.$c2.spef $swapdir/$top.$c1.spef

# the spec's load (pF) and I/O delay (ns) as the SDC writes them, and each
# one step off
set load [format %.3f [expr {[dict get $spec output_load_ff] / 1000.0}]]
set io [format %.3f [expr {[dict get $spec io_delay_fraction] * [dict get $spec clock period_ns]}]]
set load_off [format %.3f [expr {$load + 0.001}]]
set io_off [format %.3f [expr {$io + 0.01}]]
foreach {name what sdcfile extra sdir pattern} [list \
    load "an SDC copy with [format %g [expr {$load_off * 1000}]] fF loads" [sdc_copy load "(set_load\\s+)[string map {. \\.} $load]" "\\1$load_off"] "" $spefdir "set_load on*" \
    input "an SDC copy with $io_off ns input delays" [sdc_copy input "(set_input_delay\\s+)[string map {. \\.} $io]" "\\1$io_off"] "" $spefdir "set_input_delay on*" \
    derate "a late cell derate of 1.04" $sdc "set_timing_derate -late -cell_delay 1.04" $spefdir "derate cell_delay late*" \
    swapped "the corners' SPEF swapped" $sdc "" $swapdir "*SPEF extracted with*"] {
    if {$sdcfile eq ""} { fail "spec fault: $what" "could not make the copy" block/$top/constraint.sdc; continue }
    set dir [run_sta $name $sdcfile $extra $sdir]
    set p [spec_problems $spec $dir]
    check "spec fault: $what is caught" [expr {[lsearch -glob $p $pattern] >= 0}] \
        "not reported as '$pattern': [join [lrange $p 0 2] {; }]" $run/faults/spec_$name
}
done

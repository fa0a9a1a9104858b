# 62: for every template of the Makefile's TEMPLATES, the Verilog models
# (lib/<T>/nemat_<T>.v, and the regenerated build/<T>/lib/nemat_<T>.v) carry
# specify delays equal to the tt Liberty's cell_rise and cell_fall at the
# grid point their comment states, rounded as the writer rounds (format
# %.3f, the 1 ps of their timescale), with the Liberty's timing sense; and
# in Icarus each model gives its Liberty function
# for every input state and the specify delays (in integer ps) on every arc,
# without and with USE_POWER_PINS (power off gives x).
# Under USE_POWER_PINS each module's ports are in the kit's order, as the
# kit model (sky130_fd_sc_hd.v) of the cell its description names: the whole
# port list where the kit cell has the same pins, else our signal ports then
# the kit's power tail (VPWR, VGND, VPB, VNB); and an Icarus testbench that
# connects every module by position in that order (VPWR=1 VGND=0 VPB=1
# VNB=0) sees the function for every input state.
# Faults on copies of the regenerated row model (they test the checks
# themselves): a copy with one delay changed by 1 ps must fail; a copy with
# VGND before VPWR must fail the order check and the positional testbench.
source [file join [file dirname [info script]] .. lib testlib.tcl]
lappend auto_path [file join $::root tcl]
package require nemat

set faults [file join $::root build tests 1-central 62_verilog_specify]
file mkdir $faults

# modules of a Verilog file: dict module -> {slew load corner arcs}, arcs a
# list of {pin sign out rise fall}; slew, load in ns, pF from the comment
proc modules {vfile} {
    set fh [open $vfile]; set text [read $fh]; close $fh
    set out [dict create]
    foreach {all name body} [regexp -all -inline {module\s+(\w+)\s*\((.*?)endmodule} $text] {
        set m [dict create arcs {}]
        if {[regexp {from the (\S+) Liberty at ([0-9.]+) ps / ([0-9.]+) fF} $body -> c s l]} {
            dict set m corner $c; dict set m slew [expr {$s / 1000.0}]; dict set m load [expr {$l / 1000.0}]
        }
        foreach {x pin sign o r f} [regexp -all -inline {\((\w+)\s*([+-])=>\s*(\w+)\)\s*=\s*\(\s*([0-9.]+)\s*,\s*([0-9.]+)\s*\)} $body] {
            dict lappend m arcs [list $pin $sign $o $r $f]
        }
        dict set out $name $m
    }
    return $out
}

# Liberty entries of one file as a dict path -> value
proc libflat {lib} { return [dict create {*}[nemat::liberty::flat [nemat::liberty::parse $lib]]] }

# value of a cell's timing table at an exact grid point
proc lib_at {flat cell out pin table slew load} {
    set re "/cell\\($cell\\)/pin\\($out\\)/timing\\(related_pin=$pin\\)/$table\\(\[^/\]*\\)/values\\\[0\\\]\\\[0\\\]\$"
    set pre [lsearch -inline -regexp [dict keys $flat] $re]
    if {$pre eq ""} { return "" }
    set pre [string range $pre 0 [string last /values $pre]]
    set i -1; set j -1
    for {set k 0} {[dict exists $flat "${pre}index_1\[0\]\[$k\]"]} {incr k} {
        if {abs([dict get $flat "${pre}index_1\[0\]\[$k\]"] - $slew) < 1e-9} { set i $k }
    }
    for {set k 0} {[dict exists $flat "${pre}index_2\[0\]\[$k\]"]} {incr k} {
        if {abs([dict get $flat "${pre}index_2\[0\]\[$k\]"] - $load) < 1e-9} { set j $k }
    }
    if {$i < 0 || $j < 0} { return "" }
    return [dict get $flat "${pre}values\[$i\]\[$j\]"]
}

# differences of a Verilog file's specify delays from a Liberty file
proc compare {vfile lib} {
    set flat [libflat $lib]
    set msgs {}
    set cells [lsort -unique [lmap k [dict keys $flat] {expr {[regexp {/cell\(([^)]+)\)/} $k -> c] ? $c : [continue]}}]]
    set mods [modules $vfile]
    foreach c $cells { if {![dict exists $mods $c]} { lappend msgs "no module $c" } }
    dict for {name m} $mods {
        if {![dict exists $m slew]} { lappend msgs "$name: no stated grid point"; continue }
        if {[dict get $m corner] ne [dict get $flat [lsearch -inline -glob [dict keys $flat] */default_operating_conditions]]} {
            lappend msgs "$name: delays said to come from [dict get $m corner]"
        }
        set pins [lsort -unique [lmap k [dict keys $flat] {expr {[regexp "/cell\\($name\\)/pin\\((\\w+)\\)/timing\\(related_pin=(\\w+)\\)" $k -> o p] ? "$p $o" : [continue]}}]]
        if {[llength $pins] != [llength [dict get $m arcs]]} { lappend msgs "$name: [llength [dict get $m arcs]] specify paths, Liberty has [llength $pins] arcs" }
        foreach a [dict get $m arcs] {
            lassign $a pin sign out r f
            set sense [dict get $flat [lsearch -inline -glob [dict keys $flat] "*/cell($name)/pin($out)/timing(related_pin=$pin)/timing_sense"]]
            if {($sense eq "negative_unate") != ($sign eq "-")} { lappend msgs "$name $pin: specify $sign=> but Liberty $sense" }
            foreach {t v} [list cell_rise $r cell_fall $f] {
                set lv [lib_at $flat $name $out $pin $t [dict get $m slew] [dict get $m load]]
                if {$lv eq ""} { lappend msgs "$name $pin $t: no Liberty value at the stated point"; continue }
                if {[format %.3f $lv] ne $v} { lappend msgs "$name $pin $t: specify $v, Liberty $lv ([format %.3f $lv] to the writer's 1 ps)" }
            }
        }
    }
    return $msgs
}

# an Icarus testbench of every module: truth table and arc delays; its files
# named by tag; returns the lines it prints (or an error)
proc icarus {vfile lib power tag} {
    set flat [libflat $lib]
    set tb [list "`timescale 1ns / 1ps" "module tb;" "realtime t0;"]
    set body {}
    dict for {name m} [modules $vfile] {
        set out [lindex [dict get $m arcs] 0 2]
        set fn [dict get $flat [lsearch -inline -glob [dict keys $flat] "*/cell($name)/pin($out)/function"]]
        set ins [lsort -unique [lmap k [dict keys $flat] {expr {[regexp "/cell\\($name\\)/pin\\((\\w+)\\)/direction" $k -> p] && [dict get $flat $k] eq "input" ? $p : [continue]}}]]
        set conn [lmap p $ins {string cat ".$p\(${name}_$p)"}]
        lappend tb "reg [join [lmap p $ins {string cat ${name}_$p}] ,]; wire ${name}_$out; reg ${name}_pwr;"
        if {$power} { lappend conn ".VPWR(${name}_pwr)" ".VGND(1'b0)" ".VPB(${name}_pwr)" ".VNB(1'b0)" }
        lappend tb "$name u_$name (.$out\(${name}_$out), [join $conn ,]);"
        lappend body "${name}_pwr = 1;"
        foreach s [nemat::spice::states $ins] {
            dict for {p v} $s { lappend body "${name}_$p = $v;" }
            lappend body "#5 \$display(\"@tt $name [join [dict values $s] {}] %b [nemat::spice::fn_eval $fn $s]\", ${name}_$out);"
        }
        dict for {pin arc} [nemat::spice::arcs $fn $ins] {
            dict for {p v} [dict get $arc side] { lappend body "${name}_$p = $v;" }
            foreach v {0 1 0} {
                lappend body "${name}_$pin = $v; #5;" "t0 = \$realtime; ${name}_$pin = [expr {!$v}];" \
                    "@(${name}_$out) \$display(\"@arc $name $pin %b %0.4f\", ${name}_$out, \$realtime - t0); #5;"
            }
        }
        if {$power} { lappend body "${name}_pwr = 0; #5 \$display(\"@off $name %b\", ${name}_$out);" }
    }
    lappend tb "initial begin" {*}$body "\$finish;" "end" "endmodule"
    set tbf [file join $::faults tb_${tag}_[expr {$power ? "pp" : "np"}].v]
    set fh [open $tbf w]; puts $fh [join $tb \n]; close $fh
    set opts [expr {$power ? {-DUSE_POWER_PINS} : {}}]
    set vvp [file rootname $tbf].vvp
    exec iverilog -gspecify {*}$opts -o $vvp $vfile $tbf 2>@1
    return [split [exec vvp -n $vvp 2>@1] \n]
}

# what an Icarus run shows wrong: truth table, delays, power-off output
proc icarus_check {vfile lib power tag} {
    if {[catch {icarus $vfile $lib $power $tag} lines]} { return [list "iverilog: [lindex [split $lines \n] 0]"] }
    set mods [modules $vfile]; set msgs {}; set narcs 0
    foreach l $lines {
        if {[regexp {^@tt (\S+) (\S+) (\S+) (\S+)} $l -> m s got want] && $got ne $want} {
            lappend msgs "$m state $s: X=$got, function gives $want"
        } elseif {[regexp {^@arc (\S+) (\S+) (\S) (\S+)} $l -> m pin x t]} {
            incr narcs
            set a [lsearch -inline -index 0 [dict get $mods $m arcs] $pin]
            set want [lindex $a [expr {$x eq "1" ? 3 : 4}]]
            if {$want eq "" || round($t * 1000) != round($want * 1000)} { lappend msgs "$m $pin output $x after $t ns, specify $want" }
        } elseif {[regexp {^@off (\S+) (\S)} $l -> m x] && $x ne "x"} {
            lappend msgs "$m with VPWR=0 gives $x, not x"
        }
    }
    set want 0
    dict for {m d} $mods { incr want [expr {3 * [llength [dict get $d arcs]]}] }
    if {$narcs != $want} { lappend msgs "$narcs arc edges simulated, $want expected" }
    return $msgs
}

# a Verilog file as Icarus's preprocessor gives it with USE_POWER_PINS defined
proc powered {vfile} {
    set out [file join $::faults pp_[file tail $vfile]]
    exec iverilog -E -DUSE_POWER_PINS -o $out $vfile 2>@1
    set fh [open $out]; set text [read $fh]; close $fh
    return $text
}

# port list of a module in preprocessed Verilog text, or "" if no such module
proc port_list {text module} {
    if {![regexp "\\mmodule\\s+$module\\s*\\((\[^;\]*)\\)\\s*;" $text -> pl]} { return "" }
    regsub -all {//[^\n]*|/\*.*?\*/} $pl " " pl
    return [lmap p [split $pl ,] {expr {[string trim $p] eq "" ? [continue] : [string trim $p]}}]
}

# a kit cell's ports in the kit model under USE_POWER_PINS (the kit file
# preprocessed once)
proc kit_ports {kc} {
    if {![info exists ::kitv]} {
        set ::kitv [powered [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog sky130_fd_sc_hd.v]]
    }
    return [port_list $::kitv $kc]
}

# the port order a module must have: the kit's where the pins are the same,
# else its own signal ports then the kit's power tail
proc want_ports {ours kit} {
    if {[lsort $ours] eq [lsort $kit]} { return $kit }
    set sup {VPWR VGND VPB VNB}
    return [concat [lmap p $ours {expr {$p in $sup ? [continue] : $p}}] [lmap p $kit {expr {$p in $sup ? $p : [continue]}}]]
}

# each module of a template's Verilog file (under USE_POWER_PINS) with the kit
# cell its description names and the wanted port order: dict module ->
# {ports want kit}, or an error
proc port_orders {vfile template} {
    set text [powered $vfile]
    set cells [cells]; set out [dict create]
    foreach {- name} [regexp -all -inline {\mmodule\s+(\w+)} $text] {
        if {![regexp "^nemat_${template}__(.+)\$" $name -> d]} { error "$name: not a $template cell (nemat_${template}__<cell>)" }
        if {![dict exists $cells $d]} { error "$name: no description cells/$d.tcl" }
        set kc [dict get $cells $d kit]
        set kit [kit_ports $kc]
        if {![llength $kit]} { error "$name: kit model has no module $kc" }
        dict set out $name [dict create ports [port_list $text $name] want [want_ports [port_list $text $name] $kit] kit $kc]
    }
    return $out
}

# modules whose ports under USE_POWER_PINS are not in the kit's order
proc order_problems {vfile template} {
    if {[catch {port_orders $vfile $template} orders]} { return [list $orders] }
    set msgs {}
    dict for {name o} $orders {
        if {[dict get $o ports] ne [dict get $o want]} {
            lappend msgs "$name: ports {[dict get $o ports]}, kit order ([dict get $o kit]) {[dict get $o want]}"
        }
    }
    return $msgs
}

# an Icarus testbench (USE_POWER_PINS) connecting every module by position in
# the kit's port order, powered; returns the lines it prints (or an error)
proc icarus_positional {vfile lib tag template} {
    set flat [libflat $lib]
    set tb [list "`timescale 1ns / 1ps" "module tb;"]
    set body {}
    set power {VPWR 1'b1 VGND 1'b0 VPB 1'b1 VNB 1'b0}
    dict for {name o} [port_orders $vfile $template] {
        set ins {}; set conn {}
        foreach p [dict get $o want] {
            set dk [lsearch -inline -glob [dict keys $flat] "*/cell($name)/pin($p)/direction"]
            if {[dict exists $power $p]} { lappend conn [dict get $power $p]; continue }
            if {$dk eq ""} { error "$name: port $p is no pin of the Liberty" }
            if {[dict get $flat $dk] eq "input"} { lappend ins $p; lappend tb "reg ${name}_$p;" } else { set out $p; lappend tb "wire ${name}_$p;" }
            lappend conn ${name}_$p
        }
        lappend tb "$name u_$name ([join $conn {, }]);"
        set fn [dict get $flat [lsearch -inline -glob [dict keys $flat] "*/cell($name)/pin($out)/function"]]
        foreach st [nemat::spice::states $ins] {
            dict for {p v} $st { lappend body "${name}_$p = $v;" }
            lappend body "#5 \$display(\"@pos $name [join [dict values $st] {}] %b [nemat::spice::fn_eval $fn $st]\", ${name}_$out);"
        }
    }
    lappend tb "initial begin" {*}$body "\$finish;" "end" "endmodule"
    set tbf [file join $::faults tb_pos_$tag.v]
    set fh [open $tbf w]; puts $fh [join $tb \n]; close $fh
    set vvp [file rootname $tbf].vvp
    exec iverilog -DUSE_POWER_PINS -o $vvp $vfile $tbf 2>@1
    return [split [exec vvp -n $vvp 2>@1] \n]
}

# what the positional testbench shows wrong: states whose output is not the function
proc positional_check {vfile lib tag template} {
    if {[catch {icarus_positional $vfile $lib $tag $template} lines]} { return [list "positional testbench: [lindex [split $lines \n] 0]"] }
    set msgs {}; set n 0
    foreach l $lines {
        if {![regexp {^@pos (\S+) (\S+) (\S+) (\S+)} $l -> m s got want]} { continue }
        incr n
        if {$got ne $want} { lappend msgs "$m connected by position, state $s: output $got, function gives $want" }
    }
    if {!$n} { lappend msgs "positional testbench printed no state" }
    return $msgs
}

foreach t [make_var TEMPLATES] {
    set lib_c [file join $::root lib $t nemat_${t}__tt_025C_1v80.lib]
    set v_c [file join $::root lib $t nemat_$t.v]
    set lib_r [need build/$t/lib/nemat_${t}__tt_025C_1v80.lib]
    set v_r [need build/$t/lib/nemat_$t.v]
    foreach {tag v lib} [list committed $v_c $lib_c regenerated $v_r $lib_r] {
        if {![file exists $v] || ![file exists $lib]} { fail "$t $tag specify = Liberty" "missing $v or $lib" $v; continue }
        set msgs [compare $v $lib]
        check "$t $tag specify = tt Liberty at the stated point" [expr {![llength $msgs]}] [lindex $msgs 0] $v
    }
    foreach {tag v lib} [list committed $v_c $lib_c regenerated $v_r $lib_r] {
        if {![file exists $v] || ![file exists $lib]} { continue }
        set msgs [order_problems $v $t]
        check "$t $tag ports in the kit's order under USE_POWER_PINS" [expr {![llength $msgs]}] [lindex $msgs 0] $v
        set msgs [positional_check $v $lib ${t}_$tag $t]
        check "$t $tag icarus by position in the kit's order: function" [expr {![llength $msgs]}] [lindex $msgs 0] $v
    }
    foreach power {0 1} {
        set msgs [icarus_check $v_r $lib_r $power $t]
        check "$t icarus [expr {$power ? "with" : "without"}] USE_POWER_PINS: function and delays" [expr {![llength $msgs]}] [lindex $msgs 0] $v_r
    }
}

# the row model and tt Liberty, regenerated: the copies below damage them
set lib_r [need build/row/lib/nemat_row__tt_025C_1v80.lib]
set v_r [need build/row/lib/nemat_row.v]

# fault: one specify delay 1 ps longer
set fh [open $v_r]; set text [read $fh]; close $fh
set text0 $text
regexp {=\s*\(\s*([0-9.]+)\s*,} $text -> d
set copy [file join $faults one_delay_changed.v]
set fh [open $copy w]
puts -nonewline $fh [regsub {=\s*\(\s*[0-9.]+\s*,} $text "= ([format %.3f [expr {$d + 0.001}]],"]
close $fh
check "fault row delay changed by 1 ps fails" [expr {[llength [compare $copy $lib_r]] > 0}] "a changed specify delay passed" $copy

# gate: a Liberty delay at an exact half picosecond, written by the writer,
# passes (the writer's rounding, not a 0.5 ps tolerance)
set m [dict get [modules $v_r] [lindex [dict keys [modules $v_r]] 0]]
lassign [lindex [dict get $m arcs] 0] pin - out r
set cell [lindex [dict keys [modules $v_r]] 0]
set lv [lib_at [libflat $lib_r] $cell $out $pin cell_rise [dict get $m slew] [dict get $m load]]
set fh [open $lib_r]; set text [read $fh]; close $fh
set half [format %.10f [expr {$r + 0.0005}]]
set libcopy [file join $faults half_ps.lib]
if {[llength [regexp -all -inline -- [string map {. \\.} $lv] $text]] != 1} {
    fail "gate row half-ps Liberty delay passes" "the delay $lv is not unique in the text" $lib_r
} else {
    set fh [open $libcopy w]; puts -nonewline $fh [string map [list $lv $half] $text]; close $fh
    set vcopy [file join $faults half_ps.v]
    nemat::verilog::write $vcopy $libcopy [dict get $m slew] [dict get $m load]
    set msgs [concat [compare $vcopy $libcopy] [icarus_check $vcopy $libcopy 0 half_ps]]
    check "gate row half-ps Liberty delay ($half ns) passes" [expr {![llength $msgs]}] [lindex $msgs 0] $vcopy
}

# fault: the power ports in another order (VGND before VPWR)
set copy [file join $faults power_order.v]
set fh [open $copy w]; puts -nonewline $fh [string map {"VPWR, VGND," "VGND, VPWR,"} $text0]; close $fh
set msgs [order_problems $copy row]
check "fault row power ports out of the kit's order fails the order check" [expr {[lsearch -glob $msgs "*: ports {* VGND VPWR *}, kit order *"] >= 0}] "the copy passed: {$msgs}" $copy
set msgs [positional_check $copy $lib_r power_order row]
check "fault row power ports out of the kit's order gives x by position" [expr {[lsearch -glob $msgs "* connected by position, state *: output x, function gives *"] >= 0}] "the positional testbench saw no x: {$msgs}" $copy
done

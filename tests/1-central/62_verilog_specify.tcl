# 62: for every template of the Makefile's TEMPLATES, the Verilog models
# (lib/<T>/nemat_<T>.v, and the regenerated build/<T>/lib/nemat_<T>.v) carry
# specify delays equal to the tt Liberty's cell_rise and cell_fall at the
# grid point their comment states, rounded as the writer rounds (format
# %.3f, the 1 ps of their timescale), with the Liberty's timing sense: a
# unate arc one path (also where its group carries its state as `when`,
# cmpr42_1's COUT); a non-unate output (fa_1's SUM) one conditional path
# per state of the other inputs that lets the input switch it, each with the
# function's sense there and the delays of the Liberty group of that sense
# (every such state exactly once, and the state each group's `when` names
# among them). In Icarus each model gives its Liberty functions for every
# input state and every output, and the specify delays (in integer ps) on
# every arc in every state that sensitises it, without and with
# USE_POWER_PINS (power off gives x); with FUNCTIONAL defined (as the kit's
# models) no delay at all.
# Under USE_POWER_PINS each module's ports are in the kit's order, as the
# kit model (sky130_fd_sc_hd.v) of the cell its description names: the whole
# port list where the kit cell has the same pins, else our signal ports then
# the kit's power tail (VPWR, VGND, VPB, VNB); and an Icarus testbench that
# connects every module by position in that order (VPWR=1 VGND=0 VPB=1
# VNB=0) sees the functions for every input state.
# Faults on copies of the regenerated row model (they test the checks
# themselves): a copy with one delay changed by 1 ps must fail; a copy with
# VGND before VPWR must fail the order check and the positional testbench; a
# copy whose specify block is not guarded by FUNCTIONAL must show its delays
# under FUNCTIONAL; for a non-unate pair, a copy with one conditional path
# dropped, and one with a path's condition in another state, must fail.
source [file join [file dirname [info script]] .. lib testlib.tcl]
lappend auto_path [file join $::root tcl]
package require nemat

set faults [file join $::root build tests 1-central 62_verilog_specify]
file mkdir $faults

# the input state a Verilog condition "B == 1'b0 && CIN == 1'b1" names:
# dict pin -> bit, or an error
proc cond_state {cond} {
    set s [dict create]
    foreach t [regexp -all -inline {[^&]+} [string map {&& &} $cond]] {
        if {![regexp {^\s*\(?\s*(\w+)\s*==\s*1'b([01])\s*\)?\s*$} $t -> p b]} { error "condition '$cond' is not a conjunction of pin == 1'bN" }
        dict set s $p $b
    }
    return $s
}

# modules of a Verilog file: dict module -> {slew load corner arcs}, arcs a
# list of {pin sign out rise fall cond}; slew, load in ns, pF from the comment
proc modules {vfile} {
    set fh [open $vfile]; set text [read $fh]; close $fh
    set out [dict create]
    foreach {at nm} [regexp -all -inline -indices {\mmodule\s+(\w+)} $text] {
        set name [string range $text {*}$nm]
        set e [string first endmodule $text [lindex $at 1]]
        set body [string range $text [lindex $at 1]+1 [expr {$e < 0 ? "end" : $e - 1}]]
        set m [dict create arcs {}]
        if {[regexp {from the (\S+) Liberty at ([0-9.]+) ps / ([0-9.]+) fF} $body -> c s l]} {
            dict set m corner $c; dict set m slew [expr {$s / 1000.0}]; dict set m load [expr {$l / 1000.0}]
        }
        foreach line [split $body \n] {
            if {[regexp {^\s*(?:if\s*\((.*)\)\s*)?\((\w+)\s*([+-])=>\s*(\w+)\)\s*=\s*\(\s*([0-9.]+)\s*,\s*([0-9.]+)\s*\)\s*;} $line -> cond pin sign o r f]} {
                dict lappend m arcs [list $pin $sign $o $r $f $cond]
            }
        }
        dict set out $name $m
    }
    return $out
}

# Liberty entries of one file as a dict path -> value
proc libflat {lib} { return [dict create {*}[nemat::liberty::flat [nemat::liberty::parse $lib]]] }

# the cells of a Liberty file: dict cell -> {inputs outputs {out function
# ...} groups}, groups a list of {pin out sense when rise fall} at (slew, load)
proc libcells {lib slew load} {
    set out [dict create]
    foreach c [nemat::liberty::groups [lindex [nemat::liberty::parse $lib] 0 3] cell] {
        set ins {}; set outs {}; set gs {}
        foreach p [nemat::liberty::groups [lindex $c 3] pin] {
            set pn [lindex $p 2 0]; set b [lindex $p 3]
            if {[nemat::liberty::attr $b direction] eq "input"} { lappend ins $pn; continue }
            lappend outs $pn [nemat::liberty::attr $b function]
            foreach t [nemat::liberty::groups $b timing] {
                set tb [lindex $t 3]
                set rf {}
                foreach k {cell_rise cell_fall} {
                    if {[catch {nemat::liberty::value_at [lindex [nemat::liberty::groups $tb $k] 0] $slew $load $k} v]} { set v "" }
                    lappend rf $v
                }
                lappend gs [list [nemat::liberty::attr $tb related_pin] $pn [nemat::liberty::attr $tb timing_sense] [nemat::liberty::attr $tb when] {*}$rf]
            }
        }
        dict set out [lindex $c 2 0] [dict create inputs $ins outputs $outs groups $gs]
    }
    return $out
}

# the sensitising states of (pin, out) and the sense in each: list of {state sense}
proc sensitising {fn ins pin} {
    set l {}
    foreach s [nemat::spice::states [lsearch -all -inline -not -exact $ins $pin]] {
        set lo [nemat::spice::fn_eval $fn [dict replace $s $pin 0]]; set hi [nemat::spice::fn_eval $fn [dict replace $s $pin 1]]
        if {$lo != $hi} { lappend l [list $s [expr {$hi ? "positive_unate" : "negative_unate"}]] }
    }
    return $l
}

# differences of one module's specify paths from its Liberty cell
proc compare_cell {name m lc} {
    set msgs {}
    set ins [dict get $lc inputs]
    foreach {o fn} [dict get $lc outputs] {
        foreach pin $ins {
            set gs [lmap g [dict get $lc groups] {expr {[lindex $g 0] eq $pin && [lindex $g 1] eq $o ? $g : [continue]}}]
            set ps [lmap a [dict get $m arcs] {expr {[lindex $a 0] eq $pin && [lindex $a 2] eq $o ? $a : [continue]}}]
            if {![llength $gs]} { if {[llength $ps]} { lappend msgs "$name $pin->$o: specify paths, no Liberty group" }; continue }
            # a unate pair (one Liberty group, whether or not it carries the
            # state it was measured in) wants one unconditional path
            set cond [expr {[llength $gs] > 1}]
            if {!$cond} {
                lassign [lindex $gs 0] - - sense - r f
                if {[llength $ps] != 1 || [lindex $ps 0 5] ne ""} { lappend msgs "$name $pin->$o: [llength $ps] paths, a unate arc wants one unconditional path"; continue }
                lassign [lindex $ps 0] - sign - vr vf
                if {($sense eq "negative_unate") != ($sign eq "-")} { lappend msgs "$name $pin->$o: specify $sign=> but Liberty $sense" }
                foreach t {cell_rise cell_fall} lv [list $r $f] v [list $vr $vf] {
                    if {$lv eq ""} { lappend msgs "$name $pin->$o $t: no Liberty value at the stated point"; continue }
                    if {[format %.3f $lv] ne $v} { lappend msgs "$name $pin->$o $t: specify $v, Liberty $lv ([format %.3f $lv] to the writer's 1 ps)" }
                }
                continue
            }
            # a non-unate pair: one conditional path per sensitising state
            set want [sensitising $fn $ins $pin]
            set seen {}
            foreach a $ps {
                lassign $a - sign - vr vf c
                if {$c eq ""} { lappend msgs "$name $pin->$o: an unconditional path of a non-unate arc"; continue }
                if {[catch {cond_state $c} st]} { lappend msgs "$name $pin->$o: $st"; continue }
                set w [lsearch -inline -index 0 $want $st]
                if {$w eq ""} { lappend msgs "$name $pin->$o: path in state {$st}, which does not sensitise it"; continue }
                if {$st in $seen} { lappend msgs "$name $pin->$o: two paths in state {$st}" }
                lappend seen $st
                set sense [lindex $w 1]
                if {($sense eq "negative_unate") != ($sign eq "-")} { lappend msgs "$name $pin->$o in {$st}: specify $sign=> but the function is $sense there" }
                set g [lsearch -inline -index 2 $gs $sense]
                if {$g eq ""} { lappend msgs "$name $pin->$o: no $sense Liberty group"; continue }
                foreach t {cell_rise cell_fall} lv [lrange $g 4 5] v [list $vr $vf] {
                    if {$lv eq ""} { lappend msgs "$name $pin->$o $t: no Liberty value at the stated point"; continue }
                    if {[format %.3f $lv] ne $v} { lappend msgs "$name $pin->$o in {$st} $t: specify $v, Liberty $sense group $lv" }
                }
            }
            foreach w $want { if {[lindex $w 0] ni $seen} { lappend msgs "$name $pin->$o: no path in state {[lindex $w 0]}" } }
            foreach g $gs {
                if {[lindex $g 3] eq ""} { lappend msgs "$name $pin->$o: a [lindex $g 2] group without when beside another"; continue }
                set ws [lmap w $want {expr {[nemat::liberty::when [lindex $w 0]] eq [lindex $g 3] ? $w : [continue]}}]
                if {![llength $ws] || [lindex $ws 0 1] ne [lindex $g 2]} { lappend msgs "$name $pin->$o: group when '[lindex $g 3]' is no state of its sense [lindex $g 2]" }
            }
        }
    }
    return $msgs
}

# differences of a Verilog file's specify delays from a Liberty file
proc compare {vfile lib} {
    set mods [modules $vfile]
    set msgs {}
    set corner [dict get [libflat $lib] [lsearch -inline -glob [dict keys [libflat $lib]] */default_operating_conditions]]
    dict for {name m} $mods {
        if {![dict exists $m slew]} { lappend msgs "$name: no stated grid point"; continue }
        if {[dict get $m corner] ne $corner} { lappend msgs "$name: delays said to come from [dict get $m corner]" }
    }
    set m0 [lindex [dict values $mods] 0]
    if {![dict exists $m0 slew]} { return $msgs }
    set lcs [libcells $lib [dict get $m0 slew] [dict get $m0 load]]
    dict for {c lc} $lcs {
        if {![dict exists $mods $c]} { lappend msgs "no module $c"; continue }
        lappend msgs {*}[compare_cell $c [dict get $mods $c] $lc]
    }
    return $msgs
}

# the specify delay a module gives pin -> out in state s (from its paths):
# {rise fall}, or "" if none applies
proc path_delay {m pin out s} {
    foreach a [dict get $m arcs] {
        lassign $a p - o r f c
        if {$p ne $pin || $o ne $out} continue
        if {$c eq "" || [cond_state $c] eq [dict remove $s $pin]} { return [list $r $f] }
    }
    return ""
}

# an Icarus testbench of every module: truth table of every output, and
# every arc in every state that sensitises it; its files named by tag;
# defines: a list of -D options; returns the lines it prints (or an error)
proc icarus {vfile lib power tag {defines {}}} {
    set lcs [libcells $lib 0.1 0.01]
    set tb [list "`timescale 1ns / 1ps" "module tb;" "realtime t0;"]
    set body {}
    dict for {name m} [modules $vfile] {
        set lc [dict get $lcs $name]
        set ins [dict get $lc inputs]; set outs [dict keys [dict get $lc outputs]]
        set conn [concat [lmap p $ins {string cat ".$p\(${name}_$p)"}] [lmap o $outs {string cat ".$o\(${name}_$o)"}]]
        lappend tb "reg [join [lmap p $ins {string cat ${name}_$p}] ,]; wire [join [lmap o $outs {string cat ${name}_$o}] ,]; reg ${name}_pwr;"
        if {$power} { lappend conn ".VPWR(${name}_pwr)" ".VGND(1'b0)" ".VPB(${name}_pwr)" ".VNB(1'b0)" }
        lappend tb "$name u_$name ([join $conn ,]);"
        lappend body "${name}_pwr = 1;"
        set ov "{[join [lmap o $outs {string cat ${name}_$o}] ,]}"
        foreach s [nemat::spice::states $ins] {
            dict for {p v} $s { lappend body "${name}_$p = $v;" }
            lappend body "#5 \$display(\"@tt $name [join [dict values $s] {}] %b [join [lmap {o fn} [dict get $lc outputs] {nemat::spice::fn_eval $fn $s}] {}]\", $ov);"
        }
        foreach {o fn} [dict get $lc outputs] {
            foreach pin $ins {
                foreach w [sensitising $fn $ins $pin] {
                    set s [lindex $w 0]
                    dict for {p v} $s { lappend body "${name}_$p = $v;" }
                    foreach v {0 1 0} {
                        lappend body "${name}_$pin = $v; #5;" "t0 = \$realtime; ${name}_$pin = [expr {!$v}];" \
                            "@(${name}_$o) \$display(\"@arc $name $pin $o [join [dict values $s] {}] %b %0.4f\", ${name}_$o, \$realtime - t0); #5;"
                    }
                }
            }
        }
        if {$power} { lappend body "${name}_pwr = 0; #5 \$display(\"@off $name %b\", $ov);" }
    }
    lappend tb "initial begin" {*}$body "\$finish;" "end" "endmodule"
    set tbf [file join $::faults tb_${tag}_[expr {$power ? "pp" : "np"}].v]
    set fh [open $tbf w]; puts $fh [join $tb \n]; close $fh
    set opts [concat [expr {$power ? {-DUSE_POWER_PINS} : {}}] $defines]
    set vvp [file rootname $tbf].vvp
    exec iverilog -gspecify {*}$opts -o $vvp $vfile $tbf 2>@1
    return [split [exec vvp -n $vvp 2>@1] \n]
}

# what an Icarus run shows wrong: truth table, delays (none with
# FUNCTIONAL), power-off outputs
proc icarus_check {vfile lib power tag {functional 0}} {
    set defs [expr {$functional ? {-DFUNCTIONAL} : {}}]
    if {[catch {icarus $vfile $lib $power $tag $defs} lines]} { return [list "iverilog: [lindex [split $lines \n] 0]"] }
    set mods [modules $vfile]; set lcs [libcells $lib 0.1 0.01]; set msgs {}; set narcs 0
    foreach l $lines {
        if {[regexp {^@tt (\S+) (\S+) (\S+) (\S+)} $l -> m s got want] && $got ne $want} {
            lappend msgs "$m state $s: outputs $got, functions give $want"
        } elseif {[regexp {^@arc (\S+) (\S+) (\S+) (\S+) (\S) (\S+)} $l -> m pin o bits x t]} {
            incr narcs
            set ins [lsearch -all -inline -not -exact [dict get $lcs $m inputs] $pin]
            set s [dict create {*}[concat {*}[lmap p $ins b [split $bits ""] {list $p $b}]]]
            set d [path_delay [dict get $mods $m] $pin $o $s]
            set want [expr {$functional ? 0 : [lindex $d [expr {$x eq "1" ? 0 : 1}]]}]
            if {$want eq "" || round($t * 1000) != round($want * 1000)} { lappend msgs "$m $pin->$o in $bits: output $x after $t ns, [expr {$functional ? "FUNCTIONAL wants 0" : "specify $want"}]" }
        } elseif {[regexp {^@off (\S+) (\S+)} $l -> m x] && ![regexp {^x+$} $x]} {
            lappend msgs "$m with VPWR=0 gives $x, not x"
        }
    }
    set want 0
    dict for {c lc} $lcs {
        foreach {o fn} [dict get $lc outputs] { foreach pin [dict get $lc inputs] { incr want [expr {3 * [llength [sensitising $fn [dict get $lc inputs] $pin]]}] } }
    }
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
        set ins {}; set conn {}; set outs {}
        foreach p [dict get $o want] {
            set dk [lsearch -inline -glob [dict keys $flat] "*/cell($name)/pin($p)/direction"]
            if {[dict exists $power $p]} { lappend conn [dict get $power $p]; continue }
            if {$dk eq ""} { error "$name: port $p is no pin of the Liberty" }
            if {[dict get $flat $dk] eq "input"} { lappend ins $p; lappend tb "reg ${name}_$p;" } else { lappend outs $p; lappend tb "wire ${name}_$p;" }
            lappend conn ${name}_$p
        }
        lappend tb "$name u_$name ([join $conn {, }]);"
        set fns [lmap out $outs {dict get $flat [lsearch -inline -glob [dict keys $flat] "*/cell($name)/pin($out)/function"]}]
        foreach st [nemat::spice::states $ins] {
            dict for {p v} $st { lappend body "${name}_$p = $v;" }
            lappend body "#5 \$display(\"@pos $name [join [dict values $st] {}] %b [join [lmap fn $fns {nemat::spice::fn_eval $fn $st}] {}]\", {[join [lmap out $outs {string cat ${name}_$out}] ,]});"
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
        check "$t icarus [expr {$power ? "with" : "without"}] USE_POWER_PINS: functions and delays in every sensitising state" [expr {![llength $msgs]}] [lindex $msgs 0] $v_r
    }
    set msgs [icarus_check $v_r $lib_r 0 ${t}_functional 1]
    check "$t icarus with FUNCTIONAL: functions, no specify delay" [expr {![llength $msgs]}] [lindex $msgs 0] $v_r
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

# fault: the specify block not guarded by FUNCTIONAL shows its delays under FUNCTIONAL
set copy [file join $faults unguarded.v]
set fh [open $copy w]; puts -nonewline $fh [string map {"`ifndef FUNCTIONAL\n    specify" "`ifndef NOT_FUNCTIONAL\n    specify"} $text0]; close $fh
set msgs [icarus_check $copy $lib_r 0 unguarded 1]
check "fault row specify not dropped by FUNCTIONAL shows delays" [expr {[lsearch -glob $msgs "* after * ns, FUNCTIONAL wants 0"] >= 0}] "the unguarded copy gave no delay under FUNCTIONAL: {[lrange $msgs 0 1]}" $copy

# faults of a non-unate pair (the first module with conditional paths): one
# path dropped, one path's condition moved to another state
set cm ""
dict for {name m} [modules $v_r] {
    set ca [lmap a [dict get $m arcs] {expr {[lindex $a 5] ne "" ? $a : [continue]}}]
    if {[llength $ca] && $cm eq ""} { set cm $name; set carc [lindex $ca 0] }
}
if {$cm eq ""} {
    ok "row has no non-unate arc: no conditional path to damage"
} else {
    set line [lsearch -inline -regexp [split $text0 \n] "^\\s*if \\([string map {( \\( ) \\) . \\.} [lindex $carc 5]]\\) \\([lindex $carc 0] "]
    set copy [file join $faults path_dropped.v]
    set fh [open $copy w]; puts -nonewline $fh [string map [list $line\n ""] $text0]; close $fh
    set msgs [compare $copy $lib_r]
    check "fault row $cm conditional path dropped fails" [expr {[lsearch -glob $msgs "*: no path in state *"] >= 0}] "the copy passed: {$msgs}" $copy
    set st [cond_state [lindex $carc 5]]
    set p1 [lindex [dict keys $st] 0]
    set moved [string map [list "$p1 == 1'b[dict get $st $p1]" "$p1 == 1'b[expr {![dict get $st $p1]}]"] $line]
    set copy [file join $faults path_moved.v]
    set fh [open $copy w]; puts -nonewline $fh [string map [list $line $moved] $text0]; close $fh
    set msgs [compare $copy $lib_r]
    check "fault row $cm path condition moved to another state fails" [expr {[llength $msgs] > 0}] "the copy passed" $copy
}

# gate: a Liberty delay at an exact half picosecond, written by the writer,
# passes (the writer's rounding, not a 0.5 ps tolerance)
set m [dict get [modules $v_r] [lindex [dict keys [modules $v_r]] 0]]
lassign [lindex [dict get $m arcs] 0] pin - out r
set cell [lindex [dict keys [modules $v_r]] 0]
set g [lsearch -inline -index 0 [lmap g [dict get [libcells $lib_r [dict get $m slew] [dict get $m load]] $cell groups] {expr {[lindex $g 1] eq $out ? $g : [continue]}}] $pin]
set lv [lindex $g 4]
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

# 63: the form of each committed Liberty file of every template of the
# Makefile's TEMPLATES, at every corner of its CORNERS
# (lib/<T>/nemat_<T>__<corner>.lib):
# - no N/A anywhere;
# - every timing and output power table is full 3x3 on the grid of the
#   requirements (input slew 10, 100, 1000 ps; load 0.5, 10, 100 fF), every
#   input pin power table full 1x3 on the slews, every value a number;
# - every input pin has rise and fall capacitance >= 0.5 fF (the limit: 0.5 fF
#   passes, 0.49 fF fails), rise and fall differ (a full-swing charge method
#   would make them equal), and capacitance is their mean;
# - one leakage_power per input state, cell_leakage_power their mean;
# - per output and input, the timing groups the function gives: a unate pair
#   one group of its sense (and2b_1: A_N negative, B positive), a non-unate
#   pair (fa_1's SUM) one positive_unate and one negative_unate group, each
#   with `when` and `sdf_cond` of the state of the other inputs that
#   measures it (nemat::spice::arcs: each output and sense in one state, the
#   outputs an edge moves there all measured in it; a unate group also
#   carries its state where it is not the first that switches its output);
#   an internal_power group for each timing group (same related pin and when);
# - a cell_footprint of our own (the cell name less its drive, no kit name);
# - units, thresholds and operating conditions as the kit's Liberty of the
#   same corner, and the cell, pin and timing groups hold the same attributes
#   as the kit's cell its description names (cells/<cell>.tcl `kit`, through
#   `cells`; never a name made from our cell's name): an output pin as the
#   kit's output of its name (else the kit's first), a non-unate group as
#   the kit's timing group plus when and sdf_cond.
# Gate cases on damaged copies of the committed row tt file (they test the
# checks themselves): the cell renamed nemat_row__and2_1 (a kit cell's name,
# but no description) fails; a capacitance of 0.49 fF fails and one of
# exactly 0.5 fF passes (rise and fall), an N/A fails, a table row one value
# short fails, a flipped timing sense fails, the kit's footprint fails; and
# where the file has a non-unate pair: a group's when moved to another state
# fails, a group without its sdf_cond fails.
source [file join [file dirname [info script]] .. lib testlib.tcl]
lappend auto_path [file join $::root tcl]
package require nemat

set corners [make_var CORNERS]
set slews {0.01 0.1 1.0}
set loads {0.0005 0.01 0.1}
set capmin 0.0005
set faults [file join $::root build tests 1-central 63_liberty_form]
set ::cells [cells]
file mkdir $faults

# statements of a group body with a given name
proc all {body name} { return [lsearch -all -inline -index 1 $body $name] }

# value of the first simple or complex attribute of that name in a body
proc attr {body name} { return [lindex [lsearch -inline -index 1 $body $name] 2] }

# numbers of a complex attribute (index or values) as rows of numbers
proc rows {body name} { return [lmap r [attr $body $name] {lmap v [split $r ,] {string trim $v}}] }

# the kit Liberty's header at a corner, parsed
proc kit_head {corner} {
    set text [kit_lib_text $corner]
    set i [string first "\n    cell (" $text]
    set k 0
    return [lindex [nemat::liberty::statements [nemat::liberty::tokens "[string range $text 0 $i]\}"] k] 0 3]
}

# the kit cell a template's Liberty cell is compared with: the one its
# description names (`cells`), found from our cell name less nemat_<T>__
proc kit_name {template cn} {
    if {![regexp "^nemat_${template}__(.+)\$" $cn -> d]} { error "$cn: not a $template cell (nemat_${template}__<cell>)" }
    if {![dict exists $::cells $d]} { error "$cn: no description cells/$d.tcl" }
    return [dict get $::cells $d kit]
}

# one table: index rows as the grid (n, m) wants, values full of numbers
proc table_problems {t want1 want2 what} {
    set body [lindex $t 3]; set p {}
    set i1 [lindex [rows $body index_1] 0]
    if {[llength $i1] != [llength $want1] || [lmap v $i1 {expr {double($v)}}] ne [lmap v $want1 {expr {double($v)}}]} {
        lappend p "$what: index_1 {$i1}"
    }
    if {$want2 ne ""} {
        set i2 [lindex [rows $body index_2] 0]
        if {[lmap v $i2 {expr {double($v)}}] ne [lmap v $want2 {expr {double($v)}}]} { lappend p "$what: index_2 {$i2}" }
    }
    set vals [rows $body values]
    set nr [expr {$want2 eq "" ? 1 : [llength $want1]}]
    set nc [expr {$want2 eq "" ? [llength $want1] : [llength $want2]}]
    if {[llength $vals] != $nr} { lappend p "$what: [llength $vals] rows, $nr wanted" }
    foreach r $vals {
        if {[llength $r] != $nc} { lappend p "$what: a row of [llength $r] values, $nc wanted" }
        foreach v $r { if {![string is double -strict $v]} { lappend p "$what: value '$v'" } }
    }
    return $p
}

# names of the statements of a body, sorted and unique
proc names {body} { return [lsort -unique [lmap s $body {lindex $s 1}]] }

# everything wrong with the form of one Liberty file of a template
proc problems {lib corner template} {
    set p {}
    set fh [open $lib]; set text [read $fh]; close $fh
    if {[regexp -nocase {n/a} $text]} { lappend p "N/A in the file" }
    if {[catch {nemat::liberty::parse $lib} tree]} { return [list "parse: $tree"] }
    set L [lindex $tree 0 3]
    set cells [all $L cell]
    if {![llength $cells]} { return [list "no cell"] }
    set khead [kit_head $corner]
    foreach a {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
               capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
               slew_derate_from_library nom_voltage nom_temperature delay_model switching_power_split_model} {
        set o [attr $L $a]; set k [attr $khead $a]
        if {$o eq "" || ([string is double -strict $o] ? $o != $k : $o ne $k)} { lappend p "header $a '$o', kit '$k'" }
    }
    set oc [lindex [lsearch -inline -index 1 $L operating_conditions] 3]
    set koc [lindex [lsearch -inline -index 1 $khead operating_conditions] 3]
    foreach a {voltage temperature} { if {[attr $oc $a] != [attr $koc $a]} { lappend p "operating_conditions $a [attr $oc $a], kit [attr $koc $a]" } }
    foreach c $cells {
        set cn [lindex $c 2 0]; set body [lindex $c 3]
        if {[catch {kit_lib_cell $corner [kit_name $template $cn]} kcell]} { lappend p $kcell; continue }
        if {[names $body] ne [names $kcell]} { lappend p "$cn: cell attributes {[names $body]}, kit {[names $kcell]}" }
        set fp [attr $body cell_footprint]
        if {![regexp {^(.+)_[0-9]+$} $cn -> base] || $fp ne $base || [string match sky130* $fp]} { lappend p "$cn: footprint '$fp'" }
        set inputs {}; set outs {}
        foreach pin [all $body pin] {
            if {[attr [lindex $pin 3] direction] eq "input"} { lappend inputs $pin } else { lappend outs $pin }
        }
        set kin [lindex [lsearch -all -inline -index 1 $kcell pin] 0 3]
        set kouts [lmap q [all $kcell pin] {expr {[attr [lindex $q 3] direction] eq "output" ? $q : [continue]}}]
        foreach pin $inputs {
            set pn [lindex $pin 2 0]; set pb [lindex $pin 3]
            if {[names $pb] ne [names $kin]} { lappend p "$cn $pn: attributes {[names $pb]}, kit {[names $kin]}" }
            foreach a {rise_capacitance fall_capacitance} {
                set v [attr $pb $a]
                if {![string is double -strict $v] || $v < $::capmin} { lappend p "$cn $pn: $a '$v' < $::capmin pF" }
            }
            if {[attr $pb rise_capacitance] == [attr $pb fall_capacitance]} { lappend p "$cn $pn: rise_capacitance equals fall_capacitance" }
            set m [expr {([attr $pb rise_capacitance] + [attr $pb fall_capacitance]) / 2.0}]
            if {abs([attr $pb capacitance] - $m) > 1e-9} { lappend p "$cn $pn: capacitance not the mean of rise and fall" }
            foreach ip [all $pb internal_power] {
                foreach t [concat [all [lindex $ip 3] rise_power] [all [lindex $ip 3] fall_power]] {
                    lappend p {*}[table_problems $t $::slews "" "$cn $pn [lindex $t 1]"]
                }
            }
        }
        set innames [lmap q $inputs {lindex $q 2 0}]
        # the arcs of every output together: an arc's side state depends on
        # the other outputs its edge moves
        set allf [dict create]
        foreach o $outs { dict set allf [lindex $o 2 0] [attr [lindex $o 3] function] }
        set allarcs [nemat::spice::arcs $allf $innames]
        foreach o $outs {
            set on [lindex $o 2 0]; set ob [lindex $o 3]
            set kq [lsearch -inline -index {2 0} $kouts $on]
            set kout [lindex [expr {$kq ne "" ? $kq : [lindex $kouts 0]}] 3]
            set ktim [lindex [all $kout timing] 0 3]
            if {[names $ob] ne [names $kout]} { lappend p "$cn $on: attributes {[names $ob]}, kit {[names $kout]}" }
            set arcs [dict filter $allarcs script {k a} {expr {[dict get $a output] eq $on}}]
            if {[llength [all $ob timing]] != [dict size $arcs]} { lappend p "$cn $on: [llength [all $ob timing]] timing groups for the function's [dict size $arcs] arcs" }
            set seen {}
            foreach t [all $ob timing] {
                set tb [lindex $t 3]; set rel [attr $tb related_pin]; set sense [attr $tb timing_sense]
                set id "$rel $on $sense"
                set cond [expr {[dict exists $arcs $id] && [dict get $arcs $id conditional]}]
                set want [expr {$cond ? [lsort -unique [concat [names $ktim] sdf_cond when]] : [names $ktim]}]
                if {[names $tb] ne $want} { lappend p "$cn $on $rel: timing attributes {[names $tb]}, kit {$want}" }
                if {![dict exists $arcs $id]} {
                    lappend p "$cn $rel->$on: timing_sense $sense, the function gives [lmap a [dict values $arcs] {expr {[dict get $a pin] eq $rel ? [dict get $a sense] : [continue]}}]"
                    continue
                }
                if {$id in $seen} { lappend p "$cn $rel->$on: two $sense groups" }
                lappend seen $id
                set w [expr {$cond ? [nemat::liberty::when [dict get $arcs $id side]] : ""}]
                set sc [expr {$cond ? [nemat::liberty::sdf_cond [dict get $arcs $id side]] : ""}]
                if {[attr $tb when] ne $w || [attr $tb sdf_cond] ne $sc} {
                    lappend p "$cn $rel->$on $sense: when '[attr $tb when]' sdf_cond '[attr $tb sdf_cond]', the function's state of that sense gives '$w' '$sc'"
                }
                foreach k {cell_rise cell_fall rise_transition fall_transition} {
                    set tt [all $tb $k]
                    if {[llength $tt] != 1} { lappend p "$cn $rel: [llength $tt] $k tables"; continue }
                    lappend p {*}[table_problems [lindex $tt 0] $::slews $::loads "$cn $rel $k"]
                }
            }
            set tkeys [lsort [lmap t [all $ob timing] {list [attr [lindex $t 3] related_pin] [attr [lindex $t 3] when]}]]
            set pkeys [lsort [lmap t [all $ob internal_power] {list [attr [lindex $t 3] related_pin] [attr [lindex $t 3] when]}]]
            if {$tkeys ne $pkeys} { lappend p "$cn $on: internal_power groups {$pkeys}, timing groups {$tkeys}" }
            foreach ip [all $ob internal_power] {
                foreach k {rise_power fall_power} {
                    set tt [all [lindex $ip 3] $k]
                    if {[llength $tt] != 1} { lappend p "$cn $on: [llength $tt] $k tables"; continue }
                    lappend p {*}[table_problems [lindex $tt 0] $::slews $::loads "$cn [attr [lindex $ip 3] related_pin] $k"]
                }
            }
        }
        set whens [lmap l [all $body leakage_power] {attr [lindex $l 3] when}]
        set want [lmap s [nemat::spice::states $innames] {nemat::liberty::when $s}]
        if {[lsort $whens] ne [lsort $want]} { lappend p "$cn: leakage states {$whens}, wanted {$want}" }
        set vals [lmap l [all $body leakage_power] {attr [lindex $l 3] value}]
        if {[llength $vals] && abs([attr $body cell_leakage_power] - [tcl::mathop::+ {*}$vals] / [llength $vals]) > 1e-9} {
            lappend p "$cn: cell_leakage_power is not the mean of the states"
        }
    }
    return $p
}

# a copy of a file with one regexp substitution (must match once)
proc damaged {src name re sub} {
    set fh [open $src]; set text [read $fh]; close $fh
    if {![regsub $re $text $sub text]} { error "damage $name: no match for $re" }
    set dst [file join $::faults $name.lib]
    set fh [open $dst w]; puts -nonewline $fh $text; close $fh
    return $dst
}

# a copy with one input pin's rise or fall capacitance set to v (pF), its
# capacitance kept the mean of the two
proc cap_copy {src name pin which v} {
    set fh [open $src]; set text [read $fh]; close $fh
    set a [string first "pin (\"$pin\")" $text]
    set b [string first "\n        \}" $text $a]
    set blk [string range $text $a $b]
    regexp {rise_capacitance : ([0-9.]+);} $blk -> r
    regexp {fall_capacitance : ([0-9.]+);} $blk -> f
    set $which $v
    regsub {rise_capacitance : [0-9.]+;} $blk "rise_capacitance : [format %.10f $r];" blk
    regsub {fall_capacitance : [0-9.]+;} $blk "fall_capacitance : [format %.10f $f];" blk
    regsub {\n(\s+)capacitance : [0-9.]+;} $blk "\n\\1capacitance : [format %.10f [expr {($r + $f) / 2.0}]];" blk
    set dst [file join $::faults $name.lib]
    set fh [open $dst w]; puts -nonewline $fh [string replace $text $a $b $blk]; close $fh
    return $dst
}

foreach t [make_var TEMPLATES] {
    foreach c $corners {
        need build/$t/lib/nemat_${t}__$c.lib
        set lib [file join $::root lib $t nemat_${t}__$c.lib]
        if {![file exists $lib]} { fail "form $t $c" "no committed Liberty" lib/$t/nemat_${t}__$c.lib; continue }
        set p [problems $lib $c $t]
        check "form of lib/$t/nemat_${t}__$c.lib" [expr {![llength $p]}] "[llength $p] problems, first: [lindex $p 0]" lib/$t/nemat_${t}__$c.lib
    }
}

set c tt_025C_1v80
set lib [file join $::root lib row nemat_row__$c.lib]
if {[file exists $lib]} {
    set cases {}
    set c0 [lindex [all [lindex [nemat::liberty::parse $lib] 0 3] cell] 0]
    set cn0 [lindex $c0 2 0]
    set ins0 [lmap q [all [lindex $c0 3] pin] {expr {[attr [lindex $q 3] direction] eq "input" ? [lindex $q 2 0] : [continue]}}]
    set kfp [regsub {_[0-9]+$} [kit_name row $cn0] ""]
    foreach pin [lrange $ins0 0 1] which {r f} {
        set w [dict get {r rise f fall} $which]
        lappend cases ${w}_cap_0.49fF [cap_copy $lib ${w}_cap_0.49fF $pin $which 0.00049] "*$pin: ${w}_capacitance*< 0.0005 pF"
        lappend cases ${w}_cap_0.50fF [cap_copy $lib ${w}_cap_0.50fF $pin $which 0.0005] ""
    }
    foreach {name re sub want} [list \
        n_a {(cell_rise \(.*?values\(")[0-9.]+,} {\1N/A,} "*value 'N/A'" \
        short_row {(cell_fall \(.*?values\("[0-9.]+), [0-9.]+,} {\1,} "*a row of 2 values, 3 wanted" \
        sense_flipped {(timing_sense : ")negative_unate} {\1positive_unate} "*timing_sense positive_unate, the function gives*" \
        kit_footprint {cell_footprint : "[^"]*"} "cell_footprint : \"$kfp\"" "*footprint '$kfp'" \
        named_as_kit_and2_1 "cell \\(\"$cn0\"\\)" {cell ("nemat_row__and2_1")} "nemat_row__and2_1: no description cells/and2_1.tcl"] {
        lappend cases $name [damaged $lib $name $re $sub] $want
    }
    # a non-unate pair's group: its when moved to another state, its sdf_cond dropped
    set text [slurp $lib]
    if {[regexp {timing_type : "combinational";\n\s*when : "([^"]*)";} $text -> w0]} {
        set lits [split $w0 &]
        set l0 [lindex $lits 0]
        set w1 [join [lreplace $lits 0 0 [expr {[string index $l0 0] eq "!" ? [string range $l0 1 end] : "!$l0"}]] &]
        lappend cases when_moved [damaged $lib when_moved {(timing_type : "combinational";\n\s*when : ")[^"]*"} "\\1[string map {& \\&} $w1]\""] \
            "*when '$w1' sdf_cond *, the function's state of that sense gives *"
        lappend cases sdf_cond_dropped [damaged $lib sdf_cond_dropped {\n\s*sdf_cond : "[^"]*";} ""] "*timing attributes {*}, kit {*sdf_cond*}"
    } else {
        ok "gate row: no non-unate pair in $lib (no when or sdf_cond to damage)"
    }
    foreach {name copy want} $cases {
        set p [problems $copy $c row]
        if {$want ne ""} {
            check "gate row $name fails" [expr {[lsearch -glob $p $want] >= 0}] "a copy with $name passed: {$p}" $copy
        } else {
            check "gate row $name passes (limit inclusive)" [expr {![llength $p]}] "a copy with $name failed: [lindex $p 0]" $copy
        }
    }
}
done

# nemat::liberty: writes a Liberty library per template and corner, in the
# form of the kit's sky130_fd_sc_hd Liberty (ns / pF / nW / pJ, 50% delay,
# 20-80% transition, pg_pins, split switching power), from the figures that
# nemat::spice::characterise returns; and reads Liberty back for the checks.
namespace eval nemat::liberty {
    # the reader's procs the other parts take
    namespace export attr groups lut grid_index
}

# a number in the kit's fixed format
proc nemat::liberty::num {x} { return [format %.10f $x] }

# a quoted, comma-separated index or row
proc nemat::liberty::row {xs} { return "\"[join [lmap x $xs {num $x}] {, }]\"" }

# Liberty `when` of an input state, e.g. "!A_N&B"
proc nemat::liberty::when {state} {
    return [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] &]
}

# a lookup table group: name, template, indices and rows
proc nemat::liberty::table {ind name template idx rows} {
    set L [list "$ind$name (\"$template\") \{"]
    set k 0
    foreach i $idx { lappend L "$ind    index_[incr k]([row $i]);" }
    if {[llength $rows] == 1} {
        lappend L "$ind    values([row [lindex $rows 0]]);"
    } else {
        set vs [lmap r $rows {row $r}]
        lappend L "$ind    values([join $vs ", \\\n$ind        "]);"
    }
    lappend L "$ind\}"
    return $L
}

# library header: units and operating conditions as the kit's
proc nemat::liberty::header_units {libname res} {
    set corner [dict get $res corner]
    return [list "library (\"$libname\") \{" \
        "    define(switching_power_split_model,library,string);" \
        "    technology(\"cmos\");" "    delay_model : \"table_lookup\";" \
        "    bus_naming_style : \"%s\[%d\]\";" "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" \
        "    leakage_power_unit : \"1nW\";" "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" "    capacitive_load_unit(1.0000000000, \"pf\");" \
        "    revision : 1.0000000000;" "    default_fanout_load : 1.0000000000;" \
        "    default_max_transition : [num [lindex [dict get $res slews] end]];" \
        "    default_operating_conditions : \"$corner\";" \
        "    operating_conditions (\"$corner\") \{" "        voltage : [num [dict get $res vdd]];" \
        "        process : 1.0000000000;" "        temperature : [num [dict get $res temp]];" \
        "        tree_type : \"balanced_tree\";" "    \}"]
}

# table templates of our grid and the driver waveform (the input ramp)
proc nemat::liberty::header_templates {res} {
    set slews [dict get $res slews]; set n [llength $slews]; set m [llength [dict get $res loads]]
    set i1 "\"[join [lrange {1 2 3 4 5 6 7 8 9} 0 $n-1] {, }]\""
    set i2 "\"[join [lrange {1 2 3 4 5 6 7 8 9} 0 $m-1] {, }]\""
    set L {}
    foreach {kind name v2} [list power_lut_template power_inputs_1 "" power_lut_template power_outputs_1 \
            total_output_net_capacitance lu_table_template del_1_${n}_$m total_output_net_capacitance] {
        set v1 [expr {$kind eq "lu_table_template" ? "input_net_transition" : "input_transition_time"}]
        lappend L "    $kind (\"$name\") \{" "        variable_1 : \"$v1\";"
        if {$v2 ne ""} { lappend L "        variable_2 : \"$v2\";" "        index_1($i1);" "        index_2($i2);" } else { lappend L "        index_1($i1);" }
        lappend L "    \}"
    }
    lappend L "    lu_table_template (\"driver_waveform_template\") \{" \
        "        variable_1 : \"input_net_transition\";" "        variable_2 : \"normalized_voltage\";" \
        "        index_1(\"1, 2\");" "        index_2(\"1, 2\");" "    \}"
    set ramp [lmap s $slews {list 0 [expr {$s / 0.6 / 2}] [expr {$s / 0.6}]}]
    set body [table "    " values driver_waveform_template [list $slews {0 0.5 1}] $ramp]
    lappend L "    normalized_driver_waveform (\"driver_waveform_template\") \{" \
        {*}[lrange $body 1 2] "        driver_waveform_name : \"ramp\";" {*}[lrange $body 3 end-1] "    \}"
    return $L
}

# voltages, thresholds and nominal conditions as the kit's
proc nemat::liberty::header_thresholds {res} {
    set vdd [dict get $res vdd]
    set L [list "    library_features(\"report_delay_calculation\");"]
    foreach {p v} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] { lappend L "    voltage_map(\"$p\", [num $v]);" }
    lappend L "    in_place_swap_mode : \"match_footprint\";" \
        "    input_threshold_pct_fall : 50.000000000;" "    input_threshold_pct_rise : 50.000000000;" \
        "    nom_process : 1.0000000000;" "    nom_temperature : [num [dict get $res temp]];" \
        "    nom_voltage : [num $vdd];" \
        "    output_threshold_pct_fall : 50.000000000;" "    output_threshold_pct_rise : 50.000000000;" \
        "    slew_derate_from_library : 1.0000000000;" \
        "    slew_lower_threshold_pct_fall : 20.000000000;" "    slew_lower_threshold_pct_rise : 20.000000000;" \
        "    slew_upper_threshold_pct_fall : 80.000000000;" "    slew_upper_threshold_pct_rise : 80.000000000;" \
        "    switching_power_split_model : \"true\";"
    return $L
}

# library header: the three parts above
proc nemat::liberty::header {libname res} {
    return [concat [header_units $libname $res] [header_templates $res] [header_thresholds $res]]
}

# the kit's four pg_pin groups
proc nemat::liberty::pg_pins {} {
    set L {}
    foreach {p type rel} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        lappend L "        pg_pin (\"$p\") \{" "            pg_type : \"$type\";"
        if {$rel eq ""} {
            lappend L "            physical_connection : \"device_layer\";"
        } else {
            lappend L "            related_bias_pin : \"$rel\";"
        }
        lappend L "            voltage_name : \"$p\";" "        \}"
    }
    return $L
}

# Liberty `sdf_cond` of an input state, e.g. "B == 1'b0 && CIN == 1'b0"
# (a Verilog expression; the specify block's condition of the same path)
proc nemat::liberty::sdf_cond {state} {
    return [join [lmap {p v} $state {string cat "$p == 1'b$v"}] " && "]
}

# an input pin: capacitances, held-output internal power (a pin with a
# state that holds every output; none otherwise), limits
proc nemat::liberty::input_pin {pin fig slews} {
    set rc [dict get $fig rise_capacitance]; set fc [dict get $fig fall_capacitance]
    set L [list "        pin (\"$pin\") \{" "            capacitance : [num [expr {($rc + $fc) / 2}]];" \
        "            clock : \"false\";" "            direction : \"input\";" \
        "            fall_capacitance : [num $fc];"]
    if {[dict exists $fig rise_power]} {
        lappend L "            internal_power () \{"
        foreach k {fall_power rise_power} {
            lappend L {*}[table "                " $k power_inputs_1 [list $slews] [list [dict get $fig $k]]]
        }
        lappend L "            \}"
    }
    lappend L "            max_transition : [num [lindex $slews end]];" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
        "            rise_capacitance : [num $rc];" "        \}"
    return $L
}

# largest value of a list of tables
proc nemat::liberty::tmax {tables} {
    set m -1e30
    foreach t $tables { foreach r $t { foreach v $r { if {$v > $m} { set m $v } } } }
    return $m
}

# the `when` lines (and `sdf_cond` for a timing group) of a conditional arc
proc nemat::liberty::cond_lines {arc ind {sdf 0}} {
    if {![dict get $arc conditional]} { return {} }
    set s [dict get $arc side]
    return [concat [expr {$sdf ? [list "$ind    sdf_cond : \"[sdf_cond $s]\";"] : {}}] \
        [list "$ind    when : \"[when $s]\";"]]
}

# an output pin: function, internal power and timing per arc (a non-unate
# pin's two arcs each with the `when` and `sdf_cond` of its side state);
# max_capacitance the largest characterised load, max_transition the
# largest table transition but no more than the largest characterised slew
# (the input pins' max_transition, what a fanout accepts)
proc nemat::liberty::output_pin {res out} {
    set slews [dict get $res slews]; set loads [dict get $res loads]
    set idx [list $slews $loads]
    set tmpl "del_1_[llength $slews]_[llength $loads]"
    set ind "            "
    set L [list "        pin (\"$out\") \{" "            direction : \"output\";" \
        "            function : \"[dict get $res outputs $out]\";"]
    set trans {}
    set arcs [dict filter [dict get $res arcs] script {id a} {expr {[dict get $a output] eq $out}}]
    dict for {id arc} $arcs {
        lappend L "${ind}internal_power () \{" \
            {*}[table "$ind    " fall_power power_outputs_1 $idx [dict get $arc fall_power]] \
            "$ind    related_pin : \"[dict get $arc pin]\";" \
            {*}[table "$ind    " rise_power power_outputs_1 $idx [dict get $arc rise_power]] \
            {*}[cond_lines $arc $ind] "$ind\}"
        lappend trans [dict get $arc rise_transition] [dict get $arc fall_transition]
    }
    lappend L "            max_capacitance : [num [lindex $loads end]];" \
        "            max_transition : [num [expr {min([tmax $trans], [lindex $slews end])}]];" \
        "            power_down_function : \"(!VPWR + VGND)\";" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    dict for {id arc} $arcs {
        lappend L "            timing () \{"
        foreach k {cell_fall cell_rise fall_transition} { lappend L {*}[table "$ind    " $k $tmpl $idx [dict get $arc $k]] }
        lappend L "$ind    related_pin : \"[dict get $arc pin]\";" \
            {*}[table "$ind    " rise_transition $tmpl $idx [dict get $arc rise_transition]]
        set cl [cond_lines $arc $ind 1]
        lappend L {*}[lrange $cl 0 end-1] "$ind    timing_sense : \"[dict get $arc sense]\";" \
            "$ind    timing_type : \"combinational\";" {*}[lrange $cl end end] "$ind\}"
    }
    lappend L "        \}"
    return $L
}

# one cell group: leakage per state, area, our footprint, pg_pins, pins
proc nemat::liberty::cell {res area footprint} {
    set L [list "    cell (\"[dict get $res cell]\") \{"]
    set sum 0.0; set n 0
    foreach {state p} [dict get $res leakage] {
        lappend L "        leakage_power () \{" "            value : [num $p];" \
            "            when : \"[when $state]\";" "        \}"
        set sum [expr {$sum + $p}]; incr n
    }
    lappend L "        area : [num $area];" "        cell_footprint : \"$footprint\";" \
        "        cell_leakage_power : [num [expr {$sum / $n}]];" \
        "        driver_waveform_fall : \"ramp\";" "        driver_waveform_rise : \"ramp\";" {*}[pg_pins]
    dict for {pin fig} [dict get $res pins] { lappend L {*}[input_pin $pin $fig [dict get $res slews]] }
    foreach out [dict keys [dict get $res outputs]] { lappend L {*}[output_pin $res $out] }
    lappend L "    \}"
    return $L
}

# the comment at the top of a library: how every figure was measured
proc nemat::liberty::preamble {libname res} {
    return [list "/* $libname: written by nemat::liberty from ngspice runs (nemat::spice) on" \
        "   the Magic extraction with parasitic C and R, corner [dict get $res corner]" \
        "   ([dict get $res process], [dict get $res temp] C, [dict get $res vdd] V), with the kit's ngspice settings" \
        "   (libs.tech/combined/spinit: ngbehavior=hsa) and one thread." \
        "   Input: linear ramp, 0-100% = slew/0.6. Delay 50%-50%, transition 20%-80%." \
        "   Arcs: per output and input, one timing group per sense the input gives the" \
        "   output (a non-unate output, a sum: one positive_unate, one negative_unate)," \
        "   each measured in one state of the other inputs: per input the fewest states," \
        "   first in their order (first pin slowest, 0 before 1), that give each of its" \
        "   (output, sense) pairs once, every output an edge moves in a chosen state" \
        "   measured in it (for a full adder, the first state giving each). A group" \
        "   carries its state as when and sdf_cond where its output is non-unate in the" \
        "   input or the state is not the first that switches it. An output that a timing" \
        "   group does not measure is loaded with [dict get $res ref_load] pF." \
        "   Internal power (pJ): the supply energy (VPWR and VPB) of each input edge is" \
        "   carried once. An input pin's internal_power is the energy of its edge in the" \
        "   first state in which the edge switches no output; a pin that switches an" \
        "   output on every edge (every input of a full adder) has none, and all of its" \
        "   edges' energy is in the output groups. An output group's energy is that of" \
        "   its edge less the related pin's internal power for the same input edge and" \
        "   slew, less half C V^2 of each output load (the kit's convention;" \
        "   switching_power_split_model). Where one edge switches k outputs (SUM and" \
        "   COUT together), each group is measured with its output at the table's load C" \
        "   and the others at Cr = [dict get $res ref_load] pF, and takes its output's load-dependent part" \
        "   and 1/k of the edge's internal energy with every output at Cr: P(C) = E(C) - Pin" \
        "   - C/2 V^2 - (k-1) Cr/2 V^2 - (k-1)/k (E(Cr) - Pin - k Cr/2 V^2), E the edge's" \
        "   supply energy, Pin the pin's internal power (0 where it has none); so the" \
        "   groups of one edge, the pin's power and half C V^2 of each load sum to its" \
        "   energy, exactly with the other outputs at Cr (the independent bench checks it)." \
        "   Input capacitance: the pin driven through [dict get $res cap_r] ohm at [dict get $res cap_slew] ns slew," \
        "   the other inputs in the first state in which it switches an output, every" \
        "   output at [dict get $res cap_load] pF; its 50% lag compared with" \
        "   known capacitors through the same resistor. Leakage: operating point," \
        "   gmin 1e-15, power from VPWR and VPB per input state; cell_leakage_power" \
        "   is their mean. */"]
}

# write a library of cells: list of {result-dict area footprint}
proc nemat::liberty::write {path libname cells} {
    set first [lindex $cells 0 0]
    set L [concat [preamble $libname $first] [header $libname $first]]
    foreach c $cells {
        lassign $c res area fp
        foreach k {corner vdd slews loads} {
            if {[dict get $res $k] ne [dict get $first $k]} { error "cell [dict get $res cell]: $k differs from the library's" }
        }
        lappend L "" {*}[cell $res $area $fp]
    }
    lappend L "\}"
    file mkdir [file dirname $path]
    set fh [open $path.tmp w]; puts $fh [join $L \n]; close $fh
    file rename -force $path.tmp $path
}

# tokens of a Liberty text: words, quoted strings and punctuation; comments
# and line continuations dropped
proc nemat::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

# parse tokens from index i into a list of statements {kind name args body};
# kind is attr (args = value), complex (args) or group (args, body)
proc nemat::liberty::statements {toks iVar} {
    upvar $iVar i
    set out {}
    while {$i < [llength $toks]} {
        set name [lindex $toks $i]
        if {$name eq "\}"} { incr i; return $out }
        set t [lindex $toks [incr i]]
        if {$t eq ":"} {
            set v {}
            while {[set w [lindex $toks [incr i]]] ne ";" && $i < [llength $toks]} { lappend v [string trim $w \"] }
            incr i
            lappend out [list attr $name [join $v " "] {}]
        } elseif {$t eq "("} {
            set args {}
            while {[set w [lindex $toks [incr i]]] ne ")"} {
                if {$i >= [llength $toks]} { error "Liberty: unclosed ( after $name" }
                if {$w ne ","} { lappend args [string trim $w \"] }
            }
            set t [lindex $toks [incr i]]
            if {$t eq "\{"} {
                incr i
                lappend out [list group $name $args [statements $toks i]]
            } elseif {$t eq ";"} {
                incr i
                lappend out [list complex $name $args {}]
            } else { error "Liberty: expected \{ or ; after $name (...), found '$t'" }
        } else { error "Liberty: expected : or ( after '$name', found '$t'" }
    }
    return $out
}

# parse a Liberty file into its statement tree
proc nemat::liberty::parse {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    set i 0
    return [statements [tokens $text] i]
}

# value of attribute `name` of a statement body ("" if absent)
proc nemat::liberty::attr {body name} {
    foreach st $body { if {[lindex $st 0] in {attr complex} && [lindex $st 1] eq $name} { return [lindex $st 2] } }
    return ""
}

# the groups called `name` in a statement body, by argument pattern
proc nemat::liberty::groups {body name {arg *}} {
    lmap st $body {expr {[lindex $st 0] eq "group" && [lindex $st 1] eq $name && [string match $arg [lindex $st 2 0]] ? $st : [continue]}}
}

# the numbers of a comma-separated Liberty row
proc nemat::liberty::numbers {text} {
    lmap v [split $text ,] {string trim $v}
}

# a parsed table group as dict index_1 index_2 values (rows along index_1)
proc nemat::liberty::lut {st what} {
    if {$st eq ""} { error "no $what table" }
    set b [lindex $st 3]
    set out [dict create]
    foreach k {index_1 index_2} { dict set out $k [numbers [lindex [attr $b $k] 0]] }
    dict set out values [lmap r [attr $b values] {numbers $r}]
    return $out
}

# index of value x in a list of numbers (an exact grid point, to 1e-9 of
# x), or an error
proc nemat::liberty::grid_index {xs x what} {
    set i 0
    foreach v $xs { if {abs($v - $x) <= 1e-9 * max(abs($x), 1e-30)} { return $i }; incr i }
    error "$what: $x is not a grid point of {$xs}"
}

# value of a parsed table group at an exact (index_1, index_2) grid point
proc nemat::liberty::value_at {st x1 x2 what} {
    set t [lut $st $what]
    set r [grid_index [dict get $t index_1] $x1 "$what slew"]; set c [grid_index [dict get $t index_2] $x2 "$what load"]
    return [lindex [dict get $t values] $r $c]
}

# flatten a statement tree into {path value} pairs; groups without a name
# are keyed by their related_pin or when, else by their position
proc nemat::liberty::flat {tree {prefix ""}} {
    set out {}; set seen [dict create]
    foreach st $tree {
        lassign $st kind name args body
        if {$kind eq "attr"} { lappend out "$prefix$name" $args; continue }
        if {$kind eq "complex"} {
            set k 0
            foreach a $args {
                set j 0
                foreach v [split $a ,] { lappend out "$prefix$name\[$k\]\[$j\]" [string trim $v]; incr j }
                incr k
            }
            continue
        }
        set key [join $args ,]
        if {$key eq ""} {
            set ks {}
            foreach a {related_pin when} {
                set s [lsearch -inline -index 1 $body $a]
                if {$s ne ""} { lappend ks "$a=[lindex $s 2]" }
            }
            set key [join $ks ,]
        }
        set g "${name}($key)"
        dict incr seen $g
        if {[dict get $seen $g] > 1} { append g "#[dict get $seen $g]" }
        lappend out {*}[flat $body "$prefix$g/"]
    }
    return $out
}

# nemat::datasheet: a cell's one-page datasheet, datasheets/<template>/<cell>.md.
# Function and truth table (every output), pins, size, the compared arcs'
# tables (the description's `compare` pairs, input to output, through
# CELL_COMPARE_<cell>; by default the first input to the first output; a
# non-unate pair is its two Liberty groups, positive and negative), energy per
# output edge and leakage per input state are read from the cell's Liberty
# at the datasheet corner and its LEF; a picture of the layout sits beside
# the page (scripts/render_cell.py). The figures against a reference come
# from both cells' characterisation: for a row cell the nearest kit cell, for
# any other template the row version (area and the compared arcs' delays);
# each figure not met is a row of UNMET.md.
namespace eval nemat::datasheet {
    # the point of single figures: input slew and load (s, F)
    variable slew 100e-12
    variable load 10e-15
    # table kinds of the main arc, in page order
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    # SI prefixes of Liberty unit texts
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    # the Liberty reader's procs
    namespace import ::nemat::liberty::attr ::nemat::liberty::groups ::nemat::liberty::lut ::nemat::liberty::grid_index
}

# ---- the Liberty cell ------------------------------------------------------

# SI scale of a Liberty unit such as 1ns, 1nW, 1V, or {1.0 pf}
proc nemat::datasheet::scale {text} {
    variable prefixes
    if {![regexp {^\s*([0-9.eE+-]+)[\s,]*([A-Za-z]+)\s*$} [join $text " "] -> n u]} { error "unit '$text' not understood" }
    set p [string index $u 0]
    if {[string length $u] > 1 && [dict exists $prefixes $p]} { return [expr {$n * [dict get $prefixes $p]}] }
    return [expr {double($n)}]
}

# the library's units (SI scale of time, cap, leakage, energy), its corner
# (default_operating_conditions) and the body of cell `name`
proc nemat::datasheet::lib_cell {lib name} {
    set top [lindex [nemat::liberty::parse $lib] 0 3]
    set u [dict create time [scale [attr $top time_unit]] cap [scale [attr $top capacitive_load_unit]] \
        leak [scale [attr $top leakage_power_unit]] volt [scale [attr $top voltage_unit]]]
    dict set u energy [expr {[dict get $u volt] * [dict get $u cap]}]
    set cells [groups $top cell $name]
    if {[llength $cells] != 1} { error "$lib: [llength $cells] cells named $name" }
    return [list $u [attr $top default_operating_conditions] [lindex $cells 0 3]]
}

# the input state a `when` such as !A_N&B selects: dict pin -> 0/1
proc nemat::datasheet::when_state {when} {
    set s [dict create]
    foreach t [split $when &] {
        if {![regexp {^\s*(!?)([A-Za-z_][A-Za-z0-9_]*)\s*$} $t -> neg p]} { error "when '$when' is not a conjunction of pins" }
        dict set s $p [expr {$neg eq "" ? 1 : 0}]
    }
    return $s
}

# a list of numbers in the library's unit `kind`, in SI
proc nemat::datasheet::si {xs u kind} { lmap x $xs {expr {$x * [dict get $u $kind]}} }

# the label and figure id of an arc: in->out (a unate pair) or in->out+ /
# in->out- (the positive or negative group of a non-unate pair); id
# lower case, e.g. a_n_x, a_sum_pos
proc nemat::datasheet::arc_name {in out sense nonunate} {
    if {!$nonunate} { return [list "$in->$out" [string tolower ${in}_$out]] }
    set pos [expr {$sense eq "positive_unate"}]
    return [list "$in->$out[expr {$pos ? "+" : "-"}]" [string tolower ${in}_${out}_[expr {$pos ? "pos" : "neg"}]]]
}

# an arc's tables (SI) from its timing group body
proc nemat::datasheet::arc_tables {tb what u} {
    set tabs [dict create]
    foreach k $nemat::datasheet::kinds {
        set t [lut [lindex [groups $tb $k] 0] "$what $k"]
        dict set t values [lmap r [dict get $t values] {si $r $u time}]
        dict set t index_1 [si [dict get $t index_1] $u time]
        dict set t index_2 [si [dict get $t index_2] $u cap]
        dict set tabs $k $t
    }
    return $tabs
}

# energy per output edge (J) at the datasheet point of the arc whose
# internal_power group at output body `out` is related to `in` with `when`:
# its rise_power and fall_power plus the input pin's (if it has any), halved
proc nemat::datasheet::edge_energy {out inbody in when u} {
    variable slew; variable load
    set ip [lmap g [groups $out internal_power] {expr {[attr [lindex $g 3] related_pin] eq $in && [attr [lindex $g 3] when] eq $when ? $g : [continue]}}]
    if {[llength $ip] != 1} { error "[llength $ip] internal_power groups related to $in with when '$when'" }
    set pin [groups $inbody internal_power]
    set sum 0.0
    foreach k {rise_power fall_power} {
        set t [lut [lindex [groups [lindex $ip 0 3] $k] 0] "$in->out $k"]
        set i [grid_index [si [dict get $t index_1] $u time] $slew "$in $k slew"]
        set j [grid_index [si [dict get $t index_2] $u cap] $load "$in $k load"]
        set sum [expr {$sum + [lindex [dict get $t values] $i $j]}]
        if {[llength $pin]} {
            set p [lut [lindex [groups [lindex $pin 0 3] $k] 0] "$in $k"]
            set ip_i [grid_index [si [dict get $p index_1] $u time] $slew "$in $k slew"]
            set sum [expr {$sum + [lindex [dict get $p values] 0 $ip_i]}]
        }
    }
    return [expr {$sum / 2 * [dict get $u energy]}]
}

# a compare list "A:SUM CIN:COUT" (or {A SUM CIN COUT}) as pairs {in out ...}
proc nemat::datasheet::pairs {compare} {
    set out {}
    foreach w $compare { lappend out {*}[split $w :] }
    if {[llength $out] % 2} { error "compare '$compare': not input:output pairs" }
    return $out
}

# a cell's datasheet facts from its Liberty: dict cell corner outputs
# {out function ...} inputs pins {pin {direction rise fall}} pg {pin type}
# arcs {label {id in out sense when tables energy} ...} leakage {state value
# ...}, figures in SI; compare the pairs {in out ...} (default: first input,
# first output)
proc nemat::datasheet::facts {lib name {compare ""}} {
    lassign [lib_cell $lib $name] u corner body
    set f [dict create cell $name corner $corner inputs {} outputs {} pins {} pg {} arcs {} leakage {}]
    set obody [dict create]; set ibody [dict create]
    foreach g [groups $body pg_pin] { dict set f pg [lindex $g 2 0] [attr [lindex $g 3] pg_type] }
    foreach g [groups $body pin] {
        set p [lindex $g 2 0]; set b [lindex $g 3]; set dir [attr $b direction]
        set caps [lmap k {rise_capacitance fall_capacitance} {
            expr {[attr $b $k] eq "" ? "" : [attr $b $k] * [dict get $u cap]}}]
        dict set f pins $p [list $dir {*}$caps]
        if {$dir eq "input"} { dict lappend f inputs $p; dict set ibody $p $b }
        if {$dir eq "output"} { dict set f outputs $p [attr $b function]; dict set obody $p $b }
    }
    if {![dict size [dict get $f outputs]] || ![llength [dict get $f inputs]]} { error "$lib: cell $name has no input or no output pin" }
    set pairs [expr {$compare eq "" ? [list [lindex [dict get $f inputs] 0] [lindex [dict keys [dict get $f outputs]] 0]] : [pairs $compare]}]
    foreach {in o} $pairs {
        if {![dict exists $obody $o] || ![dict exists $ibody $in]} { error "$lib: cell $name has no arc $in->$o" }
        set tg [lmap t [groups [dict get $obody $o] timing] {expr {[attr [lindex $t 3] related_pin] eq $in ? $t : [continue]}}]
        if {![llength $tg]} { error "no timing group of $o related to $in" }
        foreach t $tg {
            set tb [lindex $t 3]
            lassign [arc_name $in $o [attr $tb timing_sense] [expr {[llength $tg] > 1}]] label id
            dict set f arcs $label [dict create id $id in $in out $o sense [attr $tb timing_sense] when [attr $tb when] \
                tables [arc_tables $tb $label $u] energy [edge_energy [dict get $obody $o] [dict get $ibody $in] $in [attr $tb when] $u]]
        }
    }
    foreach g [groups $body leakage_power] {
        set b [lindex $g 3]
        dict lappend f leakage [when_state [attr $b when]] [expr {[attr $b value] * [dict get $u leak]}]
    }
    return $f
}

# ---- the page --------------------------------------------------------------

# a markdown table row
proc nemat::datasheet::mdrow {cells} { return "| [join $cells { | }] |" }

# a markdown table: header and rows
proc nemat::datasheet::mdtable {head rows} {
    set L [list [mdrow $head] "|[string repeat ---| [llength $head]]"]
    foreach r $rows { lappend L [mdrow $r] }
    return $L
}

# number formats of the page, by unit
proc nemat::datasheet::fmt {x unit} {
    switch -- $unit {
        ps { return [format %.2f [expr {$x * 1e12}]] }
        fF { return [format %.4f [expr {$x * 1e15}]] }
        fJ { return [format %.4f [expr {$x * 1e15}]] }
        pW { return [format %.4f [expr {$x * 1e12}]] }
    }
    error "no format for unit $unit"
}

# an index value as the table heads show it (ps or fF, shortest form)
proc nemat::datasheet::ax {x scale} { return [format %g [expr {round($x / $scale * 1e6) / 1e6}]] }

# the outputs and their functions as a sentence part: "X = (!A_N&B)"
proc nemat::datasheet::fn_text {f} {
    join [lmap {o e} [dict get $f outputs] {string cat "$o = $e"}] ", "
}

# head: name, what the page holds and where it comes from, the picture
proc nemat::datasheet::md_head {cell tmpl f corner} {
    set name [dict get $f cell]
    list "# $cell ($tmpl): $name" "" \
        "[fn_text $f], cell $name of the $tmpl template." \
        "Written by scripts/write_datasheet.tcl from the cell's Liberty at $corner," \
        "its LEF and its layout; do not edit. Timing, energy and leakage come from" \
        "ngspice on the Magic extraction with parasitic C and R." "" \
        "!\[layout of $name\]($cell.png)" "" \
        "The layout (build/$tmpl/$cell/$name.gds), drawn by KLayout with the" \
        "kit's layer properties (sky130A.lyp)."
}

# function and truth table, every input state (first input slowest) and output
proc nemat::datasheet::md_function {f} {
    set ins [dict get $f inputs]; set outs [dict get $f outputs]
    set rows [lmap s [nemat::spice::states $ins] {
        list {*}[dict values $s] {*}[lmap {o e} $outs {nemat::spice::fn_eval $e $s}]}]
    set L [list "" "## Function" ""]
    dict for {o e} $outs { lappend L "$o = $e (the Liberty function of $o)" }
    list {*}$L "" {*}[mdtable [list {*}$ins {*}[dict keys $outs]] $rows]
}

# pins: direction and rise and fall capacitance (signal pins), then supply pins
proc nemat::datasheet::md_pins {f} {
    set rows {}
    dict for {p v} [dict get $f pins] {
        lassign $v dir r fa
        lappend rows [list $p $dir [expr {$r eq "" ? "-" : [fmt $r fF]}] [expr {$fa eq "" ? "-" : [fmt $fa fF]}]]
    }
    dict for {p t} [dict get $f pg] { lappend rows [list $p $t - -] }
    list "" "## Pins" "" {*}[mdtable {pin direction "rise capacitance (fF)" "fall capacitance (fF)"} $rows]
}

# size: the LEF SIZE and its area
proc nemat::datasheet::md_size {w h} {
    list "" "## Size" "" {*}[mdtable {"width (um)" "height (um)" "area (um^2)"} \
        [list [list [format %.3f $w] [format %.3f $h] [format %.4f [expr {$w * $h}]]]]] \
        "" "From the LEF SIZE."
}

# each compared arc's four tables, input slew down, load across
proc nemat::datasheet::md_tables {f corner} {
    set L {}
    dict for {label a} [dict get $f arcs] {
        lappend L "" "## Timing: $label at $corner" ""
        if {[dict get $a when] ne ""} {
            lappend L "The [dict get $a sense] group of [dict get $a in]->[dict get $a out], measured with [dict get $a when]" \
                "(its Liberty when: the state of the other inputs it is measured in)."
        }
        lappend L "Input slew (20-80%) down, output load across; delay 50%-50%, transition" \
            "20%-80%; the input ramp runs 0-100% in slew/0.6."
        dict for {k t} [dict get $a tables] {
            set head [list "slew (ps)" {*}[lmap l [dict get $t index_2] {string cat [ax $l 1e-15] " fF"}]]
            set rows [lmap s [dict get $t index_1] r [dict get $t values] {list [ax $s 1e-12] {*}[lmap v $r {fmt $v ps}]}]
            lappend L "" "### $label $k (ps)" "" {*}[mdtable $head $rows]
        }
    }
    return $L
}

# energy per output edge of each compared arc at the datasheet point, and
# its definition
proc nemat::datasheet::md_energy {f} {
    variable slew; variable load
    set pt "[ax $slew 1e-12] ps, [ax $load 1e-15] fF"
    set rows [lmap {label a} [dict get $f arcs] {list "$label internal energy per output edge at $pt" fJ [fmt [dict get $a energy] fJ]}]
    set L [list "" "## Energy" "" {*}[mdtable {figure unit value} $rows] ""]
    if {[dict size [dict get $f outputs]] == 1} {
        set in [dict get [lindex [dict values [dict get $f arcs]] 0] in]
        return [list {*}$L "The supply energy (VPWR and VPB) of one rising and one falling output edge" \
            "driven by $in, less C V^2 of the load, halved: the $in arc's rise_power plus" \
            "fall_power plus $in's pin rise_power plus fall_power, halved."]
    }
    list {*}$L "Each arc's rise_power plus fall_power, plus its input pin's rise_power and" \
        "fall_power where the pin has them, halved: the supply energy (VPWR and VPB)" \
        "of one rising and one falling output edge, less C V^2 of the load, halved;" \
        "where one input edge switches several outputs, this arc's share of it (the" \
        "Liberty header's split: its own load's part and an equal part of the rest)."
}

# leakage per input state
proc nemat::datasheet::md_leakage {f} {
    set ins [dict get $f inputs]
    set rows [lmap {s v} [dict get $f leakage] {list {*}[lmap p $ins {dict get $s $p}] [fmt $v pW]}]
    list "" "## Leakage" "" {*}[mdtable [list {*}$ins "leakage (pW)"] $rows] "" \
        "Power from VPWR and VPB at the operating point of each input state."
}

# the whole page: facts from the Liberty, size from the LEF, the comparison
# section; compare the pairs of the description (CELL_COMPARE_<cell>)
proc nemat::datasheet::page {cell tmpl lib lef cmp {compare ""}} {
    set name nemat_${tmpl}__$cell
    set f [facts $lib $name $compare]
    lassign [nemat::lef::size $lef $name] w h
    set corner [dict get $f corner]
    set fh [open $cmp r]; set c [string trimright [read $fh] \n]; close $fh
    return [join [list {*}[md_head $cell $tmpl $f $corner] {*}[md_function $f] {*}[md_pins $f] {*}[md_size $w $h] \
        {*}[md_tables $f $corner] {*}[md_energy $f] {*}[md_leakage $f] "" $c] \n]
}

# ---- the comparison against a reference ------------------------------------

# index of the datasheet slew in a characterisation result's slews (ns)
proc nemat::datasheet::slew_index {res} {
    grid_index [lmap s [dict get $res slews] {expr {$s * 1e-9}}] $nemat::datasheet::slew "[dict get $res cell] slews"
}

# value of a grid table of a characterisation result (ns, pF) at the datasheet point
proc nemat::datasheet::at {res table} {
    set j [grid_index [lmap l [dict get $res loads] {expr {$l * 1e-12}}] $nemat::datasheet::load "[dict get $res cell] loads"]
    return [lindex $table [slew_index $res] $j]
}

# the compared arcs of a characterisation result: list of {label id arc}
proc nemat::datasheet::res_arcs {res compare} {
    set out {}
    set pairs [expr {$compare eq "" ? [list [lindex [dict get $res inputs] 0] [lindex [dict keys [dict get $res outputs]] 0]] : [pairs $compare]}]
    foreach {in o} $pairs {
        set as [nemat::spice::arcs_of $res $in $o]
        if {![llength $as]} { error "[dict get $res cell]: no arc $in->$o" }
        foreach {id a} $as {
            lassign [arc_name $in $o [dict get $a sense] [expr {[llength $as] > 2}]] label aid
            lappend out [list $label $aid $a]
        }
    }
    return $out
}

# the compared figures of a result: list of id label unit value; `which` is
# all (against the kit cell) or delay (area and the compared arcs' delays)
proc nemat::datasheet::figures {res area which {compare ""}} {
    set F [list area "cell area (LEF SIZE)" um^2 $area]
    set ks [expr {$which eq "all" ? $nemat::datasheet::kinds : {cell_rise cell_fall}}]
    set k [slew_index $res]
    foreach a [res_arcs $res $compare] {
        lassign $a label id arc
        foreach kind $ks { lappend F ${id}_$kind "$label $kind" ps [expr {[at $res [dict get $arc $kind]] * 1000}] }
        if {$which eq "delay"} { continue }
        set pp [dict get $res pins [dict get $arc pin]]
        set e [expr {[at $res [dict get $arc rise_power]] + [at $res [dict get $arc fall_power]]}]
        if {[dict exists $pp rise_power]} { set e [expr {$e + [lindex [dict get $pp rise_power] $k] + [lindex [dict get $pp fall_power] $k]}] }
        lappend F ${id}_energy "$label internal energy per output edge" fJ [expr {$e / 2 * 1000}]
    }
    if {$which eq "delay"} { return $F }
    foreach p [dict get $res inputs] {
        set c [dict get $res pins $p]
        lappend F [string tolower $p]_capacitance "$p input capacitance" fF [expr {([dict get $c rise_capacitance] + [dict get $c fall_capacitance]) / 2 * 1000}]
    }
    set l [lmap {s p} [dict get $res leakage] {set p}]
    lappend F leakage "mean leakage over input states" pW [expr {[tcl::mathop::+ {*}$l] / [llength $l] * 1000}]
    return $F
}

# the section's text before its table: against the kit cell, or the row
# version; note: lines that say what the reference is where it is kit cells
# wired together (ref_note)
proc nemat::datasheet::cmp_intro {tmpl ours ref {note {}}} {
    set pt "slew [ax $nemat::datasheet::slew 1e-12] ps (20-80%) and load [ax $nemat::datasheet::load 1e-15] fF"
    set at "[dict get $ours corner] ([dict get $ours process], [dict get $ours temp] C, [dict get $ours vdd] V)"
    if {$tmpl eq "row"} {
        return [list "## Against the kit cell: [dict get $ref cell]" "" {*}[expr {[llength $note] ? [list {*}$note ""] : {}}] \
            "Both cells extracted by Magic with parasitic C and R and characterised on" \
            "the same ngspice bench (nemat::spice, scripts/characterise.tcl) at" \
            "$at; timing and energy at input $pt," \
            "delay 50%-50%, transition 20%-80%. Area from each cell's LEF SIZE."]
    }
    list "## Against the row version: [dict get $ref cell]" "" \
        "The change in area (LEF SIZE) and in the compared arcs' delays at input" \
        "$pt; both versions extracted by Magic with" \
        "parasitic C and R and characterised on the same ngspice bench" \
        "(nemat::spice, scripts/characterise.tcl) at $at."
}

# what a reference of kit cells wired together is (a description's
# `reference`), as lines of the page: each kit cell and its pins' nets
proc nemat::datasheet::ref_note {name reference} {
    set parts [lmap {inst spec} [dict get $reference cells] {
        lassign $spec kc map
        string cat "$inst = $kc (" [join [lmap {p n} $map {string cat $p = $n}] ", "] ")"
    }]
    return [list "$name is [llength $parts] kit cells wired together, each extracted" \
        "by Magic with C and R: [join $parts {; }]; its area is theirs side by side."]
}

# the comparison: dict lines (the page's section) rows (UNMET.md rows);
# compare the arcs compared (pairs, default the first input to the first
# output), the same arcs of both cells: same functions and side states
proc nemat::datasheet::compare {cell tmpl ours oarea ref rarea {compare ""} {note {}}} {
    if {[dict get $ours corner] ne [dict get $ref corner]} { error "the reference's corner differs from ours" }
    foreach a [res_arcs $ours $compare] b [res_arcs $ref $compare] {
        if {[lindex $a 0] ne [lindex $b 0] || [dict get [lindex $a 2] side] ne [dict get [lindex $b 2] side]} {
            error "arc [lindex $a 0] of ours ([dict get [lindex $a 2] side]) is not the reference's [lindex $b 0] ([dict get [lindex $b 2] side])"
        }
    }
    set which [expr {$tmpl eq "row" ? "all" : "delay"}]
    set rc [expr {$tmpl eq "row" ? "kit" : "row"}]
    set rname [dict get $ref cell]
    set head [list id figure unit ours $rc {*}[expr {$which eq "delay" ? "change" : ""}] ours/$rc met]
    set rows {}; set un {}; set notmet {}
    foreach {id label unit v} [figures $ours $oarea $which $compare] {- - - k} [figures $ref $rarea $which $compare] {
        set met [expr {$v <= $k ? "yes" : "no"}]
        set ch {}
        if {$which eq "delay"} { set ch [list [format %+.4f [expr {$v - $k}]]] }
        lappend rows [list $id $label $unit [format %.4f $v] [format %.4f $k] {*}$ch [format %.4f [expr {$v / $k}]] $met]
        if {$met eq "yes"} continue
        lappend notmet $id
        lappend un [mdrow [list $cell $tmpl "$id: $label ($unit)" [format %.4f $v] [format "<= %.4f (%s)" $k $rname] datasheets/$tmpl/$cell.md]]
    }
    set L [list {*}[cmp_intro $tmpl $ours $ref $note] "" {*}[mdtable $head $rows] "" \
        "Lower is better for every figure; met is yes when ours <= $rc." \
        "Not met, each a row of UNMET.md: [expr {[llength $notmet] ? [join $notmet {, }] : {none}}]."]
    if {$which eq "all"} {
        lappend L "Energy per edge as above; capacitance: mean of rise and fall (Liberty" \
            "capacitance); leakage: mean of the per-state power (cell_leakage_power)."
    }
    return [dict create lines $L rows $un]
}

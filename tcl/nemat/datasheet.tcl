# nemat::datasheet: a cell's one-page datasheet, datasheets/<template>/<cell>.md.
# Function, truth table, pins, size, the main arc's tables (first input to the
# first output), energy per output edge and leakage per input state are read
# from the cell's Liberty at the datasheet corner and its LEF; a picture of
# the layout sits beside the page (scripts/render_cell.py). The figures
# against a reference come from both cells' characterisation: for a row cell
# the nearest kit cell, for any other template the row version (area and the
# main arc's delays); each figure not met is a row of UNMET.md.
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

# the main arc's tables (SI) at the output pin body for related pin `in`
proc nemat::datasheet::arc_tables {out in u} {
    set tg [lmap t [groups $out timing] {expr {[attr [lindex $t 3] related_pin] eq $in ? $t : [continue]}}]
    if {[llength $tg] != 1} { error "[llength $tg] timing groups related to $in" }
    set tabs [dict create]
    foreach k $nemat::datasheet::kinds {
        set t [lut [lindex [groups [lindex $tg 0 3] $k] 0] "$in $k"]
        dict set t values [lmap r [dict get $t values] {si $r $u time}]
        dict set t index_1 [si [dict get $t index_1] $u time]
        dict set t index_2 [si [dict get $t index_2] $u cap]
        dict set tabs $k $t
    }
    return $tabs
}

# energy per output edge (J) at the datasheet point: the arc's rise_power and
# fall_power plus the input pin's, halved
proc nemat::datasheet::edge_energy {out inbody in u} {
    variable slew; variable load
    set ip [lmap g [groups $out internal_power] {expr {[attr [lindex $g 3] related_pin] eq $in ? $g : [continue]}}]
    if {[llength $ip] != 1} { error "[llength $ip] internal_power groups related to $in" }
    set sum 0.0
    foreach k {rise_power fall_power} {
        set t [lut [lindex [groups [lindex $ip 0 3] $k] 0] "$in->out $k"]
        set i [grid_index [si [dict get $t index_1] $u time] $slew "$in $k slew"]
        set j [grid_index [si [dict get $t index_2] $u cap] $load "$in $k load"]
        set p [lut [lindex [groups [lindex [groups $inbody internal_power] 0 3] $k] 0] "$in $k"]
        set ip_i [grid_index [si [dict get $p index_1] $u time] $slew "$in $k slew"]
        set sum [expr {$sum + [lindex [dict get $t values] $i $j] + [lindex [dict get $p values] 0 $ip_i]}]
    }
    return [expr {$sum / 2 * [dict get $u energy]}]
}

# a cell's datasheet facts from its Liberty: dict cell corner output function
# inputs pins {pin {direction rise fall}} pg {pin type} arc tables energy
# leakage {state value ...}, figures in SI
proc nemat::datasheet::facts {lib name} {
    lassign [lib_cell $lib $name] u corner body
    set f [dict create cell $name corner $corner inputs {} pins {} pg {} leakage {}]
    foreach g [groups $body pg_pin] { dict set f pg [lindex $g 2 0] [attr [lindex $g 3] pg_type] }
    foreach g [groups $body pin] {
        set p [lindex $g 2 0]; set b [lindex $g 3]; set dir [attr $b direction]
        set caps [lmap k {rise_capacitance fall_capacitance} {
            expr {[attr $b $k] eq "" ? "" : [attr $b $k] * [dict get $u cap]}}]
        dict set f pins $p [list $dir {*}$caps]
        if {$dir eq "input"} { dict lappend f inputs $p; dict set f inbody $p $b }
        if {$dir eq "output" && ![dict exists $f output]} { dict set f output $p; dict set f function [attr $b function]; set out $b }
    }
    if {![dict exists $f output] || ![llength [dict get $f inputs]]} { error "$lib: cell $name has no input or no output pin" }
    set in [lindex [dict get $f inputs] 0]
    dict set f arc [list $in [dict get $f output]]
    dict set f tables [arc_tables $out $in $u]
    dict set f energy [edge_energy $out [dict get $f inbody $in] $in $u]
    dict unset f inbody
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

# head: name, what the page holds and where it comes from, the picture
proc nemat::datasheet::md_head {cell tmpl f corner} {
    set name [dict get $f cell]
    list "# $cell ($tmpl): $name" "" \
        "[dict get $f output] = [dict get $f function], cell $name of the $tmpl template." \
        "Written by scripts/write_datasheet.tcl from the cell's Liberty at $corner," \
        "its LEF and its layout; do not edit. Timing, energy and leakage come from" \
        "ngspice on the Magic extraction with parasitic C and R." "" \
        "!\[layout of $name\]($cell.png)" "" \
        "The layout (build/$tmpl/$cell/$name.gds), drawn by KLayout with the" \
        "kit's layer properties (sky130A.lyp)."
}

# function and truth table, every input state (first input slowest)
proc nemat::datasheet::md_function {f} {
    set ins [dict get $f inputs]; set o [dict get $f output]
    set rows [lmap s [nemat::spice::states $ins] {
        list {*}[dict values $s] [nemat::spice::fn_eval [dict get $f function] $s]}]
    list "" "## Function" "" "$o = [dict get $f function] (the Liberty function of $o)" "" {*}[mdtable [list {*}$ins $o] $rows]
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

# the main arc's four tables, input slew down, load across
proc nemat::datasheet::md_tables {f corner} {
    lassign [dict get $f arc] in o
    set L [list "" "## Timing: $in->$o at $corner" "" \
        "Input slew (20-80%) down, output load across; delay 50%-50%, transition" \
        "20%-80%; the input ramp runs 0-100% in slew/0.6."]
    dict for {k t} [dict get $f tables] {
        set head [list "slew (ps)" {*}[lmap l [dict get $t index_2] {string cat [ax $l 1e-15] " fF"}]]
        set rows [lmap s [dict get $t index_1] r [dict get $t values] {list [ax $s 1e-12] {*}[lmap v $r {fmt $v ps}]}]
        lappend L "" "### $in->$o $k (ps)" "" {*}[mdtable $head $rows]
    }
    return $L
}

# energy per output edge at the datasheet point, and its definition
proc nemat::datasheet::md_energy {f} {
    variable slew; variable load
    lassign [dict get $f arc] in o
    set pt "[ax $slew 1e-12] ps, [ax $load 1e-15] fF"
    list "" "## Energy" "" {*}[mdtable {figure unit value} [list [list "$in->$o internal energy per output edge at $pt" fJ [fmt [dict get $f energy] fJ]]]] "" \
        "The supply energy (VPWR and VPB) of one rising and one falling output edge" \
        "driven by $in, less C V^2 of the load, halved: the $in arc's rise_power plus" \
        "fall_power plus $in's pin rise_power plus fall_power, halved."
}

# leakage per input state
proc nemat::datasheet::md_leakage {f} {
    set ins [dict get $f inputs]
    set rows [lmap {s v} [dict get $f leakage] {list {*}[lmap p $ins {dict get $s $p}] [fmt $v pW]}]
    list "" "## Leakage" "" {*}[mdtable [list {*}$ins "leakage (pW)"] $rows] "" \
        "Power from VPWR and VPB at the operating point of each input state."
}

# the whole page: facts from the Liberty, size from the LEF, the comparison section
proc nemat::datasheet::page {cell tmpl lib lef cmp} {
    set name nemat_${tmpl}__$cell
    set f [facts $lib $name]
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

# the compared figures of a result: list of id label unit value; `which` is
# all (against the kit cell) or delay (area and the main arc's delays)
proc nemat::datasheet::figures {res area which} {
    set pin [lindex [dict get $res inputs] 0]; set out [dict get $res output]
    set arc [dict get $res arcs $pin]; set id [string tolower ${pin}_$out]
    set F [list area "cell area (LEF SIZE)" um^2 $area]
    set ks [expr {$which eq "all" ? $nemat::datasheet::kinds : {cell_rise cell_fall}}]
    foreach k $ks { lappend F ${id}_$k "$pin->$out $k" ps [expr {[at $res [dict get $arc $k]] * 1000}] }
    if {$which eq "delay"} { return $F }
    set k [slew_index $res]
    set pp [dict get $res pins $pin]
    set e [expr {([at $res [dict get $arc rise_power]] + [at $res [dict get $arc fall_power]]
                  + [lindex [dict get $pp rise_power] $k] + [lindex [dict get $pp fall_power] $k]) / 2 * 1000}]
    lappend F ${id}_energy "$pin->$out internal energy per output edge" fJ $e
    foreach p [dict get $res inputs] {
        set c [dict get $res pins $p]
        lappend F [string tolower $p]_capacitance "$p input capacitance" fF [expr {([dict get $c rise_capacitance] + [dict get $c fall_capacitance]) / 2 * 1000}]
    }
    set l [lmap {s p} [dict get $res leakage] {set p}]
    lappend F leakage "mean leakage over input states" pW [expr {[tcl::mathop::+ {*}$l] / [llength $l] * 1000}]
    return $F
}

# the section's text before its table: against the kit cell, or the row version
proc nemat::datasheet::cmp_intro {tmpl ours ref} {
    set pt "slew [ax $nemat::datasheet::slew 1e-12] ps (20-80%) and load [ax $nemat::datasheet::load 1e-15] fF"
    set at "[dict get $ours corner] ([dict get $ours process], [dict get $ours temp] C, [dict get $ours vdd] V)"
    if {$tmpl eq "row"} {
        return [list "## Against the kit cell: [dict get $ref cell]" "" \
            "Both cells extracted by Magic with parasitic C and R and characterised on" \
            "the same ngspice bench (nemat::spice, scripts/characterise.tcl) at" \
            "$at; timing and energy at input $pt," \
            "delay 50%-50%, transition 20%-80%. Area from each cell's LEF SIZE."]
    }
    list "## Against the row version: [dict get $ref cell]" "" \
        "The change in area (LEF SIZE) and in the main arc's delay at input" \
        "$pt; both versions extracted by Magic with" \
        "parasitic C and R and characterised on the same ngspice bench" \
        "(nemat::spice, scripts/characterise.tcl) at $at."
}

# the comparison: dict lines (the page's section) rows (UNMET.md rows)
proc nemat::datasheet::compare {cell tmpl ours oarea ref rarea} {
    if {[dict get $ours corner] ne [dict get $ref corner]} { error "the reference's corner differs from ours" }
    set which [expr {$tmpl eq "row" ? "all" : "delay"}]
    set rc [expr {$tmpl eq "row" ? "kit" : "row"}]
    set rname [dict get $ref cell]
    set head [list id figure unit ours $rc {*}[expr {$which eq "delay" ? "change" : ""}] ours/$rc met]
    set rows {}; set un {}; set notmet {}
    foreach {id label unit v} [figures $ours $oarea $which] {- - - k} [figures $ref $rarea $which] {
        set met [expr {$v <= $k ? "yes" : "no"}]
        set ch {}
        if {$which eq "delay"} { set ch [list [format %+.4f [expr {$v - $k}]]] }
        lappend rows [list $id $label $unit [format %.4f $v] [format %.4f $k] {*}$ch [format %.4f [expr {$v / $k}]] $met]
        if {$met eq "yes"} continue
        lappend notmet $id
        lappend un [mdrow [list $cell $tmpl "$id: $label ($unit)" [format %.4f $v] [format "<= %.4f (%s)" $k $rname] datasheets/$tmpl/$cell.md]]
    }
    set L [list {*}[cmp_intro $tmpl $ours $ref] "" {*}[mdtable $head $rows] "" \
        "Lower is better for every figure; met is yes when ours <= $rc." \
        "Not met, each a row of UNMET.md: [expr {[llength $notmet] ? [join $notmet {, }] : {none}}]."]
    if {$which eq "all"} {
        lappend L "Energy per edge as above; capacitance: mean of rise and fall (Liberty" \
            "capacitance); leakage: mean of the per-state power (cell_leakage_power)."
    }
    return [dict create lines $L rows $un]
}

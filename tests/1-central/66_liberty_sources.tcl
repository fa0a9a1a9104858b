# 66: every cell of each Liberty file of every template of the Makefile's
# TEMPLATES (committed lib/<T>/nemat_<T>__<corner>.lib and regenerated
# build/<T>/lib/, every corner of its CORNERS) holds its attributes as their
# sources give them:
# - area equals the LEF SIZE of the same macro in its template's LEF (the
#   committed Liberty against lib/<T>/nemat_<T>.lef, the regenerated one
#   against build/<T>/lib/), exact to the product of the LEF's 3-decimal
#   width and height;
# - limits within the characterised grid: output max_capacitance <= the
#   largest load (index_2) of the cell's timing tables, every pin's
#   max_transition <= the largest slew (index_1), and each output's
#   max_transition <= what its fanout accepts: the smallest input-pin
#   max_transition of the library and the kit Liberty's default_max_transition
#   at that corner;
# - power: the pg_pin groups (VPWR, VGND, VPB, VNB; pg_type, voltage_name,
#   related_bias_pin / physical_connection) and every signal pin's
#   related_power_pin, related_ground_pin and related_bias_pin exactly as on
#   the kit's cell its description names (cells/<cell>.tcl `kit`), in the kit
#   Liberty of the same corner; pins are matched by name, else by direction.
#   The same for every template: a slice cell's power is the kit cell's too.
# Fault cases on damaged copies of the regenerated row tt file (they test the
# checks themselves), each caught by its
# own message: area halved, and 1 nm^2 over; output max_capacitance x10, and
# 1.2% over the largest load; an input max_transition 1.5x and 1.2% over the
# largest slew (the committed files sit at both limits and pass); the output
# max_transition set to its largest table transition (above the inputs'
# limit); the inputs' limit lowered under the output's; pg_pins VPB and VNB
# dropped; related_power_pin and related_ground_pin swapped on one pin.
source [file join [file dirname [info script]] .. lib testlib.tcl]
lappend auto_path [file join $::root tcl]
package require nemat

set corners [make_var CORNERS]
set ::kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set ::faults [file join $::root build tests 1-central 66_liberty_sources]
set ::cells [cells]
file mkdir $::faults

# statements of a group body with a given name
proc all {body name} { return [lsearch -all -inline -index 1 $body $name] }

# value of the first simple or complex attribute of that name in a body
proc attr {body name} { return [lindex [lsearch -inline -index 1 $body $name] 2] }

# the numbers of a one-row complex attribute (an index)
proc nums {body name} { return [lmap v [split [lindex [attr $body $name] 0] ,] {string trim $v}] }

# the cell groups of a Liberty file: list of {name body}
proc lib_cells {lib} {
    set L [lindex [nemat::liberty::parse $lib] 0 3]
    return [lmap c [all $L cell] {list [lindex $c 2 0] [lindex $c 3]}]
}

# SIZE of every macro of a LEF file in nm: dict macro -> {w h}
proc lef_sizes {lef} {
    set out [dict create]
    # one macro at a time (a regexp over the whole file would take the
    # last SIZE for the first MACRO)
    foreach part [lrange [split [regsub -all {\nMACRO\s} \n[slurp $lef] \x01] \x01] 1 end] {
        if {[regexp {^(\S+)\s.*\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $part -> m w h]} {
            dict set out $m [list [expr {round($w * 1000)}] [expr {round($h * 1000)}]]
        }
    }
    return $out
}

# area problems: each cell's area against its LEF macro's SIZE
proc area_problems {lib lef} {
    set p {}
    set sizes [lef_sizes $lef]
    foreach c [lib_cells $lib] {
        lassign $c cn body
        if {![dict exists $sizes $cn]} { lappend p "$cn: no MACRO with a SIZE in [file tail $lef]"; continue }
        lassign [dict get $sizes $cn] w h
        set a [attr $body area]
        if {![string is double -strict $a] || abs($a * 1e6 - $w * $h) >= 0.5} {
            lappend p [format "%s: area %s um^2, LEF SIZE %.3f x %.3f = %.6f um^2" $cn $a [expr {$w / 1000.0}] [expr {$h / 1000.0}] [expr {$w * $h / 1e6}]]
        }
    }
    return $p
}

# pins of a cell body by direction: dict direction -> list of {name body}
proc pins_by_dir {body} {
    set out [dict create input {} output {}]
    foreach q [all $body pin] { dict lappend out [attr [lindex $q 3] direction] [list [lindex $q 2 0] [lindex $q 3]] }
    return $out
}

# largest index_1 (slew) and index_2 (load) of the timing tables of a cell
proc grid_max {body} {
    set s {}; set l {}
    foreach q [dict get [pins_by_dir $body] output] {
        foreach t [all [lindex $q 1] timing] {
            foreach tab [lindex $t 3] {
                if {[lindex $tab 0] ne "group"} { continue }
                lappend s {*}[nums [lindex $tab 3] index_1]; lappend l {*}[nums [lindex $tab 3] index_2]
            }
        }
    }
    if {![llength $s] || ![llength $l]} { return {} }
    return [list [tcl::mathfunc::max {*}$s] [tcl::mathfunc::max {*}$l]]
}

# the kit Liberty's default_max_transition at a corner
proc kit_default_max_transition {corner} {
    set f [file join $::kitlib sky130_fd_sc_hd__$corner.lib]
    if {![regexp {default_max_transition\s*:\s*([0-9.]+)} [slurp $f] -> v]} { error "$f: no default_max_transition" }
    return $v
}

# smallest input-pin max_transition of a library (cells as from lib_cells)
proc input_limit {cells} {
    set m {}
    foreach c $cells {
        foreach q [dict get [pins_by_dir [lindex $c 1]] input] { lappend m [attr [lindex $q 1] max_transition] }
    }
    return [expr {[llength $m] ? [tcl::mathfunc::min {*}$m] : ""}]
}

# problems of one pin's limits: grid {largest slew, largest load}, fanout
# {smallest input max_transition, kit default_max_transition}
proc pin_limits {cn pn dir pb grid fanout} {
    lassign $grid smax lmax; lassign $fanout inlim kitlim
    set mt [attr $pb max_transition]
    if {![string is double -strict $mt]} { return [list "$cn $pn: no max_transition"] }
    set p {}
    if {$mt > $smax} { lappend p "$cn $pn: max_transition $mt ns above the largest characterised slew $smax ns" }
    if {$dir ne "output"} { return $p }
    set mc [attr $pb max_capacitance]
    if {![string is double -strict $mc]} {
        lappend p "$cn $pn: no max_capacitance"
    } elseif {$mc > $lmax} { lappend p "$cn $pn: max_capacitance $mc pF above the largest characterised load $lmax pF" }
    if {$inlim eq "" || $mt > $inlim || $mt > $kitlim} {
        lappend p "$cn $pn: output max_transition $mt ns above what its fanout accepts (smallest input max_transition $inlim ns, kit default_max_transition $kitlim ns)"
    }
    return $p
}

# limit problems: max_capacitance, max_transition against the grid and fanout
proc limit_problems {lib corner} {
    set p {}
    set cells [lib_cells $lib]
    set fanout [list [input_limit $cells] [kit_default_max_transition $corner]]
    foreach c $cells {
        lassign $c cn body
        set grid [grid_max $body]
        if {$grid eq ""} { lappend p "$cn: no timing table to take the grid from"; continue }
        dict for {dir qs} [pins_by_dir $body] {
            foreach q $qs { lappend p {*}[pin_limits $cn [lindex $q 0] $dir [lindex $q 1] $grid $fanout] }
        }
    }
    return $p
}

# pg_pin groups of a cell body: dict name -> sorted {attr value} pairs
proc pg_set {body} {
    set out [dict create]
    foreach g [all $body pg_pin] {
        dict set out [lindex $g 2 0] [lsort -index 0 [lmap a [lindex $g 3] {list [lindex $a 1] [lindex $a 2]}]]
    }
    return $out
}

# the related_* supply attributes of a pin body: dict attr -> value
proc supply_refs {pb} {
    set out [dict create]
    foreach a {related_power_pin related_ground_pin related_bias_pin} {
        set v [lsearch -inline -index 1 $pb $a]
        if {$v ne ""} { dict set out $a [lindex $v 2] }
    }
    return $out
}

# the kit's related_* of a pin: by name, else by direction (all kit pins of
# that direction must agree); "" if no kit pin fits
proc kit_refs {kpins pn dir} {
    foreach d [dict keys $kpins] {
        set q [lsearch -inline -index 0 [dict get $kpins $d] $pn]
        if {$q ne ""} { return [supply_refs [lindex $q 1]] }
    }
    if {![dict exists $kpins $dir]} { return "" }
    set refs [lsort -unique [lmap q [dict get $kpins $dir] {supply_refs [lindex $q 1]}]]
    return [expr {[llength $refs] == 1 ? [lindex $refs 0] : ""}]
}

# problems of a cell's pg_pin groups against the kit cell's
proc pg_group_problems {cn body kc kbody} {
    set p {}
    set ours [pg_set $body]; set kit [pg_set $kbody]
    dict for {g as} $kit {
        if {![dict exists $ours $g]} { lappend p "$cn: no pg_pin $g (kit $kc has it)"; continue }
        if {[dict get $ours $g] ne $as} { lappend p "$cn: pg_pin $g {[dict get $ours $g]}, kit $kc {$as}" }
    }
    dict for {g as} $ours { if {![dict exists $kit $g]} { lappend p "$cn: pg_pin $g, which kit $kc has not" } }
    return $p
}

# problems of a cell's signal pins' related_* supply pins against the kit cell's
proc supply_ref_problems {cn body kc kbody} {
    set p {}
    set kpins [pins_by_dir $kbody]
    dict for {dir qs} [pins_by_dir $body] {
        foreach q $qs {
            lassign $q pn pb
            set want [kit_refs $kpins $pn $dir]
            if {$want eq ""} { lappend p "$cn $pn: no kit pin of $kc to compare (by name or direction $dir)"; continue }
            set got [supply_refs $pb]
            foreach a [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
                set g [expr {[dict exists $got $a] ? [dict get $got $a] : "-"}]
                set w [expr {[dict exists $want $a] ? [dict get $want $a] : "-"}]
                if {$g ne $w} { lappend p "$cn $pn: $a '$g', kit $kc '$w'" }
            }
        }
    }
    return $p
}

# power problems: pg_pins and the pins' supply references against the kit
# cell the description names, in the kit Liberty of the same corner; the
# description is our cell's name less nemat_<template>__
proc pg_problems {lib corner template} {
    set p {}
    foreach c [lib_cells $lib] {
        lassign $c cn body
        if {![regexp "^nemat_${template}__(.+)\$" $cn -> d]} { lappend p "$cn: not a $template cell (nemat_${template}__<cell>)"; continue }
        if {![dict exists $::cells $d]} { lappend p "$cn: no description cells/$d.tcl"; continue }
        set kc [dict get $::cells $d kit]
        if {[catch {kit_lib_cell $corner $kc} kbody]} { lappend p "$cn: $kbody"; continue }
        lappend p {*}[pg_group_problems $cn $body $kc $kbody] {*}[supply_ref_problems $cn $body $kc $kbody]
    }
    return $p
}

# the three checks of one Liberty file: {kind problems} pairs
proc run_checks {lib lef corner template} {
    return [list area [area_problems $lib $lef] limits [limit_problems $lib $corner] power [pg_problems $lib $corner $template]]
}

set what {area "area = LEF SIZE" limits "limits within the characterised grid and the fanout's" power "pg_pins and supply pins as the kit cell's"}
foreach t [make_var TEMPLATES] {
    foreach c $corners {
        foreach {tag lib lef} [list committed lib/$t/nemat_${t}__$c.lib lib/$t/nemat_$t.lef \
                                    regenerated build/$t/lib/nemat_${t}__$c.lib build/$t/lib/nemat_$t.lef] {
            if {$tag eq "regenerated"} { need $lib; need $lef }
            if {![file exists [file join $::root $lib]] || ![file exists [file join $::root $lef]]} {
                fail "$tag $t $c sources" "missing $lib or $lef" $lib; continue
            }
            foreach {k p} [run_checks [file join $::root $lib] [file join $::root $lef] $c $t] {
                check "$tag $t $c [dict get $what $k]" [expr {![llength $p]}] "[llength $p] problems, first: [lindex $p 0]" $lib
            }
        }
    }
}

# a text with one regexp substitution, which must match
proc subst1 {text re sub} {
    if {![regsub $re $text $sub text]} { error "damage: no match for $re" }
    return $text
}

# a text with one substitution made inside one pin group only
proc in_pin {text pin re sub} {
    set a [string first "\n        pin (\"$pin\")" $text]
    set b [string first "\n        \}" $text [expr {$a + 1}]]
    if {$a < 0 || $b < 0} { error "damage: no pin $pin" }
    return [string replace $text $a $b [subst1 [string range $text $a $b] $re $sub]]
}

# write a damaged copy into the fault folder; its path
proc save {name text} {
    set dst [file join $::faults $name.lib]
    set fh [open $dst w]; puts -nonewline $fh $text; close $fh
    return $dst
}

# the largest rise or fall transition table value of an output pin in a file
proc largest_transition {lib out} {
    set m {}
    foreach {k v} [nemat::liberty::flat [nemat::liberty::parse $lib]] {
        if {[regexp "/pin\\($out\\)/timing\[^/\]*/(rise|fall)_transition\\(\[^/\]*\\)/values\\\[" $k]} { lappend m $v }
    }
    return [tcl::mathfunc::max {*}$m]
}

set c tt_025C_1v80
set lib [need build/row/lib/nemat_row__$c.lib]
set lef [need build/row/lib/nemat_row.lef]
set text [slurp $lib]
set body [lindex [lib_cells $lib] 0 1]
set cn [lindex [lib_cells $lib] 0 0]
set ins [lmap q [dict get [pins_by_dir $body] input] {lindex $q 0}]
set out [lindex [dict get [pins_by_dir $body] output] 0 0]
lassign [grid_max $body] smax lmax
regexp {\n\s+area : ([0-9.]+);} $text -> area
regexp {max_capacitance : ([0-9.]+);} $text -> mc
set tmax [largest_transition $lib $out]
set mt {max_transition : [0-9.]+;}
set lowered $text
foreach pn $ins { set lowered [in_pin $lowered $pn $mt "max_transition : [format %.10f [expr {$smax / 2}]];"] }
set in0 [lindex $ins 0]
set cases [list \
    area_halved area [subst1 $text {(\n\s+area : )[0-9.]+;} "\\1[format %.10f [expr {$area / 2}]];"] \
        "$cn: area [format %.10f [expr {$area / 2}]] um^2, LEF SIZE *" \
    area_1nm2_over area [subst1 $text {(\n\s+area : )[0-9.]+;} "\\1[format %.10f [expr {$area + 1e-6}]];"] \
        "$cn: area [format %.10f [expr {$area + 1e-6}]] um^2, LEF SIZE *" \
    max_capacitance_x10 limits [subst1 $text {max_capacitance : [0-9.]+;} "max_capacitance : [format %.10f [expr {$mc * 10}]];"] \
        "$cn $out: max_capacitance * pF above the largest characterised load *" \
    max_capacitance_1.2pc_over limits [subst1 $text {max_capacitance : [0-9.]+;} "max_capacitance : [format %.10f [expr {$lmax * 1.012}]];"] \
        "$cn $out: max_capacitance * pF above the largest characterised load *" \
    input_max_transition_1.2pc_over limits [in_pin $text $in0 $mt "max_transition : [format %.10f [expr {$smax * 1.012}]];"] \
        "$cn $in0: max_transition * ns above the largest characterised slew *" \
    input_max_transition_over_slew limits [in_pin $text $in0 $mt "max_transition : [format %.10f [expr {$smax * 1.5}]];"] \
        "$cn $in0: max_transition * ns above the largest characterised slew *" \
    output_max_transition_over_fanout limits [in_pin $text $out $mt "max_transition : [format %.10f $tmax];"] \
        "$cn $out: output max_transition * ns above what its fanout accepts *" \
    inputs_limit_under_output limits $lowered \
        "$cn $out: output max_transition * ns above what its fanout accepts *" \
    pg_vpb_vnb_dropped power [subst1 $text {\n\s*pg_pin \("VNB"\) \{[^{}]*\}\n\s*pg_pin \("VPB"\) \{[^{}]*\}} {}] \
        "$cn: no pg_pin VNB *" \
    supply_pins_swapped power [in_pin $text $in0 {related_ground_pin : "VGND";(\s+)related_power_pin : "VPWR";} {related_ground_pin : "VPWR";\1related_power_pin : "VGND";}] \
        "$cn $in0: related_power_pin 'VGND', kit * 'VPWR'"]
foreach {name kind damaged want} $cases {
    set copy [save $name $damaged]
    set p [dict get [run_checks $copy $lef $c row] $kind]
    check "fault row $name fails" [expr {[lsearch -glob $p $want] >= 0}] "a copy with $name did not give '$want': {$p}" $copy
}
# the dropped pg_pins give one message each, the swap one for each attribute
set p [pg_problems [file join $::faults pg_vpb_vnb_dropped.lib] $c row]
check "fault row pg_vpb_vnb_dropped names VPB too" [expr {[lsearch -glob $p "$cn: no pg_pin VPB *"] >= 0}] "no message for VPB: {$p}" pg_vpb_vnb_dropped.lib
set p [pg_problems [file join $::faults supply_pins_swapped.lib] $c row]
check "fault row supply_pins_swapped names the ground pin too" [expr {[lsearch -glob $p "$cn $in0: related_ground_pin 'VPWR', kit * 'VGND'"] >= 0}] "no message for related_ground_pin: {$p}" supply_pins_swapped.lib
done

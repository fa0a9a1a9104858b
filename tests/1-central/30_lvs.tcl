# netgen LVS (scripts/lvs_netgen.tcl), for every {template cell} pair the
# library builds (testlib `pairs`), of Magic's LVS extraction of
# nemat_<T>__<cell> against cells/<cell>.cdl turned into SPICE
# (scripts/cdl_to_spice.tcl): "Circuits match uniquely." with no property
# errors, and the layout's subckt pin order equal to the CDL's.
# Fault checks per pair, each on a damaged copy, each must fail with its own
# finding (P1, P2: the cell's first two signal inputs, the CDL's pins that
# its function reads, in CDL order; A_N and B for and2b_1):
#   nocontact   the output inverter's gate contact removed (its only contact):
#               the netlists do not match
#   swap-P1-P2  the labels P1 and P2 swapped: the top cell fails pin matching
#   a copy of the extraction with its first two pins swapped on its .subckt
#               line: the circuits match and the pin order check names the
#               swapped order
#   a copy of the schematic with the output pull-down (the first nfet on an
#               output) 0.05 um narrower (0.60 um instead of 0.65 for
#               and2b_1): property errors
#   cut-<node>  each node of the description's `cuts` cut in two (fa_1: CB,
#               the inner carry-bar node between the carry stage and the sum
#               stage; scripts/drc_lvs_fault.tcl): the netlists do not match
# Cases are named "<template>/<cell> <what>"; outputs in
# build/tests/1-central/lvs/<T>/<cell>/.
source [file join [file dirname [info script]] .. lib testlib.tcl]

# write a whole file
proc spit {path text} {
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# run LVS of one cell; return the lvs_netgen lines or raise
proc lvs {lay sch name report} {
    set rc [catch {exec tclsh [file join $::root scripts lvs_netgen.tcl] $lay $sch $name $report 2>@1} log]
    if {![regexp -line {^lvs_netgen: \S+ (pass|fail).*$} $log verdict]} {
        error "no verdict from netgen: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}

# the layout against the schematic: match, pass, and pin order against the CDL
proc check_match {t c name lay sch out} {
    if {[catch {lvs $lay $sch $name $out/lvs.out} log]} {
        fail "$t/$c lvs" $log $lay
    } else {
        check "$t/$c lvs match" [regexp -line {result match: Circuits match uniquely\.$} $log] \
            "[regexp -inline -line {result .*$} $log]" $out/lvs.out
        check "$t/$c lvs pass" [regexp -line {^lvs_netgen: \S+ pass$} $log] "[regexp -inline -line {fail.*$} $log]" $out/lvs.out
    }
    # the layout's pin order against the CDL itself (not only its SPICE copy)
    set cdlpins [cdl_pins $c]
    set laypins ""
    regexp -line "^\\.subckt $name (.*)\$" [slurp $lay] -> laypins
    check "$t/$c pin order" [expr {[string trim $laypins] eq [join $cdlpins " "]}] \
        "layout {$laypins}, CDL {$cdlpins}" $lay
}

# the damaged layout copies, {fault finding ...}: LVS must fail with each one's own finding
proc check_layout_faults {t c name sch out faults} {
    foreach {fault want} $faults {
        set case "$t/$c fault $fault caught ($want)"
        set flay [need build/$t/$c/faults/$fault/ext/$name.lvs.spice $case]
        if {[catch {lvs $flay $sch $name $out/fault_$fault.out} log]} { fail $case $log $flay; continue }
        check $case [expr {[regexp -line "^lvs_netgen: \\S+ result $want:" $log]
            && [regexp -line "^lvs_netgen: \\S+ fail: $want\$" $log]}] \
            "LVS did not report $want: [regexp -inline -line {result .*$} $log]" $out/fault_$fault.out
    }
}

# the first two pins swapped in a copy of the extraction: the pin check must fail
proc check_pin_order_fault {t c name lay sch out} {
    set case "$t/$c fault pin order caught"
    set pins [cdl_pins $c]
    lassign $pins p1 p2
    set rest [lrange $pins 2 end]
    set text [slurp $lay]
    set swapped [regsub -line "^(\\.subckt $name) $p1 $p2 " $text "\\1 $p2 $p1 "]
    set f $out/pinswap.lvs.spice
    spit $f $swapped
    if {[catch {lvs $f $sch $name $out/fault_pinswap.out} log]} { fail $case $log $f; return }
    set lay_re [join [list $p2 $p1 {*}$rest] " "]
    set sch_re [join $pins " "]
    check $case [expr {$swapped ne $text && [regexp -line {result match:} $log]
        && [string first "pins layout {$lay_re} schematic {$sch_re} differ" $log] >= 0
        && [regexp -line {fail: pin order differs$} $log]}] \
        "pin order check did not name $p2 $p1 against $p1 $p2: [regexp -inline -line {pins .*$} $log]" $out/fault_pinswap.out
}

# the output pull-down 0.05 um narrower in a copy of the schematic: property errors
proc check_property_fault {t c name lay sch out outputs} {
    set case "$t/$c fault property caught"
    set text [slurp $sch]
    set bad $text; set dev ""
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 5] ne "sky130_fd_pr__nfet_01v8" || ([lindex $w 1] ni $outputs && [lindex $w 3] ni $outputs)} continue
        if {![regexp {^(.* )w=([0-9.]+)( .*)$} $l -> head wd tail]} continue
        set dev "[lindex $w 0] w=$wd -> [format %.2f [expr {$wd - 0.05}]]"
        set bad [string map [list $l "${head}w=[format %.2f [expr {$wd - 0.05}]]$tail"] $text]
        break
    }
    set f $out/prop.sch.spice
    spit $f $bad
    if {$dev eq ""} { fail $case "no nfet on an output ($outputs) with w= in the schematic" $sch; return }
    if {[catch {lvs $lay $f $name $out/fault_prop.out} log]} { fail $case $log $f; return }
    check $case [expr {$bad ne $text && [regexp -line {result property-errors} $log] && [regexp -line {fail} $log]}] \
        "a narrower output pull-down ($dev) passed: [regexp -inline -line {result .*$} $log]" $out/fault_prop.out
}

set facts [cells]
foreach p [pairs] {
    lassign $p t c
    set name nemat_${t}__$c
    set out [file join $::root build tests 1-central lvs $t $c]
    file mkdir $out
    set fn [dict get $facts $c function]
    set inputs [signal_inputs $c $fn]
    set lay [need build/$t/$c/ext/$name.lvs.spice "$t/$c lvs"]
    set sch [need build/$t/$c/lvs/$name.sch.spice "$t/$c lvs"]
    check_match $t $c $name $lay $sch $out
    set faults {nocontact nomatch}
    if {[llength $inputs] < 2} {
        fail "$t/$c fault swap labels" "fewer than two signal inputs ({$inputs}) to swap" cells/$c.cdl
    } else {
        lappend faults swap-[join [lrange $inputs 0 1] -] pin-mismatch
    }
    foreach n [dict get $facts $c cuts] { lappend faults cut-$n nomatch }
    check_layout_faults $t $c $name $sch $out $faults
    check_pin_order_fault $t $c $name $lay $sch $out
    check_property_fault $t $c $name $lay $sch $out [dict keys $fn]
}
done

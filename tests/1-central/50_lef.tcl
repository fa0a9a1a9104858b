# For every template of the Makefile's TEMPLATES: the committed
# lib/<T>/nemat_<T>.lef equals the one regenerated from source
# (build/<T>/lib/nemat_<T>.lef), byte for byte: Magic's `lef write` puts no
# date in the file, so nothing is stripped. The regenerated LEF holds one
# macro nemat_<T>__<cell> per cell of CELLS_<T>, the kit LEF's header, and per
# macro FOREIGN its name, ORIGIN 0 0, a SIZE, the CDL's pins with their
# directions, signal pins on li1 (and on met1 too where the cell runs the
# net on met1, as fa_1 its inputs), VPWR and VGND on met1, VPB on nwell,
# VNB on pwell, and an OBS; and the form of its template:
# - row, the kit's form: CLASS CORE, SITE unithd, SYMMETRY X Y R90, a SIZE of
#   whole sites by the site height (from the kit's tech LEF), VPWR and VGND
#   with SHAPE ABUTMENT;
# - slice, the macro form (issue 6): CLASS BLOCK, no SITE, a SIZE whose width
#   is the slice pitch, a whole multiple of the met1 pitch (0.34 um, from the
#   kit's tech LEF) and the same for every slice cell.
# A template with no known form fails. Damaged copies in build/ must fail the
# check they aim at, each with its own message: on the row LEF for the kit's
# form (a RECT moved one grid step, a byte added, no SITE, CLASS BLOCK, a
# signal pin on met1 only, no OBS, no SHAPE ABUTMENT), and on a slice-form
# specimen (the row LEF turned into the slice form, which must pass) for the
# slice form (a SITE added, CLASS CORE, a signal pin on met1 only, no OBS, a width
# off the met1 pitch, two macros of different widths).
source [file join [file dirname [info script]] .. lib testlib.tcl]

set pdk $::env(PDK_ROOT)
set kitref $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set tlef $kitref/techlef/sky130_fd_sc_hd__nom.tlef

# read a whole file as bytes
proc slurp {path} {
    set fh [open $path rb]; set t [read $fh]; close $fh
    return $t
}

# "" if two files are equal byte for byte, else where they first differ
proc first_difference {a b} {
    set ta [slurp $a]; set tb [slurp $b]
    if {$ta eq $tb} { return "" }
    set la [split $ta \n]; set lb [split $tb \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "line [expr {$i + 1}]: \"[string trim [lindex $la $i]]\" vs \"[string trim [lindex $lb $i]]\""
        }
    }
    return "line endings differ"
}

# the site's width and height in um from the kit's tech LEF
proc site_size {site} {
    if {![regexp "SITE $site\\s.*?SIZE (\\S+) BY (\\S+) ;" [slurp $::tlef] -> w h]} { error "no SITE $site in $::tlef" }
    return [list $w $h]
}

# a routing layer's pitch in um from the kit's tech LEF
proc layer_pitch {layer} {
    set t [slurp $::tlef]
    set a [string first "\nLAYER $layer\n" $t]
    set b [string first "\nEND $layer\n" $t $a]
    if {$a < 0 || $b < 0 || ![regexp {\n\s*PITCH\s+(\S+)\s*;} [string range $t $a $b] -> p]} { error "no PITCH of $layer in $::tlef" }
    return $p
}

# the CDL's pins of a subckt: dict pin -> direction (I, O, B) from *.PININFO
proc cdl_pins {path subckt} {
    set t [slurp $path]
    if {![regexp -nocase "(?n)^\\.subckt $subckt (.*)\$" $t -> ports]} { error "no subckt $subckt in $path" }
    set pins [dict create]
    foreach p $ports { dict set pins $p I }
    if {[regexp -nocase {(?n)^\*\.PININFO (.*)$} $t -> info]} {
        foreach pi $info { lassign [split $pi :] p d; dict set pins $p $d }
    }
    return $pins
}

# a LEF's macros: dict name -> dict {props {key value...} pins {pin {dir use shape layers}} obs 0|1}
proc read_lef {path} {
    set macros [dict create]; set m ""; set pin ""; set inobs 0
    foreach l [split [slurp $path] \n] {
        set w [regexp -all -inline {[^\s;]+} $l]
        set k [lindex $w 0]
        if {$k eq "MACRO"} { set m [lindex $w 1]; dict set macros $m [dict create props {} pins {} obs 0]; continue }
        if {$m eq ""} continue
        if {$k eq "END" && [lindex $w 1] eq $m} { set m ""; continue }
        if {$k eq "PIN"} { set pin [lindex $w 1]; dict set macros $m pins $pin [dict create dir "" use "" shape "" layers {}]; continue }
        if {$k eq "OBS"} { set inobs 1; dict set macros $m obs 1; continue }
        if {$k eq "END" && $pin ne "" && [lindex $w 1] eq $pin} { set pin ""; continue }
        if {$k eq "END" && $inobs && [llength $w] == 1} { set inobs 0; continue }
        if {$pin ne ""} {
            switch -- $k {
                DIRECTION { dict set macros $m pins $pin dir [lindex $w 1] }
                USE { dict set macros $m pins $pin use [lindex $w 1] }
                SHAPE { dict set macros $m pins $pin shape [lindex $w 1] }
                LAYER {
                    set ls [dict get $macros $m pins $pin layers]
                    dict set macros $m pins $pin layers [lsort -unique [concat $ls [lindex $w 1]]]
                }
            }
        } elseif {!$inobs && $k in {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE}} {
            dict set macros $m props $k [lrange $w 1 end]
        }
    }
    return $macros
}

# a "what failed" string if property k of a macro is not want
proc prop_err {m p k want} {
    if {[dict exists $p $k] && [dict get $p $k] eq $want} { return "" }
    return "$m: [expr {[dict exists $p $k] ? "$k [dict get $p $k]" : "no $k"}], not $k $want"
}

# the pin form of a template: {direction use shape layers} a pin must have;
# power pins VPWR and VGND carry SHAPE ABUTMENT in the kit's form (row) only
proc pin_want {template pin cpins} {
    set abut [expr {$template eq "row" ? "ABUTMENT" : "*"}]
    switch -- $pin {
        VPWR { return [list INOUT POWER $abut met1] }
        VGND { return [list INOUT GROUND $abut met1] }
        VPB { return [list INOUT POWER "" nwell] }
        VNB { return [list INOUT GROUND "" pwell] }
    }
    set cd [expr {[dict exists $cpins $pin] ? [dict get $cpins $pin] : "-"}]
    return [list [dict get {I INPUT O OUTPUT B INOUT - NOT_IN_CDL} $cd] SIGNAL "" li1]
}

# a signal pin is on li1, and on met1 too where the cell runs its net on met1
proc layers_ok {want got} {
    if {[lindex $want 1] ne "SIGNAL"} { return [string match $want $got] }
    return [expr {[lrange $want 0 2] eq [lrange $got 0 2] && [lindex $got 3] in {li1 {li1 met1}}}]
}

# what fails in a macro's pins against its cell's CDL and the template's pin form
proc pin_errs {m d template cell} {
    set cdl [file join $::root cells $cell.cdl]
    if {[catch {cdl_pins $cdl $cell} cpins]} { return [list "$m: $cpins"] }
    set errs {}
    set pins [dict get $d pins]
    if {[lsort [dict keys $pins]] ne [lsort [dict keys $cpins]]} {
        lappend errs "$m: pins {[lsort [dict keys $pins]]}, the CDL has {[lsort [dict keys $cpins]]}"
    }
    dict for {pin pd} $pins {
        set want [pin_want $template $pin $cpins]
        set got [list [dict get $pd dir] [dict get $pd use] [dict get $pd shape] [dict get $pd layers]]
        if {![layers_ok $want $got]} { lappend errs "$m: pin $pin is {$got}, wants {$want} (direction use shape layers; a signal pin may add met1)" }
    }
    return $errs
}

# what fails in the kit's form of a row macro: class, site, symmetry, whole sites
proc row_errs {m p} {
    set errs {}
    foreach {k want} {CLASS CORE SYMMETRY {X Y R90} SITE unithd} {
        set e [prop_err $m $p $k $want]
        if {$e ne ""} { lappend errs $e }
    }
    if {![dict exists $p SIZE]} { return $errs }
    lassign [site_size unithd] sw sh
    lassign [dict get $p SIZE] w - h
    set sites [expr {$w / $sw}]
    if {abs($sites - round($sites)) > 1e-6 || abs($h - $sh) > 1e-6} {
        lappend errs "$m: SIZE $w BY $h is not whole $sw um sites by $sh um"
    }
    return $errs
}

# what fails in the macro form of a slice macro: class, no site, its width a
# whole multiple of the met1 pitch
proc slice_errs {m p} {
    set errs {}
    set e [prop_err $m $p CLASS BLOCK]
    if {$e ne ""} { lappend errs $e }
    if {[dict exists $p SITE]} { lappend errs "$m: SITE [dict get $p SITE], a slice macro has no SITE" }
    if {![dict exists $p SIZE]} { return $errs }
    set pitch [layer_pitch met1]
    set w [lindex [dict get $p SIZE] 0]
    set k [expr {$w / $pitch}]
    if {abs($k - round($k)) > 1e-6} { lappend errs "$m: width $w um is not a whole multiple of the met1 pitch $pitch um" }
    return $errs
}

# what fails in a library LEF's frame: the kit's header, END LIBRARY, one
# macro nemat_<template>__<cell> per cell
proc library_errs {path template cells macros} {
    set errs {}
    set text [slurp $path]
    set kithead [join [lrange [split [slurp $::kitref/lef/sky130_fd_sc_hd.lef] \n] 0 3] \n]
    if {[string first "$kithead\n" $text] != 0} { lappend errs "header is not the kit LEF's" }
    if {![regexp {\nEND LIBRARY\n$} $text]} { lappend errs "does not end with END LIBRARY" }
    if {![dict size $macros]} { lappend errs "no MACRO" }
    set want [lsort [lmap c $cells {string cat nemat_${template}__ $c}]]
    if {[lsort [dict keys $macros]] ne $want} { lappend errs "macros {[lsort [dict keys $macros]]}, the template builds {$want}" }
    return $errs
}

# what fails in one macro: FOREIGN, ORIGIN, SIZE, OBS, the template's form, its pins
proc macro_errs {m d template} {
    set errs {}
    set p [dict get $d props]
    foreach {k v} [list FOREIGN $m ORIGIN {0.000 0.000}] {
        set e [prop_err $m $p $k $v]
        if {$e ne ""} { lappend errs $e }
    }
    lappend errs {*}[${template}_errs $m $p]
    if {![dict exists $p SIZE]} { lappend errs "$m: no SIZE" }
    if {![dict get $d obs]} { lappend errs "$m: no OBS" }
    if {![regexp "^nemat_${template}__(.+)\$" $m -> cell]} { return [lappend errs "$m: not a $template cell"] }
    return [concat $errs [pin_errs $m $d $template $cell]]
}

# what fails in the slice pitch: every slice macro of one width
proc width_errs {macros} {
    set widths {}
    dict for {m d} $macros {
        if {[dict exists $d props SIZE]} { lappend widths $m [lindex [dict get $d props SIZE] 0] }
    }
    if {[llength [lsort -unique -real [dict values $widths]]] <= 1} { return {} }
    return [list "slice macros of different widths (the slice pitch is one): [join [lmap {m w} $widths {string cat "$m $w"}] {, }]"]
}

# what fails in the form of a template's library LEF holding the given cells
proc check_form {path template cells} {
    if {$template ni {row slice}} { return [list "no LEF form known for template $template (tests/1-central/50_lef.tcl)"] }
    set macros [read_lef $path]
    set errs [library_errs $path $template $cells $macros]
    dict for {m d} $macros { lappend errs {*}[macro_errs $m $d $template] }
    if {$template eq "slice"} { lappend errs {*}[width_errs $macros] }
    return $errs
}

# a copy of a file with the first match of a regexp replaced, in build/
proc damage {src dst re to} {
    set t [slurp $src]
    if {![regsub $re $t $to t]} { error "damage: no match of {$re} in $src" }
    set fh [open $dst wb]
    puts -nonewline $fh $t
    close $fh
    return $dst
}

# the form name of a template in case names
proc form_name {template} { return [dict get {row "the kit's form" slice "the slice macro form"} $template] }

# every template: committed equals regenerated, and the regenerated LEF has its form
foreach t [make_var TEMPLATES] {
    set regen [need build/$t/lib/nemat_$t.lef]
    set committed [file join $::root lib $t nemat_$t.lef]
    if {![file exists $committed]} {
        fail "lef_committed_equal $t" "no committed LEF (run make lib)" lib/$t/nemat_$t.lef
    } else {
        set d [first_difference $committed $regen]
        check "lef_committed_equal $t" [expr {$d eq ""}] "committed and regenerated LEF differ at $d (make lib refreshes it)" \
            "lib/$t/nemat_$t.lef vs build/$t/lib/nemat_$t.lef"
    }
    set errs [check_form $regen $t [make_var CELLS_$t]]
    set fname [expr {$t in {row slice} ? [form_name $t] : "a known form"}]
    check "lef_form $t: $fname" [expr {![llength $errs]}] [join $errs "; "] build/$t/lib/nemat_$t.lef
}

# control of the writer: Magic (write_lef.tcl, LEF_TOPLAYER: every pin on
# its top layer, the kit's own form) and the assembler, run on the kit's
# first two cells, give the kit's library LEF up to its second macro
set kit_lef [slurp $kitref/lef/sky130_fd_sc_hd.lef]
set two [lrange [regexp -all -inline {(?n)^MACRO (\S+)$} $kit_lef] 1 end]
set two [list [lindex $two 0] [lindex $two 2]]
set kdir [file join $::root build kit lef]
file mkdir $kdir
set lefs {}
foreach c $two {
    set env(LEF_MAG) $kitref/mag/$c.mag
    set env(LEF_OUT) [file join $kdir $c.lef]
    set env(LEF_TOPLAYER) 1
    file delete $env(LEF_OUT)
    catch {exec magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $::root scripts write_lef.tcl] </dev/null >[file join $kdir $c.log] 2>@1}
    lappend lefs $env(LEF_OUT)
}
unset env(LEF_TOPLAYER)
set kitlib [file join $kdir kit_two.lef]
catch {exec tclsh [file join $::root scripts assemble_lef.tcl] $kitlib {*}$lefs 2>@1} out
set cut [string first "END [lindex $two 1]\n" $kit_lef]
set cut [string first "\n\n" $kit_lef [expr {[string first "#--------EOF" $kit_lef $cut] }]]
set want "[string range $kit_lef 0 [expr {$cut + 1}]]\nEND LIBRARY\n"
check kit_lef_reproduced [expr {[file exists $kitlib] && [slurp $kitlib] eq $want}] \
    "Magic and the assembler did not reproduce the kit LEF for [join $two {, }]: $out" build/kit/lef/kit_two.lef

# faults on copies of the row LEF in build/: each must be caught
set regen [file join $::root build row lib nemat_row.lef]
set rowcells [make_var CELLS_row]
set fdir [file join $::root build row lib faults]
file mkdir $fdir
regexp {RECT ([-0-9.]+) } [slurp $regen] -> x1
set x1b [format %.3f [expr {$x1 + 0.005}]]
set copy [damage $regen $fdir/rect_step.lef "RECT $x1 " "RECT $x1b "]
check "fault_lef_rect_one_step_changed row" [expr {[first_difference $regen $copy] ne ""}] \
    "a LEF with a RECT moved 0.005 um compared equal" build/row/lib/faults/rect_step.lef
set copy [damage $regen $fdir/space.lef {END LIBRARY\n} "END LIBRARY \n"]
check "fault_lef_trailing_space row" [expr {[first_difference $regen $copy] ne ""}] \
    "a LEF with one byte added compared equal" build/row/lib/faults/space.lef
foreach {case re to kind} {
    fault_lef_no_site {  SITE unithd ;\n} "" "no SITE"
    fault_lef_class_block {CLASS CORE ;} "CLASS BLOCK ;" "CLASS BLOCK"
    fault_lef_signal_on_met1 {LAYER li1 ;} "LAYER met1 ;" "wants {* li1}"
    fault_lef_no_obs {\n  OBS\n.*?\n  END\n} "\n" "no OBS"
    fault_lef_no_abutment {SHAPE ABUTMENT ;\n\s*} "" "wants {INOUT * ABUTMENT met1}"
} {
    set copy [damage $regen $fdir/$case.lef $re $to]
    set errs [check_form $copy row $rowcells]
    check "$case row" [string match "*$kind*" [join $errs]] "the damaged LEF passed the kit's form check ($kind expected)" \
        build/row/lib/faults/$case.lef
}

# a template with no known form fails whatever its LEF holds
set errs [check_form $regen nosuch $rowcells]
check "lef_form nosuch: an unknown template fails" [string match "*no LEF form known for template nosuch*" [join $errs]] \
    "the row LEF passed as template nosuch: {$errs}" build/row/lib/nemat_row.lef

# the slice form's specimen: the row LEF turned into the slice form (macros
# renamed, CLASS BLOCK, no SITE, every macro's width the first's rounded up
# to the met1 pitch); it
# must pass, and each damaged copy of it must fail with its own message
set pitch [layer_pitch met1]
set t [string map {nemat_row__ nemat_slice__ "CLASS CORE ;" "CLASS BLOCK ;" "  SITE unithd ;\n" ""} [slurp $regen]]
# every macro one slice pitch wide: the first's width rounded up to the pitch
regexp {SIZE ([0-9.]+) BY} $t -> w0
set t [regsub -all {SIZE [0-9.]+ BY} $t "SIZE [format %.3f [expr {ceil($w0 / $pitch - 1e-9) * $pitch}]] BY"]
set specimen $fdir/slice_specimen.lef
set fh [open $specimen wb]; puts -nonewline $fh $t; close $fh
set errs [check_form $specimen slice $rowcells]
check "slice form: specimen passes (row LEF as slice macros)" [expr {![llength $errs]}] [join $errs "; "] build/row/lib/faults/slice_specimen.lef
regexp {SIZE ([0-9.]+) BY} $t -> sw
set off [format %.3f [expr {$sw - 0.17}]]
foreach {case re to kind} [list \
    fault_lef_site_added {(  SIZE [^\n]*\n)} "\\1  SITE unithd ;\n" "a slice macro has no SITE" \
    fault_lef_class_core {CLASS BLOCK ;} "CLASS CORE ;" "CLASS CORE, not CLASS BLOCK" \
    fault_lef_signal_on_met1 {LAYER li1 ;} "LAYER met1 ;" "wants {* li1}" \
    fault_lef_no_obs {\n  OBS\n.*?\n  END\n} "\n" "no OBS" \
    fault_lef_width_off_pitch "SIZE $sw BY" "SIZE $off BY" "is not a whole multiple of the met1 pitch" \
] {
    set copy [damage $specimen $fdir/slice_$case.lef $re $to]
    set errs [check_form $copy slice $rowcells]
    check "$case slice" [string match "*$kind*" [join $errs]] "the damaged LEF passed the slice form check ($kind expected): {$errs}" \
        build/row/lib/faults/slice_$case.lef
}
# two slice macros of different widths (both whole pitches) fail
set m [lindex [dict keys [read_lef $specimen]] 0]
set block [string range $t [string first "MACRO $m\n" $t] [expr {[string first "\nEND $m\n" $t] + [string length "\nEND $m\n"] - 1}]]
set wide [string map [list $m ${m}_wide "SIZE $sw BY" "SIZE [format %.3f [expr {$sw + $pitch}]] BY"] $block]
set copy $fdir/slice_fault_lef_two_widths.lef
set fh [open $copy wb]; puts -nonewline $fh [string map [list "\nEND LIBRARY\n" "\n$wide\nEND LIBRARY\n"] $t]; close $fh
set errs [check_form $copy slice [concat $rowcells [lmap c $rowcells {string cat $c _wide}]]]
check "fault_lef_two_widths slice" [string match "*slice macros of different widths*" [join $errs]] \
    "slice macros of two widths passed the slice form check: {$errs}" build/row/lib/faults/slice_fault_lef_two_widths.lef
done

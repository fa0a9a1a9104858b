# 71: every figure of every datasheet (datasheets/<T>/<cell>.md) is checked
# by the independent bench (tests/bench/, repcheck.tcl): the truth table
# against the bench's function probe on every output (and the stated
# functions), pin directions and rise and fall capacitances, the area against
# the LEF SIZE, each compared arc's four tables (the description's `compare`
# pairs; a non-unate pair's two groups) at all 3 x 3 grid points against the
# bench's grid run (build/<T>/<cell>/bench/grid_tt_025C_1v80/), the energy
# per edge of each compared arc, the leakage of every input state, and the
# comparison against the reference re-simulated on both (a row cell against
# its kit cell, or the kit cells its description wires together, their areas
# added from the kit's LEF; another template against the row version), with UNMET.md one
# row for each figure not met and none for a met figure. Tolerances are the
# Liberty check's.
# Damaged copies in build/<T>/<cell>/bench/faults/datasheet/, each caught as
# a problem of the item it damages: a figure halved (each table of the first
# compared arc, energy, a leakage state, a capacitance, the area, every
# comparison figure, ours and the reference's), ours and the reference
# swapped, a truth-table row flipped, UNMET.md without a row it needs,
# UNMET.md with a row for a met figure.
# The slice template's comparison (against the row version) on stand-ins,
# the row cell's own runs as the slice: its page section passes against the
# row cell's bench run; with its compared arcs' delays 10% up (not
# re-simulated) it fails on each of them and on nothing else.
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join $::root tests bench repcheck.tcl]

set corner tt_025C_1v80
set kitlef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
set facts [cells]
set pairs [pairs]
set unmet [file join $::root UNMET.md]

# every committed datasheet is one of the library's cells, and each cell has one
set want [lsort [lmap p $pairs {string cat datasheets/[lindex $p 0]/[lindex $p 1].md}]]
set have [lsort [lmap f [glob -nocomplain -directory [file join $::root datasheets] */*.md] {string range $f [string length $::root/] end}]]
check "every datasheet in datasheets/ is a cell the bench checks, each cell has one" [expr {$want eq $have}] "datasheets/ holds {$have}, the library {$want}" datasheets/

# the problems of a page and an UNMET.md against the bench: list of {item text}
proc all_problems {page upath} {
    global t c fig grid area figref aref
    concat [repcheck::sheet_problems $page $fig $grid $area nemat_${t}__$c] \
        [repcheck::problems $page $upath $c $t $fig $figref $area $aref]
}

# the problems of one item of a list
proc of {probs item} { lmap p $probs {expr {[lindex $p 0] eq $item ? [lindex $p 1] : [continue]}} }

foreach pair $pairs {
    lassign $pair t c
    set name nemat_${t}__$c
    set page [file join $::root datasheets $t $c.md]
    set rel datasheets/$t/$c.md
    if {![file exists $page]} { fail "$t/$c datasheet" "missing" $rel; continue }
    set grid [bench::load [need build/$t/$c/bench/grid_$corner/figures.txt]]
    set fig [bench::load [need build/$t/$c/bench/$corner/figures.txt]]
    repcheck::use [dict get $facts $c compare]
    set lef [need build/$t/$c/$name.lef]
    if {$t eq "row"} {
        set kit [dict get $facts $c ref]
        set figref [bench::load [need build/row/$c/bench/kit_$corner/figures.txt]]
        set reflef $kitlef; set refname $kit; set refcells [dict get $facts $c refkits]; set refcol kit
    } else {
        set figref [bench::load [need build/row/$c/bench/$corner/figures.txt]]
        set reflef [need build/row/$c/nemat_row__$c.lef]; set refname nemat_row__$c; set refcells $refname; set refcol row
    }
    # the reference's area: its cell's, or (kit cells wired together) theirs added
    if {[catch {set area [repcheck::lef_area $lef $name]; set aref [tcl::mathop::+ {*}[lmap r $refcells {repcheck::lef_area $reflef $r}]]} err]} {
        fail "$t/$c areas from the LEFs" $err $lef; continue
    }

    # the real page: one case per item of the page, per comparison figure, the whole
    set probs [all_problems $page $unmet]
    set arcs [repcheck::arcs]
    set tables [concat {*}[lmap a $arcs {lmap k $repcheck::kinds {string cat [lindex $a 0] " " $k " table"}}]]
    foreach item [list truth pins size {*}$tables energy "leakage per state"] {
        set p [of $probs $item]
        check "$t/$c $item matches the bench" [expr {![llength $p]}] "[llength $p] off: [join [lrange $p 0 2] {; }]" $rel
    }
    if {[catch {repcheck::report $page $refcol} rep]} { fail "$t/$c comparison read" $rep $rel; continue }
    foreach id [lsort -unique [concat [dict keys $rep] [dict keys [repcheck::figures [expr {$t eq "row" ? "all" : "delay"}]]]]] {
        set p [of $probs $id]
        if {[dict exists $rep $id]} {
            set r [dict get $rep $id]; set s [dict get $r scale]
            set txt [format "ours %.5g %s %.5g %s, met %s" [expr {[dict get $r ours] / $s}] $refcol [expr {[dict get $r ref] / $s}] [dict get $r unit] [dict get $r met]]
        } else { set txt absent }
        check "$t/$c $id against $refcol matches the bench ($txt)" [expr {![llength $p]}] [join $p "; "] "$rel, UNMET.md"
    }
    set p [of $probs ""]
    check "$t/$c comparison and UNMET.md read, not-met list as the figures" [expr {![llength $p]}] [join $p "; "] "$rel, UNMET.md"

    # damaged copies of the page: each must show a problem of the item it damages
    set fdir [file join $::root build $t $c bench faults datasheet]
    file delete -force $fdir; file mkdir $fdir
    set out [lindex [lindex [repcheck::section $page Function] 0] end]
    lassign $bench::inputs in1 in2
    if {$in2 eq ""} { set in2 $in1 }
    set edits [list \
        "truth-table row flipped" truth {Function #1} [list $out flip] \
        "$in1 rise capacitance halved" pins [list Pins $in1] {{rise capacitance (fF)} {times 0.5}} \
        "$in2 fall capacitance halved" pins [list Pins $in2] {{fall capacitance (fF)} {times 0.5}} \
        "area halved" size {Size #0} {{area (um^2)} {times 0.5}} \
        "energy halved" energy {Energy #0} {value {times 0.5}} \
        "leakage of state #1 halved" "leakage per state" {Leakage #1} {{leakage (pW)} {times 0.5}}]
    set l0 [lindex $arcs 0 0]
    foreach k $repcheck::kinds {
        lappend edits "$l0 $k at 1000 ps / 100 fF halved" "$l0 $k table" [list "$l0 $k (ps)" 1000] {{100 fF} {times 0.5}} \
            "$l0 $k at 10 ps / 0.5 fF halved" "$l0 $k table" [list "$l0 $k (ps)" 10] {{0.5 fF} {times 0.5}}
    }
    foreach id [dict keys $rep] {
        foreach col [list ours $refcol] {
            lappend edits "comparison $id $col halved" $id [list "Against *" $id] [list $col {times 0.5}]
        }
    }
    set n 0
    foreach {what item at edit} $edits {
        set f [file join $fdir page[incr n].md]
        if {[catch {repcheck::edit_cell $page $f [lindex $at 0] [lindex $at 1] [lindex $edit 0] [list repcheck::[lindex $edit 1 0] {*}[lrange [lindex $edit 1] 1 end]]} err]} {
            fail "$t/$c fault: $what" "could not damage a copy: $err" $f; continue
        }
        set p [of [all_problems $f $unmet] $item]
        check "$t/$c fault caught: $what ([llength $p] problems of $item)" [expr {[llength $p] > 0}] "the damaged copy passed" $f
    }
    set f [file join $fdir page_swapped.md]
    repcheck::swap $page $f $refcol
    set p [all_problems $f $unmet]
    check "$t/$c fault caught: ours and $refcol swapped ([llength $p] problems)" [expr {[llength $p] > 0}] "the damaged copy passed" $f

    # damaged copies of UNMET.md: a needed row taken out, a row for a met figure added
    set fh [open $unmet r]; set lines [split [read $fh] \n]; close $fh
    set notmet [lmap id [dict keys $rep] {expr {[dict get $rep $id met] eq "no" ? $id : [continue]}}]
    set met [lmap id [dict keys $rep] {expr {[dict get $rep $id met] eq "yes" ? $id : [continue]}}]
    if {[llength $notmet]} {
        set id [lindex $notmet 0]
        set f [file join $fdir UNMET_without_$id.md]
        set out [lmap l $lines {expr {[regexp "^\\|\\s*$c\\s*\\|\\s*$t\\s*\\|\\s*$id:" $l] ? [continue] : $l}}]
        set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
        set p [of [all_problems $page $f] $id]
        check "$t/$c fault caught: UNMET.md without the row for $id" [expr {[llength $p] > 0}] "the damaged copy passed" $f
    }
    if {[llength $met]} {
        set id [lindex $met 0]
        set r [dict get $rep $id]; set s [dict get $r scale]
        set f [file join $fdir UNMET_with_$id.md]
        set row [format "| %s | %s | %s: %s (%s) | %.4f | <= %.4f (%s) | %s |" $c $t $id [dict get $r figure] [dict get $r unit] \
            [expr {[dict get $r ours] / $s}] [expr {[dict get $r ref] / $s}] $refname $rel]
        set last [lindex [lsearch -all -regexp $lines {^\s*\|}] end]
        if {$last eq ""} { set last [expr {[llength $lines] - 1}] }
        set fh [open $f w]; puts -nonewline $fh [join [linsert $lines [expr {$last + 1}] $row] \n]; close $fh
        set p [of [all_problems $page $f] $id]
        check "$t/$c fault caught: UNMET.md with a row for $id, which is met" [expr {[llength $p] > 0}] "the damaged copy passed" $f
    }
}

# the slice comparison path on stand-ins: the row cell's runs as the slice
set c [lindex [make_var CELLS_row] 0]
set rchar [need build/row/$c/char/$corner/nemat_row__$c.char]
set rlef [need build/row/$c/nemat_row__$c.lef]
set fig [bench::load [need build/row/$c/bench/$corner/figures.txt]]
repcheck::use [dict get $facts $c compare]
set area [repcheck::lef_area $rlef nemat_row__$c]
set sdir [file join $::root build tests 1-central 71_bench_datasheets slice]
file delete -force $sdir; file mkdir $sdir
set fh [open $rchar]; set res [read $fh]; close $fh
# the compared arcs' delays 10% up
set worse {}
foreach {in o} [dict get $facts $c compare] {
    dict for {id a} [dict get $res arcs] {
        if {[dict get $a pin] ne $in || [dict get $a output] ne $o} continue
        foreach k {cell_rise cell_fall} { dict set res arcs $id $k [lmap r [dict get $a $k] {lmap v $r {expr {$v * 1.1}}}] }
    }
}
foreach a [repcheck::arcs] { lappend worse [lindex $a 1]_cell_fall [lindex $a 1]_cell_rise }
set fh [open [file join $sdir worse.char] w]; puts $fh $res; close $fh
foreach {tag char want} [list equal $rchar {} worse [file join $sdir worse.char] [lsort $worse]] {
    set md [file join $sdir $tag.md]; set rows [file join $sdir $tag.rows]
    if {[catch {exec tclsh [file join $::root scripts report_cell.tcl] $c slice $char $rlef $rchar $rlef $md $rows [join [lmap {i o} [dict get $facts $c compare] {string cat $i : $o}]] 2>@1} err]} {
        fail "slice comparison ($tag stand-in)" [lindex [split $err \n] end] $md; continue
    }
    # UNMET.md with the stand-in's rows, so that only the bench can object
    set u [file join $sdir $tag.UNMET.md]
    set fh [open $unmet]; set txt [string trimright [read $fh] \n]; close $fh
    set fh [open $rows]; append txt \n [read $fh]; close $fh
    set fh [open $u w]; puts -nonewline $fh $txt; close $fh
    set p [repcheck::problems $md $u $c slice $fig $fig $area $area]
    set ids [lsort -unique [lmap x $p {lindex $x 0}]]
    check "slice comparison against the bench ($tag stand-in): problems of {$want}" [expr {$ids eq $want}] \
        "problems of {$ids}: [join [lmap x [lrange $p 0 2] {lindex $x 1}] {; }]" $md
}
done

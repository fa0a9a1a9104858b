# 64: each committed datasheet (datasheets/<T>/<cell>.md) equals the
# regenerated one (build/<T>/<cell>/datasheet/<cell>.md) within the Liberty
# tolerances: every number within 1%, or 0.5 ps for times, whichever is
# larger (a ratio within the sum of its two figures' relative tolerances, a
# change within the sum of theirs), every other word exactly; the met column
# and the not-met list follow the committed figures. Its picture
# (datasheets/<T>/<cell>.png) equals the regenerated one byte for byte:
# KLayout renders the same GDS to the same bytes here (a case renders it
# twice). UNMET.md holds exactly one row per figure not met, with the page's
# figures and the page as its source, and no row whose source does not
# exist; reports/ is gone.
# Gate cases on copies of the regenerated page: the largest ps figure and a
# capacitance 1.2% over and 1.2% under fail, 0.8% over passes. Faults, each
# a copy in build/tests/1-central/64_datasheet/ caught with its own message:
# a figure halved (a table value, a comparison figure), ours and the
# reference swapped, a truth-table row flipped, UNMET.md without a row it
# needs, UNMET.md with a row for a met figure, the PNG of another cell (the
# kit cell rendered the same way).
# The slice template, not built yet: with TEMPLATES='row slice' make plans
# each slice datasheet against its row version; and report_cell.tcl's slice
# comparison on stand-ins (the row cell's own runs as the slice; a copy with
# its delays 10% up and one site wider) gives no UNMET row when equal and one
# per figure that is worse.
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join $::root tests bench repcheck.tcl]

set corner tt_025C_1v80
set faults [file join $::root build tests 1-central 64_datasheet]
file delete -force $faults; file mkdir $faults
set facts [cells]
set unmet [file join $::root UNMET.md]

# the cells of a markdown table row, or "" for another line
proc cells_of {l} {
    if {![regexp {^\s*\|(.*)\|\s*$} $l -> inner]} { return "" }
    lmap c [split $inner |] {string trim $c}
}

# tolerance of a page number in its unit: 1%, or 0.5 ps for times
proc tol {v unit} { expr {max(0.01 * abs($v), $unit eq "ps" ? 0.5 : 0.0)} }

# the unit of a table cell: its column's "(unit)", else the row's unit
# column, else the heading's "(unit)"
proc unit_of {h row heading} {
    if {[regexp {\(([^()]+)\)$} $h -> u]} { return $u }
    if {[dict exists $row unit]} { return [dict get $row unit] }
    if {[regexp {\(([^()]+)\)$} $heading -> u]} { return $u }
    return ""
}

# the tolerance of column h of a regenerated row (dict) with value v
proc cell_tol {h row heading v refcols} {
    set u [unit_of $h $row $heading]
    if {[regexp {^ours/(\w+)$} $h -> rc] && [dict exists $row ours] && [dict exists $row $rc]} {
        set o [dict get $row ours]; set k [dict get $row $rc]
        return [expr {abs($v) * ([tol $o $u] / abs($o) + [tol $k $u] / abs($k))}]
    }
    if {$h eq "change"} {
        set rc [lindex [lmap c $refcols {expr {[dict exists $row $c] ? $c : [continue]}}] 0]
        return [expr {[tol [dict get $row ours] $u] + [tol [dict get $row $rc] $u]}]
    }
    return [tol $v $u]
}

# where a committed page differs from the regenerated one beyond the
# tolerances: list of texts (line, heading, row, column)
proc diffs {page regen} {
    set a [split [string trimright [slurp $page] \n] \n]
    set b [split [string trimright [slurp $regen] \n] \n]
    set p {}
    if {[llength $a] != [llength $b]} { lappend p "[llength $a] lines, regenerated [llength $b]" }
    set heading ""; set head {}
    for {set n 0} {$n < min([llength $a], [llength $b])} {incr n} {
        set la [lindex $a $n]; set lb [lindex $b $n]
        set ca [cells_of $la]; set cb [cells_of $lb]
        if {$cb eq ""} {
            set head {}
            if {[regexp {^#+\s+(.*)$} $lb -> h]} { set heading $h }
            if {[string match "Not met, each a row of UNMET.md:*" $lb] && [string match "Not met, each a row of UNMET.md:*" $la]} continue
            if {$la ne $lb} { lappend p "line [expr {$n + 1}]: '$la', regenerated '$lb'" }
            continue
        }
        if {$head eq ""} { set head $cb }
        if {[llength $ca] != [llength $cb]} { lappend p "line [expr {$n + 1}]: [llength $ca] cells, regenerated [llength $cb]"; continue }
        set row [dict create]; foreach h $head c $cb { dict set row $h $c }
        foreach h $head x $ca y $cb {
            if {$x eq $y || $h eq "met"} continue
            set at "line [expr {$n + 1}] ($heading, [lindex $cb 0], $h)"
            if {![string is double -strict $x] || ![string is double -strict $y]} { lappend p "$at: '$x', regenerated '$y'"; continue }
            if {abs($x - $y) > [cell_tol $h $row $heading $y {kit row}]} { lappend p "$at: $x, regenerated $y" }
        }
    }
    return $p
}

# where a page's met column and not-met list do not follow its figures, and
# UNMET.md's rows of the page are not exactly one per figure not met
proc unmet_problems {page upath cell tmpl} {
    set refcol [expr {$tmpl eq "row" ? "kit" : "row"}]
    set source datasheets/$tmpl/$cell.md
    set p {}
    set notmet {}; set rep [dict create]
    foreach r [repcheck::table $page [list id ours $refcol met]] {
        set id [dict get $r id]; dict set rep $id $r
        set met [expr {[dict get $r ours] <= [dict get $r $refcol] ? "yes" : "no"}]
        if {[dict get $r met] ne $met} { lappend p "$id: met '[dict get $r met]', its figures give $met" }
        if {$met eq "no"} { lappend notmet $id }
    }
    if {![dict size $rep]} { lappend p "no comparison table" }
    if {[catch {repcheck::notmet_line $page} l]} { lappend p $l } elseif {[lsort $l] ne [lsort $notmet]} { lappend p "not-met list {$l}, the figures give {$notmet}" }
    set seen {}
    foreach r [repcheck::table $upath {cell template figure ours target source}] {
        if {[dict get $r source] ne $source} continue
        regexp {^([^:]+):} [dict get $r figure] -> id
        if {[dict get $r cell] ne $cell || [dict get $r template] ne $tmpl} { lappend p "UNMET.md row of $source for [dict get $r cell]/[dict get $r template]"; continue }
        if {![dict exists $rep $id]} { lappend p "UNMET.md row $id is no figure of the page"; continue }
        if {$id in $seen} { lappend p "UNMET.md has $id twice"; continue }
        lappend seen $id
        if {$id ni $notmet} { lappend p "UNMET.md has a row for $id, which is met"; continue }
        if {[dict get $r ours] ne [dict get $rep $id ours]} { lappend p "UNMET.md $id: ours [dict get $r ours], the page [dict get $rep $id ours]" }
        if {![string match "<= [dict get $rep $id $refcol] (*)" [dict get $r target]]} { lappend p "UNMET.md $id: target [dict get $r target], the page's $refcol [dict get $rep $id $refcol]" }
    }
    foreach id $notmet { if {$id ni $seen} { lappend p "UNMET.md has no row for $id" } }
    return $p
}

# a file's bytes
proc bytes {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }

# run a script; return its output or raise its error line
proc run {args} {
    if {[catch {exec {*}$args 2>@1} out]} { error [lindex [split [string trim $out] \n] end] }
    return $out
}

# every committed page and picture is a cell the library builds; reports/ is gone
set want [lsort [concat {*}[lmap p [pairs] {list datasheets/[lindex $p 0]/[lindex $p 1].md datasheets/[lindex $p 0]/[lindex $p 1].png}]]]
set have [lsort [lmap f [glob -nocomplain -directory [file join $::root datasheets] */*] {string range $f [string length $::root/] end}]]
check "datasheets/ holds a page and a picture of every cell, nothing else" [expr {$want eq $have}] "datasheets/ {$have}, the library {$want}" datasheets/
check "reports/ is gone (the datasheets took it over)" [expr {![file exists [file join $::root reports]]}] "reports/ still exists" reports/
set stale {}
foreach r [repcheck::table $unmet {cell template figure ours target source}] {
    if {![file exists [file join $::root [dict get $r source]]]} { lappend stale "[dict get $r figure] ([dict get $r source])" }
}
check "every UNMET.md row names a source that exists" [expr {![llength $stale]}] "[llength $stale] rows: [join [lrange $stale 0 2] {; }]" UNMET.md

foreach pair [pairs] {
    lassign $pair t c
    set rel datasheets/$t/$c.md
    set page [file join $::root $rel]
    set regen [need build/$t/$c/datasheet/$c.md]
    set png [need build/$t/$c/datasheet/$c.png]
    if {![file exists $page]} { fail "$t/$c datasheet" "no committed page" $rel; continue }
    set refcol [expr {$t eq "row" ? "kit" : "row"}]
    set d [diffs $page $regen]
    check "$t/$c committed datasheet = regenerated within the tolerances" [expr {![llength $d]}] "[llength $d] differences, first: [lindex $d 0]" $rel
    set u [unmet_problems $page $unmet $c $t]
    check "$t/$c met column, not-met list and UNMET.md rows follow the page's figures" [expr {![llength $u]}] "[llength $u] problems, first: [lindex $u 0]" "$rel, UNMET.md"

    # the picture: regenerated = committed, and a second render gives the same bytes
    set cpng [file join $::root datasheets $t $c.png]
    check "$t/$c committed picture = regenerated, byte for byte" [expr {[file exists $cpng] && [bytes $cpng] eq [bytes $png]}] "differs from $png" datasheets/$t/$c.png
    set gds [need build/$t/$c/nemat_${t}__$c.gds]
    set lyp [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    set width [make_var DATASHEET_WIDTH]
    set again [file join $faults $t.$c.again.png]
    if {[catch {run $::env(PYTHON_EXE) [file join $::root scripts render_cell.py] $gds nemat_${t}__$c $lyp $width $again} err]} {
        fail "$t/$c picture rendered again" $err $again
    } else {
        check "$t/$c KLayout renders the same GDS to the same bytes" [expr {[bytes $again] eq [bytes $png]}] "a second render differs" $again
    }

    # gate cases on copies of the regenerated page: the largest ps figure and a capacitance
    set big 0; set at ""
    foreach tb [repcheck::tables $regen] {
        lassign $tb heading head rows
        if {![regexp {^\S+ \w+ \(ps\)$} $heading]} continue
        foreach r $rows { foreach h [lrange $head 1 end] v [lrange $r 1 end] { if {$v > $big} { set big $v; set at [list $heading [lindex $r 0] $h] } } }
    }
    if {0.012 * $big <= 0.5} { fail "$t/$c gate ps" "no ps figure whose 1.2% exceeds 0.5 ps" $regen }
    set cap [lindex [lindex [repcheck::section $regen Pins] 1 0] 0]
    foreach {what loc} [list "largest ps figure ([lindex $at 0] at [lindex $at 1] ps, [lindex $at 2])" $at \
                             "$cap rise capacitance" [list Pins $cap "rise capacitance (fF)"]] {
        foreach {tag f must} {over 1.012 fail under 0.988 fail inside 1.008 pass} {
            set copy [file join $faults $t.$c.gate.[llength [glob -nocomplain $faults/*]].md]
            repcheck::edit_cell $regen $copy {*}$loc [list repcheck::times $f]
            set n [llength [diffs $copy $regen]]
            if {$must eq "fail"} {
                check "$t/$c gate: $what 1.2% $tag fails" [expr {$n > 0}] "scaled by $f, passed" $copy
            } else {
                check "$t/$c gate: $what 0.8% over passes" [expr {$n == 0}] "scaled by $f, failed" $copy
            }
        }
    }

    # faults on copies of the committed page, UNMET.md and the picture
    set out [lindex [lindex [repcheck::section $page Function] 0] end]
    set first [dict get [lindex [repcheck::table $page [list id ours $refcol met]] 0] id]
    set crh [lindex [lmap tb [repcheck::tables $page] {expr {[regexp {^\S+ cell_rise \(ps\)$} [lindex $tb 0]] ? [lindex $tb 0] : [continue]}}] 0]
    foreach {name cmd} [list \
        "$crh at 100 ps / 10 fF halved" [list repcheck::edit_cell $page @ $crh 100 "10 fF" {repcheck::times 0.5}] \
        "comparison $first ours halved" [list repcheck::edit_cell $page @ "Against *" $first ours {repcheck::times 0.5}] \
        "ours and $refcol swapped" [list repcheck::swap $page @ $refcol] \
        "truth-table row flipped" [list repcheck::edit_cell $page @ Function #1 $out repcheck::flip]] {
        set copy [file join $faults $t.$c.[string map {{ } _ / _} $name].md]
        {*}[lmap w $cmd {expr {$w eq "@" ? $copy : $w}}]
        set n [llength [concat [diffs $copy $regen] [unmet_problems $copy $unmet $c $t]]]
        check "$t/$c fault caught: $name ($n differences)" [expr {$n > 0}] "the damaged copy passed" $copy
    }
    set lines [split [slurp $unmet] \n]
    set mine [lsearch -all -regexp $lines "\\|\\s*[string map {. \\.} $rel]\\s*\\|\\s*$"]
    if {[llength $mine]} {
        set copy [file join $faults $t.$c.UNMET_row_dropped.md]
        set fh [open $copy w]; puts -nonewline $fh [join [lreplace $lines [lindex $mine 0] [lindex $mine 0]] \n]; close $fh
        check "$t/$c fault caught: UNMET.md without a row it needs" [expr {[llength [unmet_problems $page $copy $c $t]] > 0}] "the damaged copy passed" $copy
    }
    set met [lindex [lmap r [repcheck::table $page [list id ours $refcol met]] {expr {[dict get $r met] eq "yes" ? [dict get $r id] : [continue]}}] 0]
    if {$met ne ""} {
        set copy [file join $faults $t.$c.UNMET_row_added.md]
        set extra "| $c | $t | $met: added | 1 | <= 1 (x) | $rel |"
        set at [expr {[llength $mine] ? [lindex $mine end] + 1 : [lindex [lsearch -all -regexp $lines {^\|}] end] + 1}]
        set fh [open $copy w]; puts -nonewline $fh [join [linsert $lines $at $extra] \n]; close $fh
        check "$t/$c fault caught: UNMET.md with a row for $met, which is met" [expr {[llength [unmet_problems $page $copy $c $t]] > 0}] "the damaged copy passed" $copy
    }
    if {1} {
        set kit [dict get $facts $c kit]
        set kgds [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
        set other [file join $faults $t.$c.other_cell.png]
        if {[catch {run $::env(PYTHON_EXE) [file join $::root scripts render_cell.py] $kgds $kit $lyp $width $other} err]} {
            fail "$t/$c fault: PNG of another cell" "could not render $kit: $err" $other
        } else {
            check "$t/$c fault caught: PNG of another cell ($kit)" [expr {[bytes $other] ne [bytes $cpng]}] "equal to the committed picture" $other
        }
    }
}

# the slice template, planned: each slice datasheet against its row version
if {[catch {exec make -C $::root -n -B --no-print-directory TEMPLATES=row\ slice lib-files bench 2>@1} plan]} {
    fail "slice datasheets planned" "make -n failed: [lindex [split $plan \n] end]" Makefile
} else {
    foreach c [make_var CELLS] {
        set miss {}
        foreach {what re} [list \
            "compared with its row version" "report_cell\\.tcl $c slice \\S*nemat_slice__$c\\.char \\S*nemat_slice__$c\\.lef \\S*build/row/$c/char/$corner/nemat_row__$c\\.char \\S*build/row/$c/nemat_row__$c\\.lef" \
            "its layout drawn" "render_cell\\.py \\S*build/slice/$c/nemat_slice__$c\\.gds nemat_slice__$c " \
            "its page written" "write_datasheet\\.tcl $c slice \\S*build/slice/lib/nemat_slice__$corner\\.lib" \
            "committed with its UNMET rows" "update_unmet\\.tcl UNMET\\.md datasheets/slice/$c\\.md" \
            "its grid on the bench" "run_grid\\.tcl \\S*nemat_slice__$c\\.pex\\.spice nemat_slice__$c $corner"] {
            if {![regexp -line $re $plan]} { lappend miss $what }
        }
        check "slice/$c datasheet planned with TEMPLATES='row slice'" [expr {![llength $miss]}] "make -n does not show it [join $miss {, }]" mk/datasheet.mk
    }
}

# the slice comparison on stand-ins: the row cell's own runs as the slice
set c [lindex [make_var CELLS_row] 0]
set rchar [need build/row/$c/char/$corner/nemat_row__$c.char]
set rlef [need build/row/$c/nemat_row__$c.lef]
set sdir [file join $faults slice]; file mkdir $sdir
set res [slurp $rchar]
set cmp [dict get $facts $c compare]
# the compared arcs' delays 10% up; their ids as the page names them
set ids {}
foreach {in o} $cmp {
    set mine [dict filter [dict get $res arcs] script {id a} {expr {[dict get $a pin] eq $in && [dict get $a output] eq $o}}]
    dict for {id a} $mine {
        foreach k {cell_rise cell_fall} { dict set res arcs $id $k [lmap r [dict get $a $k] {lmap v $r {expr {$v * 1.1}}}] }
        set aid [string tolower ${in}_$o]
        if {[dict size $mine] > 1} { append aid [expr {[dict get $a sense] eq "positive_unate" ? "_pos" : "_neg"}] }
        lappend ids ${aid}_cell_rise ${aid}_cell_fall
    }
}
set fh [open [file join $sdir worse.char] w]; puts $fh $res; close $fh
set lef [slurp $rlef]
regexp {SIZE\s+([0-9.]+)\s+BY} $lef -> w
set lef [regsub {SIZE\s+[0-9.]+\s+BY} $lef "SIZE [format %.3f [expr {$w + 0.46}]] BY"]
set fh [open [file join $sdir worse.lef] w]; puts -nonewline $fh $lef; close $fh
set script [file join $::root scripts report_cell.tcl]
foreach {tag char lefp want} [list equal $rchar $rlef {} worse [file join $sdir worse.char] [file join $sdir worse.lef] [list area {*}$ids]] {
    set md [file join $sdir $tag.md]; set rows [file join $sdir $tag.rows]
    if {[catch {run tclsh $script $c slice $char $lefp $rchar $rlef $md $rows [join [lmap {i o} $cmp {string cat $i : $o}]]} err]} { fail "slice comparison ($tag stand-in)" $err $md; continue }
    set got [lmap l [split [string trim [slurp $rows]] \n] {expr {[regexp {^\| \S+ \| slice \| (\w+):.*\| <= [0-9.]+ \(nemat_row__\S+\) \| datasheets/slice/\S+\.md \|$} $l -> id] ? $id : "bad row: $l"}}]
    set fids [lmap r [repcheck::table $md {id ours row change ours/row met}] {dict get $r id}]
    check "slice comparison ($tag stand-in): rows {$want}, figures area and the compared arcs' delays" \
        [expr {$got eq $want && [llength $fids] == 1 + [llength $ids]}] "UNMET rows {$got}, figures {$fids}" $md
}
done

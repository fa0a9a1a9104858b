# 14: adding a cell is adding cells/<cell>.tcl and cells/<cell>.cdl. The cell
# list, each output's Liberty function and the nearest kit cell come from the
# descriptions (build/cells.mk, written by scripts/cells_mk.tcl), never from
# lines in the Makefile or mk/. Cases:
# - build/cells.mk lists every description, with the function and kit cell
#   that the description itself returns (read here in a fresh interpreter);
# - no line of the Makefile or mk/*.mk names a cell or its kit cell;
#   fault: a copy of mk/char.mk with a line naming the kit cell is caught;
# - in a copy of the build files with one more cell (cells/and2b_9.tcl and
#   .cdl, and2b_1 renamed), `make -n lib-files` draws, characterises at both
#   corners with its function, and reports it against its kit cell;
# - and with a cell of two outputs (cells/two_9.tcl: and2b_1 with a second
#   output Y = A_N^B and `compare {A_N Y B X}`), build/cells.mk gives both
#   functions in the description's order and the compared arcs, and make
#   characterises it with both and reports and pages it on those arcs.
source [file join [file dirname [info script]] .. lib testlib.tcl]
set run [file join $::root build tests 1-central 14_cell_list]
file delete -force $run; file mkdir $run
set facts [cells]

# a description's dict, read in a fresh interpreter
proc desc {file} {
    set i [interp create]
    set d [$i eval [list source $file]]
    interp delete $i
    return $d
}

set want [lsort [lmap f [glob -directory [file join $::root cells] *.tcl] {file rootname [file tail $f]}]]
check "cell list = cells/*.tcl" [expr {[dict keys $facts] eq $want}] "build/cells.mk {[dict keys $facts]}, cells/ {$want}" build/cells.mk
foreach c $want {
    set d [desc [file join $::root cells $c.tcl]]
    set f [dict get $facts $c]
    set fn [lmap {o e} [dict get $d function] {list $o [string map {{ } {}} $e]}]
    check "$c function and kit from its description" [expr {[dict get $f kit] eq [dict get $d kit]
        && [concat {*}$fn] eq [dict get $f function]}] \
        "build/cells.mk: kit [dict get $f kit], function {[dict get $f function]}; description: [dict get $d kit], {[dict get $d function]}" cells/$c.tcl
    set want_cmp [expr {[dict exists $d compare] ? [dict get $d compare] : {}}]
    if {[regexp -line "^CELL_COMPARE_$c := (.*)\$" [slurp [file join $::root build cells.mk]] -> got]} {
        set got [string map {: " "} $got]
        set ok [expr {$want_cmp eq "" ? [llength $got] == 2 : $got eq $want_cmp}]
        check "$c compared arcs from its description" $ok "build/cells.mk: {$got}, description compare {$want_cmp}" cells/$c.tcl
    } else {
        fail "$c compared arcs from its description" "no CELL_COMPARE_$c line" build/cells.mk
    }
}

# the lines of make files that name a cell or a kit cell
proc naming {files facts} {
    set hits {}
    set names [concat [dict keys $facts] [lmap c [dict keys $facts] {dict get $facts $c kit}]]
    foreach f $files {
        set fh [open $f]; set n 0
        foreach l [split [read $fh] \n] {
            incr n
            foreach nm $names { if {[regexp "\\m$nm\\M" $l]} { lappend hits "[file tail $f]:$n: $nm" } }
        }
        close $fh
    }
    return $hits
}
set mks [concat [file join $::root Makefile] [lsort [glob [file join $::root mk *.mk]]]]
set hits [naming $mks $facts]
check "no cell named in the Makefile or mk/" [expr {![llength $hits]}] [join $hits "; "] Makefile
set copy [file join $run char.mk]
file copy -force [file join $::root mk char.mk] $copy
set fh [open $copy a]; puts $fh "CHAR_KIT_and2b_1 := [dict get $facts and2b_1 kit]"; close $fh
check "fault: a make line naming a kit cell is caught" [expr {[llength [naming [list $copy] $facts]] > 0}] "not found" $copy

# one more cell in a copy of the build files: make plans its whole build
set tree [file join $run tree]
file mkdir $tree
foreach p {Makefile mk scripts tcl cells} { file copy [file join $::root $p] $tree }
foreach {ext re sub} {tcl {cell and2b_1} {cell and2b_9} cdl {(?n)^\.SUBCKT and2b_1 } {.SUBCKT and2b_9 }} {
    set fh [open [file join $tree cells and2b_1.$ext]]; set t [read $fh]; close $fh
    if {![regsub $re $t $sub t]} { fail "new cell" "no '$re' in cells/and2b_1.$ext" cells/and2b_1.$ext; done }
    set fh [open [file join $tree cells and2b_9.$ext] w]; puts -nonewline $fh $t; close $fh
}
set kit [dict get $facts and2b_1 kit]
if {[catch {exec make -C $tree -n --no-print-directory lib-files 2>@1} plan]} {
    fail "new cell planned" "make -n lib-files failed: [lindex [split $plan \n] end]" $tree
} else {
    set miss {}
    foreach {what re} [list \
        drawn {CELL=and2b_9 TEMPLATE=row .*build_cell\.tcl} \
        "characterised at tt" {characterise\.tcl \S*nemat_row__and2b_9\.pex\.spice nemat_row__and2b_9 'X=\(!A_N&B\)' tt_025C_1v80} \
        "characterised at ss" {characterise\.tcl \S*nemat_row__and2b_9\.pex\.spice nemat_row__and2b_9 'X=\(!A_N&B\)' ss_100C_1v60} \
        "reported against its kit cell" "report_cell\\.tcl and2b_9 row \\S+ \\S+ \\S*$kit\\.char"] {
        if {![regexp -line $re $plan]} { lappend miss $what }
    }
    check "new cell planned: drawn, characterised, reported" [expr {![llength $miss]}] "make -n lib-files does not show it [join $miss {, }]" $tree
}

# a cell of two outputs: both functions, the compared arcs, planned
set fh [open [file join $tree cells two_9.tcl] w]
puts $fh {set d [source [file join [file dirname [info script]] and2b_1.tcl]]
dict set d cell two_9
dict set d pins Y {output locali p4.l p4.b p4.r p4.t}
dict set d function {X (!A_N&B) Y (A_N^B)}
dict set d compare {A_N Y B X}
return $d}
close $fh
set fh [open [file join $tree cells and2b_1.cdl]]; set t [read $fh]; close $fh
regsub {(?n)^\.SUBCKT and2b_1 (.*)$} $t {.SUBCKT two_9 \1 Y} t
set fh [open [file join $tree cells two_9.cdl] w]; puts -nonewline $fh $t; close $fh
if {[catch {exec make -C $tree -s --no-print-directory build/cells.mk 2>@1} err]} {
    fail "two outputs in build/cells.mk" "make build/cells.mk failed: [lindex [split $err \n] end]" $tree/cells/two_9.tcl
} else {
    set mk [slurp [file join $tree build cells.mk]]
    set miss {}
    foreach line {{CELL_FUNC_two_9 := X=(!A_N&B) Y=(A_N^B)} {CELL_COMPARE_two_9 := A_N:Y B:X}} {
        if {[lsearch -exact [split $mk \n] $line] < 0} { lappend miss $line }
    }
    check "two outputs in build/cells.mk: both functions in order, the compared arcs" [expr {![llength $miss]}] "missing: [join $miss {; }]" $tree/build/cells.mk
}
if {[catch {exec make -C $tree -n --no-print-directory lib-files 2>@1} plan]} {
    fail "two outputs planned" "make -n lib-files failed: [lindex [split $plan \n] end]" $tree
} else {
    set miss {}
    foreach {what re} [list \
        "characterised with both functions" {characterise\.tcl \S*nemat_row__two_9\.pex\.spice nemat_row__two_9 'X=\(!A_N&B\) Y=\(A_N\^B\)' tt_025C_1v80} \
        "reported on its compared arcs" {report_cell\.tcl two_9 row .* 'A_N:Y B:X'} \
        "paged on its compared arcs" {write_datasheet\.tcl two_9 row .* 'A_N:Y B:X'}] {
        if {![regexp -line $re $plan]} { lappend miss $what }
    }
    check "two outputs planned: characterised, reported and paged on its arcs" [expr {![llength $miss]}] "make -n lib-files does not show it [join $miss {, }]" $tree
}
# fault: the second output's function dropped from the plan is caught
set bad [string map {" Y=(A_N^B)" ""} $plan]
check "fault: a plan without the second function is caught" [expr {![regexp -line {'X=\(!A_N&B\) Y=\(A_N\^B\)'} $bad]}] "still found" $tree
done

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
#   corners with its function, and reports it against its kit cell.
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
done

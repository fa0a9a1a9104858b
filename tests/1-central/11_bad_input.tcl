# Bad input to the layout build (scripts/build_cell.tcl): an unknown layer, a
# width under its rule (a route, a device), a pin missing from the CDL, a
# CDL pin missing from the description, an unknown key in a description (at
# the top and in a column), a compared arc to no output, a reference
# instance that names no kit cell, and a malformed CDL line (a missing terminal, a
# bad number, an unknown device model). Each must stop the build with exactly
# one line naming the file and the item (the CDL line for a CDL; the CDL too
# for pins), exit non-zero, and leave the outputs of an earlier good build
# untouched. The CDL cases must also stop scripts/cdl_to_spice.tcl (the LVS
# schematic) the same way, leaving its earlier output untouched.
source [file join [file dirname [info script]] .. lib testlib.tcl]
set good [need build/row/and2b_1/nemat_row__and2b_1.mag]
need build/row/and2b_1/nemat_row__and2b_1.gds
set name nemat_row__and2b_1
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic [list magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc]

# file contents and times, to see that nothing was touched
proc snapshot {dir name} {
    set s {}
    foreach ext {mag gds} {
        set f [file join $dir $name.$ext]
        set fh [open $f rb]; set data [read $fh]; close $fh
        lappend s $ext [file mtime $f] [string length $data] [binary encode hex [string range $data 0 64]] $data
    }
    return $s
}

# the line of a CDL case's damaged card (the card of device `dev`)
proc cdl_line {file dev} {
    set fh [open [file join $::root $file]]; set lines [split [read $fh] \n]; close $fh
    return [expr {[lsearch -regexp $lines "^$dev "] + 1}]
}

foreach {case want} {
    layout_bad_layer    {{pin A_N} {unknown layer 'li9'}}
    layout_narrow_route {{li1 route X} {under li.1}}
    layout_narrow_device {{column 1 (A_N) n} {under diff/tap.1}}
    layout_pin_not_in_cdl {{pin C} {cells/and2b_1.cdl}}
    layout_pin_missing  {{pin X} {cells/and2b_1.cdl}}
    layout_unknown_key  {{description} {unknown key 'lil'}}
    layout_unknown_column_key {{column 2 (A)} {unknown key 'pcc'}}
    layout_bad_compare  {{compare} {'Q' is not an output of the function}}
    layout_bad_reference {{reference a} {<sky130_fd_sc_hd cell> <kit pin> <net>}}
    cdl_missing_terminal {{MN1} {3 terminals and a model}}
    cdl_bad_number      {{MP3} {bad number 'w=0.4x2'}}
    cdl_unknown_model   {{MN4} {unknown device model 'nfet_01v9'}}
} {
    if {[string match cdl_* $case]} {
        set file tests/cases/$case.cdl
        set input [list CDL=$file]
        lappend want "$file:[cdl_line $file [lindex $want 0]]:"
    } else {
        set file tests/cases/$case.tcl
        set input [list DESC=$file]
    }
    set out [file join $::root build tests 1-central badinput $case]
    file delete -force $out; file mkdir $out
    foreach ext {mag gds} {
        file copy [file join [file dirname $good] $name.$ext] $out
        file mtime [file join $out $name.$ext] 1000000000 ;# a rewrite would show in the time too
    }
    set before [snapshot $out $name]
    set rc [catch {exec env CELL=and2b_1 TEMPLATE=row OUT=$out {*}$input NEMAT_ROOT=$::root \
        {*}$magic [file join $::root scripts build_cell.tcl] </dev/null 2>@1} log]
    set errs [regexp -all -inline -line {^build_cell: error:.*$} $log]
    set line [lindex $errs 0]
    set named [expr {[string first $file $line] >= 0}]
    foreach w $want { if {[string first $w $line] < 0} { set named 0 } }
    check "$case error" [expr {$rc && [llength $errs] == 1 && $named}] \
        "expected one error line naming $file and {[join $want {, }]}; got [llength $errs]: $line" $file
    check "$case untouched" [expr {[snapshot $out $name] eq $before}] "earlier outputs changed" $out
    set left [glob -nocomplain -directory $out .tmp-*]
    check "$case no leftovers" [expr {![llength $left]}] "left $left" $out
    if {![string match cdl_* $case]} continue
    # the LVS schematic from the same CDL: one line, earlier output untouched
    set sch [file join $out nemat_row__and2b_1.sch.spice]
    set fh [open $sch w]; puts $fh "* earlier output"; close $fh
    file mtime $sch 1000000000
    cd $::root
    set rc [catch {exec tclsh scripts/cdl_to_spice.tcl $file and2b_1 nemat_row__and2b_1 $sch 2>@1} log]
    set lines [lsearch -all -inline -not -exact [split [string trim $log] \n] "child process exited abnormally"]
    set log [join $lines \n]
    set named 1
    foreach w $want { if {[string first $w $log] < 0} { set named 0 } }
    check "$case cdl_to_spice error" [expr {$rc && [llength $lines] == 1 && [string match "cdl_to_spice: error: *" $log] && $named}] \
        "expected one error line naming $file and {[join $want {, }]}; got: $log" $file
    check "$case cdl_to_spice untouched" [expr {[file mtime $sch] == 1000000000 && ![llength [glob -nocomplain $sch.tmp*]]}] \
        "the earlier schematic was rewritten" $sch
}

# the reference netlist (scripts/ref_netlist.tcl) of a description whose
# reference leaves a kit pin unwired: one line naming the file, the
# instance and the pin; the earlier netlist and LEF untouched
set file tests/cases/ref_unwired_pin.tcl
set kc sky130_fd_sc_hd__and2b_1
set kpex [need build/kit/$kc/ext/$kc.pex.spice]
set out [file join $::root build tests 1-central badinput ref_unwired_pin]
file delete -force $out; file mkdir $out
foreach f {ref.spice ref.lef} {
    set fh [open $out/$f w]; puts $fh "* earlier output"; close $fh
    file mtime $out/$f 1000000000
}
cd $::root
set rc [catch {exec tclsh scripts/ref_netlist.tcl $file cells/and2b_1.cdl \
    $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef $out/ref.spice $out/ref.lef $kpex 2>@1} log]
set lines [lsearch -all -inline -not -exact [split [string trim $log] \n] "child process exited abnormally"]
set line [lindex $lines 0]
check "ref_unwired_pin error" [expr {$rc && [llength $lines] == 1 && [string match "ref_netlist: $file: reference a: pin B of $kc is not wired" $line]}] \
    "expected one error line naming $file, reference a and pin B; got: [join $lines { | }]" $file
check "ref_unwired_pin untouched" [expr {[file mtime $out/ref.spice] == 1000000000 && [file mtime $out/ref.lef] == 1000000000
    && ![llength [glob -nocomplain -directory $out *.tmp]]}] "earlier outputs rewritten or left behind" $out
done

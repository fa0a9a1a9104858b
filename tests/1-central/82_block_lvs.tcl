# Block mult8 LVS: Magic's extraction of the signed-off GDS against the flow's
# netlist with power pins (plus the kit's SPICE and our cells' SPICE) in
# netgen: circuits match uniquely, no property error, every subcircuit
# matched, and each of our cells compared as a cell of its own (not flattened
# away). Fault cases on copies of the flow netlist: A_N and B of one
# and2b_1 swapped, and COUT and SUM of one fa_1 swapped, must not match.
source [file join [file dirname [file normalize [info script]]] .. lib testlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib block.tcl]

set cells [dict keys [block_our_cells]]
set cell_spice [lmap c $cells {string cat build/row/ [string range $c 11 end] /lvs/ $c .sch.spice}]

# the text of a file, or "" if there is none
proc slurp {file} {
    if {![file exists $file]} { return "" }
    set fh [open $file r]; set t [read $fh]; close $fh
    return $t
}

# problems in a netgen report; none means a clean match with each of cells
# matched as a cell of its own
proc lvs_problems {report cells} {
    set t [slurp $report]
    if {$t eq ""} { return [list "no netgen report $report"] }
    set p {}
    if {![regexp {Final result: Circuits match uniquely\.} $t]} { lappend p "final result is not 'Circuits match uniquely.'" }
    if {[regexp {Property errors were found} $t]} { lappend p "property errors were found" }
    foreach bad {{Netlists do not match} {Circuits do not match} {failed pin matching}} {
        if {[string first $bad $t] >= 0} { lappend p "'$bad' in the report" }
    }
    set summaries [regexp -all {Subcircuit summary:} $t]
    set matched [regexp -all {Netlists match uniquely} $t]
    if {$matched < $summaries} { lappend p "$matched of $summaries subcircuits match uniquely" }
    foreach cell $cells {
        if {![regexp "Device classes $cell and $cell are equivalent" $t]} {
            lappend p "$cell was not matched as a cell of its own"
        }
        if {[regexp "Flattening unmatched subcell $cell " $t]} { lappend p "$cell was flattened: unmatched" }
    }
    return $p
}

# run block_lvs.tcl on a copy of the netlist with one instance's pins
# exchanged (pin a <-> pin b of the first instance of cell) in faults/<name>,
# and report the case: netgen must not match
proc lvs_fault {name cell a b} {
    set dir [file join $::root $::run faults $name]
    file delete -force $dir
    file mkdir $dir
    set v [slurp $::root/$::run/lvs/${::top}_pwr.v]
    set inst [regexp -inline "$cell\\s+\[^\\s(\]+\\s*\\((\[^;\]*)\\);" $v]
    set body [lindex $inst 1]
    set swapped [string map [list .${a}( .TMP_( .${b}( .${a}(] $body]
    set swapped [string map [list .TMP_( .${b}(] $swapped]
    if {$body eq "" || $swapped eq $body} {
        fail "lvs fault: $a and $b of one $cell swapped" "no instance of $cell with $a and $b in the netlist" $::run/lvs/${::top}_pwr.v
        return {}
    }
    set i [string first $body $v]
    set fh [open $dir/${::top}_pwr.v w]
    puts -nonewline $fh [string replace $v $i [expr {$i + [string length $body] - 1}] $swapped]
    close $fh
    set ::env(BLOCK_LAY) $::root/$::run/lvs/$::top.lay.spice
    set ::env(BLOCK_PWR_V) $dir/${::top}_pwr.v
    set ::env(BLOCK_TOP) $::top
    set ::env(BLOCK_CELL_SPICE) [lmap f $::cell_spice {expr {[file exists $::root/$f] ? "$::root/$f" : [continue]}}]
    set ::env(BLOCK_LVS_OUT) $dir/lvs.txt
    catch {exec netgen -batch source [file join $::root scripts block_lvs.tcl] >& $dir/netgen.log}
    set p [lvs_problems $dir/lvs.txt $::cells]
    check "lvs fault: a netlist copy with $a and $b of one $cell swapped does not match" \
        [expr {[file exists $dir/lvs.txt] && [lsearch -glob $p "final result*"] >= 0}] \
        "netgen still reports a match" $::run/faults/$name/lvs.txt
}

need $run/lvs/lvs.txt
set p [lvs_problems $::root/$run/lvs/lvs.txt $cells]
check "lvs: $top extraction matches the flow netlist with power pins uniquely, [join $cells {, }] matched" \
    [expr {![llength $p]}] [join $p "; "] $run/lvs/lvs.txt

# faults: an asymmetric cell's inputs swapped; an adder's outputs swapped
foreach {name cell a b} {lvs_swap nemat_row__and2b_1 A_N B lvs_swap_outputs nemat_row__fa_1 COUT SUM} {
    if {$cell ni $cells} {
        fail "lvs fault: $a and $b of one $cell swapped" "the block has no $cell" [block_verilog]
        continue
    }
    lvs_fault $name $cell $a $b
}
done

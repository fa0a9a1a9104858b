# Shared test helpers: case reporting, building what a test needs, reading
# the files several tests read. No check logic lives here.

set ::root [file normalize [file join [file dirname [info script]] .. ..]]
set ::nfail 0
set ::ncase 0

# report a passing case
proc ok {case} { incr ::ncase; puts "ok $case" }

# report a failing case: what failed and where, on one line
proc fail {case what where} {
    incr ::ncase; incr ::nfail
    puts "FAIL $case: [string map {\n { }} $what] ($where)"
}

# report ok or fail by a condition
proc check {case cond what where} {
    if {$cond} { ok $case } else { fail $case $what $where }
}

# a text file's contents
proc slurp {path} {
    set fh [open $path r]; set t [read $fh]; close $fh
    return $t
}

# build a make target (relative to the root); on failure report and exit
proc need {target {case ""}} {
    if {$case eq ""} { set case "build $target" }
    if {[catch {exec make -C $::root -s --no-print-directory $target 2>@1} out]} {
        set last [lindex [split [string trim $out] \n] end]
        fail $case "make $target failed: $last" $target
        done
    }
    return [file join $::root $target]
}

# the cells and their facts from their descriptions (build/cells.mk, which
# make writes from cells/*.tcl): dict cell -> {kit <kit cell> ref <reference>
# refkits {<kit cell> ...} function {<out> <expr> ...} compare {<in> <out>
# ...} swap {<pin> <pin>}}, ref what the cell is compared with (its kit
# cell, or nemat_ref__<cell> of the kit cells refkits), swap the pair of
# pins whose exchange changes the function (CELL_SWAP_<cell>)
proc cells {} {
    set text [slurp [need build/cells.mk]]
    set out [dict create]
    foreach c [lindex [regexp -inline -line {^CELLS := (.*)$} $text] 1] {
        foreach v {KIT REF REFKITS FUNC COMPARE SWAP CUTS} { set $v "" ; regexp -line "^CELL_${v}_$c := (.*)\$" $text -> $v }
        set fd {}
        foreach oe $FUNC { lappend fd {*}[split $oe =] }
        dict set out $c [dict create kit $KIT ref $REF refkits $REFKITS function $fd compare [split [join $COMPARE " "] ": "] swap [split $SWAP -] cuts $CUTS]
    }
    return $out
}

# the value of a make variable of the Makefile (e.g. TEMPLATES, CELLS_row)
proc make_var {name} {
    set rule "nemat-print-var: ; @echo \$($name)"
    if {[catch {exec make -C $::root -s --no-print-directory --eval $rule nemat-print-var 2>@1} out]} {
        fail "make variable $name" "make failed: [lindex [split [string trim $out] \n] end]" Makefile
        done
    }
    return [string trim $out]
}

# every {template cell} pair the library builds, templates in the Makefile's order
proc pairs {} {
    set out {}
    foreach t [make_var TEMPLATES] { foreach c [make_var CELLS_$t] { lappend out [list $t $c] } }
    return $out
}

# the pins of the .SUBCKT line of cells/<cell>.cdl (continuations joined)
proc cdl_pins {cell} {
    set fh [open [file join $::root cells $cell.cdl]]; set text [regsub -all {\n\+} [read $fh] " "]; close $fh
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> pins]} {
        error "cells/$cell.cdl has no .SUBCKT $cell"
    }
    return [lmap p [regexp -all -inline {\S+} $pins] {expr {[string match *=* $p] ? [continue] : $p}}]
}

# a cell's signal inputs: the CDL pins its function reads, in CDL order
proc signal_inputs {cell fn} {
    set names {}
    foreach {out e} $fn { lappend names {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] }
    return [lmap p [cdl_pins $cell] {expr {$p in $names ? $p : [continue]}}]
}

# the text of the kit's sky130_fd_sc_hd Liberty at a corner (read once)
proc kit_lib_text {corner} {
    if {![info exists ::kit_lib_text($corner)]} {
        set ::kit_lib_text($corner) [slurp [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]]
    }
    return $::kit_lib_text($corner)
}

# the kit cell kc's group body in the kit's Liberty at a corner, parsed by
# nemat::liberty (the test loads the package); an error if the kit has none
proc kit_lib_cell {corner kc} {
    if {[info exists ::kit_lib_cell($corner,$kc)]} { return $::kit_lib_cell($corner,$kc) }
    set text [kit_lib_text $corner]
    set j [string first "cell (\"$kc\")" $text]
    if {$j < 0} { error "kit Liberty $corner has no cell $kc" }
    set e [string first "\n    cell (" $text [expr {$j + 1}]]
    if {$e < 0} { set e [string length $text] }
    set k 0
    set ::kit_lib_cell($corner,$kc) [lindex [nemat::liberty::statements [nemat::liberty::tokens [string range $text $j $e]] k] 0 3]
    return $::kit_lib_cell($corner,$kc)
}

# end a test: exit 1 if any case failed
proc done {} { exit [expr {$::nfail ? 1 : 0}] }

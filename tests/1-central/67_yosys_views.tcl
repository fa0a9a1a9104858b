# 67: Yosys takes our views as a synthesis flow would, for every template of
# the Makefile's TEMPLATES:
# - read_slang (built into this Yosys) reads the regenerated Verilog models
#   (build/<T>/lib/nemat_<T>.v) with FUNCTIONAL defined, as the kit's
#   models are read for synthesis: every cell is a module (`stat` lists it)
#   and `eval` gives, for every input state, every output's value as the
#   cell's description's function (cells/<cell>.tcl, inputs in the CDL's
#   order);
# - read_liberty -lib reads the regenerated tt Liberty beside the kit's
#   (sky130_fd_sc_hd__tt_025C_1v80.lib), and a netlist that instantiates
#   each of our cells (every CDL signal pin connected by name) and each
#   description's kit cell passes `hierarchy -check`, `stat` counting one
#   instance of each.
# Yosys exits 0 on some failures, so each case decides from what it printed.
# Faults on copies of the regenerated row files, each caught by its own
# message: an output's function inverted in the model (eval differs), a
# function line without its semicolon (read_slang's error), a cell group of
# the Liberty renamed (not part of the design), an output pin of the
# Liberty renamed (no port of that name).
source [file join [file dirname [info script]] .. lib testlib.tcl]
lappend auto_path [file join $::root tcl]
package require nemat

set run [file join $::root build tests 1-central 67_yosys_views]
file delete -force $run; file mkdir $run
set facts [cells]
set kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# run a Yosys script (commands joined by ;); its output, whatever its status
proc yosys {name cmds} {
    set f [file join $::run $name.ys]
    set fh [open $f w]; puts $fh [join $cmds \n]; close $fh
    catch {exec yosys -s $f 2>@1} out
    set fh [open [file join $::run $name.log] w]; puts $fh $out; close $fh
    return $out
}

# the first ERROR line of a Yosys log, or ""
proc yerror {out} { return [lindex [lsearch -all -inline -regexp [split $out \n] {ERROR}] 0] }

# the modules `stat` reports ("=== name ===")
proc stat_modules {out} { lmap {- m} [regexp -all -inline -line {^=== (\S+) ===$} $out] {set m} }

# our cells of a template: list of {cell name inputs outputs {out fn ...}}
proc our_cells {t} {
    lmap c [make_var CELLS_$t] {
        set fn [dict get $::facts $c function]
        list $c nemat_${t}__$c [signal_inputs $c $fn] [dict keys $fn] $fn
    }
}

# the model read with FUNCTIONAL and evaluated in every input state: list of
# problems (empty: every module there, every output its function)
proc model_problems {t vfile tag} {
    set cmds [list "read_slang -DFUNCTIONAL $vfile" proc]
    set want {}
    foreach cc [our_cells $t] {
        lassign $cc c name ins outs fn
        foreach s [nemat::spice::states $ins] {
            lappend cmds "eval [join [lmap {p v} $s {string cat "-set $p $v"}]] [join [lmap o $outs {string cat "-show $o"}]] $name"
            foreach {o e} $fn { lappend want [list $name [join [dict values $s] ""] $o [nemat::spice::fn_eval $e $s]] }
        }
    }
    lappend cmds stat
    set out [yosys $tag $cmds]
    set p {}
    if {[set e [yerror $out]] ne ""} { return [list "yosys: $e"] }
    set mods [stat_modules $out]
    foreach cc [our_cells $t] { if {[lindex $cc 1] ni $mods} { lappend p "stat lists no module [lindex $cc 1] (it lists {$mods})" } }
    set got [lmap {- o v} [regexp -all -inline -line {^Eval result: \\(\w+) = 1'([01x])\.$} $out] {list $o $v}]
    if {[llength $got] != [llength $want]} { return [concat $p [list "[llength $got] eval results, [llength $want] wanted"]] }
    foreach w $want g $got {
        lassign $w name st o v
        if {[lindex $g 0] ne $o || [lindex $g 1] ne $v} { lappend p "$name in state $st: $o = [lindex $g 1], its function gives $v" }
    }
    return $p
}

# a netlist instantiating each of our cells and each description's kit
# cell, every signal pin (CDL order) connected by name to a wire of its own
# (a cell whose reference is kit cells wired together, with pins other than
# ours: each of those kit cells, unconnected)
proc netlist {t path} {
    set L [list "module top;"]
    set k 0
    foreach cc [our_cells $t] {
        lassign $cc c name ins outs
        set pins [concat $ins $outs]
        foreach cell [list $name {*}[kit_cells $c]] {
            incr k
            if {$cell ne $name && [dict get $::facts $c ref] ne $cell} { lappend L "  $cell u$k ();"; continue }
            lappend L "  wire [join [lmap p $pins {string cat w${k}_$p}] {, }];" \
                "  $cell u$k ([join [lmap p $pins {string cat .$p (w${k}_$p)}] {, }]);"
        }
    }
    lappend L endmodule
    set fh [open $path w]; puts $fh [join $L \n]; close $fh
}

# the kit cells a cell is compared with: its kit cell, or those its
# reference wires together
proc kit_cells {c} { lsort -unique [dict get $::facts $c refkits] }

# the Liberty read beside the kit's and the netlist checked: list of problems
proc liberty_problems {t lib tag} {
    set top [file join $::run top_$t.v]
    netlist $t $top
    set out [yosys $tag [list "read_liberty -lib $::kitlib" "read_liberty -lib $lib" "read_verilog $top" "hierarchy -check -top top" stat]]
    if {[set e [yerror $out]] ne ""} { return [list "yosys: $e"] }
    set p {}
    foreach cc [our_cells $t] {
        foreach cell [list [lindex $cc 1] {*}[kit_cells [lindex $cc 0]]] {
            if {![regexp -line "^\\s+(\\d+)\\s+$cell\$" $out -> n] || $n < 1} { lappend p "stat counts no instance of $cell" }
        }
    }
    return $p
}

foreach t [make_var TEMPLATES] {
    set v [need build/$t/lib/nemat_$t.v]
    set lib [need build/$t/lib/nemat_${t}__tt_025C_1v80.lib]
    set p [model_problems $t $v ${t}_model]
    check "$t Verilog read by read_slang with FUNCTIONAL: every cell a module, every output its function in every state" \
        [expr {![llength $p]}] "[llength $p] problems, first: [lindex $p 0]" build/$t/lib/nemat_$t.v
    set p [liberty_problems $t $lib ${t}_liberty]
    check "$t Liberty read beside the kit's (read_liberty -lib): every cell and its kit cell instantiated, hierarchy -check clean" \
        [expr {![llength $p]}] "[llength $p] problems, first: [lindex $p 0]" build/$t/lib/nemat_${t}__tt_025C_1v80.lib
}

# faults on copies of the regenerated row model and Liberty
set v [need build/row/lib/nemat_row.v]
set lib [need build/row/lib/nemat_row__tt_025C_1v80.lib]
set vt [slurp $v]; set lt [slurp $lib]
lassign [lindex [our_cells row] end] c name ins outs
set o [lindex $outs end]
# an output's function inverted, in $name's module only (other cells may
# have an output of the same name and even the same function)
set ms [string first "module $name " $vt]; set me [string first "endmodule" $vt $ms]
set mt [string range $vt $ms $me]
if {$ms < 0 || ![regexp -line -indices "^(\\s*wire\\s+fn_$o = )(.*);\$" $mt -> hi ei]} {
    fail "fault row model" "no function line of $o in $name" $v
} else {
    set at [expr {$ms + [lindex $ei 0]}]; set to [expr {$ms + [lindex $ei 1]}]
    set e [string range $vt $at $to]
    set copy [file join $run fn_inverted.v]
    set fh [open $copy w]; puts -nonewline $fh [string replace $vt $at $to "~($e)"]; close $fh
    set p [model_problems row $copy fault_fn_inverted]
    check "fault row $name $o inverted in the model is caught" [expr {[lsearch -glob $p "$name in state *: $o = *, its function gives *"] >= 0}] "the copy passed: {[lrange $p 0 1]}" $copy
    set copy [file join $run no_semicolon.v]
    set fh [open $copy w]; puts -nonewline $fh [string replace $vt $at [expr {$to + 1}] $e]; close $fh
    set p [model_problems row $copy fault_no_semicolon]
    check "fault row model line without its semicolon fails read_slang" [expr {[lsearch -glob $p "yosys: *ERROR*"] >= 0}] "the copy passed: {[lrange $p 0 1]}" $copy
}
# a cell group renamed, an output pin renamed
set copy [file join $run cell_renamed.lib]
set fh [open $copy w]; puts -nonewline $fh [string map [list "cell (\"$name\")" "cell (\"${name}x\")"] $lt]; close $fh
set p [liberty_problems row $copy fault_cell_renamed]
check "fault row Liberty without cell $name fails hierarchy -check" [expr {[lsearch -glob $p "yosys: *$name* is not part of the design*"] >= 0}] "the copy passed: {$p}" $copy
set a [string first "cell (\"$name\")" $lt]
set b [string first "pin (\"$o\")" $lt $a]
set copy [file join $run pin_renamed.lib]
set fh [open $copy w]; puts -nonewline $fh [string replace $lt $b [expr {$b + [string length "pin (\"$o\")"] - 1}] "pin (\"${o}X\")"]; close $fh
set p [liberty_problems row $copy fault_pin_renamed]
check "fault row Liberty with $name's $o renamed fails hierarchy -check" [expr {[lsearch -glob $p "yosys: *does not have a port named*$o*"] >= 0}] "the copy passed: {$p}" $copy
done

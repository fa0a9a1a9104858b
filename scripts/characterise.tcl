# Characterise one cell at one corner with ngspice (nemat::spice): one
# session, models loaded once, one thread. Writes the figures as a Tcl dict;
# the run folder (deck, log, pruned models) is the output's folder.
# usage: tclsh scripts/characterise.tcl <netlist> <subckt> '<out>=<function> ...' <corner> <out.char>
#   e.g. ... build/row/and2b_1/ext/nemat_row__and2b_1.pex.spice nemat_row__and2b_1 'X=(!A_N&B)' tt_025C_1v80 build/row/and2b_1/char/tt_025C_1v80/nemat_row__and2b_1.char
#   a cell of several outputs gives each, space-separated, in its
#   description's order: 'COUT=((A&B)|(A&CIN)|(B&CIN)) SUM=(A^B^CIN)'
package require nemat

# the outputs of a spec '<out>=<function> ...': dict out -> function
proc outputs_of {spec} {
    set out [dict create]
    foreach w [regexp -all -inline {\S+} $spec] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $w -> o fn]} {
            error "function '$w': not of the form <out>=<expression>"
        }
        if {[dict exists $out $o]} { error "function '$spec': output $o given twice" }
        dict set out $o $fn
    }
    if {![dict size $out]} { error "function '$spec': no output" }
    return $out
}

# inputs of the functions in the order of the netlist's ports
proc inputs_of {outputs netlist subckt} {
    set names {}
    dict for {o fn} $outputs { lappend names {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $fn] }
    set ports [nemat::spice::ports $netlist $subckt]
    foreach n [concat $names [dict keys $outputs]] { if {$n ni $ports} { error "$netlist: subckt $subckt has no pin $n" } }
    foreach o [dict keys $outputs] { if {$o in $names} { error "function of [dict keys $outputs]: output $o read by a function" } }
    return [lmap p $ports {expr {$p in $names ? $p : [continue]}}]
}

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh scripts/characterise.tcl <netlist> <subckt> '<out>=<function> ...' <corner> <out.char>"
    exit 2
}
lassign $argv netlist subckt spec corner outfile
if {[catch {
    if {![file readable $netlist]} { error "$netlist: no such netlist" }
    set outputs [outputs_of $spec]
    set inputs [inputs_of $outputs $netlist $subckt]
    set dir [file join [file dirname [file normalize $outfile]] run]
    set res [nemat::spice::characterise $netlist $subckt $outputs $inputs $corner $dir]
    nemat::spice::save $res $outfile
} err]} {
    puts stderr "characterise: [lindex [split $err \n] 0]"
    exit 1
}
puts "characterise: $subckt at $corner -> $outfile"

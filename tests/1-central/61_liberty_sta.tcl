# 61: OpenSTA reads each Liberty file of every template of the Makefile's
# TEMPLATES at every corner of its CORNERS (committed lib/<T>/ and
# regenerated build/<T>/lib/) with no error and no warning, and finds every
# cell group of the file with its timing arcs. sta exits 0 whatever it finds,
# so the check reads what it prints. Broken copies of the regenerated row tt
# file must fail: a syntax error (a colon removed), and a table row one value
# short.
source [file join [file dirname [info script]] .. lib testlib.tcl]

set corners [make_var CORNERS]
set ::faults [file join $::root build tests 1-central 61_liberty_sta]
file mkdir $::faults
set ::nread 0

# cells and timing groups a Liberty text declares
proc declared {text} {
    return [list [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $text] \
        [llength [regexp -all {\n\s*timing\s*\(\s*\)\s*\{} $text]]]
}

# read a Liberty file in sta; return "" if clean, else what went wrong
proc sta_reads {lib} {
    set fh [open $lib]; set text [read $fh]; close $fh
    lassign [declared $text] cells ntiming
    set names [lmap {m n} $cells {set n}]
    if {![regexp {library\s*\(\s*"?([^")]+)"?\s*\)} $text -> libname]} { return "no library group" }
    # the script goes to the run folder, numbered per read (never beside the .lib)
    set tcl [file join $::faults [incr ::nread]_[file tail [file rootname $lib]].sta.tcl]
    set fh [open $tcl w]
    puts $fh "read_liberty {$lib}"
    foreach n $names { puts $fh "puts \"@cell $n\"; report_lib_cell $libname/$n" }
    puts $fh "puts @end"
    close $fh
    catch {exec sta -no_init -no_splash -exit $tcl 2>@1} out
    set bad [lsearch -all -inline -regexp [split $out \n] {(?i)error|warning}]
    if {[llength $bad]} { return "sta: [lindex $bad 0]" }
    set arcs 0
    foreach n $names {
        if {![regexp "@cell $n\n(.*?)\n(@cell|@end)" $out -> rep] || ![regexp "\nCell $n\n" \n$rep]} {
            return "sta did not load cell $n"
        }
        incr arcs [llength [regexp -all -inline -line {^\s+\S+ -> \S+$} $rep]]
    }
    if {![llength $names]} { return "no cell in the file" }
    if {$arcs < $ntiming} { return "sta found $arcs timing arc sets, the file has $ntiming timing groups" }
    return ""
}

foreach t [make_var TEMPLATES] {
    foreach c $corners {
        foreach lib [list [file join $::root lib $t nemat_${t}__$c.lib] [need build/$t/lib/nemat_${t}__$c.lib]] {
            set rel [string range $lib [string length $::root/] end]
            if {![file exists $lib]} { fail "sta reads $rel" "no such file" $rel; continue }
            set why [sta_reads $lib]
            check "sta reads $rel" [expr {$why eq ""}] $why $rel
        }
    }
}

# broken copies of the regenerated row tt file (they test the reading itself)
set regen [need build/row/lib/nemat_row__tt_025C_1v80.lib]
set fh [open $regen]; set text [read $fh]; close $fh
set copy [file join $::faults no_colon.lib]
set fh [open $copy w]; puts -nonewline $fh [regsub {rise_capacitance : } $text {rise_capacitance }]; close $fh
check "broken row copy (syntax) fails" [expr {[sta_reads $copy] ne ""}] "sta read a file with a colon removed cleanly" $copy
set copy [file join $::faults short_row.lib]
set fh [open $copy w]
puts -nonewline $fh [regsub {(cell_rise \([^\n]*\n[^\n]*\n[^\n]*\n\s*values\("[^,"]+), [^,"]+} $text {\1}]
close $fh
check "broken row copy (short table row) fails" [expr {[sta_reads $copy] ne ""}] "sta read a table row one value short cleanly" $copy
done

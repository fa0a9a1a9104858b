# netgen LVS (scripts/lvs_netgen.tcl) of Magic's LVS extraction of the cell
# against cells/and2b_1.cdl turned into SPICE (scripts/cdl_to_spice.tcl):
# "Circuits match uniquely." with no property errors, and the layout's
# subckt pin order equal to the CDL's.
# Fault checks, each on a damaged copy, each must fail with its own finding:
#   nocontact   the output inverter's gate contact removed (its only contact):
#               the netlists do not match
#   swap-A_N-B  the labels A_N and B swapped: the top cell fails pin matching
#   a copy of the extraction with two pins swapped on its .subckt line: the
#               circuits match and the pin order check names the swapped order
#   a copy of the schematic with the output pull-down 0.60 um instead of 0.65:
#               property errors
source [file join [file dirname [info script]] .. lib testlib.tcl]
set d build/row/and2b_1
set cell nemat_row__and2b_1
set out [file join $::root build tests 1-central lvs]
file mkdir $out

# run LVS; return the lvs_netgen lines or raise
proc lvs {lay sch report} {
    set rc [catch {exec tclsh [file join $::root scripts lvs_netgen.tcl] $lay $sch nemat_row__and2b_1 $report 2>@1} log]
    if {![regexp -line {^lvs_netgen: \S+ (pass|fail).*$} $log verdict]} {
        error "no verdict from netgen: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}

set lay [need $d/ext/$cell.lvs.spice]
set sch [need $d/lvs/$cell.sch.spice]
if {[catch {lvs $lay $sch $out/lvs.out} log]} {
    fail "lvs" $log $lay
} else {
    check "lvs match" [regexp -line {result match: Circuits match uniquely\.$} $log] \
        "[regexp -inline -line {result .*$} $log]" $out/lvs.out
    check "lvs pass" [regexp -line {^lvs_netgen: \S+ pass$} $log] "[regexp -inline -line {fail.*$} $log]" $out/lvs.out
}
# the layout's pin order against the CDL itself (not only its SPICE copy)
set fh [open [file join $::root cells and2b_1.cdl] r]; set cdl [read $fh]; close $fh
regexp -nocase -line {^\.subckt and2b_1 (.*)$} $cdl -> cdlpins
set fh [open $lay r]; set ext [read $fh]; close $fh
regexp -line "^\\.subckt $cell (.*)\$" $ext -> laypins
check "pin order" [expr {[string trim $laypins] eq [string trim $cdlpins]}] "layout {$laypins}, CDL {$cdlpins}" $lay

# faults on damaged layout copies: LVS must fail
foreach {fault want} {nocontact nomatch swap-A_N-B pin-mismatch} {
    set flay [need $d/faults/$fault/ext/$cell.lvs.spice "fault $fault"]
    if {[catch {lvs $flay $sch $out/fault_$fault.out} log]} { fail "fault $fault" $log $flay; continue }
    check "fault $fault caught ($want)" [expr {[regexp -line "^lvs_netgen: \\S+ result $want:" $log]
        && [regexp -line "^lvs_netgen: \\S+ fail: $want\$" $log]}] \
        "LVS did not report $want: [regexp -inline -line {result .*$} $log]" $out/fault_$fault.out
}
# pin order swapped in a copy of the extraction: the pin check must fail
set fh [open $lay r]; set t [read $fh]; close $fh
set swapped [regsub -line "^(\\.subckt $cell) A_N B " $t {\1 B A_N }]
set f $out/pinswap.lvs.spice
set fh [open $f w]; puts -nonewline $fh $swapped; close $fh
if {[catch {lvs $f $sch $out/fault_pinswap.out} log]} { fail "fault pin order" $log $f } else {
    check "fault pin order caught" [expr {$swapped ne $t && [regexp -line {result match:} $log]
        && [regexp -line {pins layout \{B A_N [^\}]*\} schematic \{A_N B [^\}]*\} differ$} $log]
        && [regexp -line {fail: pin order differs$} $log]}] \
        "pin order check did not name B A_N against A_N B: [regexp -inline -line {pins .*$} $log]" $out/fault_pinswap.out
}
# a property error in a copy of the schematic: must fail as property errors
set fh [open $sch r]; set t [read $fh]; close $fh
set bad [regsub -line {^(XMN4 .* )w=0\.65( .*)$} $t {\1w=0.60\2}]
set f $out/prop.sch.spice
set fh [open $f w]; puts -nonewline $fh $bad; close $fh
if {[catch {lvs $lay $f $out/fault_prop.out} log]} { fail "fault property" $log $f } else {
    check "fault property caught" [expr {$bad ne $t && [regexp -line {result property-errors} $log] && [regexp -line {fail} $log]}] \
        "a 0.60 um pull-down against 0.65 um passed: [regexp -inline -line {result .*$} $log]" $out/fault_prop.out
}
done

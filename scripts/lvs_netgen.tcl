# netgen LVS of a layout netlist against a schematic netlist, one cell.
# usage: tclsh lvs_netgen.tcl <layout.spice> <schematic.spice> <cell> <out.txt>
# Prints
#   lvs_netgen: <cell> result <match|nomatch|pin-mismatch|property-errors>: <netgen's line>
#     (nomatch: "Netlists do not match", e.g. a cut node; pin-mismatch: the
#     netlists match but their pins do not, e.g. two input labels exchanged)
#   lvs_netgen: <cell> pins layout {...} schematic {...} <same|differ>
#   lvs_netgen: <cell> pass      (only if it matches uniquely with no property
#                                 errors and the pin orders are equal)
#   lvs_netgen: <cell> fail: <why>
# netgen exits 0 whatever it finds: this decides from its report. Exits 2 on
# a tool error (no report).

package require nemat

set rc [catch {
    lassign $argv lay sch cell out
    if {$out eq ""} { error "usage: lvs_netgen.tcl layout.spice schematic.spice cell out.txt" }
    foreach f [list $lay $sch] { if {![file exists $f]} { error "no netlist at $f" } }
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set setup [file join $pdk sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file exists $setup]} { error "nokit: no netgen setup at $setup" }
    set out [file normalize $out]
    file delete -force $out
    exec netgen -batch lvs "[file normalize $lay] $cell" "[file normalize $sch] $cell" $setup $out \
        </dev/null >[file rootname $out].log 2>@1
    if {![file exists $out]} { error "netgen wrote no report" }
    set fh [open $out r]; set rep [read $fh]; close $fh
    set final ""
    regexp {Final result:\s*([^\n]*)} $rep -> final
    set props [regexp {Property errors were found} $rep]
    set matched [expr {$final eq "Circuits match uniquely."}]
    set pinfail [regexp {failed pin matching} $final]
    set result [expr {$pinfail ? "pin-mismatch" : !$matched ? "nomatch" : ($props ? "property-errors" : "match")}]
    puts "lvs_netgen: $cell result $result: [string trim $final]"
    set lp [nemat::spice::ports $lay $cell]; set sp [nemat::spice::ports $sch $cell]
    set same [expr {$lp eq $sp}]
    puts "lvs_netgen: $cell pins layout {$lp} schematic {$sp} [expr {$same ? "same" : "differ"}]"
    if {$result eq "match" && $same} {
        puts "lvs_netgen: $cell pass"
    } else {
        puts "lvs_netgen: $cell fail: [expr {$result ne "match" ? $result : "pin order differs"}]"
    }
} err]
if {$rc} { puts "lvs_netgen: error: $err"; exit 2 }

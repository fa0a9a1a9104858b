# CDL -> SPICE for netgen: the hand-written CDL, read and checked by
# nemat::template::read_cdl (a malformed line is one error naming the file,
# the line and what is wrong), written with X cards of the sky130_fd_pr__
# models (as Magic extracts them) and the subckt renamed to the drawn cell's
# name.
# usage: tclsh cdl_to_spice.tcl <in.cdl> <subckt> <new name> <out.spice>
# The output is written to a temporary name and moved into place at the end.
package require nemat

set rc [catch {
    lassign $argv in subckt newname out
    if {$out eq ""} { error "usage: cdl_to_spice.tcl in.cdl subckt newname out.spice" }
    set cdl [nemat::template::read_cdl $in]
    if {![dict exists $cdl $subckt]} { error "$in: subckt $subckt: not in the CDL" }
    set body [list "* $newname: from [file tail $in] (subckt $subckt) by cdl_to_spice.tcl" \
        ".subckt $newname [join [dict get $cdl $subckt pins] { }]"]
    foreach dev [dict get $cdl $subckt devices] {
        lassign $dev name d g s b model params
        lappend body [join [concat X$name $d $g $s $b sky130_fd_pr__$model $params] " "]
    }
    lappend body .ends
    set tmp $out.tmp[pid]
    set fh [open $tmp w]; puts $fh [join $body \n]; close $fh
    file rename -force $tmp $out
} err]
if {$rc} { puts stderr "cdl_to_spice: error: [lindex [split $err \n] 0]"; exit 2 }

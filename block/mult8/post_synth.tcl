# POST_SYNTH_TCL of the mult8 flow: connect the power pins first (the names the
# platform's pdn.tcl uses), then mark our cells don't-touch so the resizer can
# neither swap nor remove them. Run the other way round, the don't-touch cells
# keep unconnected power pins and block LVS fails.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set nemat_masters $::env(NEMAT_DONT_TOUCH)
set nemat_marked {}
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[lsearch -exact $nemat_masters $master] >= 0} {
        set_dont_touch [get_cells [$inst getName]]
        dict incr nemat_marked $master
    }
}
puts "nemat: marked dont_touch: $nemat_marked (of {$nemat_masters})"
if {![dict size $nemat_marked]} { error "nemat: no instance of $nemat_masters to mark dont_touch" }

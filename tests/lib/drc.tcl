# Shared DRC runners for the checks: Magic's full style (scripts/drc_magic.tcl)
# and the kit's KLayout deck (scripts/drc_klayout.tcl). Each returns what the
# tool counted and the rule lines it printed, or raises when the tool gave
# no count (the tools exit 0 whatever they find).
set ::pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set ::magic [list magic -dnull -noconsole -rcfile $::pdk/sky130A/libs.tech/magic/sky130A.magicrc]

# Magic DRC (full) on a .mag: {count whylines}
proc drc {mag} {
    set rc [catch {exec env MAG=$mag {*}$::magic [file join $::root scripts drc_magic.tcl] </dev/null 2>@1} log]
    if {![regexp -line {^drc_magic: \S+ count (\d+)$} $log -> n]} {
        set e [regexp -inline -line {^drc_magic: error:.*$} $log]
        error "no count from Magic [expr {$e ne "" ? $e : [lindex [split [string trim $log] \n] end]}]"
    }
    return [list $n [regexp -all -inline -line {^drc_magic: why .*$} $log]]
}

# the kit's KLayout deck on a GDS: {items rulelines}
proc kdrc {gds top report} {
    set rc [catch {exec tclsh [file join $::root scripts drc_klayout.tcl] $gds $top $report 2>@1} log]
    if {![regexp -line {^drc_klayout: \S+ items (\d+)$} $log -> n]} {
        error "no item count from KLayout: [lindex [split [string trim $log] \n] end]"
    }
    return [list $n [regexp -all -inline -line {^drc_klayout: rule .*$} $log]]
}

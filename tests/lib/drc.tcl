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

# the kit's KLayout deck on many layouts in one run (tests/lib/kdrc_batch.py:
# one GDS of them all side by side, 10 um apart, each item given back to the
# layout it lies in): layouts a list of {id gds top}, reports under dir;
# returns dict id -> {items rulelines} (rule lines as kdrc gives them), and
# dict key "" -> the items in no layout; raises when a step fails
proc kdrc_many {layouts dir} {
    file mkdir $dir
    set fh [open $dir/layouts.txt w]; puts $fh [join [lmap l $layouts {join $l " "}] \n]; close $fh
    set py [list $::env(PYTHON_EXE) [file join $::root tests lib kdrc_batch.py]]
    if {[catch {exec {*}$py merge $dir/layouts.txt $dir/all.gds $dir/all.map 2>@1} err]} { error "kdrc_batch merge: $err" }
    kdrc $dir/all.gds kdrc_batch $dir/all.lyrdb
    if {[catch {exec {*}$py split $dir/all.map $dir/all.lyrdb 2>@1} out]} { error "kdrc_batch split: $out" }
    set res [dict create]
    foreach {- id n} [regexp -all -inline -line {^kdrc_batch: (\S+) items (\d+)$} $out] { dict set res $id [list $n {}] }
    foreach {- id r n} [regexp -all -inline -line {^kdrc_batch: (\S+) rule (\S+) (\d+)$} $out] {
        dict set res $id [list [lindex [dict get $res $id] 0] [concat [lindex [dict get $res $id] 1] [list "drc_klayout: rule $r $n"]]]
    }
    if {![regexp -line {^kdrc_batch: stray (\d+)$} $out -> stray]} { error "kdrc_batch split printed no stray count" }
    dict set res "" $stray
    foreach l $layouts { if {![dict exists $res [lindex $l 0]]} { error "kdrc_batch: no result for [lindex $l 0]" } }
    return $res
}

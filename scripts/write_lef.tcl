# Magic stage: write one cell's LEF (nemat::lef::write_cell): signal pins on
# every layer of their port, power pins in the kit's form; with LEF_TOPLAYER
# set, every pin on its top layer only, as the kit's own LEF has them.
# env: LEF_MAG (absolute .mag), LEF_OUT (absolute .lef to write), LEF_TOPLAYER
if {[catch {
    package require nemat
    set top [expr {[info exists ::env(LEF_TOPLAYER)] && $::env(LEF_TOPLAYER) ne ""}]
    nemat::lef::write_cell $::env(LEF_MAG) $::env(LEF_OUT) $top
} err]} {
    puts "write_lef: ERROR: $err"
    exit 2
}
quit -noprompt

# Magic DRC, full style (scripts/drc_magic.tcl: drc catchup, then
# `drc list count total`), for every {template cell} pair the library builds
# (testlib `pairs`), on its two DRC arrangements build/<T>/<cell>/drc/
# nemat_<T>__<cell>_{taps,array}.mag (row: the cell between two
# sky130_fd_sc_hd__tapvpwrvgnd_1, and tap, cell, mirrored cell, cell, tap;
# each template's arrangements come from scripts/drc_arrange.tcl): both must
# count 0.
# Fault checks per pair, on damaged copies (scripts/drc_lvs_fault.tcl) of the
# cell in its taps arrangement (build/<T>/<cell>/faults/<fault>/):
#   li3_cut    li1 spacing at half of li.3           -> must count > 0, li.3 named
#   li3_under  li1 spacing one grid step under li.3  -> must count > 0, li.3 named
#   li3_at     li1 spacing exactly li.3              -> must count 0 (the gate's other side)
# Cases are named "<template>/<cell> <what>".
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join [file dirname [info script]] .. lib drc.tcl]

# both arrangements of one pair must count 0
proc check_arrangements {t c} {
    set d build/$t/$c
    foreach arr {taps array} {
        set case "$t/$c magic drc $arr"
        set mag [need $d/drc/nemat_${t}__${c}_$arr.mag $case]
        if {[catch {drc $mag} r]} { fail $case $r $mag; continue }
        lassign $r n why
        check $case [expr {$n == 0}] "count $n: [join [lrange $why 0 2] {; }]" $mag
    }
}

# the li.3 fault copies of one pair: caught with li.3 named, or clean at li.3
proc check_faults {t c} {
    set d build/$t/$c
    foreach {fault expect} {li3_cut fail li3_under fail li3_at pass} {
        set case "$t/$c fault $fault [expr {$expect eq "fail" ? "caught" : "clean"}]"
        set mag [need $d/faults/$fault/nemat_${t}__${c}_taps.mag $case]
        if {[catch {drc $mag} r]} { fail $case $r $mag; continue }
        lassign $r n why
        if {$expect eq "fail"} {
            check $case [expr {$n > 0 && [string match *(li.3)* $why]}] \
                "Magic DRC did not report li.3 (count $n)" $mag
        } else {
            check $case [expr {$n == 0}] "count $n at exactly li.3: [join [lrange $why 0 2] {; }]" $mag
        }
    }
}

foreach p [pairs] {
    check_arrangements {*}$p
    check_faults {*}$p
}
done

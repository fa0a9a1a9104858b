# KLayout DRC with the kit's deck (sky130A_mr.drc, feol=1 beol=1 offgrid=1),
# for every {template cell} pair the library builds (testlib `pairs`), on the
# Magic-written GDS of its two DRC arrangements build/<T>/<cell>/drc/
# nemat_<T>__<cell>_{taps,array}.gds (see 20_drc_magic.tcl): 0 items in each
# .lyrdb.
# Fault checks per pair on the GDS of damaged copies (see 20_drc_magic.tcl):
#   li3_cut, li3_under -> items > 0 with li.3 among them; li3_at -> 0 items.
# Reports go to build/tests/1-central/klayout/<T>/<cell>/. Cases are named
# "<template>/<cell> <what>".
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join [file dirname [info script]] .. lib drc.tcl]

# both arrangements of one pair must give 0 items
proc check_arrangements {t c out} {
    foreach arr {taps array} {
        set case "$t/$c klayout drc $arr"
        set top nemat_${t}__${c}_$arr
        set gds [need build/$t/$c/drc/$top.gds $case]
        if {[catch {kdrc $gds $top $out/$arr.lyrdb} r]} { fail $case $r $gds; continue }
        lassign $r n rules
        check $case [expr {$n == 0}] "$n items: [join [lrange $rules 0 3] {; }]" $out/$arr.lyrdb
    }
}

# the li.3 fault copies of one pair: li.3 among the items, or 0 items at li.3
proc check_faults {t c out} {
    set top nemat_${t}__${c}_taps
    foreach {fault expect} {li3_cut fail li3_under fail li3_at pass} {
        set case "$t/$c fault $fault [expr {$expect eq "fail" ? "caught" : "clean"}]"
        set gds [need build/$t/$c/faults/$fault/$top.gds $case]
        set rep $out/fault_$fault.lyrdb
        if {[catch {kdrc $gds $top $rep} r]} { fail $case $r $gds; continue }
        lassign $r n rules
        if {$expect eq "fail"} {
            check $case [expr {$n > 0 && [string match {*rule li.3 *} $rules]}] \
                "KLayout did not report li.3 ($n items)" $rep
        } else {
            check $case [expr {$n == 0}] "$n items at exactly li.3: [join [lrange $rules 0 3] {; }]" $rep
        }
    }
}

foreach p [pairs] {
    lassign $p t c
    set out [file join $::root build tests 1-central klayout $t $c]
    file mkdir $out
    check_arrangements $t $c $out
    check_faults $t $c $out
}
done

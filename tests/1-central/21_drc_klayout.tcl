# KLayout DRC with the kit's deck (sky130A_mr.drc, feol=1 beol=1 offgrid=1),
# for every {template cell} pair the library builds (testlib `pairs`), on the
# Magic-written GDS of its two DRC arrangements build/<T>/<cell>/drc/
# nemat_<T>__<cell>_{taps,array}.gds (see 20_drc_magic.tcl): 0 items in each
# .lyrdb.
# Fault checks per pair on the GDS of damaged copies (see 20_drc_magic.tcl):
#   li3_cut, li3_under -> items > 0 with li.3 among them; li3_at -> 0 items.
# All of them go through the deck in one run, side by side
# (tests/lib/kdrc_batch.py gives each item back to the layout it lies in;
# an item in none fails the run): build/tests/1-central/klayout/all.lyrdb.
# Cases are named "<template>/<cell> <what>".
source [file join [file dirname [info script]] .. lib testlib.tcl]
source [file join [file dirname [info script]] .. lib drc.tcl]

# every pair's arrangements and fault copies through the deck in one run
# (kdrc_many: side by side, each item given back to its layout)
set layouts {}
foreach p [pairs] {
    lassign $p t c
    foreach arr {taps array} {
        set top nemat_${t}__${c}_$arr
        lappend layouts [list $t/$c/$arr [need build/$t/$c/drc/$top.gds "$t/$c klayout drc $arr"] $top]
    }
    set top nemat_${t}__${c}_taps
    foreach fault {li3_cut li3_under li3_at} {
        lappend layouts [list $t/$c/$fault [need build/$t/$c/faults/$fault/$top.gds "$t/$c fault $fault"] $top]
    }
}
set out [file join $::root build tests 1-central klayout]
file delete -force $out
if {[catch {kdrc_many $layouts $out} res]} {
    fail "klayout drc of [llength $layouts] layouts in one run" $res $out
    done
}
check "klayout drc: every item given to its layout ([llength $layouts] in one run)" [expr {[dict get $res ""] == 0}] \
    "[dict get $res ""] items in no layout" $out/all.lyrdb
foreach p [pairs] {
    lassign $p t c
    # both arrangements of one pair must give 0 items
    foreach arr {taps array} {
        lassign [dict get $res $t/$c/$arr] n rules
        check "$t/$c klayout drc $arr" [expr {$n == 0}] "$n items: [join [lrange $rules 0 3] {; }]" "$out/all.lyrdb ($t/$c/$arr)"
    }
    # the li.3 fault copies: li.3 among the items, or 0 items at li.3
    foreach {fault expect} {li3_cut fail li3_under fail li3_at pass} {
        set case "$t/$c fault $fault [expr {$expect eq "fail" ? "caught" : "clean"}]"
        lassign [dict get $res $t/$c/$fault] n rules
        if {$expect eq "fail"} {
            check $case [expr {$n > 0 && [string match {*rule li.3 *} $rules]}] "KLayout did not report li.3 ($n items)" "$out/all.lyrdb ($t/$c/$fault)"
        } else {
            check $case [expr {$n == 0}] "$n items at exactly li.3: [join [lrange $rules 0 3] {; }]" "$out/all.lyrdb ($t/$c/$fault)"
        }
    }
}
done

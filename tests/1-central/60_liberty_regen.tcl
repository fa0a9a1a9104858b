# 60: for every template of the Makefile's TEMPLATES and every corner of its
# CORNERS, every committed Liberty figure (lib/<T>/nemat_<T>__<corner>.lib)
# lies within 1% of the regenerated one (build/<T>/lib/), or 0.5 ps for times
# (delays, transitions, max_transition), whichever is larger; indices and
# text attributes are equal, and both files hold the same entries. Gate
# cases on damaged copies of the regenerated row tt file (they test the
# comparison itself): a figure of each kind (time, capacitance, energy,
# leakage) 1.2% over and 1.2% under must fail, 0.8% over must pass; a delay
# halved must fail.
source [file join [file dirname [info script]] .. lib testlib.tcl]
lappend auto_path [file join $::root tcl]
package require nemat

set corners [make_var CORNERS]
set faults [file join $::root build tests 1-central 60_liberty_regen]

# kind of a flattened Liberty entry: time, energy, index, or figure
proc kind {path} {
    if {[regexp {/index_\d\[} $path]} { return index }
    if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition)\([^/]*\)/values\[} $path]
        || [regexp {/max_transition$} $path]} { return time }
    if {[regexp {/(rise_power|fall_power)\([^/]*\)/values\[} $path]} { return energy }
    return figure
}

# allowed difference from the regenerated value
proc tolerance {path ref} {
    set floor [dict get {time 0.0005 energy 0 figure 0 index 0} [kind $path]]
    return [expr {max(0.01 * abs($ref), $floor)}]
}

# differences of a Liberty file from the regenerated one: list of messages
proc compare {file regen} {
    set a [dict create {*}[nemat::liberty::flat [nemat::liberty::parse $file]]]
    set b [dict create {*}[nemat::liberty::flat [nemat::liberty::parse $regen]]]
    set msgs {}
    dict for {p v} $b {
        if {![dict exists $a $p]} { lappend msgs "missing $p"; continue }
        set w [dict get $a $p]
        if {[string is double -strict $v] && [string is double -strict $w] && [kind $p] ne "index"} {
            if {abs($w - $v) > [tolerance $p $v]} { lappend msgs "$p = $w, regenerated $v" }
        } elseif {$w ne $v} { lappend msgs "$p = '$w', regenerated '$v'" }
    }
    dict for {p v} $a { if {![dict exists $b $p]} { lappend msgs "extra $p" } }
    return $msgs
}

# first entry of a kind whose value is unique in the file text and, for
# times, whose 1.2% exceeds 0.5 ps: {path value}
proc pick {file re} {
    set fh [open $file]; set text [read $fh]; close $fh
    set best ""
    foreach {p v} [nemat::liberty::flat [nemat::liberty::parse $file]] {
        if {![regexp $re $p] || ![string is double -strict $v] || $v == 0} { continue }
        if {[llength [regexp -all -inline -- [string map {. \\.} $v] $text]] != 1} { continue }
        if {[kind $p] eq "time" && 0.012 * abs($v) <= 0.0005} { continue }
        if {$best eq "" || abs($v) > abs([lindex $best 1])} { set best [list $p $v] }
    }
    return $best
}

# a copy of a file with one value (unique in its text) scaled by a factor
proc damage {src dst value factor} {
    set fh [open $src]; set text [read $fh]; close $fh
    set new [format %.10f [expr {$value * $factor}]]
    set fh [open $dst w]; puts -nonewline $fh [string map [list $value $new] $text]; close $fh
    return $dst
}

foreach t [make_var TEMPLATES] {
    foreach c $corners {
        set regen [need build/$t/lib/nemat_${t}__$c.lib]
        set committed [file join $::root lib $t nemat_${t}__$c.lib]
        if {![file exists $committed]} {
            fail "committed $t $c" "no committed Liberty" lib/$t/nemat_${t}__$c.lib
            continue
        }
        set msgs [compare $committed $regen]
        check "committed $t $c within 1% of regenerated" [expr {![llength $msgs]}] \
            "[llength $msgs] entries differ, first: [lindex $msgs 0]" lib/$t/nemat_${t}__$c.lib
    }
}

# gate and fault cases on copies of the regenerated row tt file
set regen [need build/row/lib/nemat_row__tt_025C_1v80.lib]
file mkdir $faults
set kinds {
    time {/cell_rise\([^/]*\)/values\[}
    capacitance {/pin\([^)]*\)/rise_capacitance$}
    energy {/rise_power\(power_outputs_1\)/values\[}
    leakage {/leakage_power\([^/]*\)/value$}
}
foreach {k re} $kinds {
    set pv [pick $regen $re]
    if {$pv eq ""} { fail "gate row $k" "no $k figure to damage" $regen; continue }
    lassign $pv p v
    foreach {tag f must} {over 1.012 fail under 0.988 fail inside 1.008 pass} {
        set copy [damage $regen [file join $faults $k.$tag.lib] $v $f]
        set n [llength [compare $copy $regen]]
        if {$must eq "fail"} {
            check "gate row $k $tag 1.2% fails" [expr {$n > 0}] "a $k figure scaled by $f passed ($p)" $copy
        } else {
            check "gate row $k inside 0.8% passes" [expr {$n == 0}] "a $k figure scaled by $f failed ($p)" $copy
        }
    }
}
set pv [pick $regen {timing\([^)]*\)/cell_fall\([^/]*\)/values\[}]
lassign $pv p v
set copy [damage $regen [file join $faults delay_halved.lib] $v 0.5]
check "fault row delay halved fails" [expr {[llength [compare $copy $regen]] > 0}] "a halved delay passed ($p)" $copy
done

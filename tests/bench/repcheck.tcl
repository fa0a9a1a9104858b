# repcheck: checks every figure of a cell's datasheet (datasheets/<T>/<cell>.md)
# against the independent bench's runs, and UNMET.md against the datasheet.
#   truth table     every input state once; each row's outputs as the bench's
#                   function probe gives them after every vector of that
#                   state, and as the stated functions give them
#   pins            the inputs the bench drives and the outputs it loads, each
#                   input's rise and fall capacitance against the bench's
#   size            area = width x height = the LEF SIZE (0.0001 um^2)
#   tables          each compared arc's cell_rise, cell_fall, rise_transition
#                   and fall_transition at each of the 3 x 3 grid points
#                   against the bench's grid run (run_grid.tcl)
#   energy          per output edge of each compared arc at 100 ps / 10 fF:
#                   the bench's internal energy of one rising and one falling
#                   output edge (its share where the input edge moves several
#                   outputs, as the Liberty header splits it) plus the input
#                   pin's own, halved: for an edge that moves one output, the
#                   supply energy of the two edges less C V^2 of the load, halved
#   leakage         each input state against the bench's operating point
#   comparison      against the reference, on the bench's runs of both (the
#                   kit cell for a row cell: every figure; the row version for
#                   another template: area and the compared arcs' delays); met
#                   as the figures say; UNMET.md one row (source: the
#                   datasheet) for each figure not met, none for a met figure
# The compared arcs are the description's `compare` pairs (testlib `cells`;
# default the first input to the first output); a non-unate pair is its two
# groups, in->out+ and in->out- (ids in_out_pos, in_out_neg), each in its
# state of the other inputs (the bench's arcs).
# Tolerances are the Liberty check's (tests/bench/libcheck.tcl).
source [file join [file dirname [info script]] libcheck.tcl]

namespace eval repcheck {
    # page unit -> SI scale
    variable units {ps 1e-12 ns 1e-9 fF 1e-15 pF 1e-12 fJ 1e-15 pJ 1e-12 pW 1e-12 nW 1e-9 um^2 1}
    variable area_tol 1e-4
    variable supplies {VGND VNB VPB VPWR}
    # the point of single figures (s, F)
    variable point {100e-12 10e-15}
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    # the compared pairs {in out ...} (repcheck::use)
    variable pairs {}
}

# ---- the compared arcs -----------------------------------------------------

# take the compared pairs of the cell the bench figures describe: {in out
# ...} ("" for the first input to the first output)
proc repcheck::use {pairs} {
    if {![llength $pairs]} { set pairs [list [lindex $bench::inputs 0] [lindex [dict keys $bench::outputs] 0]] }
    set repcheck::pairs $pairs
}

# the compared arcs: list of {label id pin out side}, label in->out (unate)
# or in->out+ / in->out- (the groups of a non-unate pair), side the state
# of the other inputs the arc is measured in (the first that gives it)
proc repcheck::arcs {} {
    set out {}
    set all [bench::arcs]
    foreach {p o} $repcheck::pairs {
        set as [lmap a $all {expr {[lindex $a 0] eq $p && [lindex $a 1] eq $o ? $a : [continue]}}]
        if {![llength $as]} { error "repcheck: $o does not depend on $p" }
        foreach a $as {
            lassign $a - - sense side
            if {[llength $as] == 1} {
                lappend out [list "$p->$o" [string tolower ${p}_$o] $p $o $side]
            } else {
                set pos [expr {$sense eq "positive_unate"}]
                lappend out [list "$p->$o[expr {$pos ? "+" : "-"}]" [string tolower ${p}_${o}_[expr {$pos ? "pos" : "neg"}]] $p $o $side]
            }
        }
    }
    return $out
}

# comparison figure ids -> the Liberty entry type whose tolerance each takes;
# all (against the kit cell) or delay (area and the arcs' delays)
proc repcheck::figures {which} {
    set f [dict create area area]
    foreach a [arcs] {
        set id [lindex $a 1]
        foreach k [expr {$which eq "all" ? $repcheck::kinds : {cell_rise cell_fall}}] { dict set f ${id}_$k $k }
        if {$which eq "all"} { dict set f ${id}_energy rise_power }
    }
    if {$which eq "all"} {
        foreach p $bench::inputs { dict set f [string tolower $p]_capacitance rise_capacitance }
        dict set f leakage leakage_power
    }
    return $f
}

# ---- the bench side --------------------------------------------------------

# SIZE w BY h of MACRO `macro` in a LEF file: area in um^2
proc repcheck::lef_area {path macro} {
    if {![file readable $path]} { error "repcheck: no LEF $path" }
    set fh [open $path r]; set txt [read $fh]; close $fh
    if {![regexp -indices "\\mMACRO\\s+$macro\\s" $txt at]} { error "repcheck: $path: no MACRO $macro" }
    set body [string range $txt [lindex $at 1] end]
    set e [string first "END $macro" $body]
    if {$e < 0} { error "repcheck: $path: MACRO $macro has no END" }
    set body [string range $body 0 $e]
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> w h]} { error "repcheck: $path: MACRO $macro has no SIZE" }
    expr {$w * $h}
}

# a bench arc figure of arc {label id pin out side} at a grid point, matched by number
proc repcheck::arc_at {fig arc slew load what} {
    lassign $arc label id p o side
    set v [libcheck::fig_at $fig $p $o [bench::bits $side] $slew $load $what]
    if {$v eq ""} { error "the bench has no $label $what at [bench::num $slew] s / [bench::num $load] F" }
    return $v
}

# the bench's energy per output edge of an arc at the point: its internal
# energy of one rising and one falling output edge plus the input pin's
# own energy of the two input edges, halved
proc repcheck::edge_energy {fig arc} {
    variable point
    lassign $point s l
    set p [lindex $arc 2]
    set own 0.0
    foreach w {rise_energy fall_energy} { set own [expr {$own + [bench::own $fig $p $s $w]}] }
    expr {([arc_at $fig $arc $s $l rise_energy] + [arc_at $fig $arc $s $l fall_energy] + $own) / 2.0}
}

# a bench input capacitance: mean of rise and fall, or one of them
proc repcheck::cap {fig pin {dir ""}} {
    set ks [lsort [dict keys $fig [list cap $pin * *]]]
    if {![llength $ks]} { error "the bench has no capacitance of $pin" }
    set sb [lindex $ks 0 2]
    if {$dir ne ""} { return [dict get $fig [list cap $pin $sb $dir]] }
    expr {([dict get $fig [list cap $pin $sb rise]] + [dict get $fig [list cap $pin $sb fall]]) / 2.0}
}

# bench value (SI, area in um^2) of a comparison figure from a bench figures dict
proc repcheck::bench_value {id fig area} {
    variable point
    lassign $point s l
    if {$id eq "area"} { return $area }
    if {$id eq "leakage"} {
        set ls [lmap k [dict keys $fig {leak *}] {dict get $fig $k}]
        return [expr {[tcl::mathop::+ {*}$ls] / [llength $ls]}]
    }
    foreach p $bench::inputs { if {$id eq "[string tolower $p]_capacitance"} { return [cap $fig $p] } }
    foreach a [arcs] {
        set aid [lindex $a 1]
        if {$id eq "${aid}_energy"} { return [edge_energy $fig $a] }
        foreach k $repcheck::kinds { if {$id eq "${aid}_$k"} { return [arc_at $fig $a $s $l $k] } }
    }
    error "repcheck: figure '$id' has no bench counterpart"
}

# the bench's outputs after each vector of the function probe, by input state
# ("0 1" -> list of output words): the vectors file the bench ran
proc repcheck::func_states {fig cell} {
    set vecs [bench::vectors [bench::vectors_file [bench::desc_of $cell]]]
    set out [dict create]
    set i 0
    foreach v $vecs {
        if {[dict exists $fig [list func $cell $i]]} { dict lappend out $v [dict get $fig [list func $cell $i]] }
        incr i
    }
    return $out
}

# ---- the page --------------------------------------------------------------

# the markdown tables of a file: list of {heading head rows}, heading the last
# "#" line above the table, rows as lists of cells
proc repcheck::tables {path} {
    if {![file readable $path]} { error "repcheck: no file $path" }
    set fh [open $path r]; set lines [split [read $fh] \n]; close $fh
    set out {}; set heading ""; set head {}; set rows {}
    foreach l [concat $lines {""}] {
        if {[regexp {^\s*\|(.*)\|\s*$} $l -> inner]} {
            set cells [lmap c [split $inner |] {string trim $c}]
            if {$head eq ""} { set head $cells } elseif {![regexp {^[-: ]+$} [join $cells ""]]} { lappend rows $cells }
            continue
        }
        if {$head ne ""} { lappend out [list $heading $head $rows]; set head {}; set rows {} }
        if {[regexp {^#+\s+(.*)$} $l -> h]} { set heading [string trim $h] }
    }
    return $out
}

# the rows of the markdown table whose header holds all the named columns:
# list of dicts column -> cell text
proc repcheck::table {path cols} {
    set out {}
    foreach t [tables $path] {
        lassign $t - head rows
        set ok 1
        foreach c $cols { if {$c ni $head} { set ok 0 } }
        if {!$ok} continue
        foreach r $rows {
            set d [dict create]
            foreach h $head c $r { dict set d $h $c }
            lappend out $d
        }
        return $out
    }
    return {}
}

# the one table under a heading matching a glob: {head rows}, or an error
proc repcheck::section {path pattern} {
    set ts [lmap t [tables $path] {expr {[string match $pattern [lindex $t 0]] ? $t : [continue]}}]
    if {[llength $ts] != 1} { error "[llength $ts] tables under a heading '$pattern'" }
    lrange [lindex $ts 0] 1 2
}

# a page number in SI, or an error naming what it is
proc repcheck::si {text scale what} {
    if {![string is double -strict $text]} { error "$what: '$text' is not a number" }
    expr {$text * $scale}
}

# the function lines of a datasheet: {output expression ...}
proc repcheck::function_lines {path} {
    set fh [open $path r]; set txt [read $fh]; close $fh
    set out {}
    foreach {- o e o2} [regexp -all -inline -line {^(\w+) = (\S+) \(the Liberty function of (\w+)\)$} $txt] {
        if {$o ne $o2} { error "function line of $o names $o2" }
        lappend out $o $e
    }
    if {![llength $out]} { error "no line '<output> = <function> (the Liberty function of <output>)'" }
    return $out
}

# the comparison table: dict id -> dict figure unit scale ours ref change ratio met
proc repcheck::report {path refcol} {
    variable units
    set out [dict create]
    foreach r [table $path [list id figure unit ours $refcol ours/$refcol met]] {
        set id [dict get $r id]; set u [dict get $r unit]
        if {![dict exists $units $u]} { error "repcheck: $path: figure $id has unit '$u'" }
        foreach c [list ours $refcol ours/$refcol] {
            if {![string is double -strict [dict get $r $c]]} { error "repcheck: $path: figure $id: $c '[dict get $r $c]' is not a number" }
        }
        set s [dict get $units $u]
        set ch [expr {[dict exists $r change] ? [dict get $r change] : ""}]
        dict set out $id [dict create figure [dict get $r figure] unit $u scale $s ours [expr {[dict get $r ours] * $s}] \
            ref [expr {[dict get $r $refcol] * $s}] change $ch ratio [dict get $r ours/$refcol] met [dict get $r met]]
    }
    return $out
}

# the ids the page lists as not met
proc repcheck::notmet_line {path} {
    set fh [open $path r]; set txt [read $fh]; close $fh
    if {![regexp -line {^Not met, each a row of UNMET\.md: (.*)\.$} $txt -> l]} { error "no line 'Not met, each a row of UNMET.md: ...'" }
    expr {$l eq "none" ? {} : [lmap x [split $l ,] {string trim $x}]}
}

# UNMET.md rows of cell/template: list of dicts cell template figure id ours target source
proc repcheck::unmet {path cell template} {
    set out {}
    foreach r [table $path {cell template figure ours target source}] {
        if {[dict get $r cell] ne $cell || [dict get $r template] ne $template} continue
        regexp {^([^:]+):} [dict get $r figure] -> id
        dict set r id [expr {[info exists id] ? [string trim $id] : ""}]
        unset -nocomplain id
        lappend out $r
    }
    return $out
}

# ---- the checks ------------------------------------------------------------

# is value a within tolerance of bench value b for comparison figure id
proc repcheck::near {id a b} {
    variable area_tol
    if {$id eq "area"} { return [expr {abs($a - $b) <= $area_tol}] }
    expr {abs($a - $b) <= [libcheck::tol [dict get [figures all] $id] $b]}
}

# a problem unless page value v (SI) lies within entry's tolerance of bench b
proc repcheck::within {entry what v b} {
    if {abs($v - $b) <= [libcheck::tol $entry $b]} { return {} }
    list [format "%s: page %.5g, bench %.5g" $what $v $b]
}

# problems of the truth table: every state once, outputs as bench and functions
proc repcheck::truth_problems {path fig cell} {
    set inputs $bench::inputs; set outputs [dict keys $bench::outputs]
    set p {}
    set fns [function_lines $path]
    lassign [section $path Function] head rows
    if {$head ne [list {*}$inputs {*}$outputs] || [dict keys $fns] ne $outputs} {
        return [list "truth table columns {$head}, functions of {[dict keys $fns]}; the bench drives {$inputs} and loads {$outputs}"]
    }
    set bench [func_states $fig $cell]
    set seen {}
    set n [llength $inputs]
    foreach r $rows {
        set st [lrange $r 0 $n-1]; set vs [lrange $r $n end]
        if {$st in $seen} { lappend p "state $st twice" }
        lappend seen $st
        set at "[join $inputs ,]=[join $st ,]"
        if {![dict exists $bench $st]} { lappend p "state $st: the bench ran no vector of it"; continue }
        set got [lsort -unique [dict get $bench $st]]
        if {$got ne [list [join $vs ""]]} { lappend p "$at: page [join $outputs ,]=[join $vs ,], bench [join $got /]" }
        set vals [dict create]; foreach i $inputs b $st { dict set vals $i $b }
        foreach o $outputs v $vs {
            if {[catch {libcheck::truth [dict get $fns $o] $vals} t] || $t ne $v} { lappend p "$at: page $o=$v, its function '[dict get $fns $o]' gives $t" }
        }
    }
    if {[llength [lsort -unique $seen]] != 2 ** $n} { lappend p "[llength [lsort -unique $seen]] of [expr {2 ** $n}] input states" }
    return $p
}

# problems of the pins table: directions, supplies, capacitances
proc repcheck::pin_problems {path fig} {
    variable supplies
    set inputs $bench::inputs; set outputs [dict keys $bench::outputs]
    set p {}
    lassign [section $path Pins] head rows
    set pins [dict create]
    foreach r $rows { dict set pins [lindex $r 0] [lrange $r 1 end] }
    foreach pin [concat $inputs $outputs $supplies] { if {![dict exists $pins $pin]} { lappend p "no pin $pin" } }
    if {[llength $p]} { return $p }
    foreach o $outputs {
        if {[lindex [dict get $pins $o] 0] ne "output"} { lappend p "$o: direction [lindex [dict get $pins $o] 0], the bench loads it (output)" }
    }
    foreach pin $inputs {
        lassign [dict get $pins $pin] dir r f
        if {$dir ne "input"} { lappend p "$pin: direction $dir, the bench drives it (input)" }
        foreach dr {rise fall} v [list $r $f] {
            if {[catch {si $v 1e-15 "$pin $dr capacitance"} c]} { lappend p $c; continue }
            lappend p {*}[within ${dr}_capacitance "$pin $dr capacitance" $c [cap $fig $pin $dr]]
            if {$c < $libcheck::cap_min} { lappend p [format "%s %s capacitance %.3g fF, under 0.5 fF" $pin $dr [expr {$c * 1e15}]] }
        }
    }
    return $p
}

# problems of the size table against the LEF area
proc repcheck::size_problems {path area} {
    variable area_tol
    lassign [section $path Size] head rows
    if {$head ne {{width (um)} {height (um)} {area (um^2)}} || [llength $rows] != 1} { return [list "size table {$head}, [llength $rows] rows"] }
    lassign [lindex $rows 0] w h a
    foreach x [list $w $h $a] { if {![string is double -strict $x]} { return [list "size '$x' is not a number"] } }
    set p {}
    if {abs($a - $area) > $area_tol} { lappend p "area $a um^2, LEF SIZE gives $area" }
    if {abs($w * $h - $a) > $area_tol} { lappend p "width x height $w x $h is not the area $a" }
    return $p
}

# problems of one of an arc's tables against the bench's grid run
proc repcheck::table_problems {path grid arc kind} {
    set name "[lindex $arc 0] $kind"
    if {[catch {section $path "$name (ps)"} t]} { return [list "$name: $t"] }
    lassign $t head rows
    set loads [lmap h [lrange $head 1 end] {expr {[regexp {^([0-9.]+) fF$} $h -> x] ? $x * 1e-15 : "?"}}]
    if {[lindex $head 0] ne "slew (ps)" || "?" in $loads || [llength $loads] != 3 || [llength $rows] != 3} { return [list "$name: not a 3 x 3 slew (ps) x load (fF) table"] }
    set p {}
    foreach r $rows {
        if {[catch {si [lindex $r 0] 1e-12 "$name slew"} s]} { lappend p $s; continue }
        foreach l $loads v [lrange $r 1 end] {
            set at [format "%s %gps/%gfF" $name [expr {$s * 1e12}] [expr {$l * 1e15}]]
            if {[catch {si $v 1e-12 $at} x]} { lappend p $x; continue }
            if {[catch {arc_at $grid $arc $s $l $kind} b]} { lappend p "$at: $b"; continue }
            lappend p {*}[within $kind $at $x $b]
        }
    }
    return $p
}

# problems of the energy figures: one row per compared arc
proc repcheck::energy_problems {path fig} {
    lassign [section $path Energy] head rows
    set as [arcs]
    if {$head ne {figure unit value} || [llength $rows] != [llength $as]} { return [list "energy table {$head}, [llength $rows] rows for [llength $as] arcs"] }
    set p {}
    foreach r $rows a $as {
        set label [lindex $a 0]
        if {[lindex $r 1] ne "fJ" || ![string match "$label internal energy per output edge at 100 ps, 10 fF" [lindex $r 0]]} {
            lappend p "energy row '[lindex $r 0]' ([lindex $r 1]), wanted $label at 100 ps, 10 fF in fJ"; continue
        }
        if {[catch {si [lindex $r 2] 1e-15 "$label energy"} e]} { lappend p $e; continue }
        lappend p {*}[within rise_power "$label energy per output edge" $e [edge_energy $fig $a]]
    }
    return $p
}

# problems of the leakage table: every state once, each against the bench
proc repcheck::leakage_problems {path fig} {
    set inputs $bench::inputs
    lassign [section $path Leakage] head rows
    if {$head ne [list {*}$inputs "leakage (pW)"]} { return [list "leakage table columns {$head}"] }
    set p {}; set seen {}
    foreach r $rows {
        set st [lrange $r 0 end-1]
        lappend seen $st
        if {![dict exists $fig [list leak {*}$st]]} { lappend p "state $st: the bench has no leakage"; continue }
        if {[catch {si [lindex $r end] 1e-12 "leakage $st"} v]} { lappend p $v; continue }
        lappend p {*}[within leakage_power "leakage [join $inputs ,]=[join $st ,]" $v [dict get $fig [list leak {*}$st]]]
    }
    if {[llength [lsort -unique $seen]] != [llength $seen] || [llength $seen] != 2 ** [llength $inputs]} { lappend p "leakage of [llength $seen] rows, [llength [lsort -unique $seen]] states" }
    return $p
}

# problems of the page's own figures: list of {item text}; items truth,
# pins, size, "<label> <kind> table" per compared arc, energy, leakage
proc repcheck::sheet_problems {path fig grid area cell} {
    variable kinds
    set items [list truth [list truth_problems $path $fig $cell] pins [list pin_problems $path $fig] \
        size [list size_problems $path $area]]
    foreach a [arcs] { foreach k $kinds { lappend items "[lindex $a 0] $k table" [list table_problems $path $grid $a $k] } }
    lappend items energy [list energy_problems $path $fig] "leakage per state" [list leakage_problems $path $fig]
    set out {}
    foreach {item cmd} $items {
        if {[catch {{*}$cmd} p]} { set p [list $p] }
        foreach x $p { lappend out [list $item $x] }
    }
    return $out
}

# problems of the comparison and UNMET.md against the bench's runs of ours
# and the reference: list of {id text}; id "" for the whole
#   refcol kit (row: every figure) or row (another template: area and delays)
proc repcheck::problems {path upath cell template figours figref area_ours area_ref} {
    set refcol [expr {$template eq "row" ? "kit" : "row"}]
    set figures [figures all]
    set ids [dict keys [figures [expr {$template eq "row" ? "all" : "delay"}]]]
    set source datasheets/$template/$cell.md
    set probs {}
    if {[catch {report $path $refcol} rep]} { return [list [list "" $rep]] }
    foreach id $ids { if {![dict exists $rep $id]} { lappend probs [list $id "the comparison has no figure $id"] } }
    set notmet {}
    dict for {id r} $rep {
        if {$id ni $ids} { lappend probs [list $id "figure $id is not checked by the bench"]; continue }
        set s [dict get $r scale]; set u [dict get $r unit]
        set bo [bench_value $id $figours $area_ours]; set bk [bench_value $id $figref $area_ref]
        set o [dict get $r ours]; set k [dict get $r ref]
        if {![near $id $o $bo]} { lappend probs [list $id [format "ours %.5g %s, bench %.5g" [expr {$o / $s}] $u [expr {$bo / $s}]]] }
        if {![near $id $k $bk]} { lappend probs [list $id [format "%s %.5g %s, bench %.5g" $refcol [expr {$k / $s}] $u [expr {$bk / $s}]]] }
        if {$k != 0 && abs([dict get $r ratio] - $o / $k) > 1e-4 + 1e-3 * abs($o / $k)} {
            lappend probs [list $id [format "ours/%s %s, figures give %.5g" $refcol [dict get $r ratio] [expr {$o / $k}]]]
        }
        if {$template ne "row" && (![string is double -strict [dict get $r change]] || abs([dict get $r change] - ($o - $k) / $s) > 2e-4)} {
            lappend probs [list $id [format "change '%s', figures give %+.4f" [dict get $r change] [expr {($o - $k) / $s}]]]
        }
        # met: ours no worse (no higher) than the reference, by the page's figures;
        # and where the bench tells them apart beyond both tolerances, by the bench
        set met [expr {$o <= $k ? "yes" : "no"}]
        if {[dict get $r met] ne $met} { lappend probs [list $id "met is '[dict get $r met]', ours [expr {$o / $s}] vs $refcol [expr {$k / $s}] gives $met"] }
        set gap [expr {$id eq "area" ? 2e-4 : [libcheck::tol [dict get $figures $id] $bo] + [libcheck::tol [dict get $figures $id] $bk]}]
        if {abs($bo - $bk) > $gap && ($bo <= $bk ? "yes" : "no") ne $met} {
            lappend probs [list $id [format "met is '%s' but the bench gives ours %.5g vs %s %.5g" $met [expr {$bo / $s}] $refcol [expr {$bk / $s}]]]
        }
        if {$met eq "no"} { lappend notmet $id }
    }
    if {[catch {notmet_line $path} listed]} {
        lappend probs [list "" $listed]
    } elseif {[lsort $listed] ne [lsort $notmet]} {
        lappend probs [list "" "the page lists as not met {$listed}, its figures give {$notmet}"]
    }
    # UNMET.md: one row per figure not met, none for a met figure, as the page
    if {[catch {unmet $upath $cell $template} rows]} { return [list {*}$probs [list "" $rows]] }
    set seen {}
    foreach r $rows {
        set id [dict get $r id]
        if {![dict exists $rep $id]} continue
        if {[dict get $r source] ne $source} { lappend probs [list $id "UNMET.md row for $id names source '[dict get $r source]', not $source"] }
        if {$id in $seen} { lappend probs [list $id "UNMET.md has $id twice"]; continue }
        lappend seen $id
        if {$id ni $notmet} { lappend probs [list $id "UNMET.md has a row for $id, which is met"]; continue }
        set rr [dict get $rep $id]
        set uo [dict get $r ours]
        if {![string is double -strict $uo] || abs($uo * [dict get $rr scale] - [dict get $rr ours]) > 1e-4 * abs([dict get $rr ours]) + 1e-4 * [dict get $rr scale]} {
            lappend probs [list $id "UNMET.md gives ours '$uo', the page [expr {[dict get $rr ours] / [dict get $rr scale]}]"]
        }
        if {![regexp {([-+0-9.eE]+)} [dict get $r target] -> ut] || abs($ut * [dict get $rr scale] - [dict get $rr ref]) > 1e-4 * abs([dict get $rr ref]) + 1e-4 * [dict get $rr scale]} {
            lappend probs [list $id "UNMET.md gives target '[dict get $r target]', the page's $refcol figure is [expr {[dict get $rr ref] / [dict get $rr scale]}]"]
        }
    }
    foreach id $notmet {
        if {$id ni $seen} { lappend probs [list $id "not met ([dict get $rep $id figure]) but UNMET.md has no row for it"] }
    }
    return $probs
}

# ---- damaged copies --------------------------------------------------------

# a copy of a page with one table cell changed: the table under the heading
# matching `pattern`, the row whose first cell is `row` (or its index `#n`),
# column `col` (a header text or index `#n`), new text from `cmd old`
proc repcheck::edit_cell {src dst pattern row col cmd} {
    set fh [open $src r]; set lines [split [read $fh] \n]; close $fh
    set heading ""; set head {}; set n -1; set done 0; set out {}
    foreach l $lines {
        if {[regexp {^\s*\|(.*)\|\s*$} $l -> inner]} {
            set cells [lmap c [split $inner |] {string trim $c}]
            if {$head eq ""} { set head $cells; set n -1 } elseif {![regexp {^[-: ]+$} [join $cells ""]]} {
                incr n
                set i [expr {[string match #* $col] ? [string range $col 1 end] : [lsearch -exact $head $col]}]
                set hit [expr {[string match #* $row] ? $n == [string range $row 1 end] : [lindex $cells 0] eq $row}]
                if {!$done && [string match $pattern $heading] && $hit && $i >= 0} {
                    lset cells $i [{*}$cmd [lindex $cells $i]]
                    set l "| [join $cells { | }] |"; set done 1
                }
            }
        } else {
            set head {}
            if {[regexp {^#+\s+(.*)$} $l -> h]} { set heading [string trim $h] }
        }
        lappend out $l
    }
    if {!$done} { error "repcheck: $src: no cell '$row'/'$col' under '$pattern'" }
    set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
}

# a number times f, in the page's precision (as many decimals as it had)
proc repcheck::times {f x} {
    set d [expr {[regexp {\.(\d+)$} $x -> frac] ? [string length $frac] : 0}]
    format %.${d}f [expr {$x * $f}]
}

# a logic level flipped
proc repcheck::flip {x} { expr {$x eq "1" ? 0 : 1} }

# a copy of a page with ours and the reference exchanged on every comparison row
proc repcheck::swap {src dst refcol} {
    set fh [open $src r]; set lines [split [read $fh] \n]; close $fh
    set head {}; set out {}
    foreach l $lines {
        if {[regexp {^\s*\|(.*)\|\s*$} $l -> inner]} {
            set cells [lmap c [split $inner |] {string trim $c}]
            if {$head eq ""} { set head $cells } elseif {"ours" in $head && $refcol in $head && ![regexp {^[-: ]+$} [join $cells ""]]} {
                set io [lsearch -exact $head ours]; set ik [lsearch -exact $head $refcol]
                set o [lindex $cells $io]; lset cells $io [lindex $cells $ik]; lset cells $ik $o
                set l "| [join $cells { | }] |"
            }
        } else { set head {} }
        lappend out $l
    }
    set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
}

# repcheck: checks every figure of a cell's datasheet (datasheets/<T>/<cell>.md)
# against the independent bench's runs, and UNMET.md against the datasheet.
#   truth table     every input state once; each row's output as the bench's
#                   function probe gives it after every vector of that state,
#                   and as the stated function gives it
#   pins            the inputs the bench drives and the output it loads, each
#                   input's rise and fall capacitance against the bench's
#   size            area = width x height = the LEF SIZE (0.0001 um^2)
#   tables          the main arc's cell_rise, cell_fall, rise_transition and
#                   fall_transition at each of the 3 x 3 grid points against
#                   the bench's grid run (run_grid.tcl)
#   energy          per output edge at 100 ps / 10 fF: the bench's supply
#                   energy of one rising and one falling output edge less
#                   C V^2 of the load, halved
#   leakage         each input state against the bench's operating point
#   comparison      against the reference, on the bench's runs of both (the
#                   kit cell for a row cell: every figure; the row version for
#                   another template: area and the main arc's delays); met as
#                   the figures say; UNMET.md one row (source: the datasheet)
#                   for each figure not met, none for a met figure
# Tolerances are the Liberty check's (tests/bench/libcheck.tcl).
source [file join [file dirname [info script]] libcheck.tcl]

namespace eval repcheck {
    # page unit -> SI scale
    variable units {ps 1e-12 ns 1e-9 fF 1e-15 pF 1e-12 fJ 1e-15 pJ 1e-12 pW 1e-12 nW 1e-9 um^2 1}
    # comparison figure id -> the Liberty entry type whose tolerance it takes
    variable figures {
        area                  area
        a_n_x_cell_rise       cell_rise
        a_n_x_cell_fall       cell_fall
        a_n_x_rise_transition rise_transition
        a_n_x_fall_transition fall_transition
        a_n_x_energy          rise_power
        a_n_capacitance       rise_capacitance
        b_capacitance         rise_capacitance
        leakage               leakage_power
    }
    # the figures compared with the row version (a template other than row)
    variable delay_ids {area a_n_x_cell_rise a_n_x_cell_fall}
    variable area_tol 1e-4
    # the bench's cell: the inputs it drives (vector columns), the output, supplies
    variable inputs {A_N B}
    variable output X
    variable supplies {VGND VNB VPB VPWR}
    # the main arc and the point of single figures (s, F)
    variable arc {A_N X}
    variable point {100e-12 10e-15}
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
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

# a bench arc figure at a grid point, matched by number (keys hold 10e-12 etc.)
proc repcheck::arc_at {fig pin slew load what} {
    foreach k [dict keys $fig [list arc $pin * * $what]] {
        if {abs([lindex $k 2] - $slew) <= 1e-3 * $slew && abs([lindex $k 3] - $load) <= 1e-3 * $load} { return [dict get $fig $k] }
    }
    error "the bench has no $pin $what at [bench::num $slew] s / [bench::num $load] F"
}

# the bench's energy per output edge at the point: supply energy of one rising
# and one falling output edge less C V^2 of the load, halved
proc repcheck::edge_energy {fig} {
    variable arc; variable point
    lassign $point s l
    set cv2 [expr {$l * [dict get $fig vdd] ** 2}]
    expr {([arc_at $fig [lindex $arc 0] $s $l rise_supply] + [arc_at $fig [lindex $arc 0] $s $l fall_supply] - $cv2) / 2.0}
}

# a bench input capacitance: mean of rise and fall, or one of them
proc repcheck::cap {fig pin {dir ""}} {
    set ks [lsort [dict keys $fig [list cap $pin * *]]]
    if {![llength $ks]} { error "the bench has no capacitance of $pin" }
    set olev [lindex $ks 0 2]
    if {$dir ne ""} { return [dict get $fig [list cap $pin $olev $dir]] }
    expr {([dict get $fig [list cap $pin $olev rise]] + [dict get $fig [list cap $pin $olev fall]]) / 2.0}
}

# bench value (SI, area in um^2) of a comparison figure from a bench figures dict
proc repcheck::bench_value {id fig area} {
    variable point; variable arc
    lassign $point s l
    switch -- $id {
        area { return $area }
        a_n_x_cell_rise - a_n_x_cell_fall - a_n_x_rise_transition - a_n_x_fall_transition {
            return [arc_at $fig [lindex $arc 0] $s $l [string range $id 6 end]]
        }
        a_n_x_energy { return [edge_energy $fig] }
        a_n_capacitance { return [cap $fig A_N] }
        b_capacitance { return [cap $fig B] }
        leakage { return [expr {([dict get $fig {leak 0 0}] + [dict get $fig {leak 0 1}] + [dict get $fig {leak 1 0}] + [dict get $fig {leak 1 1}]) / 4.0}] }
    }
    error "repcheck: figure '$id' has no bench counterpart"
}

# the bench's output after each vector of the function probe, by input state
# ("0 1" -> list of levels): the vectors file the bench ran
proc repcheck::func_states {fig cell} {
    variable inputs
    set vecs [bench::vectors [file join $bench::dir .. cases and2b_1_vectors.txt]]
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

# the function line of a datasheet: {output expression}
proc repcheck::function_line {path} {
    set fh [open $path r]; set txt [read $fh]; close $fh
    if {![regexp -line {^(\w+) = (\S+) \(the Liberty function of (\w+)\)$} $txt -> o e o2] || $o ne $o2} {
        error "no line '<output> = <function> (the Liberty function of <output>)'"
    }
    list $o $e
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
    variable figures; variable area_tol
    if {$id eq "area"} { return [expr {abs($a - $b) <= $area_tol}] }
    expr {abs($a - $b) <= [libcheck::tol [dict get $figures $id] $b]}
}

# a problem unless page value v (SI) lies within entry's tolerance of bench b
proc repcheck::within {entry what v b} {
    if {abs($v - $b) <= [libcheck::tol $entry $b]} { return {} }
    list [format "%s: page %.5g, bench %.5g" $what $v $b]
}

# problems of the truth table: every state once, outputs as bench and function
proc repcheck::truth_problems {path fig cell} {
    variable inputs; variable output
    set p {}
    lassign [function_line $path] o fn
    lassign [section $path Function] head rows
    if {$head ne [list {*}$inputs $output] || $o ne $output} { return [list "truth table columns {$head}, function of $o; the bench drives {$inputs} and loads $output"] }
    set bench [func_states $fig $cell]
    set seen {}
    foreach r $rows {
        set st [lrange $r 0 end-1]; set v [lindex $r end]
        if {$st in $seen} { lappend p "state $st twice" }
        lappend seen $st
        if {![dict exists $bench $st]} { lappend p "state $st: the bench ran no vector of it"; continue }
        set got [lsort -unique [dict get $bench $st]]
        if {$got ne [list $v]} { lappend p "[join $inputs ,]=[join $st ,]: page $output=$v, bench $output=[join $got /]" }
        set vals [dict create]; foreach i $inputs s $st { dict set vals $i $s }
        if {[catch {libcheck::truth $fn $vals} t] || $t ne $v} { lappend p "[join $inputs ,]=[join $st ,]: page $output=$v, its function '$fn' gives $t" }
    }
    if {[llength [lsort -unique $seen]] != 2 ** [llength $inputs]} { lappend p "[llength [lsort -unique $seen]] of [expr {2 ** [llength $inputs]}] input states" }
    return $p
}

# problems of the pins table: directions, supplies, capacitances
proc repcheck::pin_problems {path fig} {
    variable inputs; variable output; variable supplies
    set p {}
    lassign [section $path Pins] head rows
    set pins [dict create]
    foreach r $rows { dict set pins [lindex $r 0] [lrange $r 1 end] }
    foreach pin [concat $inputs $output $supplies] { if {![dict exists $pins $pin]} { lappend p "no pin $pin" } }
    if {[llength $p]} { return $p }
    if {[lindex [dict get $pins $output] 0] ne "output"} { lappend p "$output: direction [lindex [dict get $pins $output] 0], the bench loads it (output)" }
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

# problems of one of the main arc's tables against the bench's grid run
proc repcheck::table_problems {path grid kind} {
    variable arc
    set name "[join $arc ->] $kind"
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
            if {[catch {arc_at $grid [lindex $arc 0] $s $l $kind} b]} { lappend p "$at: $b"; continue }
            lappend p {*}[within $kind $at $x $b]
        }
    }
    return $p
}

# problems of the energy figure
proc repcheck::energy_problems {path fig} {
    lassign [section $path Energy] head rows
    if {$head ne {figure unit value} || [llength $rows] != 1 || [lindex $rows 0 1] ne "fJ"} { return [list "energy table {$head}, [llength $rows] rows"] }
    if {![string match "*at 100 ps, 10 fF" [lindex $rows 0 0]]} { return [list "energy not at 100 ps, 10 fF: [lindex $rows 0 0]"] }
    if {[catch {si [lindex $rows 0 2] 1e-15 energy} e]} { return [list $e] }
    within rise_power "energy per output edge" $e [edge_energy $fig]
}

# problems of the leakage table: every state once, each against the bench
proc repcheck::leakage_problems {path fig} {
    variable inputs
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

# problems of the page's own figures: list of {item text}
proc repcheck::sheet_problems {path fig grid area cell} {
    variable kinds
    set items [list truth [list truth_problems $path $fig $cell] pins [list pin_problems $path $fig] \
        size [list size_problems $path $area]]
    foreach k $kinds { lappend items "$k table" [list table_problems $path $grid $k] }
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
    variable figures; variable delay_ids
    set refcol [expr {$template eq "row" ? "kit" : "row"}]
    set ids [expr {$template eq "row" ? [dict keys $figures] : $delay_ids}]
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

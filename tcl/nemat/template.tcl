# nemat::template: the frames a cell description is drawn into, and the
# drawing itself. A description is drawn in logical coordinates: u along the
# columns, v across the cell (0 at the ground line, the frame's height at the
# power line), as a row cell has them; each template places that drawing in
# its cell (nemat::paint placement): as it is for `row`, turned by 90 degrees
# for `slice` (nemat::retarget).
#
# Template `row` abuts sky130_fd_sc_hd: 2.72 um high, a whole number of
# 0.46 um sites, met1 rails 0.48 um with li1 rails and an mcon per site as the
# kit's hd cells have them (no tap inside: kit tap cells stand beside), nwell
# over the upper part, pfet_01v8_hvt pull-ups (scpmoshvt) on top and nfet_01v8
# pull-downs (scnmos) below, signal pins on li1 over a crossing of the
# platform's li1 tracks, areaid.standardc (from FIXED_BBOX and the
# standard-cell FETs), LEF properties and mask hints.
# Template `slice` is a datapath bit slice P wide, P = 8 met1 pitches of
# 0.34 um = 2.72 um: the row's cross-section, so every cell that fits a row
# fits a slice with the same CDL widths, at the smallest such pitch. The
# cell is turned by 90 degrees: its columns follow one another along the
# strip, the rails become vertical met1 straps centred on the strip's long
# edges (shared with the mirrored neighbouring bit, nwell meeting nwell), no
# site, the length the compactor gives; well ties come from a slice tap cell
# stacked at the latch-up interval (nemat::template::tap).
#
# Only the frame facts below are typed here (the hd frame, read off the kit's
# cells, and the platform's li1 tracks); every spacing, width, enclosure and
# extension comes from the rule table. Column, contact, pc and route
# positions along u come from the compactor (nemat::compact) over the rule
# table; the description gives the order, widths, breaks, pc and point
# hints, v positions and routes (see cells/*.tcl).
namespace eval nemat::template {
    # frames (microns): height (v), site (or none), met1 rail width, nwell
    # bottom edge, how far nwell/implants reach past the cell, the implant
    # boundaries, LEF form; row: the platform's li1 tracks (x, y: offset
    # pitch); the band in which the kit's hd cells carry npc across their
    # ends (an abutting cell's npc merges there)
    variable row {
        height 2.72 site 0.46 rail 0.48 nwell_bot 1.305 ext 0.19
        nsdm_top 1.015 psdm_bot 1.355 hvtp_bot 1.25
        lefclass CORE lefsite unithd lefsymmetry {X Y R90}
        tracks {0.23 0.46 0.17 0.34} npc_band {0.975 1.345}
    }
    variable slice {
        height 2.72 site {} rail 0.48 nwell_bot 1.305 ext 0.19
        nsdm_top 1.015 psdm_bot 1.355 hvtp_bot 1.25
        lefclass BLOCK lefsite {} lefsymmetry {X Y}
        tracks {} pitch_unit 0.34 npc_band {0.975 1.345}
    }
    variable g        ;# geometry of the cell being drawn (dict)
    variable anchors  ;# dict name -> {x y l r b t}
    # the keys a description may hold, at the top and inside its entries;
    # any other key is a bad-input error naming the file and the item
    variable keys {
        top {cell function kit reference compare cuts pins internal columns gaps points li1 met1 mcon}
        reference {cells}
        column {gate l p n pc jog} device {w dev} pc {x y poly li} gap {p n narrow cuts} point {x y}
    }
    # the keys a description must hold
    variable required {cell function kit pins columns gaps}
    # the device models of our cells' CDL, as every template draws them:
    # pfet_01v8_hvt pull-ups (scpmoshvt), nfet_01v8 pull-downs (scnmos)
    variable models {pfet_01v8_hvt nfet_01v8}
}

# the drawn cell's name for a template and a CDL cell
proc nemat::template::cellname {template cell} { return nemat_${template}__$cell }

# read a description file (a Tcl script returning a dict), checked for
# unknown and missing keys and for its function; errors name it as `shown`
proc nemat::template::load_desc {file {shown ""}} {
    variable required
    if {$shown eq ""} { set shown $file }
    nemat::paint::source_file $shown
    if {![file readable $file]} { error "$shown: description: no such file" }
    if {[catch {namespace eval ::nemat::desc [list source $file]} d]} {
        error "$shown: description: [lindex [split $d \n] 0]"
    }
    if {[catch {dict size $d}]} { error "$shown: description: not a dict" }
    check_keys $d top description
    foreach k $required {
        if {![dict exists $d $k]} { nemat::paint::fail description "no '$k' entry" }
    }
    set k 0
    foreach c [dict get $d columns] {
        set item "column [incr k]"
        if {![catch {dict get $c gate} gate]} { append item " ($gate)" }
        check_keys $c column $item
        foreach s {p n} {
            if {![dict exists $c $s]} { nemat::paint::fail $item "no '$s' device" }
            check_keys [dict get $c $s] device "$item $s"
        }
        if {[dict exists $c pc]} { check_keys [dict get $c pc] pc "pc of $item" }
    }
    set k 0
    foreach gp [dict get $d gaps] { check_keys $gp gap "gap $k"; incr k }
    if {[dict exists $d points]} {
        dict for {name p} [dict get $d points] { check_keys $p point "point $name" }
    }
    check_function $d
    check_compare $d
    if {![regexp {^sky130_fd_sc_hd__\w+$} [dict get $d kit]]} {
        nemat::paint::fail kit "'[dict get $d kit]' is not a sky130_fd_sc_hd cell name"
    }
    check_reference $d
    return $d
}

# the description's `reference`, where the cell is compared with kit cells
# wired together rather than with its kit cell alone: cells {<instance>
# {<kit cell> {<kit pin> <net> ...}} ...}, the nets our pins or nets of the
# reference's own (the kit cells' supply pins join ours by name)
proc nemat::template::check_reference {d} {
    if {![dict exists $d reference]} return
    set r [dict get $d reference]
    check_keys $r reference reference
    if {![dict exists $r cells] || [catch {dict size [dict get $r cells]} n] || !$n} {
        nemat::paint::fail reference "no 'cells' {<instance> {<kit cell> {<kit pin> <net> ...}} ...}"
    }
    dict for {inst spec} [dict get $r cells] {
        lassign $spec kc map
        if {[llength $spec] != 2 || ![regexp {^sky130_fd_sc_hd__\w+$} $kc]} {
            nemat::paint::fail "reference $inst" "not a kit cell and its wiring (<sky130_fd_sc_hd cell> <kit pin> <net> ...)"
        }
        if {[catch {dict size $map}]} { nemat::paint::fail "reference $inst" "pins: not a list of kit pin and net pairs" }
    }
}

# the name the cell is compared under: its kit cell, or (a `reference` of
# kit cells wired together) nemat_ref__<cell>
proc nemat::template::reference_name {d} {
    if {[dict exists $d reference]} { return nemat_ref__[dict get $d cell] }
    return [dict get $d kit]
}

# a dict's keys against the known keys of its kind (bad input names the item)
proc nemat::template::check_keys {d kind item} {
    variable keys
    if {[catch {dict keys $d} ks]} { nemat::paint::fail $item "not a list of key value pairs" }
    foreach k $ks {
        if {$k ni [dict get $keys $kind]} {
            nemat::paint::fail $item "unknown key '$k' (known: [dict get $keys $kind])"
        }
    }
}

# the description's function: one Liberty expression per output pin, over
# its input pins only
proc nemat::template::check_function {d} {
    set fn [dict get $d function]
    if {[catch {dict size $fn}]} { nemat::paint::fail function "not a list of output expression pairs" }
    set ins {}; set outs {}
    dict for {p spec} [dict get $d pins] {
        switch -- [lindex $spec 0] { input { lappend ins $p } output { lappend outs $p } }
    }
    dict for {o e} $fn {
        if {$o ni $outs} { nemat::paint::fail "function $o" "'$o' is not an output pin" }
        if {[regexp {[^A-Za-z0-9_!&|^() ]} $e bad]} { nemat::paint::fail "function $o" "operator '$bad' in '$e'" }
        foreach n [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] {
            if {$n ni $ins} { nemat::paint::fail "function $o" "'$n' in '$e' is not an input pin" }
        }
    }
    foreach o $outs {
        if {![dict exists $fn $o]} { nemat::paint::fail "function" "no expression for output pin $o" }
    }
}

# the description's `compare`: pairs {input output ...}, the arcs its
# datasheet compares with the reference cell (default: the first input pin
# to the first output of `function`); each an input pin and an output that
# the function makes depend on it. Returns the pairs.
proc nemat::template::compare_arcs {d} {
    set ins {}
    dict for {p spec} [dict get $d pins] { if {[lindex $spec 0] eq "input"} { lappend ins $p } }
    set fn [dict get $d function]
    if {![dict exists $d compare]} { return [list [lindex $ins 0] [lindex [dict keys $fn] 0]] }
    set c [dict get $d compare]
    if {![llength $c] || [llength $c] % 2} { nemat::paint::fail compare "not a list of input output pairs" }
    foreach {i o} $c {
        if {$i ni $ins} { nemat::paint::fail compare "'$i' is not an input pin" }
        if {![dict exists $fn $o]} { nemat::paint::fail compare "'$o' is not an output of the function" }
        if {![regexp "\\m$i\\M" [dict get $fn $o]]} { nemat::paint::fail compare "the function of $o does not read $i" }
    }
    return $c
}

# the description's `compare` checked (bad input names the item)
proc nemat::template::check_compare {d} { compare_arcs $d; return }

# lines of a CDL text as {lineno card ...}: + continuations joined to the
# card they continue, comment (*) and blank lines dropped
proc nemat::template::cdl_cards {text shown} {
    set out {}; set n 0
    foreach l [split $text \n] {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {![llength $out]} { error "$shown:$n: a continuation line before any card" }
            lset out end "[lindex $out end] [string range $t 1 end]"
            continue
        }
        lappend out $n $t
    }
    return $out
}

# one M card checked: 4 terminals, a model our templates draw, w and l and
# every parameter a number; returns {name d g s b model params}
proc nemat::template::cdl_device {words where} {
    variable models
    set name [lindex $words 0]
    set terms [lmap w [lrange $words 1 end] {expr {[string match *=* $w] ? [continue] : $w}}]
    set params [lmap w [lrange $words 1 end] {expr {[string match *=* $w] ? $w : [continue]}}]
    if {[llength $terms] != 5} {
        error "$where: $name: [expr {[llength $terms] - 1}] terminals and a model, an M card needs 4 terminals (d g s b) and a model"
    }
    if {[lsearch -glob [lrange $words 1 5] *=*] >= 0} { error "$where: $name: a parameter among the terminals" }
    set model [regsub {^sky130_fd_pr__} [lindex $terms 4] ""]
    if {$model ni $models} { error "$where: $name: unknown device model '[lindex $terms 4]' (our cells use [join $models {, }])" }
    set keys {}
    foreach p $params {
        lassign [split $p =] k v
        if {![string is double -strict $v]} { error "$where: $name: bad number '$p'" }
        lappend keys [string tolower $k]
    }
    foreach k {w l} { if {$k ni $keys} { error "$where: $name: no $k=" } }
    return [list $name {*}[lrange $terms 0 3] $model $params]
}

# read and check a whole CDL file before anything is drawn: dict subckt ->
# {pins {...} devices {{name d g s b model params} ...}}; every error is one
# line naming the file (as `shown`), the line, the item and what is wrong
proc nemat::template::read_cdl {cdl {shown ""}} {
    if {$shown eq ""} { set shown $cdl }
    if {![file readable $cdl]} { error "$shown: CDL: no such file" }
    set fh [open $cdl r]; set text [read $fh]; close $fh
    set out [dict create]; set cur ""
    foreach {n card} [cdl_cards $text $shown] {
        set words [regexp -all -inline {\S+} $card]
        set k [string tolower [lindex $words 0]]
        set where "$shown:$n"
        if {$k eq ".subckt"} {
            if {$cur ne ""} { error "$where: .SUBCKT inside subckt $cur (no .ENDS)" }
            set cur [lindex $words 1]
            set pins [lmap p [lrange $words 2 end] {expr {[string match *=* $p] ? [continue] : $p}}]
            if {$cur eq "" || ![llength $pins]} { error "$where: .SUBCKT without a name and pins" }
            if {[dict exists $out $cur]} { error "$where: subckt $cur defined twice" }
            dict set out $cur [dict create pins $pins devices {}]
        } elseif {$k eq ".ends"} {
            if {$cur eq ""} { error "$where: .ENDS outside a subckt" }
            set cur ""
        } elseif {[string index $k 0] eq "m"} {
            if {$cur eq ""} { error "$where: [lindex $words 0]: a device outside a subckt" }
            set dev [cdl_device $words $where]
            if {[lsearch -exact -index 0 [dict get $out $cur devices] [lindex $dev 0]] >= 0} {
                error "$where: [lindex $dev 0]: a second device of that name in $cur"
            }
            dict with out $cur { lappend devices $dev }
        } else {
            error "$where: unknown card '[lindex $words 0]' (a CDL cell holds .SUBCKT, M devices and .ENDS)"
        }
    }
    if {$cur ne ""} { error "$shown: subckt $cur: no .ENDS" }
    return $out
}

# pins of a subckt in a CDL file, in order; errors name it as `shown`
proc nemat::template::cdl_pins {cdl subckt {shown ""}} {
    if {$shown eq ""} { set shown $cdl }
    set c [read_cdl $cdl $shown]
    if {![dict exists $c $subckt]} { error "$shown: subckt $subckt: not in the CDL" }
    return [dict get $c $subckt pins]
}

# check the description's pins against the CDL: same set; return the CDL order
proc nemat::template::check_pins {desc descfile cdl {cdlshown ""}} {
    if {$cdlshown eq ""} { set cdlshown $cdl }
    set cpins [cdl_pins $cdl [dict get $desc cell] $cdlshown]
    set dpins [dict keys [dict get $desc pins]]
    foreach p $dpins {
        if {$p ni $cpins} { error "$descfile: pin $p: not a pin of subckt [dict get $desc cell] in $cdlshown" }
    }
    foreach p $cpins {
        if {$p ni $dpins} { error "$descfile: pin $p: in $cdlshown but not in the description" }
    }
    return $cpins
}


# the frame of a template; bad input names it
proc nemat::template::frame_of {template {item template}} {
    variable row; variable slice
    switch -- $template { row { return $row } slice { return $slice } }
    nemat::paint::fail $item "unknown template '$template' (templates: row, slice)"
}

# draw a description into the edit cell in a template (placed there by
# nemat::retarget); returns the geometry
proc nemat::template::draw {template desc descfile cdl {cdlshown ""} {opts {}}} {
    nemat::paint::source_file $descfile
    set order [check_pins $desc $descfile $cdl $cdlshown]
    return [nemat::retarget::draw $template $desc $order $opts]
}

# The drawing of a description in logical coordinates (u, v) into a frame.
namespace eval nemat::template::core {
    namespace upvar ::nemat::template g g anchors anchors
    variable frame      ;# the frame drawn into
    variable opts       ;# round sites|grid, fault ""|strap_gap|strap_at
    variable uanch      ;# anchors for the compactor: name -> field -> {node off} (u) | number (v)
    variable shapes     ;# shapes for the compactor: dicts tag net v1 v2 l r item, l/r lists of {node off}
    variable plans      ;# gap plans: "k s" -> dict kind, pieces, common, tall, side
    variable graph      ;# the constraint graph (nemat::compact)
    variable pos        ;# solved positions: node -> um
    variable unode      ;# the node a u coordinate expression refers to
    variable pinrects   ;# signal pins: pin -> {l r v1 v2}
    # the pins' track search: every combination up to this many, else one
    # pin at a time in at most this many passes
    variable track_tries 64
    variable track_passes 3
    # spacing between shapes by their tags (either order)
    variable spacing {
        gate gate poly.2  gate poly poly.2  poly poly poly.2
        li li li.3  licon licon licon.2  licon pcont licon.2  pcont pcont licon.2
        licon gate licon.11  pcont ndiff licon.14  pcont pdiff {licon.9 + psdm.5a}
        poly ndiff poly.4  poly pdiff poly.4
        met1 met1 met1.2  mcon mcon mcon.2
    }
    # the rule whose half a shape of a tag keeps from the cell's ends
    variable endrule {gate poly.2 poly poly.2 li li.3 licon licon.2 pcont licon.2 met1 met1.2 mcon mcon.2}
}

# rule value shorthand
proc nemat::template::core::R {name {layers {}}} { return [nemat::rules::get $name $layers] }

# snap a value to the grid: round (default), floor or ceil
proc nemat::template::core::snap {v {how round}} {
    set q [nemat::rules::grid]
    set x [expr {$v / $q}]
    switch -- $how {
        floor { set n [expr {floor($x + 1e-6)}] }
        ceil { set n [expr {ceil($x - 1e-6)}] }
        default { set n [expr {round($x)}] }
    }
    return [expr {round($n * $q * 1e6) / 1e6}]
}

# frame value
proc nemat::template::core::F {key} { variable frame; return [dict get $frame $key] }

# parse a gap side: {kind break|node, l node, r node}
proc nemat::template::core::side {spec} {
    set i [lsearch -exact $spec |]
    if {$i >= 0} { return [list kind break l [lindex $spec 0] r [lindex $spec 2]] }
    return [list kind node l $spec r $spec]
}

# side s of gap k in the description
proc nemat::template::core::gapspec {desc k s} {
    set gk [lindex [dict get $desc gaps] $k]
    if {![dict exists $gk $s]} { nemat::paint::fail "gap $k" "no '$s' node" }
    return [dict get $gk $s]
}

# is a node contacted (not listed as internal)?
proc nemat::template::core::contacted {desc node} {
    set internal [expr {[dict exists $desc internal] ? [dict get $desc internal] : {}}]
    return [expr {$node ni $internal}]
}

# device width of column k (1-based) on side s
proc nemat::template::core::height {desc k s} {
    return [dict get [lindex [dict get $desc columns] [expr {$k-1}]] $s w]
}

# gate length of column k
proc nemat::template::core::glen {desc k} {
    set c [lindex [dict get $desc columns] [expr {$k-1}]]
    return [expr {[dict exists $c l] ? [dict get $c l] : [R poly.1a]}]
}

# the columns checked (widths, gate lengths, gap count); the v lines of the
# channels: pull-ups hang from ypt, pull-downs stand on ynb
proc nemat::template::core::vlines {desc} {
    variable g
    set cols [dict get $desc columns]; set n [llength $cols]
    if {[llength [dict get $desc gaps]] != $n + 1} {
        nemat::paint::fail gaps "$n columns need [expr {$n+1}] gaps, found [llength [dict get $desc gaps]]"
    }
    set maxp 0; set maxn 0; set k 0
    foreach c $cols {
        incr k
        foreach s {p n} {
            set w [dict get $c $s w]
            set item "column $k ([dict get $c gate]) $s"
            if {![string is double -strict $w]} { nemat::paint::fail $item "width '$w' is not a number" }
            if {$w < [R diff/tap.1] - 1e-9} {
                nemat::paint::fail $item [format "device width %.3f um under diff/tap.1 (%.3f um)" $w [R diff/tap.1]]
            }
        }
        if {[glen $desc $k] < [R poly.1a] - 1e-9} {
            nemat::paint::fail "column $k ([dict get $c gate])" [format "gate length %.3f um under poly.1a (%.3f um)" [glen $desc $k] [R poly.1a]]
        }
        set maxp [expr {max($maxp, [dict get $c p w])}]
        set maxn [expr {max($maxn, [dict get $c n w])}]
    }
    set H [F height]
    set ypt [snap [expr {[F nwell_bot] + [R diff/tap.8] + $maxp}]]
    set ynb [snap [expr {$H - $ypt}]]
    if {$ynb + $maxn > [F nwell_bot] - [R diff/tap.9] + 1e-9} {
        nemat::paint::fail columns "pull-downs of [format %.3f $maxn] um reach within diff/tap.9 of the nwell"
    }
    set g [dict create H $H n $n ypt $ypt ynb $ynb]
}

# v range of column k's channel on side s
proc nemat::template::core::yrange {desc k s} {
    variable g
    set w [height $desc $k $s]
    if {$s eq "p"} { return [list [expr {[dict get $g ypt] - $w}] [dict get $g ypt]] }
    return [list [dict get $g ynb] [expr {[dict get $g ynb] + $w}]]
}

# the v of column k's jog (its poly line runs over the pull-up at one u and
# over the pull-down at another, joined across at this v), or "" if straight;
# the jog keeps poly.8 from both channels
proc nemat::template::core::jog {desc k} {
    variable g
    set c [lindex [dict get $desc columns] [expr {$k-1}]]
    if {![dict exists $c jog]} { return "" }
    set item "column $k ([dict get $c gate]) jog"
    set jy [cexpr [regsub -all {\mc\.} [dict get $c jog] c$k.] $item]
    set h [expr {[glen $desc $k] / 2.0}]
    lassign [yrange $desc $k n] na nb; lassign [yrange $desc $k p] pa pb
    if {$jy - $h < $nb + [R poly.8] - 1e-9 || $jy + $h > $pa - [R poly.8] + 1e-9} {
        nemat::paint::fail $item [format "at %.3f um it comes within poly.8 of a channel (%.3f..%.3f um free)" $jy [expr {$nb + [R poly.8] + $h}] [expr {$pa - [R poly.8] - $h}]]
    }
    return $jy
}

# the plan of gap k on side s: kind end|gap|step|break, the diffusion's v
# ranges, and its contact columns (pieces: name node v-range)
proc nemat::template::core::plan {desc k s} {
    variable g
    set n [dict get $g n]
    set sd [side [gapspec $desc $k $s]]
    if {$k == 0 || $k == $n} {
        set col [expr {$k == 0 ? 1 : $n}]
        return [dict create kind end col $col v [yrange $desc $col $s] \
            pieces [list [list $s$k [dict get $sd l] [yrange $desc $col $s]]]]
    }
    lassign [yrange $desc $k $s] la lb
    lassign [yrange $desc [expr {$k+1}] $s] ra rb
    if {[dict get $sd kind] eq "break"} {
        return [dict create kind break vl [list $la $lb] vr [list $ra $rb] \
            pieces [list [list $s${k}L [dict get $sd l] [list $la $lb]] [list $s${k}R [dict get $sd r] [list $ra $rb]]]]
    }
    set common [list [expr {max($la, $ra)}] [expr {min($lb, $rb)}]]
    if {$la == $ra && $lb == $rb} {
        return [dict create kind gap v $common pieces [list [list $s$k [dict get $sd l] $common]]]
    }
    # a width step: the contact column beside the taller gate, its cuts
    # over the taller channel, or over the common band where the gap's
    # `narrow` names the side
    set tallright [expr {($rb - $ra) > ($lb - $la)}]
    set tall [expr {$tallright ? [list $ra $rb] : [list $la $lb]}]
    set gk [lindex [dict get $desc gaps] $k]
    set narrow [expr {[dict exists $gk narrow] && $s in [dict get $gk narrow]}]
    return [dict create kind step v $common tall $tall tallright $tallright narrow $narrow \
        pieces [list [list $s$k [dict get $sd l] [expr {$narrow ? $common : $tall}]]]]
}

# u anchor field: {node offset}; v fields are numbers
proc nemat::template::core::uanchor {name node l r y1 y2} {
    variable uanch
    dict set uanch $name [dict create l [list $node $l] r [list $node $r] \
        x [list $node [expr {($l + $r) / 2.0}]] b $y1 t $y2 y [expr {($y1 + $y2) / 2.0}]]
}

# evaluate a coordinate expression over rules and anchors: a v coordinate
# (number) or, with u set, a u coordinate {node offset}; a u coordinate may
# refer to the positions of one node only
proc nemat::template::core::cexpr {e item {u 0}} {
    variable unode ""
    set v [calc $e $item [list af $u]]
    if {!$u} { return $v }
    return [list [expr {$unode eq "" ? "start" : $unode}] $v]
}

# the value of a coordinate expression, snapped: rule(name) from the rule
# table, name.f from the command `field` (field name f item); a bad
# expression is the item's error
proc nemat::template::core::calc {e item field} {
    set s [regsub -all {rule\(([^()]+)\)} $e {[rv {\1} $item]}]
    set s [regsub -all {([A-Za-z_][A-Za-z0-9_]*)\.([xylrbt])\M} $s "\[$field \\1 \\2 \$item\]"]
    if {[catch {set v [expr [subst $s]]} err]} {
        if {[string match "$::nemat::paint::src:*" $err]} { error $err }
        nemat::paint::fail $item "bad coordinate '$e': $err"
    }
    return [snap $v]
}

# a rule value for a coordinate expression (bad names are the item's error)
proc nemat::template::core::rv {name item} {
    if {[catch {nemat::rules::get $name} v]} { nemat::paint::fail $item $v }
    return $v
}

# the value of an anchor field in a coordinate expression (u: its offset)
proc nemat::template::core::af {u name f item} {
    variable uanch; variable unode
    if {![dict exists $uanch $name]} { nemat::paint::fail $item "unknown anchor '$name'" }
    if {![dict exists $uanch $name $f]} { nemat::paint::fail $item "anchor '$name' has no field .$f" }
    set v [dict get $uanch $name $f]
    if {$f ni {x l r}} { return $v }
    if {!$u} { nemat::paint::fail $item "a position along the columns ($name.$f) in a coordinate across them" }
    lassign $v node off
    if {$unode ne "" && $unode ne $node} { nemat::paint::fail $item "refers to the positions of $unode and $node at once" }
    set unode $node
    return $off
}

# add a shape for the compactor: tag, net, v range, left and right edges
# (lists of {node offset}: the shape reaches the least left and the most right)
proc nemat::template::core::shape {tag net v1 v2 ls rs item} {
    variable shapes
    lappend shapes [dict create tag $tag net $net v1 $v1 v2 $v2 l $ls r $rs item $item]
}

# the most cuts gap k's contact column on side s may have (the gap's
# `cuts {side n ...}`), 0 for as many as fit
proc nemat::template::core::most_cuts {desc k s} {
    set gk [lindex [dict get $desc gaps] $k]
    if {![dict exists $gk cuts] || ![dict exists [dict get $gk cuts] $s]} { return 0 }
    set n [dict get $gk cuts $s]
    if {![string is integer -strict $n] || $n < 1} { nemat::paint::fail "gap $k" "cuts on side $s: '$n' is not a positive whole number" }
    return $n
}

# where a contact column's cuts gather: against the rail of its side (the
# pull-ups' high, the pull-downs' low), leaving the middle to the routes
proc nemat::template::core::rail_side {s} { return [expr {$s eq "p" ? "high" : "low"}] }

# li1 rectangles over a contact column whose cuts stand at u 0..C (v rows
# of its cuts): a strip, to the rail for a rail net, else kept li.3 from the
# rail li (with a li.5 side pad on a contact that loses its end)
proc nemat::template::core::contact_li {rows node s rails} {
    variable g
    set H [dict get $g H]; set e [R li.5]; set C [R licon.1]
    set y1 [expr {[lindex $rows 0] - $e}]; set y2 [expr {[lindex $rows end] + $C + $e}]
    set lim_b [expr {[R li.1] / 2.0 + [R li.3]}]
    set lim_t [expr {$H - $lim_b}]
    set out {}
    if {$node eq [dict get $rails $s]} {
        if {$s eq "p"} { set y2 $H } else { set y1 0 }
    }
    if {$y2 > $lim_t && !($s eq "p" && $node eq [dict get $rails p])} {
        set y2 $lim_t
        lappend out [list -$e [lindex $rows end] [expr {$C + $e}] [expr {[lindex $rows end] + $C}]]
    }
    if {$y1 < $lim_b && !($s eq "n" && $node eq [dict get $rails n])} {
        set y1 $lim_b
        lappend out [list -$e [lindex $rows 0] [expr {$C + $e}] [expr {[lindex $rows 0] + $C}]]
    }
    return [linsert $out 0 [list 0 $y1 $C $y2]]
}

# an edge of the constraint graph: pos(to) >= pos(from) + w, named by rule
proc nemat::template::core::E {from to w rule item} {
    variable graph
    nemat::compact::edge graph $from $to $w $rule $item
}

# the rule edges of gap k on side s: gate to contact (licon.11), contact in
# diffusion (licon.5a), diffusion past a gate (poly.7), breaks (diff/tap.3),
# width steps (poly.4 from the narrower gate), half diff/tap.3 at the ends
proc nemat::template::core::gap_edges {desc k s} {
    variable plans; variable g
    set pl [dict get $plans "$k $s"]
    set n [dict get $g n]; set C [R licon.1]
    set L11 [R licon.11]; set L5 [R licon.5a]; set P7 [R poly.7]; set half [expr {[R diff/tap.3] / 2.0}]
    set item "gap $k $s"
    switch -- [dict get $pl kind] {
        end {
            lassign [lindex [dict get $pl pieces] 0] name node
            set d d$s$k; set c c[dict get $pl col]$s; set L [glen $desc [dict get $pl col]]
            if {$k == 0} {
                E start $d $half diff/tap.3/2 "$item end"
                E $d $c $P7 poly.7 $item
                if {[contacted $desc $node]} { E $d $name $L5 licon.5a $item; E $name $c [expr {$C + $L11}] "licon.1 + licon.11" $item }
            } else {
                E $c $d [expr {$L + $P7}] poly.7 $item
                E $d end $half diff/tap.3/2 "$item end"
                if {[contacted $desc $node]} { E $c $name [expr {$L + $L11}] licon.11 $item; E $name $d [expr {$C + $L5}] "licon.1 + licon.5a" $item }
            }
        }
        gap {
            lassign [lindex [dict get $pl pieces] 0] name node
            set L [glen $desc $k]
            if {[contacted $desc $node]} {
                E c$k$s $name [expr {$L + $L11}] licon.11 $item
                E $name c[expr {$k+1}]$s [expr {$C + $L11}] "licon.1 + licon.11" $item
            } else {
                E c$k$s c[expr {$k+1}]$s [expr {$L + [R poly.2]}] poly.2 $item
            }
        }
        step {
            lassign [lindex [dict get $pl pieces] 0] name node
            set L [glen $desc $k]; set t t$s$k; set b c[expr {$k+1}]$s
            set in [contacted $desc $node]
            if {[dict get $pl tallright]} {
                E c$k$s $t [expr {$L + [R poly.4]}] poly.4 "$item step"
                E $t $b $P7 poly.7 "$item step"
                if {$in} { E $t $name $L5 licon.5a $item; E $name $b [expr {$C + $L11}] "licon.1 + licon.11" $item }
            } else {
                E c$k$s $t [expr {$L + $P7}] poly.7 "$item step"
                E $t $b [R poly.4] poly.4 "$item step"
                if {$in} { E c$k$s $name [expr {$L + $L11}] licon.11 $item; E $name $t [expr {$C + $L5}] "licon.1 + licon.5a" $item }
            }
        }
        break {
            lassign [dict get $pl pieces] pl_ pr_
            lassign $pl_ nl nodel; lassign $pr_ nr noder
            set L [glen $desc $k]; set dl d$s${k}L; set dr d$s${k}R; set b c[expr {$k+1}]$s
            E c$k$s $dl [expr {$L + $P7}] poly.7 "$item break"
            E $dl $dr [R diff/tap.3] diff/tap.3 "$item break"
            E $dr $b $P7 poly.7 "$item break"
            if {[contacted $desc $nodel]} { E c$k$s $nl [expr {$L + $L11}] licon.11 $item; E $nl $dl [expr {$C + $L5}] "licon.1 + licon.5a" $item }
            if {[contacted $desc $noder]} { E $dr $nr $L5 licon.5a $item; E $nr $b [expr {$C + $L11}] "licon.1 + licon.11" $item }
        }
    }
}

# the diffusion rectangles of gap k side s: list of {v1 v2 ls rs} (u edges
# as lists of {node offset})
proc nemat::template::core::gap_diffusion {desc k s} {
    variable plans
    set pl [dict get $plans "$k $s"]
    set L [expr {$k > 0 ? [glen $desc $k] : 0}]
    set right [list [list c$k$s $L]]; set left [list [list c[expr {$k+1}]$s 0]]
    switch -- [dict get $pl kind] {
        end {
            set c c[dict get $pl col]$s
            if {$k == 0} { return [list [list {*}[dict get $pl v] [list [list d$s$k 0]] [list [list $c 0]]]] }
            return [list [list {*}[dict get $pl v] [list [list $c [glen $desc [dict get $pl col]]]] [list [list d$s$k 0]]]]
        }
        gap { return [list [list {*}[dict get $pl v] $right $left]] }
        step {
            set t [list [list t$s$k 0]]
            set out [list [list {*}[dict get $pl v] $right $left]]
            if {[dict get $pl tallright]} { lappend out [list {*}[dict get $pl tall] $t $left] } else { lappend out [list {*}[dict get $pl tall] $right $t] }
            return $out
        }
        break {
            return [list [list {*}[dict get $pl vl] $right [list [list d$s${k}L 0]]] \
                         [list {*}[dict get $pl vr] [list [list d$s${k}R 0]] $left]]
        }
    }
}

# the compaction's anchors and shapes of the transistor rows: columns,
# diffusion, contact columns with their li1 (v known, u symbolic)
proc nemat::template::core::row_shapes {desc rails} {
    variable plans; variable g
    set n [dict get $g n]; set C [R licon.1]
    set k 0
    foreach c [dict get $desc columns] {
        incr k
        set L [glen $desc $k]; set p8 [R poly.8]; set net [dict get $c gate]; set item "column $k ($net)"
        lassign [yrange $desc $k n] na nb; lassign [yrange $desc $k p] pa pb
        uanchor c${k}n c${k}n 0 $L $na $nb
        uanchor c${k}p c${k}p 0 $L $pa $pb
        uanchor c$k c${k}p 0 $L $na $pb
        set jy [jog $desc $k]
        if {$jy eq ""} {
            nemat::compact::equal ::nemat::template::core::graph c${k}p c${k}n 0 "straight column" $item
            shape gate $net [expr {$na - $p8}] [expr {$pb + $p8}] [list [list c${k}p 0]] [list [list c${k}p $L]] $item
            continue
        }
        set h [expr {$L / 2.0}]
        uanchor j$k c${k}p 0 $L [expr {$jy - $h}] [expr {$jy + $h}]
        shape gate $net [expr {$jy - $h}] [expr {$pb + $p8}] [list [list c${k}p 0]] [list [list c${k}p $L]] "$item pull-up"
        shape gate $net [expr {$na - $p8}] [expr {$jy + $h}] [list [list c${k}n 0]] [list [list c${k}n $L]] "$item pull-down"
        shape poly $net [expr {$jy - $h}] [expr {$jy + $h}] [list [list c${k}p 0] [list c${k}n 0]] [list [list c${k}p $L] [list c${k}n $L]] "$item jog"
    }
    for {set k 0} {$k <= $n} {incr k} {
        foreach s {p n} {
            dict set plans "$k $s" [plan $desc $k $s]
            foreach r [gap_diffusion $desc $k $s] {
                lassign $r v1 v2 ls rs
                shape ${s}diff "gap $k $s" $v1 $v2 $ls $rs "gap $k $s diffusion"
            }
            foreach pc [dict get $plans "$k $s" pieces] {
                lassign $pc name node vr
                if {![contacted $desc $node]} continue
                set rows [nemat::paint::contact_rows {*}$vr [rail_side $s] [most_cuts $desc $k $s]]
                uanchor $name $name 0 $C [lindex $rows 0] [expr {[lindex $rows end] + $C}]
                shape licon $node [lindex $rows 0] [expr {[lindex $rows end] + $C}] [list [list $name 0]] [list [list $name $C]] "contacts $name ($node)"
                foreach r [contact_li $rows $node $s $rails] {
                    lassign $r u1 v1 u2 v2
                    shape li $node $v1 $v2 [list [list $name $u1]] [list [list $name $u2]] "li1 of $name ($node)"
                }
            }
        }
    }
}

# a poly contact's v: cut bottom edge from the pc's y; the pc's rects in u
# offsets from its cut's left edge (poly pad and li1 pad) and their v ranges
proc nemat::template::core::pc_geom {y polydir lidir} {
    set C [R licon.1]; set a [R licon.8]; set a8 [R licon.8a]; set e [R li.5]
    set y1 [snap [expr {$y - $C / 2.0}]]; set y2 [expr {$y1 + $C}]
    set pu [expr {$polydir eq "h" ? $a8 : $a}]; set pv [expr {$polydir eq "v" ? $a8 : $a}]
    set lu [expr {$lidir eq "h" ? $e : 0}]; set lv [expr {$lidir eq "v" ? $e : 0}]
    return [dict create cut [list $y1 $y2] poly [list [expr {-$pu}] [expr {$y1 - $pv}] [expr {$C + $pu}] [expr {$y2 + $pv}]] \
        li [list [expr {-$lu}] [expr {$y1 - $lv}] [expr {$C + $lu}] [expr {$y2 + $lv}]]]
}

# the compaction's anchors, shapes and hints of the poly contacts: the cut,
# its poly (pad and the stub to its gate) and li1 pad; returns dict pc -> hint
proc nemat::template::core::pc_shapes {desc} {
    set hints [dict create]; set C [R licon.1]
    # their v first, each once the pcs it refers to have theirs
    set todo [lsearch -all [lmap c [dict get $desc columns] {dict exists $c pc}] 1]
    set ys [dict create]
    while {[llength $todo]} {
        set left {}
        foreach i $todo {
            set k [expr {$i + 1}]; set c [lindex [dict get $desc columns] $i]
            set item "pc of column $k ([dict get $c gate])"
            if {[catch {cexpr [regsub -all {\mc\.} [dict get $c pc y] c$k.] $item} y]} {
                if {[regexp {unknown anchor 'pc\d+'} $y]} { lappend left $i; set why $y; continue }
                error $y
            }
            dict set ys $k $y
            lassign [dict get [pc_geom $y v v] cut] y1 y2
            uanchor pc$k pc$k 0 $C $y1 $y2
        }
        if {[llength $left] == [llength $todo]} { error $why }
        set todo $left
    }
    dict for {k y} $ys {
        set c [lindex [dict get $desc columns] [expr {$k - 1}]]
        set item "pc of column $k ([dict get $c gate])"
        set pc [dict merge {x c.x poly v li v} [dict get $c pc]]
        set part c$k[pc_part $desc $k $y]
        dict set hints pc$k [cexpr [regsub -all {\mc\.} [dict get $pc x] $part.] $item 1]
        set pg [pc_geom $y [dict get $pc poly] [dict get $pc li]]
        lassign [dict get $pg cut] y1 y2
        set net [dict get $c gate]; set L [glen $desc $k]
        shape pcont $net $y1 $y2 [list [list pc$k 0]] [list [list pc$k $C]] "$item cut"
        lassign [dict get $pg poly] u1 v1 u2 v2
        shape poly $net $v1 $v2 [list [list pc$k $u1] [list $part 0]] [list [list pc$k $u2] [list $part $L]] "$item poly"
        lassign [dict get $pg li] u1 v1 u2 v2
        shape li $net $v1 $v2 [list [list pc$k $u1]] [list [list pc$k $u2]] "$item li1"
    }
    return $hints
}

# where the contact columns start out, for the order of the shapes (the
# description's routes are drawn against it): beside the gate at a cell
# end, centred in a gap, beside the taller gate in a width step, beside its
# own gate in a break; as lower bounds {from node distance} from the gate
# left of them (positions init from the rule edges alone)
proc nemat::template::core::initial_contacts {desc init} {
    variable plans; variable g
    set C [R licon.1]; set L11 [R licon.11]; set out {}
    dict for {ks pl} $plans {
        lassign $ks k s
        set r [expr {$k > 0 ? [dict get $init c$k$s] + [glen $desc $k] : ""}]
        set l [expr {$k < [dict get $g n] ? [dict get $init c[expr {$k+1}]$s] : ""}]
        foreach pc [dict get $pl pieces] {
            set name [lindex $pc 0]
            if {![dict exists $init $name]} continue
            switch -- [dict get $pl kind] {
                end { set x [expr {$k == 0 ? $l - $L11 - $C : $r + $L11}] }
                gap { set x [snap [expr {($r + $l - $C) / 2.0}] floor] }
                step { set x [expr {[dict get $pl tallright] ? $l - $L11 - $C : $r + $L11}] }
                break { set x [expr {[string match *L $name] ? $r + $L11 : $l - $L11 - $C}] }
            }
            set gate [expr {$k > 0 ? "c$k$s" : "start"}]
            lappend out [list $gate $name [expr {$x - [dict get $init $gate]}]]
        }
    }
    return $out
}

# the part of column k a poly contact at v joins: p (pull-up) or n, by its
# jog (a straight column: p, which stands over both)
proc nemat::template::core::pc_part {desc k y} {
    set jy [jog $desc $k]
    return [expr {$jy ne "" && $y < $jy ? "n" : "p"}]
}

# the compaction's anchors and hints of the named points
proc nemat::template::core::point_shapes {desc} {
    set hints [dict create]
    if {![dict exists $desc points]} { return $hints }
    dict for {name p} [dict get $desc points] {
        set item "point $name"
        set y [cexpr [dict get $p y] $item]
        uanchor $name point:$name 0 0 $y $y
        dict set hints point:$name [cexpr [dict get $p x] $item 1]
    }
    return $hints
}

# the description's li1 and met1 routes, each {key net item kind data}:
# kind rect, data {x1 y1 x2 y2} (item "<key> rect <net>"), or kind wire,
# data {width points} (item "<key> route <net>")
proc nemat::template::core::routes {desc} {
    set out {}
    foreach key {li1 met1} {
        if {![dict exists $desc $key]} continue
        foreach r [dict get $desc $key] {
            lassign $r net w pts
            if {$w eq "rect"} {
                lappend out [list $key $net "$key rect $net" rect [lrange $r 2 end]]
            } else {
                lappend out [list $key $net "$key route $net" wire [list $w $pts]]
            }
        }
    }
    return $out
}

# the description's mcon vias, each {net item x y dir} (dir v unless given)
proc nemat::template::core::mcons {desc} {
    if {![dict exists $desc mcon]} { return {} }
    lmap m [dict get $desc mcon] {
        lassign $m net x y dir
        list $net "mcon $net" $x $y [expr {$dir eq "" ? "v" : $dir}]
    }
}

# a route's width: "-" the layer's minimum, else a rule expression
proc nemat::template::core::route_width {key w item} {
    if {$w eq "-"} { return [R [expr {$key eq "li1" ? "li.1" : "met1.1"}]] }
    return [cexpr $w $item]
}

# the compaction's shapes of the li1 and met1 routes and mcon vias: a
# vertical segment ties its ends' positions (an equality), a horizontal one
# reaches from the lesser to the greater
proc nemat::template::core::route_shapes {desc} {
    foreach r [routes $desc] {
        lassign $r key net item kind data
        set tag [dict get {li1 li met1 met1} $key]
        if {$kind eq "rect"} {
            lassign $data x1 y1 x2 y2
            shape $tag $net [cexpr $y1 $item] [cexpr $y2 $item] [list [cexpr $x1 $item 1]] [list [cexpr $x2 $item 1]] $item
            continue
        }
        lassign $data w pts
        set w [route_width $key $w $item]
        if {[llength $pts] < 2 || [llength $pts] % 2} { nemat::paint::fail $item "a route needs two or more x y points" }
        set vs {}
        foreach {x y} $pts { lappend vs [list [cexpr $x $item 1] [cexpr $y $item]] }
        set h [expr {$w / 2.0}]
        if {[llength $vs] == 1} { set vs [list [lindex $vs 0] [lindex $vs 0]] }
        foreach a [lrange $vs 0 end-1] b [lrange $vs 1 end] {
            lassign $a ua va; lassign $b ub vb
            lassign $ua na oa; lassign $ub nb ob
            if {$va != $vb} {
                if {$na ne $nb} { nemat::compact::equal ::nemat::template::core::graph $na $nb [expr {$oa - $ob}] "vertical $key" $item }
                if {$na eq $nb && $oa != $ob} { nemat::paint::fail $item "segment from ($na+$oa, $va) to ($nb+$ob, $vb) is not Manhattan" }
            }
            shape $tag $net [expr {min($va, $vb) - $h}] [expr {max($va, $vb) + $h}] \
                [list [list $na [expr {$oa - $h}]] [list $nb [expr {$ob - $h}]]] \
                [list [list $na [expr {$oa + $h}]] [list $nb [expr {$ob + $h}]]] $item
        }
    }
    set m [R mcon.1]; set a [R met1.4]; set d [expr {[R met1.5] - $a}]
    foreach v [mcons $desc] {
        lassign $v net item x y dir
        lassign [cexpr $x $item 1] n o; set y [cexpr $y $item]
        set h [expr {$m / 2.0}]
        foreach tag {mcon li} { shape $tag $net [expr {$y - $h}] [expr {$y + $h}] [list [list $n [expr {$o - $h}]]] [list [list $n [expr {$o + $h}]]] $item }
        set eu [expr {$h + $a + ($dir eq "h" ? $d : 0)}]; set ev [expr {$h + $a + ($dir eq "v" ? $d : 0)}]
        shape met1 $net [expr {$y - $ev}] [expr {$y + $ev}] [list [list $n [expr {$o - $eu}]]] [list [list $n [expr {$o + $eu}]]] $item
    }
}

# the signal pins' rectangles (u edges {node off}, v range), in a template
# with tracks reaching in v over a track with room for an mcon, and along u
# over the track x that ext gives (pin -> x); their li1 shapes; returns
# dict pin -> {l r v1 v2 lefts rights}
proc nemat::template::core::pin_shapes {desc order {ext {}}} {
    variable frame
    set out [dict create]
    set m [R mcon.1]
    foreach p $order {
        set spec [dict get $desc pins $p]
        if {[lindex $spec 0] ni {input output}} continue
        lassign [lrange $spec 1 end] layer x1 y1 x2 y2
        set item "pin $p"
        nemat::paint::type $layer $item
        set l [cexpr $x1 $item 1]; set r [cexpr $x2 $item 1]
        set v1 [cexpr $y1 $item]; set v2 [cexpr $y2 $item]
        set ls [list $l]; set rs [list $r]
        if {[dict exists $ext $p]} {
            lassign [dict get $ext $p] tx ty
            lappend ls [list start [expr {$tx - $m / 2.0}]]; lappend rs [list start [expr {$tx + $m / 2.0}]]
            set v1 [expr {min($v1, $ty - $m / 2.0)}]; set v2 [expr {max($v2, $ty + $m / 2.0)}]
        }
        shape li $p $v1 $v2 $ls $rs $item
        dict set out $p [list $l $r $v1 $v2 $ls $rs]
    }
    return $out
}

# a shape's u extent at given positions: {least left, most right}
proc nemat::template::core::extent {sh pos} {
    set l [tcl::mathfunc::min {*}[lmap e [dict get $sh l] {expr {[dict get $pos [lindex $e 0]] + [lindex $e 1]}}]]
    set r [tcl::mathfunc::max {*}[lmap e [dict get $sh r] {expr {[dict get $pos [lindex $e 0]] + [lindex $e 1]}}]]
    return [list $l $r]
}

# two shapes of one net that overlap at positions init stay touching: the
# right edge of the one whose centre lies left never passes the other's
# left edge (the edge alternatives that overlapped)
proc nemat::template::core::touch {a b init} {
    lassign [extent $a $init] al ar; lassign [extent $b $init] bl br
    lassign [expr {$al + $ar <= $bl + $br ? [list $a $b] : [list $b $a]}] x y
    set rx [lindex [lsort -real -decreasing -index 2 [lmap e [dict get $x r] {list {*}$e [expr {[dict get $init [lindex $e 0]] + [lindex $e 1]}]}]] 0]
    set ly [lindex [lsort -real -index 2 [lmap e [dict get $y l] {list {*}$e [expr {[dict get $init [lindex $e 0]] + [lindex $e 1]}]}]] 0]
    E [lindex $ly 0] [lindex $rx 0] [expr {[lindex $ly 1] - [lindex $rx 1]}] touch "[dict get $x item] | [dict get $y item] (one net, kept joined)"
}

# the layer of a shape (gates and other poly are one layer)
proc nemat::template::core::layer_of {sh} {
    return [string map {gate poly} [dict get $sh tag]]
}

# the connected pieces of each net and layer at positions init: shape
# index -> piece (shapes that overlap or abut, chained)
proc nemat::template::core::pieces {init} {
    variable shapes
    set n [llength $shapes]
    set up [lsearch -all [lrepeat $n x] x]
    set ext [lmap sh $shapes {extent $sh $init}]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $shapes $i]; lassign [lindex $ext $i] al ar
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $shapes $j]
            if {[dict get $a net] ne [dict get $b net] || [layer_of $a] ne [layer_of $b]} continue
            lassign [lindex $ext $j] bl br
            if {$al > $br + 1e-9 || $bl > $ar + 1e-9} continue
            if {[dict get $a v1] > [dict get $b v2] + 1e-9 || [dict get $b v1] > [dict get $a v2] + 1e-9} continue
            set ri [root $up $i]; set rj [root $up $j]
            if {$ri != $rj} { lset up $ri $rj }
        }
    }
    return [lmap i [lsearch -all [lrepeat $n x] x] {root $up $i}]
}

# the root of i in a union-find list
proc nemat::template::core::root {up i} {
    while {[lindex $up $i] != $i} { set i [lindex $up $i] }
    return $i
}

# spacing edges between every two shapes whose rule applies, whose v ranges
# come within the rule and which are not one connected piece of a net, in
# their order at the initial positions (shapes apart in v by dv keep their corners
# the rule apart: sqrt(s^2 - dv^2) along u, as both DRC decks measure); and
# half a rule from each cell end
proc nemat::template::core::spacing_edges {init} {
    variable shapes; variable spacing; variable endrule
    # each tag pair's rule and its value, once
    foreach {a b r} $spacing { set rule($a,$b) $r; set rule($b,$a) $r; set val($a,$b) [R $r]; set val($b,$a) $val($a,$b) }
    set n [llength $shapes]
    set piece [pieces $init]
    # each shape's fields and extent at init, once
    set tags {}; set nets {}; set v1s {}; set v2s {}; set exts {}
    foreach sh $shapes {
        lappend tags [dict get $sh tag]; lappend nets [dict get $sh net]
        lappend v1s [dict get $sh v1]; lappend v2s [dict get $sh v2]; lappend exts [extent $sh $init]
    }
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $shapes $i]; set ta [lindex $tags $i]; set na [lindex $nets $i]
        set av1 [lindex $v1s $i]; set av2 [lindex $v2s $i]
        if {[dict exists $endrule $ta]} {
            set r [dict get $endrule $ta]; set h [expr {[R $r] / 2.0}]
            foreach e [dict get $a l] { E start [lindex $e 0] [expr {$h - [lindex $e 1]}] $r/2 "[dict get $a item] to the cell end" }
            foreach e [dict get $a r] { E [lindex $e 0] end [expr {[lindex $e 1] + $h}] $r/2 "[dict get $a item] to the cell end" }
        }
        lassign [lindex $exts $i] al ar
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set tb [lindex $tags $j]
            if {![info exists rule($ta,$tb)]} continue
            set s $val($ta,$tb)
            # apart in v by dv: the distance along u that keeps the corners s apart
            set dv [expr {max($av1 - [lindex $v2s $j], [lindex $v1s $j] - $av2)}]
            if {$dv >= $s - 1e-9} continue
            if {$dv > 1e-9} { set s [expr {sqrt($s * $s - $dv * $dv)}] }
            set b [lindex $shapes $j]
            lassign [lindex $exts $j] bl br
            set one [expr {$na eq [lindex $nets $j] && [lindex $piece $i] == [lindex $piece $j]}]
            if {$al < $br - 1e-9 && $bl < $ar - 1e-9} {
                if {$na ne [lindex $nets $j]} {
                    nemat::paint::fail [dict get $a item] "overlaps [dict get $b item] (nets $na, [lindex $nets $j]) where the description places them"
                }
                if {$dv <= 1e-9 && $one} { touch $a $b $init }
                continue
            }
            if {$one} continue
            lassign [expr {$al + $ar <= $bl + $br ? [list $a $b] : [list $b $a]}] x y
            foreach rx [dict get $x r] {
                foreach ly [dict get $y l] {
                    E [lindex $rx 0] [lindex $ly 0] [expr {[lindex $rx 1] + $s - [lindex $ly 1]}] $rule($ta,$tb) "[dict get $x item] | [dict get $y item]"
                }
            }
        }
    }
}

# the constraint graph and shapes of a description: the rule edges of its
# transistor rows, its pcs, points, routes and pins (a pin in ext reaching
# along u over the track at ext's x); spacing edges in the order of the
# shapes at `at` positions, or at the initial ones (rows by their rule
# edges, contacts as the description's routes expect, pcs and points at
# their hints). Returns the positions the order was taken at.
proc nemat::template::core::build {desc order rails ext at} {
    variable graph; variable shapes; variable uanch; variable plans; variable g
    set graph [nemat::compact::new]; set shapes {}; set plans [dict create]
    set H [dict get $g H]; set rh [expr {[F rail] / 2.0}]
    set uanch [dict create cell [dict create l {start 0} r {end 0} b 0 t $H y [expr {$H / 2.0}]]]
    # the met1 rails (gnd at the ground line, pwr at the power line)
    dict set uanch gnd [dict create l {start 0} r {end 0} b [expr {-$rh}] t $rh y 0]
    dict set uanch pwr [dict create l {start 0} r {end 0} b [expr {$H - $rh}] t [expr {$H + $rh}] y $H]
    nemat::compact::node graph start "cell start"; nemat::compact::node graph end "cell end"
    row_shapes $desc $rails
    for {set k 0} {$k <= [dict get $g n]} {incr k} { foreach s {p n} { gap_edges $desc $k $s } }
    # the start: the row rules at twice their distances, so the order of
    # the shapes is the description's, not squeezed
    set loose $graph
    dict set loose edges [lmap e [dict get $graph edges] {lreplace $e 2 2 [expr {2 * [lindex $e 2]}]}]
    set bounds [initial_contacts $desc [solve $loose]]
    set C [R licon.1]
    # points first: a poly contact may stand on a point's v
    set phints [point_shapes $desc]
    dict for {node h} [dict merge [pc_shapes $desc] $phints] {
        lassign $h hn ho
        set d [expr {$ho - ([string match pc* $node] ? $C / 2.0 : 0)}]
        lappend bounds [list $hn $node $d] [list $node $hn [expr {-$d}]]
        E start $node 0 "cell start" $node
    }
    route_shapes $desc
    variable pinrects [pin_shapes $desc $order $ext]
    if {$at eq ""} {
        # the initial positions: the rule edges and the routes' ties, with
        # the contacts where the routes expect them and pcs, points at their hints
        set rules $graph
        set n [llength [dict get $loose edges]]
        dict set graph edges [concat [dict get $loose edges] [lrange [dict get $graph edges] $n end]]
        foreach b $bounds { E {*}$b hint "where the description starts it" }
        set at [solve]
        set graph $rules
    }
    spacing_edges $at
    return $at
}

# the li1 track near a position (x: offset 0, pitch 1 of the tracks; y: 2,
# 3): the one at or below it (0) or above (1)
proc nemat::template::core::track_near {u axis which} {
    lassign [lrange [F tracks] [expr {$axis eq "x" ? 0 : 2}] end] off pitch
    return [expr {$off + (int(floor(($u - $off) / $pitch + 1e-9)) + $which) * $pitch}]
}

# the y tracks a pin's v range may reach: the one inside it with room for
# an mcon (m), else the nearest each side
proc nemat::template::core::track_ys {v1 v2 m} {
    set h [expr {$m / 2.0}]
    set inside [track_near [expr {$v2 - $h}] y 0]
    if {$inside >= $v1 + $h - 1e-9} { return [list $inside] }
    return [list [track_near $v1 y 0] [track_near $v2 y 1]]
}

# each signal pin's choices of li1 track crossing (the x tracks each side
# of the pin's centre at positions pos, the y tracks track_ys gives),
# nearest first: dict pin -> list of {x y}
proc nemat::template::core::pin_track_choices {pos} {
    variable pinrects
    set m [R mcon.1]
    set out [dict create]
    dict for {p r} $pinrects {
        lassign $r l rr v1 v2
        set c [expr {([dict get $pos [lindex $l 0]] + [lindex $l 1] + [dict get $pos [lindex $rr 0]] + [lindex $rr 1]) / 2.0}]
        set cy [expr {($v1 + $v2) / 2.0}]
        set cs {}
        foreach w {0 1} { foreach y [track_ys $v1 $v2 $m] { lappend cs [list [track_near $c x $w] $y [expr {hypot([track_near $c x $w] - $c, $y - $cy)}]] } }
        # the nearest crossing first
        dict set out $p [lmap t [lsort -real -index 2 $cs] {lrange $t 0 1}]
    }
    return $out
}

# every combination of the pins' track choices (pin_track_choices): list
# of dicts pin -> {x y}
proc nemat::template::core::track_choices {per} {
    set out [list [dict create]]
    dict for {p cs} $per {
        set next {}
        foreach o $out { foreach c $cs { lappend next [dict replace $o $p $c] } }
        set out $next
    }
    return $out
}

# the length of the cell with the signal pins reaching the track crossings
# ext (positions first give the order), or "" where that does not fit (why
# in the variable named by whyVar)
proc nemat::template::core::tracks_length {desc order rails ext first whyVar} {
    variable graph
    upvar $whyVar why
    if {[catch {build $desc $order $rails $ext $first; nemat::compact::solve $graph start} p2]} { set why $p2; return "" }
    return [dict get $p2 end]
}

# the choice of li1 track crossings for the signal pins that gives the
# shortest cell: {ext length}. Every combination while there are at most
# track_tries of them; beyond that the pins added one at a time at their
# best crossing, then one pin at a time changed with the others held, in
# passes until a pass changes nothing (at most track_passes) - a limit by
# count, never by time
proc nemat::template::core::best_tracks {desc order rails first} {
    variable track_tries; variable track_passes
    set per [pin_track_choices $first]
    set n 1; dict for {p cs} $per { set n [expr {$n * [llength $cs]}] }
    set why ""; set best ""
    if {$n <= $track_tries} {
        foreach ext [track_choices $per] {
            set len [tracks_length $desc $order $rails $ext $first why]
            if {$len ne "" && ($best eq "" || $len < [lindex $best 1] - 1e-9)} { set best [list $ext $len] }
        }
    } else {
        # pins added one at a time, each at its best crossing given those
        # before it (a pin not yet added reaches no track)
        set ext [dict create]
        dict for {p cs} $per {
            set pick ""
            foreach c $cs {
                set len [tracks_length $desc $order $rails [dict replace $ext $p $c] $first why]
                if {$len ne "" && ($pick eq "" || $len < [lindex $pick 1] - 1e-9)} { set pick [list $c $len] }
            }
            if {$pick eq ""} { nemat::paint::fail pins "pin $p: no li1 track crossing fits: $why" }
            dict set ext $p [lindex $pick 0]; set best [list $ext [lindex $pick 1]]
        }
        for {set pass 0} {$pass < $track_passes} {incr pass} {
            set changed 0
            dict for {p cs} $per {
                foreach c $cs {
                    if {$c eq [dict get [lindex $best 0] $p]} continue
                    set try [dict replace [lindex $best 0] $p $c]
                    set len [tracks_length $desc $order $rails $try $first why]
                    if {$len ne "" && $len < [lindex $best 1] - 1e-9} { set best [list $try $len]; set changed 1 }
                }
            }
            if {!$changed} break
        }
    }
    if {$best eq ""} { nemat::paint::fail pins "no choice of li1 tracks for the signal pins fits: $why" }
    return $best
}

# place a description along u: build and solve; with tracks, each signal
# pin's li1 then reaches over a track crossing, the choice of tracks giving
# the shortest cell; the cell's length rounded to sites or the grid. Sets
# the geometry (length, sites, columns, jogs, critical path).
proc nemat::template::core::place {desc order rails} {
    variable graph; variable pos; variable g; variable opts
    build $desc $order $rails {} ""
    set pos [solve]
    dict set g tracks {}
    if {[llength [F tracks]]} {
        set first $pos
        # the crossings given (a copy of a cell keeps its cell's), or the best
        set ext [expr {[dict get $opts tracks] ne "" ? [dict get $opts tracks] : [lindex [best_tracks $desc $order $rails $first] 0]}]
        build $desc $order $rails $ext $first
        set pos [solve]
        dict set g tracks $ext
    }
    if {[dict get $opts shorten] ne ""} { shorten {*}[dict get $opts shorten] }
    set len [dict get $pos end]
    if {[dict get $opts round] eq "sites"} {
        set sites [expr {int(ceil($len / [F site] - 1e-9))}]
        set W [snap [expr {$sites * [F site]}]]
    } else { set sites 0; set W $len }
    set cxp {}; set cxn {}
    for {set k 1} {$k <= [dict get $g n]} {incr k} {
        foreach s {p n} {
            lappend cx$s [list [dict get $pos c$k$s] [snap [expr {[dict get $pos c$k$s] + [glen $desc $k]}]]]
        }
    }
    dict set g cxn $cxn; dict set g jogs [lmap k [lsearch -all [lrepeat [dict get $g n] x] x] {jog $desc [expr {$k+1}]}]
    set path [nemat::compact::critical $graph start end]
    dict set g W $W; dict set g sites $sites; dict set g len $len; dict set g cx $cxp
    dict set g critical [nemat::compact::chain $path]
    dict set g critical_edges $path
    dict set g edges [dict get $graph edges]; dict set g pos $pos
    return $g
}

# solve the constraint graph (or another); an infeasible set is the
# description's error
proc nemat::template::core::solve {{gr ""}} {
    variable graph
    if {$gr eq ""} { set gr $graph }
    if {[catch {nemat::compact::solve $gr start} pos]} { nemat::paint::fail compaction $pos }
    return $pos
}

# a copy for the compactor's checks: the binding edge from `from` to `to`
# one grid step shorter: `to` and every position held to it by binding
# edges (its side of the cell, ties and equalities included) move one grid
# step back; `from` must not be among them
proc nemat::template::core::shorten {from to} {
    variable graph; variable pos
    set q [nemat::rules::grid]
    set tight {}
    foreach e [dict get $graph edges] {
        lassign $e a b w
        if {[nemat::compact::steps_of [expr {[dict get $pos $b] - [dict get $pos $a]}]] == $w} { dict lappend tight $a $b }
    }
    if {![dict exists $tight $from] || $to ni [dict get $tight $from]} { nemat::paint::fail compaction "no binding edge from $from to $to" }
    set moved [dict create $to 1]; set todo [list $to]
    while {[llength $todo]} {
        set todo [lassign $todo v]
        if {![dict exists $tight $v]} continue
        foreach b [dict get $tight $v] { if {![dict exists $moved $b]} { dict set moved $b 1; lappend todo $b } }
    }
    if {[dict exists $moved $from]} { nemat::paint::fail compaction "$from moves with $to: the edge cannot be shortened alone" }
    dict for {v -} $moved { dict set pos $v [snap [expr {[dict get $pos $v] - $q}]] }
}

# a position: node + offset (microns)
proc nemat::template::core::at {e} {
    variable pos
    return [snap [expr {[dict get $pos [lindex $e 0]] + [lindex $e 1]}]]
}

# the li1 shapes the compactor placed, at the solved positions: list of
# {net item v1 v2 l r} (for checks that damage a copy of the cell)
proc nemat::template::core::li_shapes {} {
    variable shapes; variable pos
    lmap sh $shapes {
        if {[dict get $sh tag] ne "li"} continue
        list [dict get $sh net] [dict get $sh item] [dict get $sh v1] [dict get $sh v2] {*}[extent $sh $pos]
    }
}

# record a drawn anchor: name -> {x y l r b t}
proc nemat::template::core::anchor {name x1 y1 x2 y2} {
    variable anchors
    dict set anchors $name [dict create x [expr {($x1+$x2)/2.0}] y [expr {($y1+$y2)/2.0}] \
        l $x1 r $x2 b $y1 t $y2]
}

# the drawn anchors from the solved positions
proc nemat::template::core::fix_anchors {} {
    variable uanch
    dict for {name a} $uanch {
        anchor $name [at [dict get $a l]] [dict get $a b] [at [dict get $a r]] [dict get $a t]
    }
}

# evaluate a coordinate expression over the drawn anchors and the rules
proc nemat::template::core::ev {e item} { return [calc $e $item dv] }

# a drawn anchor's field
proc nemat::template::core::dv {name f item} {
    variable anchors
    if {![dict exists $anchors $name $f]} { nemat::paint::fail $item "unknown anchor '$name.$f'" }
    return [dict get $anchors $name $f]
}

# draw gap k on side s: its diffusion and its contact columns with li1
proc nemat::template::core::draw_gap {desc k s rails} {
    variable plans
    set diff [expr {$s eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$s eq "p" ? "pdiffc" : "ndiffc"}]
    set item "gap $k $s"
    foreach r [gap_diffusion $desc $k $s] {
        lassign $r v1 v2 ls rs
        nemat::paint::rect $diff [tcl::mathfunc::min {*}[lmap e $ls {at $e}]] $v1 [tcl::mathfunc::max {*}[lmap e $rs {at $e}]] $v2 $item
    }
    foreach pc [dict get $plans "$k $s" pieces] {
        lassign $pc name node vr
        if {![contacted $desc $node]} continue
        set x [at [list $name 0]]
        set cuts [nemat::paint::diff_contacts $cont $x {*}$vr $item [rail_side $s] [most_cuts $desc $k $s]]
        foreach r [contact_li [lmap c $cuts {lindex $c 1}] $node $s $rails] {
            lassign $r u1 v1 u2 v2
            nemat::paint::rect locali [expr {$x + $u1}] $v1 [expr {$x + $u2}] $v2 $item
        }
    }
}

# draw the transistor columns: channels over the poly lines
proc nemat::template::core::draw_columns {desc} {
    variable g
    set k 0
    foreach c [dict get $desc columns] {
        incr k
        lassign [lindex [dict get $g cx] [expr {$k-1}]] l r
        lassign [lindex [dict get $g cxn] [expr {$k-1}]] ln rn
        lassign [yrange $desc $k n] na nb
        lassign [yrange $desc $k p] pa pb
        set jy [lindex [dict get $g jogs] [expr {$k-1}]]
        set item "column $k ([dict get $c gate])"
        if {$jy eq ""} {
            nemat::paint::gate $l $r [list [list scnmos $na $nb] [list scpmoshvt $pa $pb]] $item
            continue
        }
        set h [expr {($r - $l) / 2.0}]
        nemat::paint::gate $l $r [list [list scpmoshvt $pa $pb]] $item [expr {$jy - $h}]
        nemat::paint::gate $ln $rn [list [list scnmos $na $nb]] $item [expr {$jy + $h}]
        nemat::paint::rect poly [expr {min($l, $ln)}] [expr {$jy - $h}] [expr {max($r, $rn)}] [expr {$jy + $h}] "$item jog"
    }
}

# draw each column's poly contact: cut, pad, stub to its gate, li1 pad
proc nemat::template::core::draw_pcs {desc} {
    variable g; variable anchors
    set k 0
    foreach c [dict get $desc columns] {
        incr k
        if {![dict exists $c pc]} continue
        set pc [dict merge {poly v li v} [dict get $c pc]]
        set a [dict get $anchors pc$k]
        set part [expr {[pc_part $desc $k [dict get $a y]] eq "n" ? "cxn" : "cx"}]
        lassign [lindex [dict get $g $part] [expr {$k-1}]] l r
        nemat::paint::poly_contact [dict get $a x] [dict get $a y] $l $r [dict get $pc poly] [dict get $pc li] \
            "pc of column $k ([dict get $c gate])"
    }
}

# draw the li1 and met1 routes and mcon vias of the description
proc nemat::template::core::draw_routes {desc} {
    foreach r [routes $desc] {
        lassign $r key net item kind data
        set layer [dict get {li1 locali met1 metal1} $key]
        if {$kind eq "rect"} {
            nemat::paint::rect $layer {*}[lmap c $data {ev $c $item}] $item
            continue
        }
        lassign $data w pts
        nemat::paint::wire $layer [route_width $key $w $item] [lmap p $pts {ev $p $item}] $item
    }
    foreach m [mcons $desc] {
        lassign $m net item x y dir
        nemat::paint::draw_contact viali [ev $x $item] [ev $y $item] -above $dir -item $item
    }
}

# the u centres of the contacts under a rail of length W: one per site
# centre (the kit's hd form), or with no sites (a slice, a copy not rounded)
# as many as mcon.1/mcon.2 allow, centred
proc nemat::template::core::rail_contacts {W} {
    variable g
    if {[F site] ne "" && [dict get $g sites]} { return [lmap i [lsearch -all [lrepeat [dict get $g sites] x] x] {expr {($i + 0.5) * [F site]}}] }
    set m [R mcon.1]; set s [R mcon.2]
    set n [expr {int(floor($W / ($m + $s) + 1e-9))}]
    set first [snap [expr {($W - ($n * $m + ($n - 1) * $s)) / 2.0 + $m / 2.0}] floor]
    return [lmap i [lsearch -all [lrepeat $n x] x] {expr {$first + $i * ($m + $s)}}]
}

# rails (met1, li1 under it, mcons), wells. Faults of the retargeter (its
# straps stop short of the cell's far end, so stacked cells' straps are that
# far apart): strap_gap, one grid step under met1.2; strap_at, exactly met1.2
proc nemat::template::core::draw_frame {} {
    variable g; variable opts
    set W [dict get $g W]; set H [dict get $g H]
    set rh [expr {[F rail] / 2.0}]; set lh [expr {[R li.1] / 2.0}]
    set ext [F ext]
    set short [dict get [dict create "" 0 strap_at [R met1.2] strap_gap [expr {[R met1.2] - [nemat::rules::grid]}]] [dict get $opts fault]]
    foreach {y net} [list 0 VGND $H VPWR] {
        nemat::paint::rect metal1 0 [expr {$y - $rh}] [expr {$W - $short}] [expr {$y + $rh}] "rail $net"
        nemat::paint::rect locali 0 [expr {$y - $lh}] $W [expr {$y + $lh}] "rail $net"
        foreach u [rail_contacts [expr {$W - $short}]] {
            nemat::paint::draw_contact viali $u $y -above none -item "rail $net"
        }
    }
    nemat::paint::rect nwell -$ext [F nwell_bot] [expr {$W + $ext}] [expr {$H + $ext}] nwell
    nemat::paint::rect pwell 0 -$lh $W [F nwell_bot] pwell
}

# pins as ports in the CDL's order: power on the rails, wells at the first
# site's centre, signal pins as li1 over their (track-reaching) rectangles
proc nemat::template::core::draw_pins {desc order pins} {
    variable g
    set W [dict get $g W]; set H [dict get $g H]
    set rh [expr {[F rail] / 2.0}]; set lh [expr {[R li.1] / 2.0}]
    set m [R mcon.1]; set c [lindex [rail_contacts $W] 0]
    set mx1 [expr {$c - $m / 2.0}]; set mx2 [expr {$c + $m / 2.0}]
    set i 0
    foreach p $order {
        incr i
        set use [lindex [dict get $desc pins $p] 0]
        switch -- $use {
            power - ground {
                set y [expr {$use eq "power" ? $H : 0}]
                nemat::paint::label $p metal1 0 [expr {$y - $rh}] $W [expr {$y + $rh}] \
                    -port $i -class bidirectional -use $use -shape abutment
            }
            nwell {
                nemat::paint::label $p nwell $mx1 [expr {$H - $lh}] $mx2 [expr {$H + $lh}] \
                    -port $i -class bidirectional -use power
            }
            pwell {
                nemat::paint::label $p pwell $mx1 -$lh $mx2 $lh -port $i -class bidirectional -use ground
            }
            input - output {
                lassign [dict get $pins $p] - - v1 v2 ls rs
                set x1 [tcl::mathfunc::min {*}[lmap e $ls {at $e}]]; set x2 [tcl::mathfunc::max {*}[lmap e $rs {at $e}]]
                set layer [lindex [dict get $desc pins $p] 1]
                nemat::paint::rect $layer $x1 $v1 $x2 $v2 "pin $p"
                nemat::paint::label $p $layer $x1 $v1 $x2 $v2 -port $i -class $use -use signal -item "pin $p"
                # a pin whose net runs on met1 in the cell (its mcons) is on
                # met1 too: a second label of the port on its first mcon
                set mc [lsearch -inline -index 0 [mcons $desc] $p]
                if {$mc ne ""} {
                    lassign $mc - item mx my
                    set mx [ev $mx $item]; set my [ev $my $item]
                    nemat::paint::label $p metal1 [expr {$mx - $m / 2.0}] [expr {$my - $m / 2.0}] [expr {$mx + $m / 2.0}] [expr {$my + $m / 2.0}] \
                        -port $i -class $use -use signal -item "pin $p on met1"
                }
            }
            default { nemat::paint::fail "pin $p" "unknown pin kind '$use'" }
        }
    }
}

# the properties of every cell of the frame, W long: abutment box, LEF form,
# and the mask hint of hvtp
proc nemat::template::core::frame_props {W H} {
    nemat::paint::rectprop FIXED_BBOX 0 0 $W $H
    nemat::paint::property LEFclass [F lefclass]
    if {[F lefsite] ne ""} { nemat::paint::property LEFsite [F lefsite] }
    nemat::paint::property LEFsymmetry [F lefsymmetry]
    nemat::paint::rectprop MASKHINTS_HVTP 0 [F hvtp_bot] $W $H
}

# cell properties: those of the frame, and mask hints for the implants
proc nemat::template::core::props {} {
    variable g
    set W [dict get $g W]; set H [dict get $g H]; set ext [F ext]
    frame_props $W $H
    nemat::paint::rectprop MASKHINTS_NSDM 0 -$ext $W [F nsdm_top]
    nemat::paint::rectprop MASKHINTS_PSDM 0 [F psdm_bot] $W [expr {$H + $ext}]
    set npc [npc_ends]
    if {[llength $npc]} { nemat::paint::rectprop MASKHINTS_NPC {*}$npc }
}

# npc reaching the cell's ends: Magic grows each poly contact's cut into npc
# and bridges npc closer than its bridge distance (cifoutput NPC); npc that
# comes that close to a cell end would face an abutting cell's npc, so it is
# carried to the end over the kit's npc band, at least the bridge distance
# wide. Returns the rectangles (x1 y1 x2 y2 ...)
proc nemat::template::core::npc_ends {} {
    variable anchors; variable g
    set grow [nemat::rules::cif NPC pc grow]; set bridge [nemat::rules::cif NPC pc bridge]
    lassign [F npc_band] bb bt
    set W [dict get $g W]; set out {}
    dict for {name a} $anchors {
        if {![regexp {^pc\d+$} $name]} continue
        set l [expr {[dict get $a l] - $grow}]; set r [expr {[dict get $a r] + $grow}]
        set b [expr {min([dict get $a b] - $grow, $bb)}]; set t [expr {max([dict get $a t] + $grow, $bt)}]
        if {$l < $bridge - 1e-9} { lappend out 0 $b [expr {max($r, $bridge)}] $t }
        if {$W - $r < $bridge - 1e-9} { lappend out [expr {min($l, $W - $bridge)}] $b $W $t }
    }
    return $out
}

# the rail nets of a description: p (power) and n (ground)
proc nemat::template::core::rails {desc} {
    set rails [dict create p VPWR n VGND]
    foreach {p spec} [dict get $desc pins] {
        if {[lindex $spec 0] eq "power"} { dict set rails p $p }
        if {[lindex $spec 0] eq "ground"} { dict set rails n $p }
    }
    return $rails
}

# draw a description into the edit cell in a frame (logical coordinates;
# nemat::paint's placement puts them in the cell); options: round
# sites|grid, fault ""|strap_gap|strap_at (see draw_frame), shorten {from
# to} (a copy for the compactor's checks), tracks (the pins' li1 track
# crossings, dict pin -> {x y}, as the cell's geometry keeps them, instead
# of searching). Returns the geometry.
proc nemat::template::core::draw {fr desc order o} {
    variable frame $fr; variable opts [dict merge {round sites fault "" shorten "" tracks ""} $o]
    variable anchors [dict create]; variable g
    vlines $desc
    set rails [rails $desc]
    place $desc $order $rails
    nemat::paint::turn_length [dict get $g W]
    variable pinrects
    fix_anchors
    dict set g li_shapes [li_shapes]
    nemat::paint::unlock scnmos scpmoshvt
    for {set k 0} {$k <= [dict get $g n]} {incr k} { foreach s {p n} { draw_gap $desc $k $s $rails } }
    draw_columns $desc
    draw_pcs $desc
    draw_routes $desc
    draw_frame
    draw_pins $desc $order $pinrects
    props
    return $g
}

# the implant bands of a tap cell and where its taps stand (v), from the
# frame and from how Magic grows implants (cifoutput: bloat, bridge): an
# nsdm band at the ground edge and psdm over the p-tap, their mirror at the
# power edge (psdm band, nsdm over the n-tap), as the kit's tap cell has them
proc nemat::template::core::tap_plan {} {
    set H [F height]; set ext [F ext]
    set g [nemat::rules::cif baseNSDM ndiffres,mvndiffres grow]
    set w [nemat::rules::cif extendNSDM baseNSDM bridge]
    set pb [expr {-$ext + $w + $g}]
    # a tap one contact wide, licon.7 past its contact, at least nsd.10b /
    # psd.10b in area, an even number of grid steps long (its contact centred)
    set len [expr {max([R licon.1] + 2 * [R licon.7], max([R nsd.10b], [R psd.10b]) / [R licon.1])}]
    set q2 [expr {2 * [nemat::rules::grid]}]
    set pt [snap [expr {$pb + ceil($len / $q2 - 1e-6) * $q2}]]
    if {$pt + [R diff/tap.11] > [F nwell_bot] + 1e-9 || $H - $pt < [F nwell_bot] + [R diff/tap.10] - 1e-9} {
        nemat::paint::fail "tap cell" "the taps do not fit between the rails and the nwell edge"
    }
    return [dict create pb $pb pt $pt nb [expr {$H - $pt}] nt [expr {$H - $pb}] \
        nsdm [list -$ext [expr {-$ext + $w}] [expr {$H - $pt - $g}] [expr {$H + $ext - $w}]] \
        psdm [list [expr {-$ext + $w}] [expr {$pt + $g}] [expr {$H + $ext - $w}] [expr {$H + $ext}]]]
}

# draw a tap cell into the edit cell in a frame: a p-tap tied to the ground
# rail and an n-tap in the nwell tied to the power rail, one contact each,
# centred along the cell, each tap reaching diff/tap.3/2 from the cell's
# ends as every cell's diffusion does (so a cell beside it keeps its
# diffusion diff/tap.3 from the tap, and one that does not is caught, as
# beside another cell); rails, wells, implant bands,
# ports VPWR VGND VPB VNB. Returns the geometry.
proc nemat::template::core::tap {fr} {
    variable frame $fr; variable opts {round grid fault ""}; variable g
    set C [R licon.1]; set e7 [R licon.7]; set e5 [R li.5]
    # long enough for its taps diff/tap.3/2 from its ends, and for its nwell
    # (reaching ext past each end) to be nwell.1 wide on its own
    set W [snap [expr {max([R diff/tap.3] + $C, [R nwell.1] - 2 * [F ext])}] ceil]
    set u1 [snap [expr {($W - $C) / 2.0}] floor]
    set H [F height]
    set g [dict create W $W H $H sites 0 len $W n 0 cx {} cxn {} jogs {} critical "diff/tap.3/2 + licon.1 + diff/tap.3/2" critical_edges {}]
    nemat::paint::turn_length $W
    set tp [tap_plan]
    foreach {s lo hi diff cont rail} [list p [dict get $tp pb] [dict get $tp pt] psubdiff psubdiffcont 0 \
                                          n [dict get $tp nb] [dict get $tp nt] nsubdiff nsubdiffcont $H] {
        nemat::paint::rect $diff [expr {[R diff/tap.3] / 2.0}] $lo [expr {$W - [R diff/tap.3] / 2.0}] $hi "tap $s"
        set cut [nemat::paint::draw_contact $cont [expr {$u1 + $C / 2.0}] [expr {($lo + $hi) / 2.0}] -above none -item "tap $s"]
        lassign $cut x1 y1 x2 y2
        nemat::paint::rect locali $x1 [expr {min($rail, $y1 - $e5)}] $x2 [expr {max($rail, $y2 + $e5)}] "tap $s"
    }
    draw_frame
    set order {VGND VNB VPB VPWR}
    set desc [dict create pins {VGND {ground} VNB {pwell} VPB {nwell} VPWR {power}}]
    draw_pins $desc $order {}
    frame_props $W $H
    lassign [dict get $tp nsdm] a b c d; nemat::paint::rectprop MASKHINTS_NSDM 0 $a $W $b 0 $c $W $d
    lassign [dict get $tp psdm] a b c d; nemat::paint::rectprop MASKHINTS_PSDM 0 $a $W $b 0 $c $W $d
    return $g
}

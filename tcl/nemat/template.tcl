# nemat::template: the frames a cell description is drawn into. Template
# `row` abuts sky130_fd_sc_hd: 2.72 um high, a whole number of 0.46 um sites,
# met1 rails 0.48 um with li1 rails and an mcon per site as the kit's hd cells
# have them (no tap inside: kit tap cells stand beside), nwell over the upper
# part, pfet_01v8_hvt pull-ups (scpmoshvt) on top and nfet_01v8 pull-downs
# (scnmos) below, signal pins on li1, areaid.standardc (from FIXED_BBOX and the
# standard-cell FETs), LEF properties and mask hints.
#
# Only the frame facts below are typed here (the hd frame, read off the kit's
# cells); every spacing, width, enclosure and extension comes from the rule
# table. Column x positions are computed from the rules; the description
# gives the order, widths, breaks, pc places and routes (see cells/*.tcl).
namespace eval nemat::template {
    # row frame (microns): height, site, met1 rail width, nwell bottom edge,
    # how far nwell/implants reach past the cell, the implant boundaries
    variable row {
        height 2.72 site 0.46 rail 0.48 nwell_bot 1.305 ext 0.19
        nsdm_top 1.015 psdm_bot 1.355 hvtp_bot 1.25
        lefclass CORE lefsite unithd lefsymmetry {X Y R90}
    }
    variable g        ;# geometry of the cell being drawn (dict)
    variable anchors  ;# dict name -> {x y l r b t}
    # the keys a description may hold, at the top and inside its entries;
    # any other key is a bad-input error naming the file and the item
    variable keys {
        top {cell function kit sites pins internal columns gaps points li1 met1 mcon}
        column {gate l p n pc} device {w dev} pc {x y poly li} gap {p n extra} point {x y}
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
    if {![regexp {^sky130_fd_sc_hd__\w+$} [dict get $d kit]]} {
        nemat::paint::fail kit "'[dict get $d kit]' is not a sky130_fd_sc_hd cell name"
    }
    return $d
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

# draw a description into the edit cell in a template; returns the geometry
proc nemat::template::draw {template desc descfile cdl {cdlshown ""}} {
    variable g; variable anchors
    nemat::paint::source_file $descfile
    set order [check_pins $desc $descfile $cdl $cdlshown]
    switch -- $template {
        row { return [row::draw $desc $order] }
        default { error "$descfile: template: unknown template '$template'" }
    }
}

namespace eval nemat::template::row {
    namespace upvar ::nemat::template g g anchors anchors row frame
}

# rule value shorthand
proc nemat::template::row::R {name {layers {}}} { return [nemat::rules::get $name $layers] }

# snap a value to the grid: round (default), floor or ceil
proc nemat::template::row::snap {v {how round}} {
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
proc nemat::template::row::F {key} { variable frame; return [dict get $frame $key] }

# parse a gap side: {kind break|node, l node, r node}
proc nemat::template::row::side {spec} {
    set i [lsearch -exact $spec |]
    if {$i >= 0} { return [list kind break l [lindex $spec 0] r [lindex $spec 2]] }
    return [list kind node l $spec r $spec]
}

# side s of gap k in the description
proc nemat::template::row::gapspec {desc k s} {
    set gk [lindex [dict get $desc gaps] $k]
    if {![dict exists $gk $s]} { nemat::paint::fail "gap $k" "no '$s' node" }
    return [dict get $gk $s]
}

# is a node contacted (not listed as internal)?
proc nemat::template::row::contacted {desc node} {
    set internal [expr {[dict exists $desc internal] ? [dict get $desc internal] : {}}]
    return [expr {$node ni $internal}]
}

# width the diffusion needs on one side of a gate to hold a contact
proc nemat::template::row::half {} {
    return [expr {max([R licon.11] + [R licon.1] + [R licon.5a], [R poly.7])}]
}

# minimum width of one side of gap k (columns a, b: neighbours; "" at ends)
proc nemat::template::row::side_need {desc s k ncol} {
    set sd [side [gapspec $desc $k $s]]
    set end [expr {$k == 0 || $k == $ncol}]
    if {$end} {
        return [expr {[half] + [R diff/tap.3] / 2.0}]
    }
    set ha [height $desc $k $s]; set hb [height $desc [expr {$k+1}] $s]
    if {[dict get $sd kind] eq "break"} {
        set hl [expr {[contacted $desc [dict get $sd l]] ? [half] : [R poly.7]}]
        set hr [expr {[contacted $desc [dict get $sd r]] ? [half] : [R poly.7]}]
        return [expr {$hl + [R diff/tap.3] + $hr}]
    }
    set need [expr {[contacted $desc [dict get $sd l]] ? 2*[R licon.11] + [R licon.1] : [R poly.2]}]
    if {$ha != $hb} { set need [expr {max($need, [R poly.4] + [R poly.7])}] }
    return $need
}

# device width of column k (1-based) on side s
proc nemat::template::row::height {desc k s} {
    return [dict get [lindex [dict get $desc columns] [expr {$k-1}]] $s w]
}

# gate length of column k
proc nemat::template::row::glen {desc k} {
    set c [lindex [dict get $desc columns] [expr {$k-1}]]
    return [expr {[dict exists $c l] ? [dict get $c l] : [R poly.1a]}]
}

# compute the geometry: x of every column, y of every channel, cell width
proc nemat::template::row::place {desc} {
    variable g
    set cols [dict get $desc columns]; set n [llength $cols]
    if {[llength [dict get $desc gaps]] != $n + 1} {
        nemat::paint::fail gaps "$n columns need [expr {$n+1}] gaps, found [llength [dict get $desc gaps]]"
    }
    set H [F height]; set site [F site]
    # y: pull-ups hang from the top line, pull-downs stand on the mirrored bottom line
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
    set ypt [snap [expr {[F nwell_bot] + [R diff/tap.8] + $maxp}]]
    set ynb [snap [expr {$H - $ypt}]]
    if {$ynb + $maxn > [F nwell_bot] - [R diff/tap.9] + 1e-9} {
        nemat::paint::fail columns "pull-downs of [format %.3f $maxn] um reach within diff/tap.9 of the nwell"
    }
    # x: gap widths from the rules plus the description's extra
    set widths {}
    for {set k 0} {$k <= $n} {incr k} {
        set gk [lindex [dict get $desc gaps] $k]
        set w [expr {max([side_need $desc p $k $n], [side_need $desc n $k $n])}]
        if {[dict exists $gk extra]} { set w [expr {$w + [dict get $gk extra]}] }
        lappend widths [snap $w ceil]
    }
    set total 0
    foreach w $widths { set total [expr {$total + $w}] }
    for {set k 1} {$k <= $n} {incr k} { set total [expr {$total + [glen $desc $k]}] }
    set sites [expr {int(ceil($total / $site - 1e-9))}]
    if {[dict exists $desc sites]} {
        if {[dict get $desc sites] < $sites} {
            nemat::paint::fail sites "[dict get $desc sites] sites, but the columns need [format %.3f $total] um ($sites sites)"
        }
        set sites [dict get $desc sites]
    }
    set W [expr {$sites * $site}]
    set left [snap [expr {($W - $total) / 2.0}] floor]
    # column edges
    set x [expr {$left + [lindex $widths 0]}]
    set cx {}
    for {set k 1} {$k <= $n} {incr k} {
        set l [glen $desc $k]
        lappend cx [list [snap $x] [snap [expr {$x + $l}]]]
        set x [snap [expr {$x + $l + [lindex $widths $k]}]]
    }
    set g [dict create W $W H $H sites $sites ypt $ypt ynb $ynb n $n cx $cx widths $widths left $left]
    return $g
}

# left/right x of column k
proc nemat::template::row::cl {k} { variable g; return [lindex [dict get $g cx] [expr {$k-1}] 0] }
proc nemat::template::row::cr {k} { variable g; return [lindex [dict get $g cx] [expr {$k-1}] 1] }

# y range of column k's channel on side s
proc nemat::template::row::yrange {desc k s} {
    variable g
    set w [height $desc $k $s]
    if {$s eq "p"} { return [list [expr {[dict get $g ypt] - $w}] [dict get $g ypt]] }
    return [list [dict get $g ynb] [expr {[dict get $g ynb] + $w}]]
}

# record an anchor: name -> {x y l r b t}
proc nemat::template::row::anchor {name x1 y1 x2 y2} {
    variable anchors
    dict set anchors $name [dict create x [expr {($x1+$x2)/2.0}] y [expr {($y1+$y2)/2.0}] \
        l $x1 r $x2 b $y1 t $y2]
}

# evaluate a coordinate expression over anchors and rules, e.g. "p2.x",
# "c3.r+0.05", "pc3.r+rule(li.3)+rule(li.1)/2"
proc nemat::template::row::ev {e item} {
    variable anchors
    set s [regsub -all {rule\(([^()]+)\)} $e {[rv {\1} $item]}]
    set s [regsub -all {([A-Za-z_][A-Za-z0-9_]*)\.([xylrbt])\M} $s {[av \1 \2 $item]}]
    if {[catch {set v [expr [subst $s]]} err]} {
        nemat::paint::fail $item "bad coordinate '$e': $err"
    }
    return [snap $v]
}

# a rule value for a coordinate expression (bad names are the item's error)
proc nemat::template::row::rv {name item} {
    if {[catch {nemat::rules::get $name} v]} { nemat::paint::fail $item $v }
    return $v
}

# value of an anchor field
proc nemat::template::row::av {name f item} {
    variable anchors
    if {![dict exists $anchors $name]} { nemat::paint::fail $item "unknown anchor '$name'" }
    return [dict get $anchors $name $f]
}

# li1 over a contact stack: a strip, to the rail for a rail net, else kept
# li.3 from the rail li (with a li.5 side pad on a contact that loses its end)
proc nemat::template::row::contact_li {cuts node s rails item} {
    variable g
    set H [dict get $g H]; set e [R li.5]
    set x1 [lindex $cuts 0 0]; set x2 [lindex $cuts 0 2]
    set y1 [expr {[lindex $cuts 0 1] - $e}]; set y2 [expr {[lindex $cuts end 3] + $e}]
    set lim_b [expr {[R li.1] / 2.0 + [R li.3]}]
    set lim_t [expr {$H - $lim_b}]
    if {$node eq [dict get $rails $s]} {
        if {$s eq "p"} { set y2 $H } else { set y1 0 }
    }
    if {$y2 > $lim_t && !($s eq "p" && $node eq [dict get $rails p])} {
        set y2 $lim_t
        lassign [lindex $cuts end] a b c d
        nemat::paint::rect locali [expr {$a - $e}] $b [expr {$c + $e}] $d $item
    }
    if {$y1 < $lim_b && !($s eq "n" && $node eq [dict get $rails n])} {
        set y1 $lim_b
        lassign [lindex $cuts 0] a b c d
        nemat::paint::rect locali [expr {$a - $e}] $b [expr {$c + $e}] $d $item
    }
    nemat::paint::rect locali $x1 $y1 $x2 $y2 $item
}

# draw the diffusion and contacts of gap k on side s
proc nemat::template::row::gap_side {desc k s rails} {
    variable g
    set n [dict get $g n]
    set sd [side [gapspec $desc $k $s]]
    set diff [expr {$s eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$s eq "p" ? "pdiffc" : "ndiffc"}]
    set L11 [R licon.11]; set C [R licon.1]; set hf [half]
    set item "gap $k $s"
    if {$k == 0 || $k == $n} {
        set col [expr {$k == 0 ? 1 : $n}]
        lassign [yrange $desc $col $s] ya yb
        if {$k == 0} {
            set xe [cl 1]; set xs [expr {$xe - $hf}]; set xc [expr {$xe - $L11 - $C}]
        } else {
            set xs [cr $n]; set xe [expr {$xs + $hf}]; set xc [expr {$xs + $L11}]
        }
        set node [dict get $sd l]
        if {[contacted $desc $node]} {
            stack [nemat::paint::diffusion $diff $xs $ya $xe $yb $xc $ya $yb $item] $node $s $rails "$s$k" $item
        } else {
            nemat::paint::diffusion $diff $xs $ya $xe $yb "" "" "" $item
        }
        return
    }
    set xl [cr $k]; set xr [cl [expr {$k+1}]]
    lassign [yrange $desc $k $s] la lb
    lassign [yrange $desc [expr {$k+1}] $s] ra rb
    if {[dict get $sd kind] eq "break"} {
        set nl [dict get $sd l]; set nr [dict get $sd r]
        set wl [expr {[contacted $desc $nl] ? $hf : [R poly.7]}]
        set wr [expr {[contacted $desc $nr] ? $hf : [R poly.7]}]
        set cl [expr {[contacted $desc $nl] ? $xl + $L11 : ""}]
        set cr [expr {[contacted $desc $nr] ? $xr - $L11 - $C : ""}]
        set cuts [nemat::paint::diffusion $diff $xl $la [expr {$xl + $wl}] $lb $cl $la $lb $item]
        if {$cl ne ""} { stack $cuts $nl $s $rails "$s${k}L" $item }
        set cuts [nemat::paint::diffusion $diff [expr {$xr - $wr}] $ra $xr $rb $cr $ra $rb $item]
        if {$cr ne ""} { stack $cuts $nr $s $rails "$s${k}R" $item }
        return
    }
    set node [dict get $sd l]
    # common part: the narrower channel's height across the whole gap
    set ca [expr {max($la, $ra)}]; set cb [expr {min($lb, $rb)}]
    nemat::paint::rect $diff $xl $ca $xr $cb $item
    set xc [snap [expr {($xl + $xr - $C) / 2.0}] floor]
    set ya $ca; set yb $cb
    if {$la != $ra || $lb != $rb} {
        # step to the taller channel, poly.4 from the narrower gate, poly.7 long
        set tallright [expr {($rb - $ra) > ($lb - $la)}]
        set ta [expr {$tallright ? $ra : $la}]; set tb [expr {$tallright ? $rb : $lb}]
        set room [expr {$xr - $xl - [R poly.4] - [R licon.5a] - $C - $L11}]
        if {$tallright} {
            set xs [expr {$xr - [R poly.7]}]
            if {$room >= 0} { set xc [expr {$xr - $L11 - $C}]; set xs [expr {min($xs, $xc - [R licon.5a])}]; set ya $ta; set yb $tb }
            set xs [expr {max($xs, $xl + [R poly.4])}]
            nemat::paint::rect $diff $xs $ta $xr $tb $item
        } else {
            set xs [expr {$xl + [R poly.7]}]
            if {$room >= 0} { set xc [expr {$xl + $L11}]; set xs [expr {max($xs, $xc + $C + [R licon.5a])}]; set ya $ta; set yb $tb }
            set xs [expr {min($xs, $xr - [R poly.4])}]
            nemat::paint::rect $diff $xl $ta $xs $tb $item
        }
    }
    if {[contacted $desc $node]} {
        stack [nemat::paint::diff_contacts $cont $xc $ya $yb $item] $node $s $rails "$s$k" $item
    }
}

# li1 over a contact column, recorded as an anchor
proc nemat::template::row::stack {cuts node s rails name item} {
    contact_li $cuts $node $s $rails $item
    anchor $name [lindex $cuts 0 0] [lindex $cuts 0 1] [lindex $cuts end 2] [lindex $cuts end 3]
}

# draw the transistor columns: channels, poly, and each column's pc
proc nemat::template::row::columns {desc} {
    variable g
    set k 0
    foreach c [dict get $desc columns] {
        incr k
        set item "column $k ([dict get $c gate])"
        set l [cl $k]; set r [cr $k]
        lassign [yrange $desc $k n] na nb
        lassign [yrange $desc $k p] pa pb
        nemat::paint::gate $l $r [list [list scnmos $na $nb] [list scpmoshvt $pa $pb]] $item
        anchor c$k $l $na $r $pb
        anchor c${k}n $l $na $r $nb
        anchor c${k}p $l $pa $r $pb
    }
}

# draw each column's poly contact (after anchors exist): pad, stub, li1
proc nemat::template::row::pcs {desc} {
    set k 0
    foreach c [dict get $desc columns] {
        incr k
        if {![dict exists $c pc]} continue
        set item "pc of column $k ([dict get $c gate])"
        set pc [dict merge {x c.x poly v li v} [dict get $c pc]]
        set x [ev [regsub -all {\mc\.} [dict get $pc x] c$k.] $item]
        set y [ev [regsub -all {\mc\.} [dict get $pc y] c$k.] $item]
        set cut [nemat::paint::poly_contact $x $y [cl $k] [cr $k] [dict get $pc poly] [dict get $pc li] $item]
        anchor pc$k {*}$cut
    }
}

# named points of the description (anchors for routes): name {x expr y expr}
proc nemat::template::row::points {desc} {
    if {![dict exists $desc points]} return
    dict for {name p} [dict get $desc points] {
        set item "point $name"
        set x [ev [dict get $p x] $item]; set y [ev [dict get $p y] $item]
        anchor $name $x $y $x $y
    }
}

# li1 and met1 routes and mcon vias from the description
proc nemat::template::row::routes {desc} {
    foreach {key layer} {li1 locali met1 metal1} {
        if {![dict exists $desc $key]} continue
        foreach r [dict get $desc $key] {
            lassign $r net w pts
            set item "$key route $net"
            if {$w eq "-"} { set w [R [expr {$key eq "li1" ? "li.1" : "met1.1"}]] }
            set xy [lmap p $pts {ev $p $item}]
            nemat::paint::wire $layer $w $xy $item
        }
    }
    if {[dict exists $desc mcon]} {
        foreach m [dict get $desc mcon] {
            lassign $m net x y dir
            if {$dir eq ""} { set dir v }
            set item "mcon $net"
            nemat::paint::draw_contact viali [ev $x $item] [ev $y $item] -above $dir -item $item
        }
    }
}

# rails, wells, labels, ports, properties
proc nemat::template::row::frame {desc order} {
    variable g
    set W [dict get $g W]; set H [dict get $g H]
    set rh [expr {[F rail] / 2.0}]; set lh [expr {[R li.1] / 2.0}]
    set ext [F ext]; set site [F site]
    # rails: met1 0.48 um, li1 under it, one mcon per site
    foreach {y net} [list 0 VGND $H VPWR] {
        nemat::paint::rect metal1 0 [expr {$y - $rh}] $W [expr {$y + $rh}] "rail $net"
        nemat::paint::rect locali 0 [expr {$y - $lh}] $W [expr {$y + $lh}] "rail $net"
        for {set i 0} {$i < [dict get $g sites]} {incr i} {
            nemat::paint::draw_contact viali [expr {($i + 0.5) * $site}] $y -above none -item "rail $net"
        }
    }
    # wells: nwell over the pull-ups past the cell, pwell (substrate marker) below
    nemat::paint::rect nwell -$ext [F nwell_bot] [expr {$W + $ext}] [expr {$H + $ext}] nwell
    nemat::paint::rect pwell 0 -$lh $W [F nwell_bot] pwell
}

# pins as ports in the CDL's order; power on the rails, wells at site 0
proc nemat::template::row::pins {desc order} {
    variable g
    set W [dict get $g W]; set H [dict get $g H]
    set rh [expr {[F rail] / 2.0}]; set lh [expr {[R li.1] / 2.0}]
    set site [F site]; set m [R mcon.1]
    set mx1 [expr {($site - $m) / 2.0}]; set mx2 [expr {$mx1 + $m}]
    set i 0
    foreach p $order {
        incr i
        set spec [dict get $desc pins $p]
        set use [lindex $spec 0]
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
                lassign [lrange $spec 1 end] layer x1 y1 x2 y2
                set item "pin $p"
                nemat::paint::label $p $layer [ev $x1 $item] [ev $y1 $item] [ev $x2 $item] [ev $y2 $item] \
                    -port $i -class $use -use signal -item $item
            }
            default { nemat::paint::fail "pin $p" "unknown pin kind '$use'" }
        }
    }
}

# cell properties: abutment box, LEF form, and mask hints for the implants
proc nemat::template::row::props {} {
    variable g
    set W [dict get $g W]; set H [dict get $g H]; set ext [F ext]
    nemat::paint::rectprop FIXED_BBOX 0 0 $W $H
    nemat::paint::property LEFclass [F lefclass]
    nemat::paint::property LEFsite [F lefsite]
    nemat::paint::property LEFsymmetry [F lefsymmetry]
    nemat::paint::rectprop MASKHINTS_NSDM 0 -$ext $W [F nsdm_top]
    nemat::paint::rectprop MASKHINTS_PSDM 0 [F psdm_bot] $W [expr {$H + $ext}]
    nemat::paint::rectprop MASKHINTS_HVTP 0 [F hvtp_bot] $W $H
}

# draw a description in the row template into the edit cell
proc nemat::template::row::draw {desc order} {
    variable g; variable anchors
    set anchors [dict create]
    place $desc
    set rails [dict create p VPWR n VGND]
    foreach {p spec} [dict get $desc pins] {
        if {[lindex $spec 0] eq "power"} { dict set rails p $p }
        if {[lindex $spec 0] eq "ground"} { dict set rails n $p }
    }
    anchor cell 0 0 [dict get $g W] [dict get $g H]
    nemat::paint::unlock scnmos scpmoshvt
    for {set k 0} {$k <= [dict get $g n]} {incr k} {
        foreach s {p n} { gap_side $desc $k $s $rails }
    }
    columns $desc
    pcs $desc
    points $desc
    routes $desc
    frame $desc $order
    pins $desc $order
    props
    return $g
}

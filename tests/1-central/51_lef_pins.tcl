# Every LEF pin lies on a layout label of the same name, for every {template
# cell} pair the library builds (testlib `pairs`): for each PIN of the macro
# nemat_<T>__<cell> in the committed lib/<T>/nemat_<T>.lef, at least one PORT
# RECT contains or touches a label of that name on the same layer of the
# cell's .mag, and every RECT lies on the labelled shape (the paint of that
# layer connected to a label of the pin, on its layer or, through the
# cell's mcons, from li1 to met1 and back); and every pin of cells/<cell>.cdl is a pin of
# the macro. The same for every template (a row cell's power pins are met1
# rails, a slice cell's vertical met1 straps: each is checked against the
# labels of its own cell). Layer names are resolved through the kit's Magic
# tech file (the lef section and each contact's residues). The kit's own
# and2b_1 (LEF against .mag) must pass; per pair, copies of the library LEF
# with each signal input pin (the CDL's pins the function reads) moved one
# site (0.46 um) to the right, or the first output pin's first rect grown one
# grid step (0.005 um) on the right, must fail. A macro of a committed library
# that is no cell of its template fails too. Cases are named
# "<template>/<cell> <what>".
source [file join [file dirname [info script]] .. lib testlib.tcl]

set pdk $::env(PDK_ROOT)
set tech $pdk/sky130A/libs.tech/magic/sky130A.tech
set kitref $pdk/sky130A/libs.ref/sky130_fd_sc_hd

# the lines of a tech-file section (comments and blank lines dropped)
proc tech_section {text name} {
    set in 0; set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {!$in && $l eq $name} { set in 1; continue }
        if {$in && $l eq "end"} break
        if {$in} { lappend out $l }
    }
    return $out
}

# from the tech file: dict LEF layer name -> Magic types on it, and the nm per
# Magic internal unit at magscale 1 1 (the cif output's scalefactor)
proc tech_layers {path} {
    set text [slurp $path]
    set long [dict create]
    foreach l [tech_section $text types] {
        set names [split [lindex $l 1] ,]
        foreach n $names { dict set long $n [lindex $names 0] }
    }
    set residues [dict create]
    foreach l [tech_section $text contact] {
        if {[llength $l] < 3 || ![dict exists $long [lindex $l 0]]} continue
        dict set residues [dict get $long [lindex $l 0]] \
            [lmap r [lrange $l 1 end] {dict get $long $r}]
    }
    set layers [dict create]
    foreach l [tech_section $text lef] {
        if {[lindex $l 0] ni {routing masterslice}} continue
        set t [dict get $long [lindex $l 1]]
        set types [list $t]
        dict for {c rs} $residues { if {$t in $rs} { lappend types $c } }
        foreach name [lrange $l 2 end] { dict set layers $name $types }
    }
    if {![regexp {(?n)^\s*scalefactor\s+([0-9]+)} $text -> nm]} {
        error "no scalefactor in $path"
    }
    return [list $layers $nm]
}

# a .mag file: dict with rects (type -> list of rects) and labels
# (list of {type name x1 y1 x2 y2}), coordinates in nm
proc read_mag {path lambda_nm} {
    set sect ""; set rects [dict create]; set labels {}; set unit $lambda_nm
    foreach l [split [slurp $path] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[regexp {^<< (\S+) >>} $l -> sect]} continue
        switch -- [lindex $w 0] {
            magscale { set unit [expr {$lambda_nm * [lindex $w 1] / double([lindex $w 2])}] }
            use { error "$path has subcells: the check reads flat cells only" }
            rect {
                if {$sect ne "labels"} {
                    dict lappend rects $sect [lmap v [lrange $w 1 4] {expr {round($v * $unit)}}]
                }
            }
            flabel - rlabel {
                set i [expr {[lindex $w 2] eq "s" ? 3 : 2}]
                set r [lmap v [lrange $w $i $i+3] {expr {round($v * $unit)}}]
                lappend labels [concat [list [lindex $w 1] [lindex $w end]] $r]
            }
        }
    }
    return [dict create rects $rects labels $labels]
}

# a LEF file: dict macro -> list of {pin layer x1 y1 x2 y2} (nm)
proc read_lef {path} {
    set macros [dict create]; set macro ""; set pin ""; set layer ""
    foreach l [split [slurp $path] \n] {
        set w [regexp -all -inline {[^\s;]+} $l]
        switch -- [lindex $w 0] {
            MACRO { set macro [lindex $w 1]; dict set macros $macro {} }
            PIN { set pin [lindex $w 1] }
            OBS { set pin "" }
            LAYER { set layer [lindex $w 1] }
            POLYGON { if {$pin ne ""} { error "$path: pin $pin has a POLYGON (not read)" } }
            RECT {
                if {$pin ne ""} {
                    set r [lmap v [lrange $w 1 4] {expr {round($v * 1000)}}]
                    dict lappend macros $macro [concat [list $pin $layer] $r]
                }
            }
            END { if {[lindex $w 1] eq $pin} { set pin "" } }
        }
    }
    return $macros
}

# two closed rects meet (overlap or touch, a point is enough)
proc meet {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# two rects of paint connect (overlap, or share an edge of positive length)
proc connect {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}
}

# is rect r covered by the union of rects? (test each cell of the grid they cut)
proc covered {r rects} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    set near {}
    foreach q $rects {
        if {![meet $r $q]} continue
        lappend near $q
        foreach x [list [lindex $q 0] [lindex $q 2]] { if {$x > $x1 && $x < $x2} { lappend xs $x } }
        foreach y [list [lindex $q 1] [lindex $q 3]] { if {$y > $y1 && $y < $y2} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set hit 0
            foreach q $near {
                lassign $q qx1 qy1 qx2 qy2
                if {$cx > $qx1 && $cx < $qx2 && $cy > $qy1 && $cy < $qy2} { set hit 1; break }
            }
            if {!$hit} { return 0 }
        }
    }
    return 1
}

# the paint of the pin's layers connected to its labels: seeded by the
# paint under each label on the label's layer, flooded over touching paint
# of one layer and, through the contacts that lie on two of the layers
# (li1 and met1 share the mcon's type), from layer to layer; dict LEF layer
# -> rects of that layer in the shape
proc pin_shape {pin mag layers lefs} {
    set all {}
    foreach lay $lefs {
        foreach t [dict get $layers $lay] {
            if {[dict exists $mag rects $t]} { foreach q [dict get $mag rects $t] { lappend all [list $t $q] } }
        }
    }
    set all [lsort -unique $all]
    set todo {}
    foreach lab [dict get $mag labels] {
        if {[lindex $lab 1] ne $pin} continue
        foreach tq $all {
            if {[lindex $tq 0] eq [lindex $lab 0] && [meet [lindex $tq 1] [lrange $lab 2 5]]} { lappend todo $tq }
        }
    }
    set in {}; set rest $all
    while {[llength $todo]} {
        set tq [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$tq in $in} continue
        lappend in $tq
        set keep {}
        foreach o $rest {
            if {$o ni $in && [connect [lindex $tq 1] [lindex $o 1]] && [share [lindex $tq 0] [lindex $o 0] $layers $lefs]} { lappend todo $o } else { lappend keep $o }
        }
        set rest $keep
    }
    set out [dict create]
    foreach lay $lefs {
        dict set out $lay [lmap tq $in {expr {[lindex $tq 0] in [dict get $layers $lay] ? [lindex $tq 1] : [continue]}}]
    }
    return $out
}

# do two Magic types lie on a common LEF layer of the pin
proc share {t1 t2 layers lefs} {
    foreach lay $lefs {
        set ts [dict get $layers $lay]
        if {$t1 in $ts && $t2 in $ts} { return 1 }
    }
    return 0
}

# check the pins of one macro against its layout; returns "what failed" strings
proc check_pins {pins mag layers} {
    set errs {}
    foreach pin [lsort -unique [lmap p $pins {lindex $p 0}]] {
        set prs [lsearch -all -inline -index 0 $pins $pin]
        set lefs [lsort -unique [lmap p $prs {lindex $p 1}]]
        set bad [lmap l $lefs {expr {[dict exists $layers $l] ? [continue] : $l}}]
        if {[llength $bad]} { lappend errs "pin $pin on unknown layer [join $bad {, }]"; continue }
        set shape [pin_shape $pin $mag $layers $lefs]
        set touched 0
        foreach p $prs {
            lassign $p - layer
            set r [lrange $p 2 5]
            set types [dict get $layers $layer]
            set lrects {}
            foreach lab [dict get $mag labels] {
                if {[lindex $lab 1] eq $pin && [lindex $lab 0] in $types} { lappend lrects [lrange $lab 2 5] }
            }
            foreach lr $lrects { if {[meet $r $lr]} { set touched 1 } }
            if {![covered $r [dict get $shape $layer]]} {
                lappend errs "pin $pin rect {[lmap v $r {format %.3f [expr {$v / 1000.0}]}]} on $layer is not on the shape labelled $pin"
            }
        }
        if {!$touched} { lappend errs "no rect of pin $pin touches a label $pin on its layer" }
    }
    return $errs
}

# a copy of a LEF with the RECT lines of one pin of one macro rewritten by
# a proc (x1 y1 x2 y2 -> rect); the pins of the same name in other macros
# (fa_1's and cmpr42_1's COUT) are left as they are
proc damage_pin {src dst macro pin fn} {
    set out {}; set in 0; set done 0; set inmacro 0
    foreach l [split [slurp $src] \n] {
        if {[regexp "^\\s*MACRO $macro\$" $l]} { set inmacro 1 }
        if {[regexp "^\\s*END $macro\$" $l]} { set inmacro 0 }
        if {$inmacro && [regexp "^\\s*PIN $pin\$" $l]} { set in 1 }
        if {[regexp "^\\s*END $pin\$" $l]} { set in 0 }
        if {$in && [regexp {^(\s*)RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $l -> ind x1 y1 x2 y2]} {
            if {[lindex $fn 0] ne "first" || !$done} {
                set l "${ind}RECT [join [lmap v [{*}[lindex $fn end] $x1 $y1 $x2 $y2] {format %.3f $v}]] ;"
                set done 1
            }
        }
        lappend out $l
    }
    set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
    return $dst
}

# rect moved one site (0.46 um) to the right
proc move_site {x1 y1 x2 y2} { list [expr {$x1 + 0.46}] $y1 [expr {$x2 + 0.46}] $y2 }
# rect grown one grid step (0.005 um) on the right
proc grow_step {x1 y1 x2 y2} { list $x1 $y1 [expr {$x2 + 0.005}] $y2 }

# the committed library LEF of a template, read: dict macro -> pins; "" if missing
proc library {t} {
    set lef [file join $::root lib $t nemat_$t.lef]
    if {![file exists $lef]} { fail "$t lef_pins" "no committed LEF" lib/$t/nemat_$t.lef; return "" }
    set macros [read_lef $lef]
    if {![dict size $macros]} { fail "$t lef_pins" "no MACRO" lib/$t/nemat_$t.lef }
    foreach macro [dict keys $macros] {
        if {![regexp "^nemat_${t}__(.+)\$" $macro -> c] || [list $t $c] ni $::pairs} {
            fail "$t pins_$macro" "macro $macro is not a $t cell" lib/$t/nemat_$t.lef
        }
    }
    return $macros
}

# one pair's macro against its freshly built layout; returns the layout read, or ""
proc check_pair {t c macros} {
    global layers lambda_nm
    set name nemat_${t}__$c
    set case "$t/$c pins_on_labels"
    if {![dict exists $macros $name]} { fail $case "no MACRO $name" lib/$t/nemat_$t.lef; return "" }
    set pins [dict get $macros $name]
    if {[catch {read_mag [need build/$t/$c/$name.mag $case] $lambda_nm} mag]} {
        fail $case $mag build/$t/$c/$name.mag; return ""
    }
    set errs [check_pins $pins $mag $layers]
    set have [lsort -unique [lmap p $pins {lindex $p 0}]]
    foreach p [cdl_pins $c] { if {$p ni $have} { lappend errs "pin $p of cells/$c.cdl is no pin of the macro" } }
    check $case [expr {![llength $errs]}] [join $errs "; "] "lib/$t/nemat_$t.lef against build/$t/$c/$name.mag"
    return $mag
}

# faults on copies of a library LEF in build/<T>/<cell>/lef_faults/, against the pair's layout
proc check_faults {t c mag fn} {
    global layers
    set name nemat_${t}__$c
    set lef [file join $::root lib $t nemat_$t.lef]
    set fdir [file join $::root build $t $c lef_faults]
    file mkdir $fdir
    set faults {}
    foreach pin [signal_inputs $c $fn] { lappend faults fault_pin_${pin}_moved_one_site $pin {all move_site} }
    set x [lindex [dict keys $fn] 0]
    lappend faults fault_pin_${x}_grown_one_step $x {first grow_step}
    foreach {case pin f} $faults {
        set copy [damage_pin $lef [file join $fdir $case.lef] $name $pin $f]
        set pins [dict get [read_lef $copy] $name]
        set errs [check_pins $pins $mag $layers]
        check "$t/$c $case" [string match "*pin $pin *" [join $errs]] \
            "the LEF with pin $pin off its shape passed" build/$t/$c/lef_faults/$case.lef
    }
}

lassign [tech_layers $tech] layers lambda_nm
set pairs [pairs]
set facts [cells]

# the kit cells of our cells (and2b_1's: sky130_fd_sc_hd__and2b_1), their LEF
# macros against their .mag: the checker's control
set kitlef [read_lef $kitref/lef/sky130_fd_sc_hd.lef]
foreach kit [lsort -unique [lmap c [dict keys $facts] {dict get $facts $c kit}]] {
    set errs [check_pins [dict get $kitlef $kit] [read_mag $kitref/mag/$kit.mag $lambda_nm] $layers]
    check "kit_pins_on_labels $kit" [expr {![llength $errs]}] [join $errs "; "] "$kit LEF against $kit.mag"
}

foreach t [lsort -unique [lmap p $pairs {lindex $p 0}]] {
    set macros [library $t]
    if {$macros eq ""} continue
    foreach p $pairs {
        lassign $p pt c
        if {$pt ne $t} continue
        set mag [check_pair $t $c $macros]
        if {$mag ne ""} { check_faults $t $c $mag [dict get $facts $c function] }
    }
}
done

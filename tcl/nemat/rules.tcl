# nemat::rules: the rule table, read from the DRC section of the kit's Magic
# tech file ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech). Keyed by the
# kit's rule names (the text in parentheses at the end of each message, e.g.
# poly.1a, licon.11, "licon.9 + psdm.5a") and layers; values in microns.
#
# One name stands on many lines (per contact type, MV layers, SRAM core, the
# standard-cell FETs, variants). `get` takes the LV standard-cell line on
# purpose: a line counts only if each of its layer lists holds a type that the
# row template draws (the `std` set below, expanded through the tech file's
# own aliases and contacts), and it must be active in the (full) variant.
# If the lines left still disagree, the caller must name the layers.
namespace eval nemat::rules {
    variable table          ;# dict: name -> list of entries (dicts)
    variable techfile ""    ;# file the table was read from
    variable aliases        ;# dict: alias -> list of canonical types
    variable canon          ;# dict: any type name -> canonical name
    variable residues       ;# dict: contact type -> its residue types
    variable unit 0.001     ;# microns per DRC unit (set by load)
    variable cifops         ;# gdsii output style: "layer from op" -> um
    variable grid 0.005     ;# manufacturing grid in microns (set by load)
    # the Magic types our LV standard cells draw, and the metal stack above
    variable std {ndiff pdiff scnmos scpmoshvt poly polycont ndiffc pdiffc
        nsubdiff psubdiff nsubdiffcont psubdiffcont locali viali metal1 nwell
        via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    variable kinds {width spacing surround overhang extend area widespacing
        edge4way cifspacing cifwidth cifmaxwidth}
}

# path of the kit's tech file from $PDK_ROOT
proc nemat::rules::default_techfile {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $root sky130A libs.tech magic sky130A.tech]
}

# read the tech file into the rule table (once; `load` again to re-read)
proc nemat::rules::load {{file ""}} {
    variable table; variable techfile
    if {$file eq ""} { set file [default_techfile] }
    if {![file readable $file]} {
        error "nokit: no sky130A Magic tech file at $file (set PDK_ROOT)"
    }
    set fh [open $file r]; set text [read $fh]; close $fh
    set lines [join_continued [split $text \n]]
    read_types $lines
    read_scale $lines
    read_cif $lines
    set table [dict create]
    foreach {lineno stmt variant} [drc_statements $lines] {
        set e [parse_statement $stmt $lineno $variant]
        if {$e ne ""} { dict lappend table [dict get $e name] $e }
    }
    set techfile $file
    return [dict size $table]
}

# join backslash-continued lines; return a flat list {lineno text ...}
proc nemat::rules::join_continued {lines} {
    set out {}; set buf ""; set start 0; set n 0
    foreach l $lines {
        incr n
        if {$buf eq ""} { set start $n }
        if {[regexp {^(.*)\\\s*$} $l -> head]} { append buf $head " "; continue }
        append buf $l
        lappend out $start $buf
        set buf ""
    }
    return $out
}

# the lines of one top-level section (e.g. drc, aliases) as {lineno text ...}
proc nemat::rules::section {lines name} {
    set out {}; set in 0
    foreach {n l} $lines {
        if {!$in} { if {[string trim $l] eq $name && [string index $l 0] ne " "} { set in 1 }; continue }
        if {[regexp {^end\s*$} $l]} { break }
        lappend out $n $l
    }
    return $out
}

# read type names, aliases and contact residues, to match layers
proc nemat::rules::read_types {lines} {
    variable aliases; variable canon; variable residues
    set canon [dict create]; set aliases [dict create]; set residues [dict create]
    foreach {n l} [section $lines types] {
        set l [string trim [regsub {#.*} $l ""]]
        if {[llength $l] != 2} continue
        set names [split [lindex $l 1] ,]
        foreach a $names { dict set canon $a [lindex $names 0] }
    }
    foreach {n l} [section $lines contact] {
        set l [string trim [regsub {#.*} $l ""]]
        if {[llength $l] < 3} continue
        dict set residues [ctype [lindex $l 0]] [lmap r [lrange $l 1 end] {ctype $r}]
    }
    foreach {n l} [section $lines aliases] {
        set l [string trim [regsub {#.*} $l ""]]
        if {[llength $l] != 2} continue
        dict set aliases [lindex $l 0] [expand [lindex $l 1]]
    }
}

# canonical name of a type (unknown names are returned as given)
proc nemat::rules::ctype {t} {
    variable canon
    return [expr {[dict exists $canon $t] ? [dict get $canon $t] : $t}]
}

# expand a Magic layer list (commas, aliases, *type, type/plane) to types
proc nemat::rules::expand {spec} {
    variable aliases; variable residues
    set out {}
    foreach tok [split [string map {( "" ) ""} $spec] ,] {
        set tok [lindex [split $tok /] 0]
        if {$tok eq ""} continue
        set star [string match {\**} $tok]
        set tok [string trimleft $tok *~]
        if {[dict exists $aliases $tok]} { lappend out {*}[dict get $aliases $tok]; continue }
        set t [ctype $tok]
        lappend out $t
        if {$star} {
            dict for {c res} $residues { if {$t in $res} { lappend out $c } }
        }
    }
    return [lsort -unique $out]
}

# read the DRC and GDS scales: microns per DRC unit, and the grid limit
proc nemat::rules::read_scale {lines} {
    variable unit; variable grid
    set cif ""; set drc ""; set glim ""
    foreach {n l} $lines {
        if {$cif eq "" && [regexp {^\s*scalefactor\s+(\d+)\s+nanometers} $l -> cif]} continue
        if {$glim eq "" && [regexp {^\s*gridlimit\s+(\d+)} $l -> glim]} continue
    }
    foreach {n l} [section $lines drc] {
        if {[regexp {^\s*scalefactor\s+(\d+)} $l -> drc]} break
    }
    if {$cif eq "" || $drc eq "" || $glim eq ""} {
        error "rules: cannot read the scale factors of the tech file"
    }
    # one lambda is $cif nm; DRC values are in lambda/$drc
    set unit [expr {$cif / double($drc) / 1000.0}]
    set grid [expr {$glim / 1000.0}]
}

# DRC statements with their variant scope: flat list {lineno text variant ...}
proc nemat::rules::drc_statements {lines} {
    variable kinds
    set out {}; set variant *
    foreach {n l} [section $lines drc] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [lindex [split $l] 0]
        if {$w eq "variants"} { set variant [string trim [string range $l 8 end]]; continue }
        if {$w in $kinds} { lappend out $n $l $variant }
    }
    return $out
}

# one statement -> entry dict {name kind layers1 layers2 value variant line text}
proc nemat::rules::parse_statement {stmt lineno variant} {
    variable unit
    if {![regexp {^(\S+)\s+(.*?)\s*"(.*)"\s*$} $stmt -> kind args msg]} { return "" }
    if {![regexp {\(([^()]*)\)\s*$} $msg -> name]} { return "" }
    set a [regexp -all -inline {\S+} $args]
    set l2 ""; set extra ""
    switch -- $kind {
        width - cifwidth - cifmaxwidth { lassign $a l1 v }
        area { lassign $a l1 v extra }
        widespacing { lassign $a l1 extra l2 v }
        edge4way { lassign $a l1 l2 v }
        default { lassign $a l1 l2 v }
    }
    if {![string is double -strict $v]} { return "" }
    if {$kind eq "area"} {
        set um [expr {$v * $unit * $unit}]
    } else {
        set um [expr {$v * $unit}]
    }
    set full [expr {$variant eq "*" || [string match *(full)* $variant]}]
    return [dict create name $name kind $kind layers1 [expand $l1] \
        layers2 [expr {$l2 eq "" ? {} : [expand $l2]}] spec1 $l1 spec2 $l2 \
        value [snap $um] full $full variant $variant line $lineno text $msg]
}

# round a value in microns to 1e-6 to drop float noise
proc nemat::rules::snap {v} { return [expr {round($v * 1e6) / 1e6}] }

# is this entry on the LV standard-cell types (every layer list touches std)?
proc nemat::rules::is_std {e} {
    variable std
    set s [lmap t $std {ctype $t}]
    foreach key {layers1 layers2} {
        set ls [dict get $e $key]
        if {$key eq "layers2" && ![llength $ls]} continue
        set hit 0
        foreach t $ls { if {$t in $s} { set hit 1; break } }
        if {!$hit} { return 0 }
    }
    return 1
}

# does the entry name these layers (one: either list; two: one in each)?
proc nemat::rules::matches {e layers} {
    set l1 [dict get $e layers1]; set l2 [dict get $e layers2]
    set ls [lmap t $layers {ctype $t}]
    if {[llength $ls] == 1} { return [expr {[lindex $ls 0] in $l1 || [lindex $ls 0] in $l2}] }
    lassign $ls a b
    return [expr {($a in $l1 && $b in $l2) || ($b in $l1 && $a in $l2)}]
}

# entries of a rule name (error on an unknown name)
proc nemat::rules::entries {name} {
    variable table; variable techfile
    if {![info exists table]} { load }
    if {![dict exists $table $name]} {
        error "rules: unknown rule '$name' (not in the DRC section of $techfile)"
    }
    return [dict get $table $name]
}

# the LV standard-cell value of a rule in microns (um^2 for an area rule)
proc nemat::rules::get {name {layers {}}} {
    variable techfile
    set all [entries $name]
    set es [lmap e $all {expr {[dict get $e full] && [is_std $e] ? $e : [continue]}}]
    if {[llength $layers]} {
        set es [lmap e $es {expr {[matches $e $layers] ? $e : [continue]}}]
    }
    # the standard-cell FET line (e.g. licon.11 to scnfet) wins over the generic one
    set sc [lmap e $es {expr {[string match -nocase "*standard cell*" [dict get $e text]] ? $e : [continue]}}]
    if {[llength $sc]} { set es $sc }
    if {![llength $es]} {
        error "rules: no LV standard-cell line for '$name'[expr {[llength $layers] ? " on $layers" : ""}] in $techfile"
    }
    set vals [lsort -unique -real [lmap e $es {dict get $e value}]]
    if {[llength $vals] > 1} {
        set where [join [lmap e $es {format "line %d: %s" [dict get $e line] [dict get $e value]}] ", "]
        error "rules: '$name' has several LV standard-cell values ($where): name the layers"
    }
    return [lindex $vals 0]
}

# a distance (um) a rule states in its message rather than its value, e.g.
# the latch-up rules' "distance to P-tap must be < 15.0um (LU.2)"; the
# smallest stated by the rule's lines in the full variant
proc nemat::rules::stated {name} {
    set out {}
    foreach e [entries $name] {
        if {![dict get $e full]} continue
        if {[regexp {([0-9]+(?:\.[0-9]+)?)\s*um} [dict get $e text] -> v]} { lappend out $v }
    }
    if {![llength $out]} { error "rules: '$name' states no distance in its message" }
    return [tcl::mathfunc::min {*}$out]
}

# the tech file line of the entry `get` chose (for tests and reports)
proc nemat::rules::line {name {layers {}}} {
    set v [get $name $layers]
    foreach e [entries $name] {
        if {[dict get $e full] && [is_std $e] && [dict get $e value] == $v
            && (![llength $layers] || [matches $e $layers])} { return [dict get $e line] }
    }
}

# the value (microns) of the first `op` operation (grow, bridge, ...) of the
# first rule for a CIF layer or templayer from its types (e.g. NPC from pc)
# in the gdsii output style of the tech file: how Magic generates a mask layer
proc nemat::rules::cif {layer from op} {
    variable techfile; variable cifops
    if {![info exists cifops]} { load }
    set key "$layer $from $op"
    if {![dict exists $cifops $key]} { error "rules: no '$op' for CIF layer $layer from $from in the gdsii style of $techfile" }
    return [dict get $cifops $key]
}

# read the gdsii output style's layer operations: "layer from op" -> um
# (its distances are in nanometers: the style's scalefactor is in nanometers)
proc nemat::rules::read_cif {lines} {
    variable cifops
    set cifops [dict create]; set style ""; set layer ""
    foreach {n l} [section $lines cifoutput] {
        set w [regexp -all -inline {\S+} [regsub {#.*} $l ""]]
        switch -- [lindex $w 0] {
            style { set style [lindex $w 1]; set layer ""; continue }
            layer - templayer { set layer "[lindex $w 1] [lindex $w 2]"; continue }
        }
        if {$style ne "gdsii" || $layer eq "" || [llength $w] < 2 || ![string is double -strict [lindex $w 1]]} continue
        set key "$layer [lindex $w 0]"
        if {![dict exists $cifops $key]} { dict set cifops $key [expr {[lindex $w 1] / 1000.0}] }
    }
}

# the manufacturing grid in microns (the GDS style's gridlimit)
proc nemat::rules::grid {} {
    variable grid; variable table
    if {![info exists table]} { load }
    return $grid
}

# all rule names in the table
proc nemat::rules::names {} {
    variable table
    if {![info exists table]} { load }
    return [lsort [dict keys $table]]
}

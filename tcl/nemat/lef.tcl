# nemat::lef: a cell's LEF written by Magic in the kit's form, and the
# library LEF (one file, all cells of a template) assembled from them.
# write_cell runs inside Magic; the assembly procs also run in plain tclsh.
namespace eval nemat::lef {
    # cell properties Magic needs for the kit's form (CLASS, SITE, SIZE, SYMMETRY)
    variable props {FIXED_BBOX LEFclass LEFsite LEFsymmetry}
    # the kit's library header (libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef)
    variable header "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
    # the kit's separator after each macro, and the library's last line
    variable separator "\n#--------EOF---------\n\n"
    variable trailer "\nEND LIBRARY\n"
}

# error naming the cell and the first LEF property it lacks (Magic, edit
# cell); a CORE cell needs its SITE, a BLOCK (a slice macro) has none
proc nemat::lef::check_props {cell} {
    variable props
    foreach p $props {
        if {$p eq "LEFsite" && [string trim [property LEFclass]] ne "CORE"} continue
        if {[string trim [property $p]] eq ""} {
            error "lef: cell $cell has no property $p (set by the template)"
        }
    }
}

# load a .mag by absolute path in Magic and make it the selected top cell
proc nemat::lef::load_cell {mag} {
    if {![file exists $mag]} { error "lef: no layout $mag" }
    load [file rootname $mag]
    select top cell
    return [cellname list self]
}

# write the LEF of a .mag to an absolute path with Magic: every layer of
# each signal port (li1, and met1 where the net runs on met1 in the cell,
# as a label there says), and the kit's form for the power pins (the rails'
# met1, the wells; their li1 an obstruction, as Magic's -toplayer gives it);
# toplayer 1: every pin on its top layer only (the kit's own cells' form)
proc nemat::lef::write_cell {mag out {toplayer 0}} {
    set cell [load_cell $mag]
    check_props $cell
    file delete $out
    if {$toplayer} { lef write $out -toplayer } else { lef write $out }
    if {![file exists $out]} { error "lef: Magic wrote no LEF for $cell ($out)" }
    set fh [open $out r]; set text [read $fh]; close $fh
    set fh [open $out w]; puts -nonewline $fh [power_top $text]; close $fh
    return $out
}

# a LEF text with each power or ground pin's li1 rects moved into the
# macro's OBS (the rails' met1 and the wells stay the pins')
proc nemat::lef::power_top {text} {
    set out {}; set moved {}; set pin ""; set use ""; set layer ""
    foreach l [split $text \n] {
        set w [regexp -all -inline {[^\s;]+} $l]
        switch -- [lindex $w 0] {
            PIN { set pin [lindex $w 1]; set use "" }
            USE { if {$pin ne ""} { set use [lindex $w 1] } }
            LAYER { set layer [lindex $w 1] }
            END { if {$pin ne "" && [lindex $w 1] eq $pin} { set pin "" } }
        }
        if {$pin ne "" && $use in {POWER GROUND} && $layer eq "li1" && [lindex $w 0] in {LAYER RECT}} {
            if {[lindex $w 0] eq "RECT"} { dict lappend moved $layer $l }
            continue
        }
        if {[lindex $w 0] eq "OBS" && [dict size $moved]} {
            lappend out $l
            dict for {lay rects} $moved { lappend out "      LAYER $lay ;" {*}$rects }
            set moved {}
            continue
        }
        lappend out $l
    }
    if {[dict size $moved]} { error "lef: power pin li1 rects but no OBS to move them to" }
    return [join $out \n]
}

# read a whole file
proc nemat::lef::slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# width and height (um) of a macro from the SIZE line of a LEF file
proc nemat::lef::size {lef macro} {
    if {![regexp "MACRO $macro\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" [slurp $lef] -> w h]} { error "$lef: no SIZE for macro $macro" }
    return [list $w $h]
}

# area (um^2) of a macro from the SIZE line of a LEF file
proc nemat::lef::area {lef macro} {
    lassign [size $lef $macro] w h
    return [expr {$w * $h}]
}

# the MACRO ... END <name> block of a one-cell LEF file, without a newline at the end
proc nemat::lef::macro_block {path} {
    set text [slurp $path]
    if {![regexp {(?n)^MACRO (\S+)$} $text -> name]} {
        error "lef: no MACRO in $path"
    }
    set from [string first "MACRO $name\n" $text]
    set end "\nEND $name\n"
    set to [string first $end $text $from]
    if {$to < 0} { error "lef: MACRO $name has no END $name in $path" }
    return [string range $text $from [expr {$to + [string length $end] - 2}]]
}

# the library LEF text: the kit's header, each cell's macro, END LIBRARY
proc nemat::lef::library_text {cell_lefs} {
    variable header
    variable separator
    variable trailer
    set text $header
    foreach f $cell_lefs {
        append text [macro_block $f] "\n" $separator
    }
    append text $trailer
    return $text
}

# write the library LEF of the given cell LEFs (a temporary name, then renamed)
proc nemat::lef::write_library {out cell_lefs} {
    if {![llength $cell_lefs]} { error "lef: no cell LEF for library $out" }
    set text [library_text $cell_lefs]
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    file rename -force $out.tmp $out
    return $out
}

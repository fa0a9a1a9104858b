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

# write the LEF of a .mag to an absolute path with Magic (-toplayer: pins on
# the top layer of each port, li1 for signals and met1 for the rails)
proc nemat::lef::write_cell {mag out} {
    set cell [load_cell $mag]
    check_props $cell
    file delete $out
    lef write $out -toplayer
    if {![file exists $out]} { error "lef: Magic wrote no LEF for $cell ($out)" }
    return $out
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

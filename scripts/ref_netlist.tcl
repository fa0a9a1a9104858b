# Write the reference a cell is compared with when its description names kit
# cells wired together (`reference`, e.g. cmpr42_1 against two
# sky130_fd_sc_hd__fa_1 in series): one netlist holding each kit cell's
# Magic extraction (C and R, build/kit/<kit>/ext/<kit>.pex.spice) and the
# subckt nemat_ref__<cell> with our CDL's pins that instantiates them, and a
# one-macro LEF whose SIZE is the kit cells side by side (their widths
# added, the kit's height), so the characteriser, the bench and the
# datasheet treat the reference as one cell.
# Every pin of each kit cell must be wired: its signal pins by the
# description's map, its supply pins (VGND VNB VPB VPWR) to ours by name;
# every pin of ours must reach some kit cell. Bad input is one line naming the
# file and the item; the outputs are written under temporary names and
# renamed only when complete.
# usage: tclsh scripts/ref_netlist.tcl <cells/x.tcl> <cells/x.cdl> <kit.lef> <out.spice> <out.lef> <kit pex>...
package require nemat

# the .subckt ... .ends block of a kit cell in an extraction, and its pins
proc kit_block {path kc} {
    set text [nemat::spice::slurp $path]
    set re "(?wi)^\\.subckt\\s+$kc\\s.*?^\\.ends\\s*$"
    if {![regexp $re $text block]} { error "$path: no .subckt $kc" }
    return [list $block [nemat::spice::ports $path $kc]]
}

if {[llength $argv] < 6} {
    puts stderr "usage: tclsh scripts/ref_netlist.tcl <cells/x.tcl> <cells/x.cdl> <kit.lef> <out.spice> <out.lef> <kit pex>..."
    exit 2
}
lassign $argv descf cdl kitlef outsp outlef
set pexes [lrange $argv 5 end]
if {[catch {
    set d [nemat::template::load_desc $descf]
    set c [dict get $d cell]
    if {![dict exists $d reference]} { error "$descf: reference: the description has none (its kit cell is its reference)" }
    set name [nemat::template::reference_name $d]
    set pins [nemat::template::cdl_pins $cdl $c]
    set supplies {VGND VNB VPB VPWR}
    set blocks [dict create]; set kitpins [dict create]
    foreach p $pexes {
        set kc [file rootname [file rootname [file tail $p]]]
        lassign [kit_block $p $kc] b kp
        dict set blocks $kc $b; dict set kitpins $kc $kp
    }
    set insts {}; set used {}; set width 0.0; set height ""
    dict for {inst spec} [dict get $d reference cells] {
        lassign $spec kc map
        if {![dict exists $kitpins $kc]} { error "$descf: reference $inst: no extraction of $kc given" }
        set conn {}
        foreach kp [dict get $kitpins $kc] {
            if {$kp in $supplies} {
                if {$kp ni $pins} { error "$descf: reference $inst: supply pin $kp is not a pin of $c in $cdl" }
                lappend conn $kp; continue
            }
            if {![dict exists $map $kp]} { error "$descf: reference $inst: pin $kp of $kc is not wired" }
            lappend conn [dict get $map $kp]; lappend used [dict get $map $kp]
        }
        dict for {kp net} $map {
            if {$kp ni [dict get $kitpins $kc]} { error "$descf: reference $inst: $kc has no pin $kp" }
        }
        lappend insts "X$inst [join $conn] $kc"
        lassign [nemat::lef::size $kitlef $kc] w h
        set width [expr {$width + $w}]
        if {$height ne "" && abs($h - $height) > 1e-9} { error "$descf: reference $inst: $kc is [format %.3f $h] um high, not [format %.3f $height]" }
        set height $h
    }
    foreach p $pins {
        if {$p ni $used && $p ni $supplies} { error "$descf: reference: pin $p of $c reaches no kit cell" }
    }
    set L [list "* $name: the reference of $c ($descf `reference`), written by scripts/ref_netlist.tcl;" \
        "* kit cells extracted by Magic with C and R, wired as the description says" ""]
    dict for {kc b} $blocks { lappend L $b "" }
    lappend L ".subckt $name [join $pins]" {*}$insts ".ends" ""
    file mkdir [file dirname $outsp] [file dirname $outlef]
    set fh [open $outsp.tmp w]; puts -nonewline $fh [join $L \n]; close $fh
    set fh [open $outlef.tmp w]
    puts $fh [join [list "# $name: [join [lmap {i s} [dict get $d reference cells] {lindex $s 0}] { + }] side by side, for its area" \
        "MACRO $name" "  CLASS CORE ;" "  ORIGIN 0.000 0.000 ;" \
        [format "  SIZE %.3f BY %.3f ;" $width $height] "END $name" "END LIBRARY"] \n]
    close $fh
    file rename -force $outsp.tmp $outsp
    file rename -force $outlef.tmp $outlef
} err]} {
    catch {file delete $outsp.tmp $outlef.tmp}
    puts stderr "ref_netlist: [lindex [split $err \n] 0]"
    exit 1
}
puts "ref_netlist: $name -> $outsp, $outlef"

# nemat::verilog: writes the functional Verilog model of every cell of a
# Liberty library, in the kit's port style (outputs first, then inputs, then
# VPWR VGND VPB VNB under `ifdef USE_POWER_PINS), with a specify block whose
# delays are read from the Liberty file at one grid point. As in the kit's
# own models, defining FUNCTIONAL drops the specify block and, without
# USE_POWER_PINS, the supply nets (a model for synthesis and equivalence
# tools; Yosys's read_slang aborts on an unused supply1 net). A unate arc is
# one path (whether or not its Liberty group carries the state it was
# measured in); a non-unate
# one (a sum) is one conditional path per state of the other inputs that
# lets the input switch the output, each with the delays of the Liberty
# group of its sense.
namespace eval nemat::verilog {
    # the Liberty reader's procs
    namespace import ::nemat::liberty::attr ::nemat::liberty::groups
}

# a Liberty function (! & | ^ and parentheses) as a Verilog expression
proc nemat::verilog::expr_of {function} {
    if {[regexp {[^A-Za-z0-9_!&|^() ]} $function bad]} {
        error "function $function: operator '$bad' not supported"
    }
    return [string map {! ~ & " & " | " | " ^ " ^ "} $function]
}

# cells of a Liberty file: dict cell -> {outputs {out function ...} inputs
# arcs}, arcs a list of {pin output sense when cell_rise cell_fall} at
# (slew, load), in the file's order
proc nemat::verilog::cells {lib slew load} {
    set out [dict create]
    set tree [lindex [nemat::liberty::parse $lib] 0 3]
    foreach st [groups $tree cell] {
        set cell [lindex $st 2 0]
        set inputs {}; set outputs [dict create]; set arcs {}
        foreach p [groups [lindex $st 3] pin] {
            set pin [lindex $p 2 0]; set body [lindex $p 3]
            if {[attr $body direction] eq "input"} { lappend inputs $pin; continue }
            dict set outputs $pin [attr $body function]
            foreach t [groups $body timing] {
                set tb [lindex $t 3]
                set rel [attr $tb related_pin]
                set arc [dict create pin $rel output $pin sense [attr $tb timing_sense] when [attr $tb when]]
                foreach k {cell_rise cell_fall} {
                    dict set arc $k [nemat::liberty::value_at [lindex [groups $tb $k] 0] $slew $load "$lib: $cell $rel->$pin $k"]
                }
                lappend arcs $arc
            }
        }
        dict set out $cell [dict create outputs $outputs inputs $inputs arcs $arcs]
    }
    return $out
}

# a Verilog condition of an input state: "B == 1'b0 && CIN == 1'b1"
# (the Liberty sdf_cond of the same state)
proc nemat::verilog::cond {state} { return [nemat::liberty::sdf_cond $state] }

# specify lines of one cell: a unate (pin, output) one path; a non-unate
# one conditional path per sensitising state, with its sense's delays
proc nemat::verilog::paths {fig} {
    set L {}
    set ins [dict get $fig inputs]
    set done {}
    foreach arc [dict get $fig arcs] {
        set pin [dict get $arc pin]; set out [dict get $arc output]
        set senses [lsort -unique [lmap a [dict get $fig arcs] {expr {[dict get $a pin] eq $pin && [dict get $a output] eq $out ? [dict get $a sense] : [continue]}}]]
        if {[llength $senses] == 1} {
            set pol [expr {[dict get $arc sense] eq "negative_unate" ? "-" : "+"}]
            lappend L [format "        (%s %s=> %s) = (%.3f, %.3f);" $pin $pol $out [dict get $arc cell_rise] [dict get $arc cell_fall]]
            continue
        }
        if {"$pin $out" in $done} { continue }
        lappend done "$pin $out"
        set fn [dict get $fig outputs $out]
        set by [dict create]
        foreach a [dict get $fig arcs] {
            if {[dict get $a pin] eq $pin && [dict get $a output] eq $out} { dict set by [dict get $a sense] $a }
        }
        foreach s [nemat::spice::states [lsearch -all -inline -not -exact $ins $pin]] {
            set lo [nemat::spice::fn_eval $fn [dict replace $s $pin 0]]
            set hi [nemat::spice::fn_eval $fn [dict replace $s $pin 1]]
            if {$lo == $hi} { continue }
            set sn [expr {$hi > $lo ? "positive_unate" : "negative_unate"}]
            if {![dict exists $by $sn]} { error "$pin->$out: no $sn timing group for state $s" }
            set a [dict get $by $sn]
            lappend L [format "        if (%s) (%s %s=> %s) = (%.3f, %.3f);" [cond $s] $pin [expr {$hi > $lo ? "+" : "-"}] $out \
                [dict get $a cell_rise] [dict get $a cell_fall]]
        }
    }
    return $L
}

# one module: ports in the kit's order, functions, power-good, specify
# (dropped under FUNCTIONAL)
proc nemat::verilog::module {cell fig corner slew load} {
    set outs [dict keys [dict get $fig outputs]]; set ins [dict get $fig inputs]
    set sup {VPWR VGND VPB VNB}
    set L [list "`celldefine" "module $cell ("]
    lappend L "    [join [concat $outs $ins] ",\n    "]" "`ifdef USE_POWER_PINS" \
        "    , [join $sup ", "]" "`endif" ");"
    foreach o $outs { lappend L "    output $o;" }
    foreach p $ins { lappend L "    input  $p;" }
    lappend L "`ifdef USE_POWER_PINS" {*}[lmap p $sup {string cat "    input  $p;"}] \
        "    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);" \
        "`else" "`ifndef FUNCTIONAL" "    supply1 VPWR;" "    supply0 VGND;" "    supply1 VPB;" "    supply0 VNB;" "`endif" \
        "    wire   pwrgood = 1'b1;" "`endif"
    set i 0
    dict for {o fn} [dict get $fig outputs] {
        lappend L "    wire   fn_$o = [expr_of $fn];" "    buf    buf$i ($o, pwrgood ? fn_$o : 1'bx);"
        incr i
    }
    lappend L "" "`ifndef FUNCTIONAL" "    specify" \
        "        // (cell_rise, cell_fall) in ns from the $corner Liberty at [format %g [expr {$slew * 1000}]] ps / [format %g [expr {$load * 1000}]] fF" \
        {*}[paths $fig] "    endspecify" "`endif" "endmodule" "`endcelldefine"
    return $L
}

# write the Verilog of every cell of a Liberty file, delays at (slew, load)
proc nemat::verilog::write {path lib slew load} {
    set lib0 [lindex [nemat::liberty::parse $lib] 0]
    set oc [lsearch -inline -index 1 [lindex $lib0 3] default_operating_conditions]
    set corner [lindex $oc 2]
    set L [list "// [file tail $path]: functional models with specify delays, written by" \
        "// nemat::verilog from [file tail $lib] ([lindex $lib0 2 0]); do not edit." \
        "// Define FUNCTIONAL to drop the specify blocks, as with the kit's models." \
        "`timescale 1ns / 1ps" "`default_nettype none"]
    dict for {cell fig} [cells $lib $slew $load] { lappend L "" {*}[module $cell $fig $corner $slew $load] }
    lappend L "" "`default_nettype wire"
    file mkdir [file dirname $path]
    set fh [open $path.tmp w]; puts $fh [join $L \n]; close $fh
    file rename -force $path.tmp $path
}

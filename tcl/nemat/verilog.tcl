# nemat::verilog: writes the functional Verilog model of every cell of a
# Liberty library, in the kit's port style (output first, then inputs, then
# VPWR VGND VPB VNB under `ifdef USE_POWER_PINS), with a specify block whose
# delays are read from the Liberty file at one grid point.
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

# cells of a Liberty file: dict cell -> {output function inputs arcs}, where
# arcs is pin -> {sense cell_rise cell_fall} at (slew, load)
proc nemat::verilog::cells {lib slew load} {
    set out [dict create]
    set tree [lindex [nemat::liberty::parse $lib] 0 3]
    foreach st [groups $tree cell] {
        set cell [lindex $st 2 0]
        set inputs {}; set arcs [dict create]
        foreach p [groups [lindex $st 3] pin] {
            set pin [lindex $p 2 0]; set body [lindex $p 3]
            if {[attr $body direction] eq "input"} { lappend inputs $pin; continue }
            set output $pin
            set function [attr $body function]
            foreach t [groups $body timing] {
                set tb [lindex $t 3]
                set rel [attr $tb related_pin]
                set arc [dict create sense [attr $tb timing_sense]]
                foreach k {cell_rise cell_fall} {
                    dict set arc $k [nemat::liberty::value_at [lindex [groups $tb $k] 0] $slew $load "$lib: $cell $rel $k"]
                }
                dict set arcs $rel $arc
            }
        }
        dict set out $cell [dict create output $output function $function inputs $inputs arcs $arcs]
    }
    return $out
}

# one module: ports in the kit's order, function, power-good, specify
proc nemat::verilog::module {cell fig corner slew load} {
    set out [dict get $fig output]; set ins [dict get $fig inputs]
    set sup {VPWR VGND VPB VNB}
    set L [list "`celldefine" "module $cell ("]
    lappend L "    [join [concat $out $ins] ",\n    "]" "`ifdef USE_POWER_PINS" \
        "    , [join $sup ", "]" "`endif" ");" "    output $out;"
    foreach p $ins { lappend L "    input  $p;" }
    lappend L "`ifdef USE_POWER_PINS" {*}[lmap p $sup {string cat "    input  $p;"}] \
        "    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);" \
        "`else" "    supply1 VPWR;" "    supply0 VGND;" "    supply1 VPB;" "    supply0 VNB;" \
        "    wire   pwrgood = 1'b1;" "`endif" \
        "    wire   fn_$out = [expr_of [dict get $fig function]];" \
        "    buf    buf0 ($out, pwrgood ? fn_$out : 1'bx);" "" "    specify" \
        "        // (cell_rise, cell_fall) in ns from the $corner Liberty at [format %g [expr {$slew * 1000}]] ps / [format %g [expr {$load * 1000}]] fF"
    dict for {pin arc} [dict get $fig arcs] {
        set pol [expr {[dict get $arc sense] eq "negative_unate" ? "-" : "+"}]
        lappend L [format "        (%s %s=> %s) = (%.3f, %.3f);" $pin $pol $out [dict get $arc cell_rise] [dict get $arc cell_fall]]
    }
    lappend L "    endspecify" "endmodule" "`endcelldefine"
    return $L
}

# write the Verilog of every cell of a Liberty file, delays at (slew, load)
proc nemat::verilog::write {path lib slew load} {
    set lib0 [lindex [nemat::liberty::parse $lib] 0]
    set oc [lsearch -inline -index 1 [lindex $lib0 3] default_operating_conditions]
    set corner [lindex $oc 2]
    set L [list "// [file tail $path]: functional models with specify delays, written by" \
        "// nemat::verilog from [file tail $lib] ([lindex $lib0 2 0]); do not edit." \
        "`timescale 1ns / 1ps" "`default_nettype none"]
    dict for {cell fig} [cells $lib $slew $load] { lappend L "" {*}[module $cell $fig $corner $slew $load] }
    lappend L "" "`default_nettype wire"
    file mkdir [file dirname $path]
    set fh [open $path.tmp w]; puts $fh [join $L \n]; close $fh
    file rename -force $path.tmp $path
}

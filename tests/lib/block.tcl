# The routed block the tests 80-87 sign off, and what they read of its
# generated Verilog. Needs testlib.tcl (::root, need).

set ::top mult8
set ::run build/block/$::top

# instances in a structural Verilog file, per master: dict master -> count
proc verilog_masters {file} {
    set counts {}
    foreach line [split [slurp $file] \n] {
        if {[regexp {^\s*(\w+)\s+\w+\s*\(} $line -> master] && $master ni {module input output wire}} {
            dict incr counts $master
        }
    }
    return $counts
}

# the block's generated Verilog (built by make), path from the root
proc block_verilog {} {
    need $::run/$::top.v
    return $::run/$::top.v
}

# our cells (nemat_row__*) the block's Verilog instantiates: dict master -> count
proc block_our_cells {} {
    set out {}
    dict for {m n} [verilog_masters [file join $::root [block_verilog]]] {
        if {[string match nemat_row__* $m]} { dict set out $m $n }
    }
    return $out
}

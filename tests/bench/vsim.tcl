# vsim: the independent bench's Icarus driver. Writes a testbench that steps
# a Verilog model's inputs through the same vectors as the ngspice function
# probe and reads its outputs after each vector; also damages a model copy
# (outputs inverted). Inputs and outputs are given by the caller (a cell's
# signal inputs in CDL order, and its function's outputs).
namespace eval vsim {
    variable dir [file normalize [file dirname [info script]]]
    # ns per vector: past any specify delay of the model
    variable hold 5
}

# port names of module `mod` in a Verilog file, as compiled with no defines
proc vsim::ports {path mod} {
    if {![file readable $path]} { error "vsim: no Verilog model $path" }
    set fh [open $path r]; set txt [read $fh]; close $fh
    regsub -all {//[^\n]*} $txt "" txt
    regsub -all {/\*([^*]|\*+[^*/])*\*+/} $txt "" txt
    if {![regexp "\\mmodule\\s+$mod\\s*\\((\[^;\]*)\\)\\s*;" $txt -> plist]} {
        error "vsim: $path: no module $mod"
    }
    # ports under `ifdef (power pins) are absent when compiled with no defines
    regsub -all {`ifdef\s+\w+[^`]*(`else([^`]*))?`endif} $plist {\2} plist
    regsub -all {`ifndef\s+\w+([^`]*)(`else[^`]*)?`endif} $plist {\1} plist
    set out {}
    foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $plist] {
        if {$w in {input output inout wire reg logic supply0 supply1 tri signed}} continue
        lappend out $w
    }
    return $out
}

# the port connections of the device under test: signals by name, supplies tied
proc vsim::connections {model mod inputs outputs} {
    set ports [ports $model $mod]
    foreach need [concat $inputs $outputs] {
        if {$need ni $ports} { error "vsim: $model: module $mod has no port $need" }
    }
    set conn {}
    foreach p $ports {
        if {$p in $inputs || $p in $outputs} { lappend conn ".$p\($p\)"; continue }
        switch -- $p {
            VPWR - VPB { lappend conn ".$p\(1'b1\)" }
            VGND - VNB { lappend conn ".$p\(1'b0\)" }
            default { error "vsim: $model: module $mod has an unknown port $p" }
        }
    }
    return $conn
}

# the template tb.v.in with its reg and wire lines declaring the inputs and outputs
proc vsim::template {inputs outputs} {
    set fh [open [file join $vsim::dir tb.v.in] r]; set t [read $fh]; close $fh
    if {![regsub -line {^(\s*)reg\s[^;]*;} $t "\\1reg [join $inputs {, }];" t]
        || ![regsub -line {^(\s*)wire\s[^;]*;} $t "\\1wire [join $outputs {, }];" t]} {
        error "vsim: tb.v.in has no reg and wire declaration lines"
    }
    return $t
}

# the testbench for a model and a list of vectors (one bit per input each)
proc vsim::testbench {path model mod inputs outputs vectors vecfile} {
    set conn [connections $model $mod $inputs $outputs]
    set stim {}; set i 0
    foreach v $vectors {
        if {[llength $v] != [llength $inputs]} { error "vsim: vector $i {$v} is not one bit per input ($inputs)" }
        append stim "    [join [lmap p $inputs b $v {string cat "$p = 1'b$b;"}] { }] #$vsim::hold;"
        append stim " \$display(\"vec $i %b\", {[join $outputs {, }]});\n"
        incr i
    }
    set t [string map [list @MODULE@ $mod @CONNECT@ [join $conn ", "] @STIM@ [string trimright $stim] \
        @VECTORS@ $vecfile @HOLD@ $vsim::hold] [template $inputs $outputs]]
    set fh [open $path w]; puts -nonewline $fh $t; close $fh
}

# run Icarus (specify delays on) on a model; return the outputs after each
# vector (one string of bits per vector, outputs in the order given)
proc vsim::run {dir model mod inputs outputs vectors vecfile} {
    file mkdir $dir
    set tb [file join $dir tb.v]
    testbench $tb $model $mod $inputs $outputs $vectors $vecfile
    set exe [file join $dir tb.vvp]
    if {[catch {exec iverilog -gspecify -o $exe $tb $model 2>@1} err]} {
        error "vsim: iverilog failed on $model: [lindex [split $err \n] 0]"
    }
    set out [exec vvp -n $exe]
    set vals {}
    foreach line [split $out \n] {
        if {[regexp {^vec (\d+) (\S+)$} $line -> i v]} { lappend vals [string tolower $v] }
    }
    if {[llength $vals] != [llength $vectors]} { error "vsim: vvp printed [llength $vals] of [llength $vectors] vectors ($dir)" }
    return $vals
}

# copy a model with module `mod` made to drive the inverse of each output (a fault)
proc vsim::invert_copy {src dst mod outputs} {
    set fh [open $src r]; set txt [read $fh]; close $fh
    if {![regsub "\\mmodule(\\s+)$mod\\M" $txt "module\\1${mod}__inner" txt]} { error "vsim: $src: no module $mod" }
    set ports [ports $src $mod]
    set conn [join [lmap p $ports {expr {$p in $outputs ? ".$p\(${p}__i\)" : ".$p\($p\)"}}] ", "]
    set decl [join [lmap p $ports {expr {$p in $outputs ? "  output $p;\n  wire ${p}__i;\n  assign $p = ~${p}__i;" : "  input $p;"}}] \n]
    append txt "\n// fault copy: [join $outputs {, }] inverted\nmodule $mod ([join $ports {, }]);\n$decl\n  ${mod}__inner i ($conn);\nendmodule\n"
    set fh [open $dst w]; puts -nonewline $fh $txt; close $fh
}

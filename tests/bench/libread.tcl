# libread: the independent bench's own Liberty reader (shares no code with
# tcl/nemat/liberty.tcl). A file becomes a tree of nodes; each node is a dict
#   kind  group | simple | complex
#   name  the attribute or group name; at, end: its first and last offsets
#   args  list of argument strings (quotes stripped)
#   spans list of {start end} character offsets of each arg (for damaged copies)
#   value simple attribute value (quotes stripped), vspan its offsets
#   body  child nodes (groups only)
namespace eval libread {
    variable text ""
    variable toks {}
    variable pos 0
    variable file ""
}

# tokenise text: list of {kind start end}; kinds word string punct
proc libread::tokenise {txt} {
    set re {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\\n|[(){}:;,]|[^\s(){}:;,"\\]+}
    set out {}
    foreach m [regexp -all -indices -inline $re $txt] {
        lassign $m s e
        set c [string index $txt $s]
        if {$c eq "/" && [string index $txt [expr {$s+1}]] eq "*"} continue
        if {$c eq "\\"} continue
        if {$c eq "\""} {
            lappend out [list string $s $e]
        } elseif {[string first $c "(){}:;,"] >= 0 && $s == $e} {
            lappend out [list punct $s $e]
        } else {
            lappend out [list word $s $e]
        }
    }
    return $out
}

# read a Liberty file into its top node (the library group)
proc libread::read {path} {
    variable text; variable toks; variable pos; variable file
    if {![file readable $path]} { error "libread: cannot read $path" }
    set fh [open $path r]; set text [::read $fh]; close $fh
    set file $path
    set toks [tokenise $text]
    set pos 0
    set nodes [statements]
    if {$pos < [llength $toks]} { error "libread: $path: unexpected '[tok_text $pos]' at offset [lindex $toks $pos 1]" }
    if {[llength $nodes] != 1 || [dict get [lindex $nodes 0] name] ne "library"} {
        error "libread: $path: no single library group"
    }
    return [lindex $nodes 0]
}

# text of token i, quotes stripped
proc libread::tok_text {i} {
    variable text; variable toks
    lassign [lindex $toks $i] k s e
    set t [string range $text $s $e]
    if {$k eq "string"} { set t [string range $t 1 end-1] }
    return $t
}

# kind of token i ("" past the end)
proc libread::tok_kind {i} {
    variable toks
    if {$i >= [llength $toks]} { return "" }
    return [lindex $toks $i 0]
}

# is token i the punctuation p
proc libread::is {i p} {
    expr {[tok_kind $i] eq "punct" && [tok_text $i] eq $p}
}

# parse statements until '}' or the end
proc libread::statements {} {
    variable pos; variable toks; variable file
    set out {}
    while {$pos < [llength $toks] && ![is $pos "\}"]} {
        if {[is $pos ";"]} { incr pos; continue }
        lappend out [statement]
    }
    return $out
}

# parse one statement: group, simple or complex attribute
proc libread::statement {} {
    variable pos; variable toks; variable file
    set name [tok_text $pos]
    set at [lindex $toks $pos 1]
    incr pos
    if {[is $pos ":"]} {
        incr pos
        # a simple value may be several words (e.g. an expression): join them to ';'
        set vs [lindex $toks $pos 1]; set parts {}
        while {$pos < [llength $toks] && ![is $pos ";"] && ![is $pos "\}"]} {
            lappend parts [tok_text $pos]; set ve [lindex $toks $pos 2]; incr pos
        }
        if {[is $pos ";"]} { incr pos }
        return [dict create kind simple name $name at $at end $ve args {} spans {} value [join $parts " "] vspan [list $vs $ve] body {}]
    }
    if {![is $pos "("]} { error "libread: $file: '$name' at offset $at is neither attribute nor group" }
    incr pos
    set args {}; set spans {}
    while {![is $pos ")"]} {
        if {$pos >= [llength $toks]} { error "libread: $file: unclosed '(' of '$name' at offset $at" }
        if {[is $pos ","]} { incr pos; continue }
        lappend args [tok_text $pos]
        lappend spans [lrange [lindex $toks $pos] 1 2]
        incr pos
    }
    incr pos
    if {[is $pos "\{"]} {
        incr pos
        set body [statements]
        if {![is $pos "\}"]} { error "libread: $file: unclosed group '$name' at offset $at" }
        set end [lindex $toks $pos 2]
        incr pos
        return [dict create kind group name $name at $at end $end args $args spans $spans value {} vspan {} body $body]
    }
    set end [lindex $toks [expr {$pos - 1}] 2]
    if {[is $pos ";"]} { incr pos }
    return [dict create kind complex name $name at $at end $end args $args spans $spans value {} vspan {} body {}]
}

# child nodes of node with this name (and first arg, if given)
proc libread::children {node name {arg *}} {
    set out {}
    foreach c [dict get $node body] {
        if {[dict get $c name] eq $name && [string match $arg [lindex [dict get $c args] 0]]} {
            lappend out $c
        }
    }
    return $out
}

# the one child of this name (and arg); error if none or several
proc libread::child {node name {arg *}} {
    set cs [children $node $name $arg]
    if {[llength $cs] != 1} {
        error "libread: [llength $cs] '$name ($arg)' in [dict get $node name] ([lindex [dict get $node args] 0])"
    }
    return [lindex $cs 0]
}

# value of a simple attribute ("" if absent)
proc libread::attr {node name} {
    foreach c [dict get $node body] {
        if {[dict get $c kind] eq "simple" && [dict get $c name] eq $name} { return [dict get $c value] }
    }
    return ""
}

# numbers of a comma-separated Liberty string
proc libread::nums {s} {
    set out {}
    foreach v [split $s ,] {
        set v [string trim $v]
        if {$v eq ""} continue
        if {![string is double -strict $v]} { error "libread: '$v' is not a number" }
        lappend out $v
    }
    return $out
}

# a table group: dict index_1 index_2 values (values a list of rows)
proc libread::table {node} {
    set t [dict create index_1 {} index_2 {} values {}]
    foreach k {index_1 index_2} {
        set cs [children $node $k]
        if {[llength $cs]} { dict set t $k [nums [lindex [dict get [lindex $cs 0] args] 0]] }
    }
    set rows {}
    foreach r [dict get [child $node values] args] { lappend rows [nums $r] }
    dict set t values $rows
    # shape: one row per index_1 entry and one column per index_2 entry
    # (a 1-D table: one row of one value per index_1 entry)
    set n1 [llength [dict get $t index_1]]; set n2 [llength [dict get $t index_2]]
    set want [expr {$n2 ? [list $n1 $n2] : [list 1 $n1]}]
    set bad [expr {[llength $rows] != [lindex $want 0]}]
    foreach r $rows { if {[llength $r] != [lindex $want 1]} { set bad 1 } }
    if {$n1 && $bad} {
        error "libread: [dict get $node name] table is not [join $want x] ([llength $rows] rows of [join [lmap r $rows {llength $r}] ,])"
    }
    return $t
}

# file offsets {start end} of value (row i, column j) of a table group
proc libread::value_span {node i j} {
    variable text
    set v [child $node values]
    lassign [lindex [dict get $v spans] $i] s e
    set str [string range $text $s $e]
    set ms [regexp -all -indices -inline {[-+0-9.eE]+} $str]
    if {$j >= [llength $ms]} { error "libread: no column $j in row $i" }
    lassign [lindex $ms $j] a b
    return [list [expr {$s + $a}] [expr {$s + $b}]]
}

# the library's units: dict time cap voltage leak energy, each in SI
proc libread::units {lib} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
    set u [dict create]
    foreach {key attr base} {time time_unit s voltage voltage_unit V leak leakage_power_unit W} {
        set v [attr $lib $attr]
        if {![regexp -nocase "^(\[0-9.eE+-\]+)\\s*(\[fpnum\]?)$base\$" $v -> n p]} {
            error "libread: $libread::file: cannot read $attr '$v'"
        }
        dict set u $key [expr {$n * [dict get $scale $p]}]
    }
    set c [child $lib capacitive_load_unit]
    lassign [dict get $c args] n p
    set p [string tolower $p]
    if {![regexp {^([fpnum]?)f$} $p -> pre]} { error "libread: $libread::file: cannot read capacitive_load_unit '$p'" }
    dict set u cap [expr {$n * [dict get $scale $pre]}]
    # internal energy is in capacitance x voltage^2
    dict set u energy [expr {[dict get $u cap] * [dict get $u voltage] ** 2}]
    return $u
}

# text of the file last read
proc libread::text {} { return $libread::text }

# a copy of file src with edits applied: list of {start end newtext}, offsets
# as the reader gave them for src (end = start - 1: newtext inserted at start)
proc libread::edit {src dst edits} {
    set fh [open $src r]; set t [::read $fh]; close $fh
    # apply from the end so earlier offsets stay valid
    foreach e [lsort -integer -decreasing -index 0 $edits] {
        lassign $e s e2 new
        if {$e2 < $s} {
            set t [string range $t 0 [expr {$s - 1}]]$new[string range $t $s end]
        } else {
            set t [string replace $t $s $e2 $new]
        }
    }
    set fh [open $dst w]; puts -nonewline $fh $t; close $fh
}

# a copy of Liberty file src holding only cell `cell`: the library's header
# (everything before its first cell), that cell's group and the library's
# closing brace (the damaged copies of one cell are read many times over)
proc libread::one_cell {src cell dst} {
    set lib [read $src]
    set cells [children $lib cell]
    if {![llength $cells]} { error "libread: $src: no cell" }
    set c [child $lib cell $cell]
    set t [text]
    set head [string range $t 0 [expr {[dict get [lindex $cells 0] at] - 1}]]
    set fh [open $dst w]
    puts $fh "$head[string range $t [dict get $c at] [dict get $c end]]\n\}"
    close $fh
    return $dst
}

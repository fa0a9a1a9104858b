# nemat::compact: the 1-D compactor. A constraint graph whose nodes are
# positions along the compaction axis (column edges, contact columns, poly
# contacts, route segments across the axis, pin pads, cell ends) and whose
# edges are minimum distances, each named by the rule (or sum of rules) of
# the rule table it comes from: pos(to) >= pos(from) + weight. Solved by
# longest path from the source node (Bellman-Ford: edges may be negative, for
# upper bounds and equalities); a positive cycle is an infeasible set, one
# error line naming its items. Positions are whole grid steps; a weight off
# the grid is rounded up (never closer than the rule).
namespace eval nemat::compact {}

# a new, empty graph
proc nemat::compact::new {} { return [dict create nodes {} edges {}] }

# add a node (once) with the item it stands for
proc nemat::compact::node {gVar name {item ""}} {
    upvar $gVar g
    if {![dict exists $g nodes $name]} { dict set g nodes $name [expr {$item eq "" ? $name : $item}] }
}

# a distance in microns as whole grid steps, rounded up
proc nemat::compact::steps {w} {
    set q [nemat::rules::grid]
    return [expr {int(ceil($w / $q - 1e-6))}]
}

# add an edge: pos(to) >= pos(from) + w (microns), named by rule and item
proc nemat::compact::edge {gVar from to w rule item} {
    upvar $gVar g
    node g $from; node g $to
    dict lappend g edges [list $from $to [steps $w] $rule $item]
}

# pos(b) = pos(a) + d: an edge each way
proc nemat::compact::equal {gVar a b d rule item} {
    upvar $gVar g
    edge g $a $b $d $rule $item
    edge g $b $a [expr {-$d}] $rule $item
}

# longest paths from the source: {pos pred}, pos a dict node -> position
# (grid steps), pred the longest-path tree (node -> the edge that sets it);
# nodes the source does not reach are an error naming them
proc nemat::compact::longest {g source} {
    set nodes [dict keys [dict get $g nodes]]
    set edges [dict get $g edges]
    set pos [dict create $source 0]
    set pred [dict create]
    set n [llength $nodes]
    for {set i 0} {$i <= $n} {incr i} {
        set changed ""
        foreach e $edges {
            lassign $e a b w
            if {![dict exists $pos $a]} continue
            set v [expr {[dict get $pos $a] + $w}]
            if {![dict exists $pos $b] || $v > [dict get $pos $b]} {
                dict set pos $b $v; dict set pred $b $e; set changed $b
            }
        }
        if {$changed eq ""} break
    }
    if {$changed ne ""} { error "compact: infeasible constraints: [cycle $g $pred $changed]" }
    foreach v $nodes {
        if {![dict exists $pos $v]} { error "compact: [dict get $g nodes $v] ($v) is not placed from $source by any constraint" }
    }
    return [list $pos $pred]
}

# the positive cycle through the predecessors of a node still relaxing,
# as one line: item (rule) -> item ... and its excess in microns
proc nemat::compact::cycle {g pred v} {
    for {set i 0} {$i < [dict size [dict get $g nodes]]} {incr i} { set v [lindex [dict get $pred $v] 0] }
    set start $v; set chain {}; set sum 0
    while 1 {
        set e [dict get $pred $v]
        lassign $e a b w rule item
        set chain [linsert $chain 0 "$item ($rule, [um $w])"]
        incr sum $w
        set v $a
        if {$v eq $start} break
    }
    return "[join $chain { -> }] closes a cycle [um $sum] um long (each edge asks for at least its distance)"
}

# grid steps as microns
proc nemat::compact::um {n} { return [format %.3f [expr {$n * [nemat::rules::grid]}]] }

# solve: positions in microns, dict node -> um
proc nemat::compact::solve {g source} {
    set out [dict create]
    dict for {v n} [lindex [longest $g $source] 0] { dict set out $v [expr {round($n * [nemat::rules::grid] * 1e6) / 1e6}] }
    return $out
}

# the critical path to a node: the edges that set its position, back to
# the source (the longest-path tree), in order, each {from to weight(um) rule item}.
# Of the paths of binding edges, the path takes one with the fewest edges
# of weight 0 (an equality, such as a straight column's two parts, binds
# no rule on its own), the tree's edge into each node where it is on such
# a path, else the first binding edge into it that is
proc nemat::compact::critical {g source sink} {
    lassign [longest $g $source] pos pred
    # the binding edges; each node's fewest weight-0 edges on a binding
    # path from the source (0-1 breadth first)
    set from [dict create]; set into [dict create]
    foreach e [dict get $g edges] {
        lassign $e a b w
        if {![dict exists $pos $a] || [dict get $pos $a] + $w != [dict get $pos $b]} continue
        dict lappend from $a $e; dict lappend into $b $e
    }
    set cost [dict create $source 0]; set queue [list $source]
    while {[llength $queue]} {
        set queue [lassign $queue v]
        if {![dict exists $from $v]} continue
        foreach e [dict get $from $v] {
            lassign $e - b w
            set c [expr {[dict get $cost $v] + ($w == 0)}]
            if {[dict exists $cost $b] && [dict get $cost $b] <= $c} continue
            dict set cost $b $c
            if {$w == 0} { set queue [linsert $queue 0 $b] } else { lappend queue $b }
        }
    }
    set path {}; set v $sink
    while {$v ne $source} {
        if {![dict exists $pred $v]} { error "compact: nothing places $v" }
        set e [dict get $pred $v]
        set on [list apply {{cost e} {
            lassign $e a b w
            expr {[dict exists $cost $a] && [dict get $cost $a] + ($w == 0) == [dict get $cost $b]}
        }} $cost]
        if {![{*}$on $e]} {
            foreach f [dict get $into $v] { if {[{*}$on $f]} { set e $f; break } }
        }
        lassign $e a b w rule item
        set path [linsert $path 0 [list $a $b [um $w] $rule $item]]
        set v $a
    }
    return $path
}

# the rule names along a critical path, as one line
proc nemat::compact::chain {path} {
    return [join [lmap e $path {lindex $e 3}] " + "]
}

# microns as whole grid steps, rounded to the nearest
proc nemat::compact::steps_of {d} { return [expr {round($d / [nemat::rules::grid])}] }

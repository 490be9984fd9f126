namespace eval warm {}

# node voltages from the .ic lines that wrnodev writes, as a dict node -> value
proc warm::read_nodes {text} {
    set nodes [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value]} {
            error "unparsed node line '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "node $node at '$value'"
        }
        set node [string tolower $node]
        if {[dict exists $nodes $node]} {
            error "node $node given twice"
        }
        dict set nodes $node $value
    }
    if {[dict size $nodes] == 0} {
        error "no node voltages"
    }
    return $nodes
}

# one parameter a node, so that every nodeset can be moved by alterparam
proc warm::nodeset_lines {nodes} {
    set lines {}
    set i 0
    dict for {node value} $nodes {
        incr i
        lappend lines ".param ns$i=$value" ".nodeset v($node)={ns$i}"
    }
    return $lines
}

# alterparam commands that move the nodesets of nodeset_lines (nodes in the
# same order as names) to another solution of the same circuit
proc warm::alter_commands {names nodes} {
    set commands {}
    set i 0
    foreach node $names {
        incr i
        if {![dict exists $nodes $node]} {
            error "no voltage of node $node"
        }
        lappend commands "alterparam ns$i=[dict get $nodes $node]"
    }
    return $commands
}

# the node voltages without the nodes that match pattern
proc warm::without {nodes pattern} {
    return [dict filter $nodes script {node value} {expr {![regexp $pattern $node]}}]
}

# Solutions: list of {point nodes}, where a point is a list of numbers in
# order of weight (for the trim bench load, temperature, Vb code, F code,
# input). The nearest is found by the distances of the first numbers, then
# of the next, and a tie goes to the later solution. Returns {point nodes}.
proc warm::nearest {solutions point} {
    if {[llength $solutions] == 0} {
        error "no solution to start from"
    }
    set best {}
    foreach solution $solutions {
        set other [lindex $solution 0]
        if {[llength $other] != [llength $point]} {
            error "point {$other} against {$point}"
        }
        set distance [lmap a $other b $point {expr {abs($a - $b)}}]
        if {$best eq {} || ![closer $best_distance $distance]} {
            set best $solution
            set best_distance $distance
        }
    }
    return $best
}

proc warm::closer {left right} {
    foreach l $left r $right {
        if {$l < $r} { return 1 }
        if {$l > $r} { return 0 }
    }
    return 0
}

# The temperatures split at the anchor and ordered away from it, in blocks of
# evenly spaced points, at most down points each below the anchor and up
# points each above it. Each block is to be swept from the solution that ends
# the block before it (the first from the anchor's).
proc warm::blocks {temps anchor down up} {
    foreach value [list {*}$temps $anchor $down $up] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {[llength $temps] == 0 || $down < 1 || $up < 1} {
        error "[llength $temps] temperatures in blocks of $down and $up"
    }
    set sorted [lsort -real -unique $temps]
    if {[llength $sorted] != [llength $temps]} {
        error "a temperature given twice in $temps"
    }
    set below [lreverse [lmap t $sorted {expr {$t <= $anchor ? $t : [continue]}}]]
    set above [lmap t $sorted {expr {$t > $anchor ? $t : [continue]}}]
    set blocks {}
    foreach side [list $below $above] size [list $down $up] {
        set block {}
        foreach t $side {
            if {[llength $block] >= 2} {
                set step [expr {[lindex $block 1] - [lindex $block 0]}]
                set even [expr {abs($t - [lindex $block end] - $step) < 1e-9}]
            } else {
                set even 1
            }
            if {[llength $block] == $size || !$even} {
                lappend blocks $block
                set block {}
            }
            lappend block $t
        }
        if {[llength $block] > 0} {
            lappend blocks $block
        }
    }
    return $blocks
}

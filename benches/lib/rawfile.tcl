namespace eval raw {}

# last point of every voltage in an ascii ngspice rawfile, as a dict name -> value
proc raw::last_voltages {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp -line {^No\. Variables:\s*(\d+)} $text -> count]} {
        error "$path: no variable count"
    }
    if {![regexp -line {^No\. Points:\s*(\d+)} $text -> points] || $points < 1} {
        error "$path: no points"
    }
    set start [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$start < 0 || $values < 0} {
        error "$path: no variables or values section"
    }

    set names {}
    set types {}
    foreach line [lrange [split [string range $text $start+11 $values] \n] 0 end] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            lappend names $name
            lappend types $type
        }
    }
    if {[llength $names] != $count} {
        error "$path: [llength $names] variables listed, $count announced"
    }

    # the values section holds one index per point, then count numbers
    set numbers [regexp -all -inline {\S+} [string range $text $values+8 end]]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "$path: values section is cut or garbled"
    }
    set last [lrange $numbers end-$count end]
    set result [dict create]
    foreach name $names type $types value [lrange $last 1 end] {
        if {![string is double -strict $value]} {
            error "$path: value '$value' of $name is not a number"
        }
        if {$type eq "voltage"} {
            dict set result $name $value
        }
    }
    return $result
}

# .nodeset (or .ic) lines for the voltages of a dict, the starting point of an
# operating point
proc raw::node_lines {voltages {directive .nodeset}} {
    set lines {}
    dict for {name value} $voltages {
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            set name $node
        }
        if {$name in {time frequency}} {
            continue
        }
        lappend lines "$directive v($name)=$value"
    }
    return [join $lines \n]
}

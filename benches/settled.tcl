# small-signal bench from a settled power-up: tclsh settled.tcl DECK NODE...
# The deck is run twice: first as a power-up transient whose last point is kept,
# then as written, with that point as the start of its operating point. Newton
# and gmin stepping alone wander far out on the divider's behavioural resistors,
# and the bias cell starts only from a ramp. The operating point must land on
# the power-up's state at every NODE, within 2 mV.

source [file join [file dirname [info script]] lib rawfile.tcl]

proc fail {message} {
    puts stderr "settled: $message"
    exit 1
}

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# gmin stepping tries points where the res_xhigh_po body overflows; those
# messages are tolerated here only because the final point is checked below
set tolerated {out of range for \^}

proc run_ngspice {deck log} {
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        fail "ngspice failed on [file tail $deck]: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] && ![regexp $::tolerated $line]} {
            fail "ngspice reported '$line' on [file tail $deck], see $log"
        }
    }
    return $text
}

set root [pwd]
set settle 400
set nodes [lassign $argv bench]
if {$bench eq "" || ![file readable $bench]} {
    fail "no bench deck given or readable: '$bench'"
}
if {[llength $nodes] == 0} {
    fail "no nodes to hold the operating point to"
}
set header [require SIGNOFF_HEADER]
set netlist [require SIGNOFF_NETLIST]
set work [require SIGNOFF_DIR]
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        fail "$file is not readable"
    }
}

set handle [open $bench]
set text [read $handle]
close $handle
if {![regexp {(?s)^([^\n]*)\n(.*?)\n\.control\n(.*?)\n\.endc} $text -> title body control]} {
    fail "$bench has no title, body and .control section"
}

# the bench's own includes are relative to the project root
regsub -all -line {^\.include\s+(\S+)} $body ".include $root/\\1" body
set top ".include $header\n.include $netlist\n$body"

# power-up transient of $settle us; only its last microsecond is kept
set state [file join $work state.raw]
file delete $state
set deck [file join $work power_up.sp]
set handle [open $deck w]
puts $handle "$title, power-up\n$top\n.control\nset num_threads=1\nset filetype=ascii\ntran 200n ${settle}u [expr {$settle - 1}]u 500n uic\nwrite $state\n.endc\n.end"
close $handle
run_ngspice $deck [file join $work power_up.log]
if {[catch {raw::last_voltages $state} voltages]} {
    fail $voltages
}
if {[dict size $voltages] == 0} {
    fail "the power-up left no node voltages"
}

# the bench as written, from that point, after an operating point that must be
# the same state
set probes {}
foreach node $nodes {
    if {![dict exists $voltages v($node)]} {
        fail "the power-up has no node $node"
    }
    lappend probes "echo \"state $node = \$&v($node)\""
}
set deck [file join $work small_signal.sp]
set handle [open $deck w]
puts $handle "$title\n$top\n[raw::ic_lines $voltages]\n.control\nset num_threads=1\nop\n[join $probes \n]\n$control\n.endc\n.end"
close $handle
set log [run_ngspice $deck [file join $work small_signal.log]]
foreach node $nodes {
    if {![regexp -line "^state [string map {. \\.} $node] = (\\S+)\$" $log -> value]
            || ![string is double -strict $value]} {
        fail "no operating point value of $node"
    }
    set settled [dict get $voltages v($node)]
    if {abs($value - $settled) > 2e-3} {
        fail "operating point left the power-up state at $node: $value V against $settled V"
    }
}
foreach line [split $log \n] {
    if {[regexp {^[a-z][a-z0-9_]* = \S+$} $line] && ![string match "state *" $line]} {
        puts $line
    }
}

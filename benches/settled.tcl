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

# writes the deck, runs it, and returns its exit message (empty when it ended
# well) and its log; the caller decides what a failed exit means
proc run_ngspice {deck text log} {
    set handle [open $deck w]
    puts $handle $text
    close $handle
    if {![catch {exec ngspice -b $deck >& $log} message]} {
        set message {}
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] && ![regexp $::tolerated $line]} {
            fail "ngspice reported '$line' on [file tail $deck], see $log"
        }
    }
    return [list $message $text]
}

set root [pwd]
# the power-up only gives the operating point its start: 200 us ended within
# 5 uV of 400 us at every node the loop bench checks (tt, -40 C, 1.9 V, 100 uA)
set settle 200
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

# power-up transient of $settle us; only its last microsecond is kept. A newton
# step can land on a false solution of the divider's behavioural resistors, seen
# as a node outside 0 V to VIN, so the run is repeated with shorter steps.
set state [file join $work state.raw]
set deck [file join $work power_up.sp]
set voltages {}
foreach step {500n 200n 100n} {
    file delete $state
    lassign [run_ngspice $deck "$title, power-up\n$top\n.control\nset num_threads=1\nset filetype=ascii\ntran 200n ${settle}u [expr {$settle - 1}]u $step uic\nwrite $state\n.endc\n.end" \
        [file join $work power_up.log]] message
    if {$message ne ""} {
        fail "ngspice failed on the power-up: $message"
    }
    if {[catch {raw::last_voltages $state} voltages]} {
        fail $voltages
    }
    if {![dict exists $voltages v(vin)]} {
        fail "the power-up has no node vin"
    }
    set supply [dict get $voltages v(vin)]
    set outside {}
    foreach node $nodes {
        if {![dict exists $voltages v($node)]} {
            fail "the power-up has no node $node"
        }
        set value [dict get $voltages v($node)]
        if {$value < -0.1 || $value > $supply + 0.1} {
            lappend outside "$node at $value V"
        }
    }
    if {[llength $outside] == 0} {
        break
    }
    puts stderr "settled: false power-up with $step steps: [join $outside {, }]"
}
if {[llength $outside] > 0} {
    fail "every power-up ended outside 0 V to VIN"
}

# the bench as written, from that point, after an operating point that must be
# the same state
set probes {}
foreach node $nodes {
    lappend probes "echo \"state $node = \$&v($node)\""
}
# a second try starts from the same point by .ic and skips the first newton
# iteration, for the rare point where the nodesets alone let it wander
set deck [file join $work small_signal.sp]
foreach {directive options} {.nodeset {} .ic {.option noopiter}} {
    lassign [run_ngspice $deck "$title\n$top\n[raw::node_lines $voltages $directive]\n$options\n.control\nset num_threads=1\nop\n[join $probes \n]\n$control\n.endc\n.end" \
        [file join $work small_signal.log]] message log
    set left {}
    foreach node $nodes {
        if {![regexp -line "^state [string map {. \\.} $node] = (\\S+)\$" $log -> value]
                || ![string is double -strict $value]} {
            fail "no operating point value of $node"
        }
        set settled [dict get $voltages v($node)]
        if {abs($value - $settled) > 2e-3} {
            lappend left "$node at $value V against $settled V"
        }
    }
    if {[llength $left] == 0} {
        break
    }
    puts stderr "settled: operating point by $directive left the power-up state: [join $left {, }]"
}
if {[llength $left] > 0} {
    fail "operating point left the power-up state"
}
if {$message ne ""} {
    fail "ngspice failed on the small-signal run: $message"
}
foreach line [split $log \n] {
    if {[regexp {^[a-z][a-z0-9_]* = \S+$} $line] && ![string match "state *" $line]} {
        puts $line
    }
}

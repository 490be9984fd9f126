package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# run one case deck from the project root; figures are "name = number" lines
proc run_case {name} {
    set status [catch {exec ngspice -b [file join tests cases $name.sp] 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    set errors [regexp -all -line {^(Error|ERROR)} $output]
    return [list $status $errors $figures $output]
}

proc figure {name key} {
    lassign [run_case $name] status errors figures output
    if {$status || $errors} {
        error "$name: ngspice failed or reported errors"
    }
    if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
        error "$name: no number for $key"
    }
    return [dict get $figures $key]
}

# a case that must end in a failed run and print no number for key
proc refused {name key} {
    lassign [run_case $name] status errors figures output
    set printed [expr {[dict exists $figures $key] && [string is double -strict [dict get $figures $key]]}]
    return [expr {!$printed && $status && ($errors || [regexp -line {^settle: } $output])}]
}

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

cd $root

test settle-events-1 {overshoot event: last entry into 2% from the event} -body {
    figure settle_events_known settle_event1_us
} -match within -result {10.333 0.05}

test settle-events-2 {undershoot event settles to its own final value} -body {
    figure settle_events_known settle_event2_us
} -match within -result {20.12 0.05}

test settle-events-3 {worst event when it comes last} -body {
    figure settle_events_known settle_us
} -match within -result {20.12 0.05}

test settle-events-4 {worst event when it comes first} -body {
    figure settle_events_swapped settle_us
} -match within -result {20.12 0.05}

test settle-events-5 {the shorter event in the swapped order} -body {
    figure settle_events_swapped settle_event2_us
} -match within -result {10.267 0.05}

test settle-events-6 {peak over the whole run} -body {
    figure settle_events_swapped vout_peak
} -match within -result {1.4 0.001}

test settle-events-7 {an output that never leaves the band settles at 0} -body {
    figure settle_events_quiet settle_us
} -match within -result {0 1e-9}

test settle-events-8 {a window still moving at its end has no settle time} -body {
    refused settle_events_moving settle_us
} -result 1

test settle-events-9 {no output vector, no settle time} -body {
    refused settle_events_missing settle_us
} -result 1

test settle-events-10 {a window past the end of the run is refused} -body {
    refused settle_events_outside settle_us
} -result 1

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# run one case deck from the project root: exit status, error lines, and the
# figures printed as "name = number"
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

# a case that must stop without a number for key
proc refused {name key} {
    lassign [run_case $name] status errors figures output
    set printed [expr {[dict exists $figures $key] && [string is double -strict [dict get $figures $key]]}]
    return [expr {!$printed && $status != 0 && ($errors || [regexp -line {^balance: } $output])}]
}

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

cd $root

test balance-1 {current rising through zero at 1.54 V, INN at 1.37 V: 170 mV} -body {
    figure balance_rising dvgs_mv
} -match within -result {170.0 1e-6}

test balance-2 {the same current falling through zero} -body {
    figure balance_falling dvgs_mv
} -match within -result {170.0 1e-6}

test balance-3 {a current that never reaches zero has no balance} -body {
    refused balance_never dvgs_mv
} -result 1

test balance-4 {two crossings have no balance} -body {
    refused balance_twice dvgs_mv
} -result 1

test balance-5 {no current vector, no figure} -body {
    refused balance_missing dvgs_mv
} -result 1

test balance-6 {a sweep that runs downwards is refused} -body {
    refused balance_falling_sweep dvgs_mv
} -result 1

cleanupTests

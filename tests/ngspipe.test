package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib ngspipe.tcl]

proc case {name} {
    set chan [open [file join $::here cases $name]]
    set text [read $chan]
    close $chan
    return $text
}

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * max(abs($e), 1e-12)} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

# values after an operating point

test values-1 {three values of a point} -body {
    set values [ngspice::parse_values [case print_point.txt] {v(vout) v(xcore.emit) i(vvin)}]
    list [dict get $values v(vout)] [dict get $values v(xcore.emit)] [dict get $values i(vvin)]
} -match near -result {1.590030 0.6880667 -2.78301e-06}

test values-2 {names in another order give the same values} -body {
    set values [ngspice::parse_values [case print_point.txt] {i(vvin) v(vout)}]
    list [dict get $values i(vvin)] [dict get $values v(vout)]
} -match near -result {-2.78301e-06 1.590030}

test values-3 {a missing vector fails} -body {
    ngspice::parse_values [case print_missing.txt] {v(vout)}
} -returnCodes error -result {no value of v(vout) in the output}

test values-4 {a garbled value fails} -body {
    ngspice::parse_values [case print_point_garbled.txt] {v(vout) v(xcore.emit)}
} -returnCodes error -match glob -result {value of v(xcore.emit) is*}

test values-5 {a name printed twice fails} -body {
    ngspice::parse_values [case print_point_twice.txt] {v(vout)}
} -returnCodes error -result {v(vout) printed twice}

test values-6 {empty output fails} -body {
    ngspice::parse_values {} {v(vout)}
} -returnCodes error -result {no value of v(vout) in the output}

# failure messages

test check-1 {a clean response passes} -body {
    ngspice::check [case print_point.txt]
} -result {}

test check-2 {a missing vector fails} -body {
    ngspice::check [case print_missing.txt]
} -returnCodes error -match glob -result {ngspice: Warning from checkvalid*}

test check-3 {no circuit fails} -body {
    ngspice::check [case no_circuit.txt]
} -returnCodes error -result {ngspice: Error: there aren't any circuits loaded.}

test check-4 {a singular first iteration that gmin stepping solves passes} -body {
    ngspice::check [case gmin_solved.txt]
} -result {}

test check-5 {a point reached only by a transient start fails} -body {
    ngspice::check [case dc_failed.txt]
} -returnCodes error -result {ngspice: Warning: source stepping failed}

test check-6 {a point that source stepping solves passes} -body {
    ngspice::check [case source_solved.txt]
} -result {}

test check-7 {the body overflow of gmin stepping alone passes} -body {
    ngspice::check [case gmin_overflow.txt]
} -result {}

test check-8 {any other error text on that line fails} -body {
    ngspice::check [case gmin_overflow_other.txt]
} -returnCodes error -match glob -result {ngspice: Error: 1.29069e+166*}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib trimsearch.tcl]
source [file join $here .. benches lib benchdeck.tcl]

proc case {name} {
    set chan [open [file join $::here cases $name]]
    set text [read $chan]
    close $chan
    return $text
}

set bench "mirdo startup: test\n.include spice/mirdo.spice\n.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0\nxdut vin out 0 f0 f1 f2 f3 f4 0 0 0 mirdo\n.control\ntran 1u 10u\n.endc\n.end\n"

# deck parts

test parts-1 {title, body and control} -body {
    deck::parts $bench
} -result [list {mirdo startup: test} ".include spice/mirdo.spice\n.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0\nxdut vin out 0 f0 f1 f2 f3 f4 0 0 0 mirdo" {tran 1u 10u}]

test parts-2 {a deck without control fails} -body {
    deck::parts "mirdo startup: test\nxdut vin out 0 mirdo\n.end\n"
} -returnCodes error -result {no title, body and .control section}

# F code

test code-1 {bits least significant first, both signs} -body {
    list [lindex [split [deck::set_code [lindex [deck::parts $bench] 1] 5] \n] 1] \
        [lindex [split [deck::set_code [lindex [deck::parts $bench] 1] -1] \n] 1] \
        [lindex [split [deck::set_code [lindex [deck::parts $bench] 1] -16] \n] 1]
} -result {{.param tf0=1 tf1=0 tf2=1 tf3=0 tf4=0} {.param tf0=1 tf1=1 tf2=1 tf3=1 tf4=1} {.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=1}}

test code-2 {a bench without the code line fails} -body {
    deck::set_code "xdut vin out 0 0 0 0 0 0 0 0 0 mirdo" 3
} -returnCodes error -result {0 lines '.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0' in the bench, 1 wanted}

test code-3 {a bench with the code line twice fails} -body {
    deck::set_code ".param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0\n.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0" 3
} -returnCodes error -result {2 lines '.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0' in the bench, 1 wanted}

test code-4 {a code beyond the field fails} -body {
    deck::set_code [lindex [deck::parts $bench] 1] 16
} -returnCodes error -result {code 16 outside -16..15}

test rooted-1 {includes from the project root} -body {
    deck::rooted ".include spice/mirdo.spice\n.include benches/lib/fixtures.spice\nxdut a b mirdo" /work/p
} -result ".include /work/p/spice/mirdo.spice\n.include /work/p/benches/lib/fixtures.spice\nxdut a b mirdo"

# the log of the transient

test figures-1 {echoed figures in order, measures left out} -body {
    deck::figures [case bench_log.txt]
} -result {settle_us 6.053061e+01 vout_peak 1.842126e+00 vout_final 1.599971e+00}

test figures-2 {a figure that is no number fails} -body {
    deck::figures [case bench_log_nan.txt]
} -returnCodes error -result {vout_final is 'nan'}

test figures-3 {a figure printed twice fails} -body {
    deck::figures [case bench_log_twice.txt]
} -returnCodes error -result {vout_peak printed twice}

test figures-4 {no figures fail} -body {
    deck::figures "Note: Simulation executed from .control section"
} -returnCodes error -result {no figures}

test errors-1 {a clean log has none} -body {
    deck::errors [case bench_log.txt]
} -result {}

test errors-2 {an error line is found} -body {
    deck::errors [case bench_log_error.txt]
} -result {{Error: measure  m_settle_at  (WHEN) : out of interval}}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

# the settle_us measure of benches/bias_startup.sp, run on known waveforms in
# place of the bias generator (currents in A, times in s)

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build test bias_settle]
file mkdir $work

set handle [open [file join $root benches bias_startup.sp]]
set bench [read $handle]
close $handle
regexp {(?s)\n(\.control\n.*?\n\.endc)} $bench -> control

proc deck {name unit {probe vunit}} {
    global control work
    set text "settle measure case $name\n"
    append text "ivunit unit 0 pwl($unit)\n$probe unit 0 0\n"
    append text "vpunit p 0 0\nipunit 0 p 20n\n"
    append text "vcell c 0 0\nicell 0 c 250n\n"
    append text "vvb vb 0 0.8\nrvb vb 0 1meg\n"
    append text ".csparam ramp = 10u\n.tran 0.1u 410u 0 0.1u\n$control\n.end\n"
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    if {[regexp {(?m)^settle_us = (\S+)} $log -> value]} {
        return $value
    }
    return none
}

# exponential approach sampled every 0.2 us after t0
proc approach {start final t0 tau} {
    set points "0 0 [expr {$t0 - 1e-9}] 0"
    for {set t $t0} {$t <= 410e-6} {set t [expr {$t + 0.2e-6}]} {
        lappend points $t [expr {$final + ($start - $final) * exp(-($t - $t0) / $tau)}]
    }
    return [join $points " "]
}

customMatch range {apply {{expected actual} {
    lassign $expected low high
    expr {[string is double -strict $actual] && $actual >= $low && $actual <= $high}
}}}

test bias-settle-1 {rise at 12 us, tau 5 us: 2 + 5 ln 50 = 21.56 us after the ramp} -body {
    deck rise [approach 0 25e-9 12e-6 5e-6]
} -match range -result {21.3 21.8}

test bias-settle-2 {overshoot to 40 na decaying to 25 na: 2 + 5 ln 30 = 19.01 us} -body {
    deck overshoot [approach 40e-9 25e-9 12e-6 5e-6]
} -match range -result {18.8 19.3}

test bias-settle-3 {settled before the ramp ends} -body {
    deck early [approach 0 25e-9 1e-6 0.5e-6]
} -match range -result {0 0}

test bias-settle-4 {tau 20 us from 10 us: 78.2 us} -body {
    deck slow [approach 0 25e-9 10e-6 20e-6]
} -match range -result {77.8 78.6}

test bias-settle-5 {a cell that never starts prints no settle_us} -body {
    deck dead "0 0 410u 1p"
} -result none

test bias-settle-6 {a deck without the unit probe prints no settle_us} -body {
    deck garbled [approach 0 25e-9 12e-6 5e-6] vother
} -result none

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# 1 when the case deck ran clean through taps.ctl, 0 when it was refused
proc checked {name} {
    set status [catch {exec ngspice -b [file join tests cases taps_$name.sp] 2>@1} output]
    set errors [regexp -all -line {^(Error|ERROR)} $output]
    set refused [regexp -line {^taps: } $output]
    set passed [regexp -line {^taps_checked = 1$} $output]
    if {!$status && !$errors && !$refused && $passed} {
        return 1
    }
    return 0
}

test taps-1 {taps in order at every sample pass, a kick between samples is ignored} -body {
    checked ordered
} -result 1

test taps-2 {TAPU above TOP at one sample fails} -body {
    checked top
} -result 0

test taps-3 {swapped taps at one sample fail} -body {
    checked span
} -result 0

test taps-4 {BOT above TAPL at the first sample fails} -body {
    checked bottom
} -result 0

test taps-5 {a missing tap vector fails} -body {
    checked missing
} -result 0

cleanupTests

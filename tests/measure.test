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

# a figure of a clean run, or an error naming what went wrong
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

# a case that must not give a number for key
proc refused {name key} {
    lassign [run_case $name] status errors figures output
    set printed [expr {[dict exists $figures $key] && [string is double -strict [dict get $figures $key]]}]
    set quit [regexp -line {^(settle|mean|loopgain|codes|zeroslope|tone|sane|tap_supply): } $output]
    return [expr {!$printed && ($status || $errors || $quit)}]
}

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

cd $root

# settle.ctl

test settle-1 {overshoot: last entry into 2% on the way down} -body {
    figure settle_overshoot settle_us
} -match within -result {18.2 0.05}

test settle-2 {undershoot: last entry into 2% on the way up} -body {
    figure settle_undershoot settle_us
} -match within -result {27.8 0.05}

test settle-3 {peak of the overshoot} -body {
    figure settle_overshoot vout_peak
} -match within -result {1.2 0.001}

test settle-4 {peak of the undershoot case is the final value} -body {
    figure settle_undershoot vout_peak
} -match within -result {1.0 0.001}

test settle-5 {an output still moving has no settle time} -body {
    refused settle_moving settle_us
} -result 1

test settle-6 {no output vector, no settle time} -body {
    refused settle_missing settle_us
} -result 1

# mean.ctl

test mean-1 {mean of a rippled current} -body {
    figure mean_flat iq_ua
} -match within -result {2.5 0.001}

test mean-2 {a drifting current has no mean} -body {
    refused mean_drifting iq_ua
} -result 1

# dropout.ctl

test dropout-1 {100 mv dropout of a known output} -body {
    figure dropout_known dropout_mv
} -match within -result {100 0.5}

test dropout-2 {an output that never falls has no dropout} -body {
    refused dropout_never dropout_mv
} -result 1

# loopgain.ctl, against t(s) of the case deck worked by hand

test loopgain-1 {phase margin of a known two-pole loop} -body {
    figure loopgain_known pm_deg
} -match within -result {65.656 0.05}

test loopgain-2 {unity-gain frequency of the same loop} -body {
    figure loopgain_known ugf_khz
} -match within -result {45.509 0.05}

test loopgain-3 {low-frequency gain with the probe's loading removed} -body {
    figure loopgain_known gain_db
} -match within -result {53.979 0.01}

test loopgain-4 {positive feedback gives no margin} -body {
    refused loopgain_positive pm_deg
} -result 1

# codes.ctl, with the small and the large step in both orders

test codes-1 {smallest step} -body {
    figure codes_known step_min_pct
} -match within -result {0.3 1e-4}

test codes-2 {largest step} -body {
    figure codes_known step_max_pct
} -match within -result {0.7 1e-4}

test codes-3 {smallest step, order swapped} -body {
    figure codes_swapped step_min_pct
} -match within -result {0.3 1e-4}

test codes-4 {largest step, order swapped} -body {
    figure codes_swapped step_max_pct
} -match within -result {0.7 1e-4}

test codes-5 {F at code 0} -body {
    figure codes_known f_nominal
} -match within -result {5.0 1e-6}

# tone.ctl

test tone-1 {a 10 mv tone against 1 mv with dc and a harmonic: 20 db} -body {
    figure tone_known psr_db
} -match within -result {20.0 0.01}

test tone-2 {the tones swapped: -20 db} -body {
    figure tone_swapped psr_db
} -match within -result {-20.0 0.01}

test tone-3 {no tone at the output gives no figure} -body {
    refused tone_none psr_db
} -result 1

# sane.ctl

test sane-1 {an output below its input passes} -body {
    figure sane_ok checked
} -result 1

test sane-2 {an output above its input fails} -body {
    refused sane_false checked
} -result 1

# tap_supply.ctl

test tap_supply-1 {a tap below its input passes} -body {
    figure tap_supply_ok checked
} -result 1

test tap_supply-2 {a tap 1.1 V above its input fails where the output passes sane.ctl} -body {
    refused tap_supply_false checked
} -result 1

# divider_order.ctl

# 1 when a case ran clean through its checks: no error, no refusal, and its
# last line printed
proc clean {name} {
    lassign [run_case $name] status errors figures output
    set refused [regexp -line {^divider_order: } $output]
    expr {!$status && !$errors && !$refused && [dict exists $figures checked]}
}

test divider_order-1 {a divider that ends in order passes} -body {
    clean divider_order_ok
} -result 1

test divider_order-2 {a lower tap above the output at the end fails} -body {
    clean divider_order_low_above
} -result 0

test divider_order-3 {taps that cross only at the last point fail} -body {
    clean divider_order_swapped
} -result 0

test divider_order-4 {a missing lower tap vector fails} -body {
    clean divider_order_missing
} -result 0

# zeroslope.ctl

test zeroslope-1 {feedback ratio that cancels -2 mv/k} -body {
    figure zeroslope_known f_zero_slope
} -match within -result {6.003 0.001}

test zeroslope-2 {output at zero slope: 0.7 + 6.003 x 0.1} -body {
    figure zeroslope_known vout_zero_slope
} -match within -result {1.3003 0.0002}

cleanupTests

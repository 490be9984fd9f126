package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib trimsearch.tcl]

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * max(abs($e), 1e-12)} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

set temps {}
for {set t -40} {$t <= 85} {incr t 5} { lappend temps $t }

# VOUT rising in a straight line from low to high over the grid
proc ramp {low high} {
    set values {}
    foreach t $::temps {
        lappend values [expr {$low + ($high - $low) * ($t + 40) / 125.0}]
    }
    return $values
}

# VOUT of a regulator with an F step and a Vb step of its own
proc linear_vout {base f_step vb_step f vb} {
    incr ::calls
    return [expr {$base + $f_step * $f + $vb_step * $vb}]
}

# two's complement

test bits-1 {codes of the F field} -body {
    list [trim::bits 5 5] [trim::bits -16 5] [trim::bits -1 5] [trim::bits 15 5] [trim::bits 0 5]
} -result {{1 0 1 0 0} {0 0 0 0 1} {1 1 1 1 1} {1 1 1 1 0} {0 0 0 0 0}}

test bits-2 {codes of the Vb field} -body {
    list [trim::bits -4 3] [trim::bits 3 3] [trim::bits -3 3] [trim::bits 2 3]
} -result {{0 0 1} {1 1 0} {1 0 1} {0 1 0}}

test bits-3 {a code beyond the field fails} -body {
    trim::bits 16 5
} -returnCodes error -result {code 16 outside -16..15}

test bits-4 {a code below the field fails} -body {
    trim::bits -5 3
} -returnCodes error -result {code -5 outside -4..3}

test bits-5 {a fractional code fails} -body {
    trim::bits 1.5 5
} -returnCodes error -result {code '1.5' is not an integer}

# divider current vector

proc cells {name} {
    set chan [open [file join $::here cases $name]]
    set text [read $chan]
    close $chan
    return $text
}

test divider-1 {bottom unit written bottom first, across a continuation line} -body {
    trim::divider_bottom [cells divider_cell.spice] mirdo_trim xcore.xtrim
} -result {{@r.xcore.xtrim.xr44.rend1[i]} -1}

test divider-2 {bottom unit written bottom last} -body {
    trim::divider_bottom [cells divider_cell_reversed.spice] mirdo_trim xcore.xtrim
} -result {{@r.xcore.xtrim.xr44.rend2[i]} 1}

test divider-3 {two units on the bottom fail} -body {
    trim::divider_bottom [cells divider_cell_two.spice] mirdo_trim xcore.xtrim
} -returnCodes error -result {2 res_xhigh_po units of mirdo_trim on its bottom port BOT, 1 wanted}

test divider-4 {no res_xhigh_po unit on the bottom fails} -body {
    trim::divider_bottom [cells divider_cell_none.spice] mirdo_trim xcore.xtrim
} -returnCodes error -result {0 res_xhigh_po units of mirdo_trim on its bottom port BOT, 1 wanted}

test divider-5 {a missing cell fails} -body {
    trim::divider_bottom [cells divider_cell.spice] mirdo_divider xcore.xtrim
} -returnCodes error -result {no subcircuit mirdo_divider with a bottom port}

test divider-6 {an empty netlist fails} -body {
    trim::divider_bottom {} mirdo_trim xcore.xtrim
} -returnCodes error -result {no subcircuit mirdo_trim with a bottom port}

test divider-7 {units of the kit's w=1.41 class sit one instance deeper} -body {
    trim::divider_bottom [cells divider_cell_1p41.spice] mirdo_trim xcore.xtrim
} -result {{@r.xcore.xtrim.xr44.x0.rend1[i]} -1}

test divider-8 {flat extracted cell, renamed units and dummies, bottom written last} -body {
    trim::divider_bottom [cells divider_imitated.spice] mirdo_trim xcore.xtrim
} -result {{@r.xcore.xtrim.x9.x0.rend2[i]} 1}

test divider-12 {cut from the extraction of the drawn divider: unit X80 on BOT, dummy X48 on VSS} -body {
    trim::divider_bottom [cells divider_extracted.spice] mirdo_trim xcore.xtrim
} -result {{@r.xcore.xtrim.x80.x0.rend1[i]} -1}

test divider-9 {flat extracted cell with the kit's plain unit} -body {
    trim::divider_bottom [cells divider_extracted_plain.spice] mirdo_trim xcore.xtrim
} -result {{@r.xcore.xtrim.x17.rend1[i]} -1}

test divider-10 {two extracted units on the bottom fail} -body {
    trim::divider_bottom [cells divider_extracted_two.spice] mirdo_trim xcore.xtrim
} -returnCodes error -result {2 res_xhigh_po units of mirdo_trim on its bottom port BOT, 1 wanted}

test divider-11 {a dummy on the bottom is no bottom unit} -body {
    trim::divider_bottom [cells divider_extracted_dummy.spice] mirdo_trim xcore.xtrim
} -returnCodes error -result {0 res_xhigh_po units of mirdo_trim on its bottom port BOT, 1 wanted}

# the probe of a wrapped unit, read by ngspice from the kit's models: sign
# times the vector is the current that the bottom source sinks
proc probe_run {case} {
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined]
    lassign [trim::divider_bottom [cells $case] mirdo_trim xcore.xtrim] vector sign
    set work [file join $::here .. build test divider_probe]
    file mkdir $work
    set lines [list "divider probe of $case" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_resistors models_capacitors} {
        lappend lines ".include [file join $kit continuous $file.spice]"
    }
    lappend lines ".include [file join $kit rescap res_typical__cap_typical.spice]" \
        ".include [file join $::here cases $case]" \
        ".subckt core TOP BOT VIN VSS" \
        "xtrim TOP BOT tapu tapl VSS VIN VSS mirdo_trim" \
        ".ends" \
        "vin vin 0 1.6" "vbot bot 0 0.7" "xcore vin bot vin 0 core" \
        ".control" "op" "print $vector i(vbot)" ".endc" ".end"
    set deck [file join $work $case.sp]
    set chan [open $deck w]
    puts $chan [join $lines \n]
    close $chan
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck"
    }
    set pattern "^[string map {. \\. [ \\[ ] \\] @ @} $vector] = (\\S+)$"
    if {![regexp -line $pattern $output -> current]
            || ![regexp -line {^i\(vbot\) = (\S+)$} $output -> sunk]} {
        error "no value of $vector or i(vbot) from ngspice"
    }
    return [list [expr {$sign * $current}] $sunk]
}

customMatch same {apply {{expected actual} {
    lassign $actual probe sunk
    expr {$probe > 1e-6 && abs($probe / $sunk - 1) < 1e-6}
}}}

test divider-probe-1 {the wrapped unit's head carries the divider current} -body {
    probe_run divider_imitated.spice
} -match same -result {}

test divider-probe-2 {the plain unit's head carries the divider current} -body {
    probe_run divider_extracted_plain.spice
} -match same -result {}

# operating point sanity

test point-1 {a regulating point passes} -body {
    trim::check_point test 3.3 {VOUT 1.6 emitter 0.7 tap 1.4} 2.4e-6 1.5e-6 0.3e-6
} -result {}

test point-2 {a false point of hundreds of volts fails} -body {
    trim::check_point test 3.3 {VOUT 1.6 emitter 0.7 tap 312.5} 2.4e-6 1.5e-6 0.3e-6
} -returnCodes error -result {test: tap at 312.5 V, outside 0 to 3.3 V}

test point-3 {VOUT at the input fails} -body {
    trim::check_point test 1.9 {VOUT 1.9 emitter 0.7} 2.4e-6 1.5e-6 0.3e-6
} -returnCodes error -result {test: VOUT at 1.9 V, outside 0 to 1.9 V}

test point-4 {a negative emitter fails} -body {
    trim::check_point test 3.3 {VOUT 1.6 emitter -0.2} 2.4e-6 1.5e-6 0.3e-6
} -returnCodes error -result {test: emitter at -0.2 V, outside 0 to 3.3 V}

test point-5 {a current flowing back into the input fails} -body {
    trim::check_point test 3.3 {VOUT 1.6 emitter 0.7} -2.4e-6 1.5e-6 0.3e-6
} -returnCodes error -result {test: input current -2.4e-6 A}

test point-6 {a garbled value fails} -body {
    trim::check_point test 3.3 {VOUT {} emitter 0.7} 2.4e-6 1.5e-6 0.3e-6
} -returnCodes error -result {test: '' is not a number}

test point-7 {no voltages fail} -body {
    trim::check_point test 3.3 {} 2.4e-6 1.5e-6 0.3e-6
} -returnCodes error -result {test: 4 values, at least 5 needed}

test point-8 {a pnp carrying more than the input supplies fails} -body {
    trim::check_point test 3.3 {VOUT 1.909 emitter 0.69} 1.14e-6 1.77e-6 0.3e-6
} -returnCodes error -result {test: pnp current 1.77e-6 A against input current 1.14e-6 A}

test point-10 {a divider current above the pnp current fails} -body {
    trim::check_point test 3.3 {VOUT 1.6 emitter 0.7} 2.4e-6 1.5e-6 1.83e-6
} -returnCodes error -result {test: divider current 1.83e-6 A against pnp current 1.5e-6 A}

test point-11 {a divider current flowing upwards fails} -body {
    trim::check_point test 3.3 {VOUT 1.6 emitter 0.7} 2.4e-6 1.5e-6 -0.3e-6
} -returnCodes error -result {test: divider current -0.3e-6 A against pnp current 1.5e-6 A}

test point-9 {a pnp current flowing backwards fails} -body {
    trim::check_point test 3.3 {VOUT 1.22 emitter 0.6} 4.1e-6 -1.9e-10 0.3e-6
} -returnCodes error -result {test: pnp current -1.9e-10 A against input current 4.1e-6 A}

test order-1 {a divider in order passes} -body {
    trim::check_divider test 1.60 1.53 1.36 0.69
} -result {}

test order-2 {taps above a collapsed output fail} -body {
    trim::check_divider test 0.479 1.485 1.305 0.594
} -returnCodes error -result {test: divider out of order, VOUT 0.479 V, taps 1.485 V and 1.305 V, emitter 0.594 V}

test order-3 {swapped taps fail} -body {
    trim::check_divider test 1.60 1.36 1.53 0.69
} -returnCodes error -match glob -result {test: divider out of order,*}

test order-4 {an emitter above the lower tap fails} -body {
    trim::check_divider test 1.60 1.53 1.36 1.40
} -returnCodes error -match glob -result {test: divider out of order,*}

test order-5 {a garbled tap fails} -body {
    trim::check_divider test 1.60 1.53 {} 0.69
} -returnCodes error -result {test: '' is not a number}

# divider ratio

test ratio-1 {ratio of a regulating point} -body {
    trim::divider_ratio 1.6 1.53 0.69
} -match near -result [expr {0.91 / 0.84}]

test ratio-2 {a tap at the emitter fails} -body {
    trim::divider_ratio 1.6 0.69 0.69
} -returnCodes error -result {upper tap 0.69 V not above emitter 0.69 V}

test ratio-3 {a garbled output fails} -body {
    trim::divider_ratio x 1.53 0.69
} -returnCodes error -result {ratio: 'x' is not a number}

test median-1 {odd and even counts, unsorted} -body {
    list [trim::median {3 1 2}] [trim::median {4 1 3 2}] [trim::median {5}]
} -match near -result {2 2.5 5}

test median-2 {no values fail} -body {
    trim::median {}
} -returnCodes error -result {median: 0 values, at least 1 needed}

test outliers-1 {a false point among sane ones} -body {
    trim::ratio_outliers {1.0839 1.0840 1.8970 1.0838} 1.0839 0.01
} -result 2

test outliers-2 {just inside and just outside the tolerance, both sides} -body {
    trim::ratio_outliers {1.0099 0.9901 1.0101 0.9899} 1.0 0.01
} -result {2 3}

test outliers-3 {none} -body {
    trim::ratio_outliers {1.0 1.001 0.999} 1.0 0.01
} -result {}

test outliers-4 {a zero reference fails} -body {
    trim::ratio_outliers {1.0} 0 0.01
} -returnCodes error -result {reference 0 and tolerance 0.01 must be positive}

test outliers-5 {a garbled ratio fails} -body {
    trim::ratio_outliers {1.0 nan} 1.0 0.01
} -returnCodes error -result {ratios: 'nan' is not a number}

# box drift

test box-1 {20 mV over 125 C about 1.6 V} -body {
    trim::box_drift_ppm $temps [ramp 1.59 1.61]
} -match near -result 100.0

test box-2 {a falling output gives the same box} -body {
    trim::box_drift_ppm $temps [ramp 1.61 1.59]
} -match near -result 100.0

test box-3 {twice the spread, twice the drift} -body {
    trim::box_drift_ppm $temps [ramp 1.58 1.62]
} -match near -result 200.0

test box-4 {the box takes the extremes, not the ends} -body {
    set values [lreplace [ramp 1.60 1.60] 10 10 1.61]
    trim::box_drift_ppm $temps $values
} -match near -result [expr {1e6 * 0.01 / (1.605 * 125)}]

test box-5 {half the temperature span doubles the drift} -body {
    trim::box_drift_ppm {0 62.5} {1.59 1.61}
} -match near -result 200.0

test box-6 {unequal lists fail} -body {
    trim::box_drift_ppm $temps [lrange [ramp 1.59 1.61] 1 end]
} -returnCodes error -result {26 temperatures against 25 outputs}

test box-7 {a garbled output fails} -body {
    trim::box_drift_ppm {-40 85} {1.6 1.6o}
} -returnCodes error -result {outputs: '1.6o' is not a number}

test box-8 {no outputs fail} -body {
    trim::box_drift_ppm {} {}
} -returnCodes error -result {temperatures: 0 values, at least 2 needed}

test box-9 {one temperature fails} -body {
    trim::box_drift_ppm {27 27} {1.6 1.61}
} -returnCodes error -result {temperature span 0 C}

test box-10 {an output of nan fails} -body {
    trim::box_drift_ppm {-40 85} {1.6 nan}
} -returnCodes error -result {outputs: 'nan' is not a number}

# worst of several sweeps

test worst-1 {the larger drift, given second} -body {
    lassign [trim::worst_drift [dict create low [list $temps [ramp 1.59 1.61]] \
        high [list $temps [ramp 1.58 1.62]]]] name drift
    list $name [format %.6f $drift]
} -result {high 200.000000}

test worst-2 {the larger drift, given first} -body {
    lassign [trim::worst_drift [dict create high [list $temps [ramp 1.62 1.58]] \
        low [list $temps [ramp 1.59 1.61]]]] name drift
    list $name [format %.6f $drift]
} -result {high 200.000000}

test worst-3 {four sweeps} -body {
    lindex [trim::worst_drift [dict create a [list $temps [ramp 1.60 1.601]] \
        b [list $temps [ramp 1.61 1.59]] c [list $temps [ramp 1.595 1.605]] \
        d [list $temps [ramp 1.60 1.60]]]] 0
} -result b

test worst-4 {no sweeps fail} -body {
    trim::worst_drift {}
} -returnCodes error -result {no sweeps}

test worst-5 {a sweep with a garbled output fails} -body {
    trim::worst_drift [dict create good [list {-40 85} {1.6 1.61}] bad [list {-40 85} {1.6 x}]]
} -returnCodes error -result {outputs: 'x' is not a number}

test worst-6 {a sweep that is not a pair fails} -body {
    trim::worst_drift [dict create bad {1.6 1.61 1.62}]
} -returnCodes error -result {sweep bad is not a pair of lists}

# Vb fit

test fit-1 {constant and bias part from exact data} -body {
    set currents [lmap k $trim::vb_codes {expr {2.0e-6 + 0.5e-6 / (1 + 0.065 * $k)}}]
    lrange [trim::fit_vb $trim::vb_codes $currents] 0 1
} -match near -result {2.0e-6 0.5e-6}

test fit-2 {codes in reverse order} -body {
    set codes [lreverse $trim::vb_codes]
    set currents [lmap k $codes {expr {1.2e-6 + 1.9e-6 / (1 + 0.065 * $k)}}]
    lrange [trim::fit_vb $codes $currents] 0 1
} -match near -result {1.2e-6 1.9e-6}

test fit-3 {a current that falls with x gives a negative bias part} -body {
    set currents [lmap k $trim::vb_codes {expr {3e-6 - 0.5e-6 / (1 + 0.065 * $k)}}]
    lrange [trim::fit_vb $trim::vb_codes $currents] 0 1
} -match near -result {3e-6 -0.5e-6}

test fit-4 {residual of alternating noise} -body {
    set currents {}
    set sign 1
    foreach k $trim::vb_codes {
        lappend currents [expr {1e-6 + 1e-6 / (1 + 0.065 * $k) + $sign * 1e-9}]
        set sign [expr {-$sign}]
    }
    set rms [lindex [trim::fit_vb $trim::vb_codes $currents] 2]
    expr {$rms > 0.9e-9 && $rms <= 1e-9}
} -result 1

test fit-5 {two points fail} -body {
    trim::fit_vb {0 1} {1e-6 2e-6}
} -returnCodes error -result {codes: 2 values, at least 3 needed}

test fit-6 {one code repeated fails} -body {
    trim::fit_vb {1 1 1} {1e-6 1e-6 1e-6}
} -returnCodes error -result {codes do not span the fit}

test fit-7 {a garbled current fails} -body {
    trim::fit_vb {-1 0 1} {1e-6 {} 2e-6}
} -returnCodes error -result {currents: '' is not a number}

test fit-8 {unequal lists fail} -body {
    trim::fit_vb {-1 0 1 2} {1e-6 2e-6 3e-6}
} -returnCodes error -result {4 codes against 3 currents}

# Vb choice

test vb-1 {the code whose bias part is the design value} -body {
    trim::choose_vb $trim::vb_codes 0.5e-6 [expr {0.5e-6 / (1 + 0.065 * 2)}]
} -result 2

test vb-2 {a larger bias part wants a larger R4} -body {
    trim::choose_vb $trim::vb_codes 0.6e-6 0.5e-6
} -result 3

test vb-3 {a smaller bias part wants a smaller R4} -body {
    trim::choose_vb $trim::vb_codes 0.4e-6 0.5e-6
} -result -3

test vb-4 {codes in reverse order} -body {
    trim::choose_vb [lreverse $trim::vb_codes] 0.4e-6 0.5e-6
} -result -3

test vb-5 {a bias part beyond the range stops at its end} -body {
    trim::choose_vb $trim::vb_codes 0.1e-6 0.5e-6
} -result -4

test vb-6 {a negative bias part fails} -body {
    trim::choose_vb $trim::vb_codes -0.5e-6 0.5e-6
} -returnCodes error -result {bias part -0.5e-6 of the fit is not positive}

test vb-7 {a garbled bias part fails} -body {
    trim::choose_vb $trim::vb_codes abc 0.5e-6
} -returnCodes error -result {b: 'abc' is not a number}

# nearest code

test nearest-1 {nearer value given first} -body {
    trim::nearest {1 2} {1.601 1.598} 1.6
} -result {1 1.601}

test nearest-2 {nearer value given second} -body {
    trim::nearest {2 1} {1.598 1.601} 1.6
} -result {1 1.601}

test nearest-3 {a tie goes to the code nearer zero} -body {
    list [trim::nearest {3 -1} {0.25 0.75} 0.5] [trim::nearest {-1 3} {0.75 0.25} 0.5]
} -result {{-1 0.75} {-1 0.75}}

test nearest-4 {a tie of equal magnitude goes to the lower code} -body {
    list [trim::nearest {2 -2} {0.25 0.75} 0.5] [trim::nearest {-2 2} {0.75 0.25} 0.5]
} -result {{-2 0.75} {-2 0.75}}

test nearest-5 {a garbled value fails} -body {
    trim::nearest {1 2} {1.6 -} 1.6
} -returnCodes error -result {values: '-' is not a number}

test nearest-6 {no codes fail} -body {
    trim::nearest {} {} 1.6
} -returnCodes error -result {codes: 0 values, at least 1 needed}

# F choice and the range ends

proc fields {choice args} {
    lmap key $args {dict get $choice $key}
}

proc f_vouts {base step} {
    lmap f $trim::f_codes {expr {$base + $step * $f}}
}

test f-1 {inside the range} -body {
    fields [trim::choose_f $trim::f_codes [f_vouts 1.55 0.0045] 1.6] code action
} -result {11 ok}

test f-2 {inside the range, codes in reverse order} -body {
    set codes [lreverse $trim::f_codes]
    fields [trim::choose_f $codes [lmap f $codes {expr {1.55 + 0.0045 * $f}}] 1.6] code action
} -result {11 ok}

test f-3 {VOUT falling with the code} -body {
    fields [trim::choose_f $trim::f_codes [f_vouts 1.55 -0.0045] 1.6] code action
} -result {-11 ok}

test f-4 {low at the top code} -body {
    fields [trim::choose_f $trim::f_codes [f_vouts 1.50 0.0045] 1.6] code action
} -result {15 raise}

test f-5 {high at the bottom code} -body {
    fields [trim::choose_f $trim::f_codes [f_vouts 1.70 0.0045] 1.6] code action
} -result {-16 lower}

test f-6 {at the top code within half a step} -body {
    fields [trim::choose_f $trim::f_codes [f_vouts 1.534 0.0045] 1.6] code action
} -result {15 ok}

test f-7 {at the top code just over half a step} -body {
    fields [trim::choose_f $trim::f_codes [f_vouts 1.5302 0.0045] 1.6] code action
} -result {15 raise}

test f-8 {low at the bottom code when VOUT falls with the code} -body {
    fields [trim::choose_f $trim::f_codes [f_vouts 1.50 -0.0045] 1.6] code action
} -result {-16 raise}

test f-10 {a subset holding the pair around target} -body {
    fields [trim::choose_f {-16 15 0 8 12 10 11} {1.478 1.6175 1.55 1.586 1.604 1.595 1.5995} 1.6] code action
} -result {11 ok}

test f-11 {a subset holding an end and its neighbour} -body {
    fields [trim::choose_f {-16 15 14} {1.428 1.5675 1.563} 1.6] code action
} -result {15 raise}

test f-12 {an end chosen without its neighbour fails} -body {
    trim::choose_f {-16 0 15} {1.428 1.5 1.5675} 1.6
} -returnCodes error -result {F code 15 chosen without its neighbour 14}

test f-9 {a garbled VOUT fails} -body {
    trim::choose_f {0 1 2} {1.6 {} 1.61} 1.6
} -returnCodes error -result {values: '' is not a number}

# bisection on the F code

proc scan {base step} {
    set ::calls 0
    lassign [trim::scan_f [list linear_vout $base $step 0.0] 0 1.6] codes vouts
    list [lsort -integer $codes] $::calls
}

test scan-1 {rising VOUT, the pair around target is measured} -body {
    lassign [scan 1.55 0.0045] codes calls
    list [expr {11 in $codes && 12 in $codes}] [expr {$calls <= 8}] $calls
} -result {1 1 7}

test scan-2 {falling VOUT, the pair around target is measured} -body {
    lassign [scan 1.55 -0.0045] codes calls
    list [expr {-11 in $codes && -12 in $codes}] [expr {$calls <= 8}]
} -result {1 1}

test scan-3 {low at the top end, its neighbour is measured} -body {
    scan 1.50 0.0045
} -result {{-16 14 15} 3}

test scan-4 {high at the bottom end, its neighbour is measured} -body {
    scan 1.70 0.0045
} -result {{-16 -15 15} 3}

test scan-5 {choice from the scan equals the choice from every code} -body {
    set results {}
    foreach base {1.49 1.53 1.5302 1.55 1.58 1.61 1.6655 1.70} {
        foreach step {0.0045 -0.0045} {
            lassign [trim::scan_f [list linear_vout $base $step 0.0] 0 1.6] codes vouts
            set partial [trim::choose_f $codes $vouts 1.6]
            set full [trim::choose_f $trim::f_codes [f_vouts $base $step] 1.6]
            lappend results [expr {[fields $partial code action] eq [fields $full code action]}]
        }
    }
    lsort -unique $results
} -result 1

test scan-6 {VOUT that folds back fails} -body {
    trim::scan_f {apply {{f vb} {expr {$f == 7 ? 1.70 : 1.55 + 0.0045 * $f}}}} 0 1.6
} -returnCodes error -match glob -result {VOUT is not monotonic in the F code at Vb code 0:*}

test scan-7 {VOUT that does not move fails} -body {
    trim::scan_f {apply {{f vb} {return 1.6}}} 2 1.6
} -returnCodes error -result {F code does not move VOUT at Vb code 2}

test scan-8 {a garbled end fails} -body {
    trim::scan_f {apply {{f vb} {if {$f == 15} {return x}; return 1.6}}} 0 1.6
} -returnCodes error -result {outputs: 'x' is not a number}

# slope of VOUT against the Vb code

test slope-1 {rising, falling and flat} -body {
    list [trim::slope_sign {-1 0 1} {1.59 1.6 1.61}] [trim::slope_sign {1 0 -1} {1.59 1.6 1.61}] \
        [trim::slope_sign {-1 0 1} {1.6 1.6 1.6}]
} -result {1 -1 0}

test slope-2 {a garbled VOUT fails} -body {
    trim::slope_sign {-1 0 1} {1.6 x 1.6}
} -returnCodes error -result {outputs: 'x' is not a number}

# whole search

test search-1 {F alone reaches the target} -body {
    set calls 0
    set result [trim::search {linear_vout 1.55 0.0045 0.012} 0 1 1.6]
    list {*}[fields $result vb code visited] $calls
} -result {0 11 0 7}

test search-2 {Vb steps up until F reaches} -body {
    set calls 0
    set result [trim::search {linear_vout 1.50 0.0045 0.012} 0 1 1.6]
    list {*}[fields $result vb code visited] $calls
} -result {3 14 {0 1 2 3} 16}

test search-3 {Vb steps down when VOUT falls with the Vb code} -body {
    set result [trim::search {linear_vout 1.50 0.0045 -0.012} 0 -1 1.6]
    fields $result vb code visited
} -result {-3 14 {0 -1 -2 -3}}

test search-4 {high output steps Vb down} -body {
    set result [trim::search {linear_vout 1.70 0.0045 0.012} 0 1 1.6]
    fields $result vb code visited
} -result {-3 -14 {0 -1 -2 -3}}

test search-5 {the Vb range ends} -body {
    set result [trim::search {linear_vout 1.40 0.0045 0.012} 0 1 1.6]
    fields $result vb code action visited
} -result {3 15 raise {0 1 2 3}}

test search-6 {F runs out with no Vb direction} -body {
    trim::search {linear_vout 1.40 0.0045 0.0} 0 0 1.6
} -returnCodes error -result {F runs out at Vb code 0, and the Vb code does not move VOUT}

test search-7 {a start beyond the Vb range fails} -body {
    trim::search {linear_vout 1.55 0.0045 0.012} 4 1 1.6
} -returnCodes error -result {Vb code 4 outside -4..3}

test search-8 {a garbled measurement fails} -body {
    trim::search {apply {{f vb} {if {$f == 15} {return nan}; expr {1.55 + 0.0045 * $f}}}} 0 1 1.6
} -returnCodes error -result {outputs: 'nan' is not a number}

test search-9 {a failed measurement fails the search} -body {
    trim::search {apply {{f vb} {error "simulation failed"}}} 0 1 1.6
} -returnCodes error -result {simulation failed}

cleanupTests
